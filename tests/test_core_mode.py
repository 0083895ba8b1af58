from types import SimpleNamespace

import numpy as np
import pytest

import mode_core
import mode_loop
import modulator
from spicerun import BenchError

VDD = 0.7
CORNER = SimpleNamespace(vdd=VDD, rscale=1.0, cscale=1.0)
COUNTS = np.array([16, 15, 17, 16, 15, 16, 17, 15, 16, 16, 17, 15])
TARGET = mode_loop.RATIO * mode_loop.REFERENCE


def core_table(offset_ppm=0.0, counts=COUNTS, charge_sign=1.0, skip_input=None):
    """REF, DIVCLK, the divider's input and the filter's two nodes of a core whose ring runs offset_ppm off."""
    period = 1 / (TARGET * (1 + offset_ppm * 1e-6))
    fin = 0.3e-9 + np.arange(counts.sum() + 40) * period
    divclk = fin[np.concatenate([[0], np.cumsum(counts)])] + 15e-12
    aligned = divclk[1]
    ref = aligned + period + np.arange(counts.size + 1) / mode_loop.REFERENCE
    if skip_input is not None:
        fin = np.delete(fin, skip_input)
    grid = np.arange(0, ref[-1] + 2.5e-9, 20e-12)
    time = np.unique(np.concatenate([grid] + [edges + shift for edges in (fin, divclk, ref) for shift in (-1e-12, 1e-12)]))

    def wave(edges, width):
        on = np.zeros(time.size, bool)
        for edge in edges:
            on |= (time >= edge) & (time < edge + width)
        return VDD * on

    # Each reference cycle moves VCTRL by 1 mV with the sign of its phase error, C1's node by a tenth of that.
    _, errors = mode_loop.loopmeasure.phase_errors(ref, divclk[1:])
    steps = np.zeros(time.size)
    for edge, error in zip(ref, errors):
        steps += charge_sign * np.sign(error) * 1e-3 * (time >= edge + 0.2e-9)
    table = np.column_stack([time, wave(ref, 2e-9), wave(divclk, 1e-9), wave(fin, period / 2), 0.35 + steps,
                             0.35 + steps / 10])
    # The ratio file's rows: the count that follows edge k + 1 is launched at edge k.
    launched = np.append(counts, 16)[1:]
    ratios = modulator.Ratios(divclk, launched, np.zeros(divclk.size, int), np.zeros(divclk.size, int))
    return table, ratios, aligned


@pytest.mark.parametrize("offset_ppm", [3000.0, -6000.0])
def test_frequency_of_the_core_from_its_edges(offset_ppm):
    table, ratios, aligned = core_table(offset_ppm)
    result = mode_core.measure(table, ratios, aligned, 10, CORNER)
    assert result["freq_signed_ppm"] == pytest.approx(offset_ppm, rel=1e-3)
    assert result["count_errors"] == 0 and result["counted_cycles"] == 10


def test_a_ring_ten_percent_off_fails_the_row():
    table, ratios, aligned = core_table(-100000.0)
    assert abs(mode_core.measure(table, ratios, aligned, 10, CORNER)["freq_signed_ppm"]) > 5000


def test_a_lost_input_edge_is_a_count_error():
    table, ratios, aligned = core_table(skip_input=60)
    assert mode_core.measure(table, ratios, aligned, 10, CORNER)["count_errors"] == 1


@pytest.mark.parametrize("charge_sign, wrong", [(1.0, 0), (-1.0, 11)])
def test_signs_of_the_charge(charge_sign, wrong):
    table, ratios, aligned = core_table(charge_sign=charge_sign)
    result = mode_core.measure(table, ratios, aligned, 10, CORNER)
    assert result["sign_errors"] == wrong and result["signed_cycles"] == 11


def test_a_wave_aligned_to_another_edge_fails():
    table, ratios, aligned = core_table()
    with pytest.raises(BenchError):
        mode_core.measure(table, ratios, aligned + 0.25e-9, 10, CORNER)


def test_a_run_too_short_for_its_cycles_fails():
    table, ratios, aligned = core_table()
    with pytest.raises(BenchError):
        mode_core.measure(table[table[:, 0] < aligned + 6e-9], ratios, aligned, 10, CORNER)


def test_the_core_deck_saves_every_vector_it_reads():
    deck = (mode_core.spicerun.DECKS / "loop_core.sp").read_text().lower()
    lines = [line.strip() for line in deck.split("\n")]
    saved = {word for line in lines if line.startswith(".save") for word in line.split()[1:]}
    written = {word for line in lines if line.startswith("wrdata") for word in line.split()[2:]}
    stopped = {word for line in lines if line.startswith("stop when v(") for word in line.split()[2:3]}
    assert written and stopped and written | stopped <= saved
