import os
from pathlib import Path

import numpy as np
import pytest

import mode_power
import modulator
from mode_loop import FRACTION, NINT
from spicerun import BenchError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
M = modulator.MODULUS
# Currents of the groups in each counted cycle, A: ring, d2s, output buffers, divider, front end
LEVELS = np.array([2.5e-3, 1.2e-3, 1.5e-3, 0.6e-3, 0.2e-3])
# Lengths of the DIVCLK cycles, s: two before the aligned edge, the five counted, one after
CYCLES = np.array([2.4e-9, 4.0e-9, 4.1e-9, 3.9e-9, 4.05e-9, 3.95e-9, 4.0e-9, 4.0e-9])
FIRST_EDGE = 0.5e-9


def supply_table(weights=(1.0, 1.5, 0.5, 2.0, 1.0), outside=1.0, unmetered=0.0, ripple=0.0):
    """Time, DIVCLK, pin and group currents; counted cycle k draws LEVELS times weights[k].

    DIVCLK has 10 ps edges centred on the cycle boundaries. More than 2 ps outside the counted cycles every current
    is multiplied by outside. unmetered adds a current at the pin that no group sees, and ripple a sine of 16
    periods a cycle on the ring.
    """
    edges = FIRST_EDGE + np.concatenate([[0], np.cumsum(CYCLES)])
    corners = np.concatenate([[edges[0] - 5e-12]] + [[begin - 5e-12, begin + 5e-12, begin + length / 2 - 5e-12,
                                                      begin + length / 2 + 5e-12]
                                                     for begin, length in zip(edges[:-1], CYCLES)])
    levels = np.concatenate([[0.0]] + [[0.0, VDD, VDD, 0.0]] * CYCLES.size)
    grid = np.arange(0, edges[-1] + 1e-9, 5e-12)
    time = np.unique(np.concatenate([grid, corners, edges]))
    divclk = np.interp(time, corners, levels)
    groups = np.tile(LEVELS, (time.size, 1))
    for cycle, weight in enumerate(weights):
        close = edges[2 + cycle] + (2e-12 if cycle == len(weights) - 1 else 0.0)
        inside = (time >= edges[1 + cycle]) & (time < close)
        groups[inside] = LEVELS * weight
        if ripple:
            phase = (time[inside] - edges[1 + cycle]) / CYCLES[1 + cycle]
            groups[inside, 0] += ripple * np.sin(2 * np.pi * 16 * phase)
    far = (time < edges[1] - 2e-12) | (time > edges[1 + len(weights)] + 2e-12)
    groups[far] *= outside
    pin = groups.sum(axis=1) + unmetered
    return np.column_stack([time, divclk, pin, groups]), edges[1]


def expected_power(weights=(1.0, 1.5, 0.5, 2.0, 1.0)):
    """Each group's power over the five counted cycles, weighted by their lengths."""
    lengths = CYCLES[1:6]
    return VDD * LEVELS * np.dot(weights, lengths) / lengths.sum()


# POWER OVER THE COUNTED CYCLES
def test_known_currents_give_their_power():
    table, aligned = supply_table(ripple=1e-3)
    power = mode_power.supply_power(table, VDD, aligned)
    found = [power[name] for name in mode_power.GROUPS]
    assert found == pytest.approx(expected_power(), rel=1e-4)
    assert power["pin"] == pytest.approx(expected_power().sum(), rel=1e-4)


def test_the_window_is_the_counted_cycles():
    table, aligned = supply_table()
    power = mode_power.supply_power(table, VDD, aligned)
    assert power["start"] == pytest.approx(aligned, abs=1e-13)
    assert power["end"] - power["start"] == pytest.approx(CYCLES[1:6].sum(), abs=1e-13)


def test_currents_outside_the_window_do_not_count():
    table, aligned = supply_table()
    heavy, _ = supply_table(outside=10.0)
    assert mode_power.supply_power(heavy, VDD, aligned)["pin"] == pytest.approx(
        mode_power.supply_power(table, VDD, aligned)["pin"], rel=1e-12)


def test_a_cycle_inside_the_window_counts():
    table, aligned = supply_table()
    heavier, _ = supply_table(weights=(1.0, 1.5, 0.5, 2.0, 2.0))
    assert mode_power.supply_power(heavier, VDD, aligned)["pin"] > 1.1 * mode_power.supply_power(table, VDD, aligned)["pin"]


def test_mean_power_of_a_ramp():
    time = np.linspace(0, 10e-9, 11)
    current = np.linspace(0, 10e-3, 11)
    # 1 mA/ns from 2.5 to 7.5 ns has a mean of 5 mA
    assert mode_power.mean_power(time, current, VDD, 2.5e-9, 7.5e-9) == pytest.approx(VDD * 5e-3, rel=1e-9)


def test_a_window_past_the_wave_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(BenchError):
        mode_power.mean_power(time, np.ones(11), VDD, 2e-9, 11e-9)


def test_a_wave_short_of_the_fifth_edge_fails():
    table, aligned = supply_table()
    end = mode_power.supply_power(table, VDD, aligned)["end"]
    with pytest.raises(BenchError):
        mode_power.supply_power(table[table[:, 0] < end - 50e-12], VDD, aligned)


def test_a_wave_aligned_to_another_edge_fails():
    table, aligned = supply_table()
    with pytest.raises(BenchError):
        mode_power.supply_power(table, VDD, aligned + CYCLES[1])


# SHARES
def test_shares_sum_to_the_total():
    table, aligned = supply_table()
    figures = mode_power.shares(mode_power.supply_power(table, VDD, aligned), 2.0e-3)
    parts = [figures[f"{name}_mw"] for name in mode_power.GROUPS] + [figures["logic_mw"]]
    assert sum(parts) == pytest.approx(figures["total_mw"], rel=mode_power.GROUP_SUM_TOLERANCE)
    assert figures["total_mw"] == pytest.approx(expected_power().sum() * 1e3 + 2.0, rel=1e-4)


def test_a_device_on_no_meter_fails():
    table, aligned = supply_table(unmetered=0.1e-3)
    with pytest.raises(BenchError):
        mode_power.supply_power(table, VDD, aligned)


def test_a_meter_turned_round_fails():
    table, aligned = supply_table()
    table[:, 6] *= -1
    table[:, 2] = table[:, 3:].sum(axis=1)
    with pytest.raises(BenchError):
        mode_power.supply_power(table, VDD, aligned)


# SUPPLY FILE
def test_supply_file_reads_back(tmp_path):
    table, _ = supply_table()
    path = tmp_path / "supply.txt"
    np.savetxt(path, table, header="time v(divclk) i(vcore) ring d2s obuf div front", comments="")
    assert np.allclose(mode_power.read_supply(path), table)


@pytest.mark.parametrize("name", ["supply_garbled.txt", "supply_truncated.txt", "waveform_empty.txt", "missing.txt"])
def test_bad_supply_files_fail(name):
    with pytest.raises(BenchError):
        mode_power.read_supply(CASES / name)


def test_a_supply_file_short_of_columns_fails(tmp_path):
    table, _ = supply_table()
    path = tmp_path / "supply.txt"
    np.savetxt(path, table[:, :3], header="time v(divclk) i(vcore)", comments="")
    with pytest.raises(BenchError):
        mode_power.read_supply(path)


# SPREADING
def ratio_rows(steps, unspread=NINT * M + FRACTION):
    """Ratio rows at 4 ns edges from 2 ns, whose words fall by the given steps from 30 LSB below unspread."""
    words = unspread - 30 - np.concatenate([[0], np.cumsum(steps)])
    time = 2e-9 + 4e-9 * np.arange(words.size)
    size = words.size
    return modulator.Ratios(time, np.full(size, 16), np.zeros(size, int), np.zeros(size, int), words), time


def test_a_spreading_word_passes():
    ratios, time = ratio_rows([21, 21, 20, 21, 21, 21, 21])
    # the run ends at the sixth edge, before the harness logs it
    assert list(mode_power.spread_steps(ratios, time[1], time[6])) == [21, 21, 20, 21, 21]


@pytest.mark.parametrize("steps", [[0] * 7, [-21] * 7, [21, 21, 0, 21, 21, 21, 21], [42] * 7])
def test_a_word_that_does_not_spread_fails(steps):
    ratios, time = ratio_rows(steps)
    with pytest.raises(BenchError):
        mode_power.spread_steps(ratios, time[1], time[6])


def test_a_word_at_the_unspread_value_fails():
    ratios, time = ratio_rows([21] * 7, unspread=NINT * M + FRACTION + 100)
    with pytest.raises(BenchError):
        mode_power.spread_steps(ratios, time[1], time[6])


def test_ratio_rows_missing_an_edge_fail():
    ratios, time = ratio_rows([21] * 7)
    keep = np.arange(time.size) != 3
    ratios = modulator.Ratios(*(getattr(ratios, name)[keep] for name in ("time", "ratio", "p", "ext", "word")))
    with pytest.raises(BenchError):
        mode_power.spread_steps(ratios, time[1], time[6])


def test_ratio_rows_short_of_the_window_fail():
    ratios, time = ratio_rows([21] * 7)
    with pytest.raises(BenchError):
        mode_power.spread_steps(ratios, time[1], time[-1] + 4e-9)


# LOGIC REPORT
def routed_before(path, tmp_path, seconds=-60):
    """A stand-in for the routed layout, older than the report by the given seconds (newer when positive)."""
    routed = tmp_path / "6_final.odb"
    routed.write_text("")
    stamp = Path(path).stat().st_mtime + seconds
    os.utime(routed, (stamp, stamp))
    return routed


def test_report_power_total_is_read(tmp_path):
    # OpenSTA's report_power of three asap7 cells at 4.0 GHz
    routed = routed_before(CASES / "logic_power.rpt", tmp_path)
    assert mode_power.read_logic_power(CASES / "logic_power.rpt", routed) == pytest.approx(6.29e-6, rel=1e-9)


def test_a_report_older_than_the_layout_fails(tmp_path):
    path = tmp_path / "logic_power.rpt"
    path.write_text((CASES / "logic_power.rpt").read_text())
    with pytest.raises(BenchError, match="older than the routed layout"):
        mode_power.read_logic_power(path, routed_before(path, tmp_path, seconds=60))


def test_a_report_without_its_layout_fails(tmp_path):
    with pytest.raises(BenchError, match="routed layout .* is missing"):
        mode_power.read_logic_power(CASES / "logic_power.rpt", tmp_path / "6_final.odb")


@pytest.mark.parametrize("name", ["logic_power_no_total.rpt", "logic_power_garbled.rpt", "logic_power_truncated.rpt",
                                  "waveform_empty.txt", "missing.rpt"])
def test_bad_reports_fail(name, tmp_path):
    path = CASES / name
    routed = routed_before(path, tmp_path) if path.exists() else tmp_path / "6_final.odb"
    with pytest.raises(BenchError, match="make flow"):
        mode_power.read_logic_power(path, routed)


def test_a_report_whose_parts_miss_its_total_fails(tmp_path):
    path = tmp_path / "logic_power.rpt"
    path.write_text((CASES / "logic_power.rpt").read_text().replace("6.29e-06 100.0%", "1.26e-05 100.0%"))
    with pytest.raises(BenchError):
        mode_power.read_logic_power(path, routed_before(path, tmp_path))
