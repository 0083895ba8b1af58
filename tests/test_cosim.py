import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

import modulator
import spicerun
from spicerun import BenchError

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
M = modulator.MODULUS


def code_of(ratio):
    """P and EXT that the ratio map gives, written out apart from the module under test."""
    if ratio >= 16:
        return ratio - 16, 0b00
    if ratio >= 8:
        return ratio - 8, 0b01
    return ratio - 4, 0b11


def write_ratios(path, times_ps, ratios, words=None):
    words = [16 * M] * len(ratios) if words is None else words
    lines = [f"{time} {ratio} {code_of(ratio)[0]} {code_of(ratio)[1]} {word}"
             for time, ratio, word in zip(times_ps, ratios, words)]
    path.write_text("\n".join(lines) + "\n")
    return path

# DIVIDER CODE


def test_every_ratio_from_4_to_31_decodes_to_itself():
    ratios = np.arange(4, 32)
    codes = np.array([code_of(ratio) for ratio in ratios])
    assert np.array_equal(modulator.divider_ratio(codes[:, 0], codes[:, 1]), ratios)


def test_codes_the_map_never_gives_are_refused():
    assert modulator.divider_ratio(0, 0b10) == -1
    assert modulator.divider_ratio(8, 0b01) == -1
    assert modulator.divider_ratio(4, 0b11) == -1
    assert modulator.divider_ratio(16, 0b00) == -1

# RATIO FILE


def test_ratio_file_reads_back(tmp_path):
    ratios = modulator.read_ratios(write_ratios(tmp_path / "ratio.txt", [5683, 8183, 10683], [16, 17, 15]))
    assert np.allclose(ratios.time, [5.683e-9, 8.183e-9, 10.683e-9])
    assert list(ratios.ratio) == [16, 17, 15]
    assert list(ratios.ext) == [0, 0, 1]
    assert list(ratios.word) == [16 * M] * 3


def test_missing_ratio_file_fails(tmp_path):
    with pytest.raises(BenchError):
        modulator.read_ratios(tmp_path / "ratio.txt")


@pytest.mark.parametrize("text", ["", "5683 16 0 0\n", "5683 16 zero 0 16777216\n", "5683 16 0 0 16777216\n8183 -1 0 0 16777216\n",
                                  "8183 16 0 0 16777216\n5683 17 1 0 16777216\n", "5683 17 0 0 16777216\n",
                                  "5683 10 2 0 16777216\n", "5683 16 0 0 0\n", "5683 16 0 0 16777216 1\n"])
def test_garbled_ratio_file_fails(tmp_path, text):
    path = tmp_path / "ratio.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        modulator.read_ratios(path)

# CODE ON THE WIRES


def wires(ratios, period=2.5e-9, first=5e-9, lag=60e-12, shift=0, reverse_p=False):
    """DIVCLK and the code bits of a clean run: code k is held from edge k + lag to edge k + 1 + lag."""
    time = np.arange(0, first + (len(ratios) - 0.3) * period, 1e-12)
    edges = first + period * np.arange(len(ratios))
    divclk = np.where(((time - first) % period < period / 2) & (time >= first - period / 2), VDD, 0.0)
    divclk = np.where(time < first - period / 2, 0.0, divclk)
    cycle = np.floor((time - first - lag) / period).astype(int) - shift
    held = np.array([ratios[k] if 0 <= k < len(ratios) else 16 for k in cycle])
    p = np.array([code_of(ratio)[0] for ratio in held])
    ext = np.array([code_of(ratio)[1] for ratio in held])
    bits = {"p3": (p >> 3) & 1, "p2": (p >> 2) & 1, "p1": (p >> 1) & 1, "p0": p & 1, "ext1": (ext >> 1) & 1, "ext0": ext & 1}
    if reverse_p:
        bits["p3"], bits["p2"], bits["p1"], bits["p0"] = bits["p0"], bits["p1"], bits["p2"], bits["p3"]
    return time, divclk, {name: VDD * value for name, value in bits.items()}, edges


SEQUENCE = [16, 17, 15, 18, 15, 17, 16, 9, 25, 7, 16]


def ratio_file(tmp_path, edges, ratios=SEQUENCE):
    return modulator.read_ratios(write_ratios(tmp_path / "ratio.txt", np.round(edges / 1e-12).astype(int), ratios))


def test_clean_code_matches_every_edge(tmp_path):
    time, divclk, bits, edges = wires(SEQUENCE)
    assert modulator.check_code(ratio_file(tmp_path, edges), time, divclk, bits, VDD) == len(SEQUENCE)


def test_code_one_edge_late_fails(tmp_path):
    time, divclk, bits, edges = wires(SEQUENCE, shift=1)
    with pytest.raises(BenchError):
        modulator.check_code(ratio_file(tmp_path, edges), time, divclk, bits, VDD)


def test_reversed_p_bits_fail(tmp_path):
    time, divclk, bits, edges = wires(SEQUENCE, reverse_p=True)
    with pytest.raises(BenchError):
        modulator.check_code(ratio_file(tmp_path, edges), time, divclk, bits, VDD)


def test_ratio_file_on_falling_edges_fails(tmp_path):
    time, divclk, bits, edges = wires(SEQUENCE)
    with pytest.raises(BenchError):
        modulator.check_code(ratio_file(tmp_path, edges + 1.25e-9), time, divclk, bits, VDD)


def test_ratio_file_missing_an_edge_fails(tmp_path):
    time, divclk, bits, edges = wires(SEQUENCE)
    ratios = modulator.read_ratios(write_ratios(tmp_path / "ratio.txt", np.round(edges[:-3] / 1e-12).astype(int),
                                                SEQUENCE[:-3]))
    with pytest.raises(BenchError):
        modulator.check_code(ratios, time, divclk, bits, VDD)


def test_missing_wave_fails(tmp_path):
    time, divclk, bits, edges = wires(SEQUENCE)
    del bits["ext1"]
    with pytest.raises(BenchError):
        modulator.check_code(ratio_file(tmp_path, edges), time, divclk, bits, VDD)

# HARNESS BUILD


@pytest.mark.parametrize("nint, x", [(11, 0), (20, 0), (16, M), (16, -1)])
def test_out_of_range_words_are_refused(tmp_path, nint, x):
    with pytest.raises(BenchError):
        modulator.compile_harness(tmp_path, "mash_cosim", nint, x)


@pytest.mark.parametrize("band, icp", [(64, 28), (32, -1)])
def test_out_of_range_codes_are_refused(tmp_path, band, icp):
    with pytest.raises(BenchError):
        modulator.compile_harness(tmp_path, "mash_cosim", 16, 0, band=band, icp=icp)


def test_unknown_harness_is_refused(tmp_path):
    with pytest.raises(BenchError):
        modulator.compile_harness(tmp_path, "mash_standard", 16, 1)

# RATIO SEQUENCE


def test_ratio_sequence_holds_reset_then_averages_the_word(tmp_path):
    ratios = modulator.ratio_sequence(tmp_path, 15, 917505, 400)
    # reset, two edges of the reset synchroniser, and the first ratio out of reset
    assert ratios.size == 401 and list(ratios[:4]) == [16] * 4 and ratios[4] != 16
    # the summed error over n words stays within a few counts, so the mean is N within 3/n
    assert abs(ratios[1:].mean() - (15 + 917505 / M)) < 3 / 400
    assert ratios.min() >= 15 - 5 and ratios.max() <= 15 + 6


def test_ratio_sequence_of_another_word_differs(tmp_path):
    low = modulator.ratio_sequence(tmp_path / "low", 15, M // 4 + 1, 200)
    high = modulator.ratio_sequence(tmp_path / "high", 15, 917505, 200)
    assert abs(low[1:].mean() - 15.25) < 3 / 200 and high[1:].mean() > low[1:].mean() + 0.5

# NGSPICE RUNS


def run_deck(folder, deck, params, kit):
    """Run a deck in its own folder with a typical-corner header, as a bench run would."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    lines = ([f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"] if kit else []) + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / "header.spice").write_text(f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd={VDD}\n"
                                         ".param rscale=1 cscale=1 cwire=0.15e-15\n")
    (folder / "cells.spice").write_text("")
    (folder / "run.spice").write_text("".join(f".param {name}={value}\n" for name, value in params.items()))
    (folder / "deck.sp").symlink_to(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failures = [line for line in log.split("\n") if spicerun.FAILURE.search(line)]
    assert done.returncode == 0 and not failures, failures[:2]
    return spicerun.read_table(folder / "wave.txt")


def test_demo_deck_carries_the_ratio_file(tmp_path):
    modulator.compile_harness(tmp_path, "mash_cosim", 16, M // 4 + 1)
    table = run_deck(tmp_path, ROOT / "bench" / "decks" / "cosim_demo.sp",
                     {"tstop": "40n", "divclk_period": "2.5n"}, kit=True)
    assert table[-1, 0] >= 40e-9 * (1 - 1e-6)
    ratios = modulator.read_ratios(tmp_path / "ratio.txt")
    names = ["divclk", "p3", "p2", "p1", "p0", "ext1", "ext0"]
    waves = {name: table[:, column + 1] for column, name in enumerate(names)}
    assert modulator.check_code(ratios, table[:, 0], waves["divclk"], waves, VDD) >= 12
    # both EXT codes of 13 to 20 appear, so a stuck EXT bit would show
    assert set(ratios.ext) == {0, 1}


def test_spread_harness_moves_the_word_from_the_first_edge(tmp_path):
    modulator.compile_harness(tmp_path, "mash_cosim", 15, 917505, spread=True)
    run_deck(tmp_path, ROOT / "bench" / "decks" / "cosim_demo.sp", {"tstop": "20n", "divclk_period": "2.5n"}, kit=True)
    ratios = modulator.read_ratios(tmp_path / "ratio.txt")
    # 0.5% of N = 16 over 4,000 cycles is 20.97 LSB a cycle
    assert ratios.word.size >= 5 and np.all(ratios.word < 15 * M + 917505)
    assert set(-np.diff(ratios.word)) <= {20, 21}


def test_only_the_cosim_harness_spreads(tmp_path):
    with pytest.raises(BenchError):
        modulator.compile_harness(tmp_path, "ratio_sequence", 15, 917505, spread=True)
