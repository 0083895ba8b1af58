import numpy as np
import pytest

import mode_div
import spicerun
from spicerun import BenchError

VDD = 0.7
CASES = spicerun.ROOT / "tests" / "cases"


def divclk_table(counts, period=125e-12, high=None, points=40):
    """time, FIN and DIVCLK columns: DIVCLK rises every counts[k] input periods and stays high high[k] periods."""
    high = high or [2] * len(counts)
    rises = np.concatenate([[0], np.cumsum(counts)]) + 3
    stop = (rises[-1] + 4) * period
    time = np.linspace(0, stop, int(stop / period * points) + 1)
    fin = VDD * (np.mod(time / period, 1) < 0.5)
    divclk = np.zeros_like(time)
    for rise, length in zip(rises, high + [2]):
        divclk[(time >= rise * period) & (time < (rise + length) * period)] = VDD
    return np.column_stack([time, fin, divclk])


# CONTROLS


def test_controls_of_each_range():
    assert mode_div.controls(16) == {"p0": 0, "p1": 0, "p2": 0, "p3": 0, "ext0": 0, "ext1": 0}
    assert mode_div.controls(25) == {"p0": 1, "p1": 0, "p2": 0, "p3": 1, "ext0": 0, "ext1": 0}
    assert mode_div.controls(15) == {"p0": 1, "p1": 1, "p2": 1, "p3": 0, "ext0": 1, "ext1": 0}
    assert mode_div.controls(7) == {"p0": 1, "p1": 1, "p2": 0, "p3": 0, "ext0": 1, "ext1": 1}
    assert mode_div.controls(4) == {"p0": 0, "p1": 0, "p2": 0, "p3": 0, "ext0": 1, "ext1": 1}


def test_controls_reject_ratios_outside_the_range():
    with pytest.raises(BenchError):
        mode_div.controls(3)
    with pytest.raises(BenchError):
        mode_div.controls(32)


# SCHEDULE


def test_schedule_places_each_launch_in_the_count_after_its_edge():
    period = 100e-12
    reset = mode_div.RESET_RATIO * period
    edges, changes = mode_div.schedule(1e-9, period, [(4, mode_div.NORMAL), (7, mode_div.LATE), (31, mode_div.EARLY)])
    assert edges == pytest.approx([1e-9, 1e-9 + reset, 1.4e-9 + reset, 2.1e-9 + reset, 5.2e-9 + reset])
    assert changes[0] == (pytest.approx(1e-9 + mode_div.LOGIC_DELAY), 4)
    assert changes[1] == (pytest.approx(1.4e-9 + reset - mode_div.SETUP), 7)
    assert changes[2] == (pytest.approx(1.4e-9 + reset), 31)


def test_program_steps_only_the_bits_that_change(tmp_path):
    assert mode_div.RESET_RATIO == 4
    path = mode_div.program_deck([(1e-9, 17), (2e-9, 15)], VDD, tmp_path / "program.spice")
    lines = {line.split()[0]: line for line in path.read_text().splitlines()}
    assert len(lines) == 6
    assert all(lines[f"vsource_{bit}"].split()[1] == f"source_{bit}" for bit in mode_div.BITS)
    start = 1e-9 - mode_div.BUFFER_DELAY - mode_div.EDGE / 2
    assert f"pwl(0 0 {start:.6e} 0 {start + mode_div.EDGE:.6e} 0.7)" in lines["vsource_p0"]
    assert lines["vsource_p3"].endswith("pwl(0 0)")
    assert lines["vsource_ext0"].startswith("vsource_ext0 source_ext0 0 pwl(0 0.7 ") and lines["vsource_ext0"].count(" 0.7") == 3
    assert lines["vsource_ext1"].startswith("vsource_ext1 source_ext1 0 pwl(0 0.7 ") and lines["vsource_ext1"].count(" 0.7") == 2


def test_program_covers_the_row():
    counts = [mode_div.RESET_RATIO] + [ratio for ratio, _ in mode_div.PROGRAM]
    assert {4, 7, 8, 16, 25, 31} <= set(counts)
    text = " ".join(map(str, counts))
    assert " 16 15 16 " in text and " 8 7 8 " in text
    ranges = [mode_div.controls(ratio)["ext0"] + mode_div.controls(ratio)["ext1"] for ratio in counts]
    crossings = {timing for (ratio, timing), before, after in zip(mode_div.PROGRAM, ranges, ranges[1:])
                 if abs(after - before) == 2}
    assert crossings == {mode_div.EARLY, mode_div.LATE}


# COUNTS


def test_counts_of_a_known_sequence():
    table = divclk_table([16, 15, 16, 8, 7, 8])
    edges = mode_div.divclk_edges(table, VDD)
    assert mode_div.cycle_counts(edges, 125e-12) == [16, 15, 16, 8, 7, 8]
    assert mode_div.cycle_counts(edges, 250e-12) == [8, None, 8, 4, None, 4]


def test_counts_use_rising_edges():
    table = divclk_table([16, 15, 16], high=[2, 3, 2])
    assert mode_div.cycle_counts(mode_div.divclk_edges(table, VDD), 125e-12) == [16, 15, 16]
    table[:, 2] = VDD - table[:, 2]
    assert mode_div.cycle_counts(mode_div.divclk_edges(table, VDD), 125e-12) == [17, 14, 16]


def test_errors_against_the_expected_counts():
    period = 125e-12
    edges = mode_div.divclk_edges(divclk_table([16, 15, 8, 8, 7, 8]), VDD)
    anchor = edges[0]
    assert mode_div.count_errors(edges, anchor, [16, 15, 8, 8, 7, 8], period) == 0
    assert mode_div.count_errors(edges, anchor, [16, 15, 16, 8, 7, 8], period) == 1
    assert mode_div.count_errors(edges, anchor + 2 * period / 5, [16, 15, 8, 8, 7, 8], period) == 0
    assert mode_div.count_errors(edges[:4], anchor, [16, 15, 8, 8, 7, 8], period) == 3
    assert mode_div.count_errors([], anchor, [16, 15], period) == 2


def test_errors_need_an_edge_at_the_anchor():
    edges = mode_div.divclk_edges(divclk_table([16, 16]), VDD)
    with pytest.raises(BenchError):
        mode_div.count_errors(edges, edges[0] + 60e-12, [16, 16], 100e-12)


def test_counts_reject_edges_out_of_order():
    with pytest.raises(BenchError):
        mode_div.cycle_counts([2e-9, 1e-9], 125e-12)


# BAD WAVES


def test_divclk_that_does_not_swing_fails():
    table = divclk_table([16, 16])
    table[:, 2] = 0.3 + 0.1 * table[:, 2]
    with pytest.raises(BenchError):
        mode_div.divclk_edges(table, VDD)


def test_wave_without_divclk_fails():
    with pytest.raises(BenchError):
        mode_div.divclk_edges(divclk_table([16, 16])[:, :2], VDD)


@pytest.mark.parametrize("name", ["waveform_empty.txt", "waveform_garbled.txt", "waveform_truncated.txt", "missing.txt"])
def test_missing_or_garbled_wave_file_fails(name):
    with pytest.raises(BenchError):
        mode_div.divclk_edges(spicerun.read_table(CASES / name), VDD)
