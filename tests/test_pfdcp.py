import re
from pathlib import Path

import numpy as np
import pytest

import mode_pfdcp
from spicerun import BenchError, Corner, read_table

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def pump_wave(widths, amplitude=28e-6, leakage=10e-9, step=0.5e-12):
    """Pump current of one pulse a cycle after its REF edge, widths signed (negative for down), as the deck writes it."""
    cycles = mode_pfdcp.SETTLE_CYCLES + len(widths)
    stop = mode_pfdcp.FIRST_EDGE - 1e-9 + cycles * mode_pfdcp.PERIOD
    time = np.arange(0, stop + step / 2, step)
    current = np.full_like(time, leakage)
    for cycle, width in enumerate([0.0] * mode_pfdcp.SETTLE_CYCLES + list(widths)):
        edge = mode_pfdcp.FIRST_EDGE + cycle * mode_pfdcp.PERIOD
        inside = (time >= edge) & (time < edge + abs(width))
        current[inside] += np.sign(width) * amplitude
    return time, current


# PUMP SWEEP


def bits_table():
    return read_table(CASES / "pump_bits.txt")


def test_sweep_reads_each_bit_with_its_sign():
    vctrl, up, down, idle = mode_pfdcp.sweep_currents(bits_table())
    assert vctrl == pytest.approx([0.15, 0.35, 0.55])
    assert up.shape == down.shape == (6, 3)
    assert up[0] == pytest.approx([0.95e-6, 1.00e-6, 1.02e-6])
    assert up[1, 1] == pytest.approx(2.08e-6)
    assert down[5, 0] == pytest.approx(32 * 0.96e-6)
    assert idle == pytest.approx([-2e-12, 1e-11, 5e-11])


def test_garbled_sweep_fails():
    with pytest.raises(BenchError):
        read_table(CASES / "pump_bits_garbled.txt")


def test_sweep_with_a_missing_column_fails():
    with pytest.raises(BenchError):
        mode_pfdcp.sweep_currents(bits_table()[:, :-1])


def test_value_at_mid_window():
    vctrl, up, _, _ = mode_pfdcp.sweep_currents(bits_table())
    assert mode_pfdcp.at_voltage(vctrl, up[1], 0.25) == pytest.approx(2.03e-6)
    with pytest.raises(BenchError):
        mode_pfdcp.at_voltage(vctrl, up[1], 0.60)


def test_code_currents_add_their_bits():
    _, up, _, _ = mode_pfdcp.sweep_currents(bits_table())
    currents = mode_pfdcp.code_currents(up, [1, 2, 5, 63])
    assert currents[:, 1] == pytest.approx([1e-6, 2.08e-6, 5e-6, 63.08e-6])
    with pytest.raises(BenchError):
        mode_pfdcp.code_currents(up[:5], [1])


def test_tracking_is_the_worst_code_in_either_order():
    vctrl, up, _, _ = mode_pfdcp.sweep_currents(bits_table())
    codes = np.arange(1, 64)
    units = mode_pfdcp.code_currents(up, codes)[:, 1] / codes
    assert mode_pfdcp.tracking_pct(units, 1e-6) == pytest.approx(4.0)
    assert mode_pfdcp.tracking_pct(units[::-1], 1e-6) == pytest.approx(4.0)
    assert mode_pfdcp.tracking_pct([0.97e-6, 1.02e-6], 1e-6) == pytest.approx(-3.0)
    assert mode_pfdcp.tracking_pct([1.02e-6, 0.97e-6], 1e-6) == pytest.approx(-3.0)
    assert mode_pfdcp.tracking_pct([0.5e-6], 1e-6) == pytest.approx(-50.0)


def test_tracking_rejects_a_dead_or_garbled_pump():
    for units in ([1e-6, 0.0], [1e-6, -1e-6], [1e-6, np.nan], []):
        with pytest.raises(BenchError):
            mode_pfdcp.tracking_pct(units, 1e-6)
    with pytest.raises(BenchError):
        mode_pfdcp.tracking_pct([1e-6], 0.0)


def test_mismatch_over_codes_and_window():
    _, up, down, _ = mode_pfdcp.sweep_currents(bits_table())
    codes = np.arange(1, 64)
    worst = mode_pfdcp.mismatch_pct(mode_pfdcp.code_currents(up, codes), mode_pfdcp.code_currents(down, codes))
    assert worst == pytest.approx(0.10 / 2.07 * 100, rel=1e-6)


def test_mismatch_is_the_worst_point_in_either_order():
    assert mode_pfdcp.mismatch_pct([10e-6, 10.2e-6], [10e-6, 10e-6]) == pytest.approx(1.9802, rel=1e-4)
    assert mode_pfdcp.mismatch_pct([10.2e-6, 10e-6], [10e-6, 10e-6]) == pytest.approx(1.9802, rel=1e-4)
    assert mode_pfdcp.mismatch_pct([10e-6, 10e-6], [10.2e-6, 10e-6]) == pytest.approx(1.9802, rel=1e-4)


def test_mismatch_rejects_a_dead_pump():
    with pytest.raises(BenchError):
        mode_pfdcp.mismatch_pct([10e-6, 0.0], [10e-6, 0.0])
    with pytest.raises(BenchError):
        mode_pfdcp.mismatch_pct([10e-6], [10e-6, 10e-6])


def test_code_bits():
    assert mode_pfdcp.code_bits(28) == {"bit0": 0, "bit1": 0, "bit2": 1, "bit3": 1, "bit4": 1, "bit5": 0}
    assert mode_pfdcp.code_bits(1)["bit0"] == 1
    for code in (64, -1, 1.5):
        with pytest.raises(BenchError):
            mode_pfdcp.code_bits(code)


# CHARGE PER CYCLE


def test_each_cycle_gets_its_own_pulse():
    widths = [30 * PS, -20 * PS, 0.0, 50 * PS]
    time, current = pump_wave(widths)
    charges = mode_pfdcp.cycle_charges(time, current, len(widths))
    expected = [28e-6 * width + 10e-9 * mode_pfdcp.PERIOD for width in widths]
    assert charges == pytest.approx(expected, rel=1e-3)


def test_a_short_wave_fails():
    time, current = pump_wave([30 * PS, 30 * PS])
    keep = time < time[-1] - 1e-9
    with pytest.raises(BenchError):
        mode_pfdcp.cycle_charges(time[keep], current[keep], 2)
    with pytest.raises(BenchError):
        mode_pfdcp.cycle_charges(time, current[:-1], 2)


def test_pulse_widths():
    time, current = pump_wave([50 * PS])
    start = mode_pfdcp.FIRST_EDGE - 1e-9 + mode_pfdcp.SETTLE_CYCLES * mode_pfdcp.PERIOD
    widths = mode_pfdcp.pulse_widths(time, current / 28e-6, 0.5, start, start + mode_pfdcp.PERIOD)
    assert widths == pytest.approx([50 * PS], abs=1 * PS)


# ZERO CROSSING


def test_zero_crossing_of_a_line():
    offsets = np.arange(-40, 41, 10) * PS
    charges = 28e-6 * (offsets - 7 * PS)
    assert mode_pfdcp.zero_crossing(offsets, charges) == pytest.approx(7 * PS, abs=1e-15)
    order = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    assert mode_pfdcp.zero_crossing(offsets[order], charges[order]) == pytest.approx(7 * PS, abs=1e-15)


def test_zero_crossing_between_unequal_slopes():
    offsets = np.array([-20, -10, 10, 20]) * PS
    charges = np.array([-3.0, -1.0, 3.0, 5.0]) * 1e-16
    assert mode_pfdcp.zero_crossing(offsets, charges) == pytest.approx(-5 * PS, abs=1e-15)


def test_swapped_up_and_down_fail():
    offsets = np.arange(-40, 41, 10) * PS
    with pytest.raises(BenchError, match="swapped"):
        mode_pfdcp.zero_crossing(offsets, -28e-6 * (offsets - 7 * PS))


def test_no_crossing_fails():
    offsets = np.arange(-40, 41, 10) * PS
    with pytest.raises(BenchError):
        mode_pfdcp.zero_crossing(offsets, 28e-6 * (offsets + 60 * PS))
    with pytest.raises(BenchError):
        mode_pfdcp.zero_crossing(offsets, np.full(9, np.nan))
    with pytest.raises(BenchError):
        mode_pfdcp.zero_crossing(offsets[:3], 28e-6 * offsets)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert mode_pfdcp.worst([3 * PS, -5 * PS]) == pytest.approx(-5 * PS)
    assert mode_pfdcp.worst([-5 * PS, 3 * PS]) == pytest.approx(-5 * PS)
    assert mode_pfdcp.worst([5 * PS, -3 * PS]) == pytest.approx(5 * PS)
    with pytest.raises(BenchError):
        mode_pfdcp.worst([])


# FEEDBACK SOURCE


def test_feedback_edges_follow_the_offsets():
    offsets = [-20 * PS, 0.0, 30 * PS]
    line = mode_pfdcp.feedback_source(offsets, 0.7)
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line)[1].split()]
    time, level = np.array(numbers[0::2]), np.array(numbers[1::2])
    rises = time[1:][(level[:-1] == 0) & (level[1:] > 0)] - mode_pfdcp.EDGE
    cycles = mode_pfdcp.SETTLE_CYCLES + len(offsets)
    references = mode_pfdcp.FIRST_EDGE + np.arange(cycles) * mode_pfdcp.PERIOD
    expected = [offsets[0]] * mode_pfdcp.SETTLE_CYCLES + offsets
    assert rises - references == pytest.approx(expected, abs=1e-16)
    assert np.all(np.diff(time) >= 0)


def test_an_offset_past_a_quarter_period_fails():
    with pytest.raises(BenchError):
        mode_pfdcp.feedback_source([1.2e-9], 0.7)


# START OF THE FRONT END


def test_bias_hints_rename_and_interpolate(tmp_path, monkeypatch):
    cor = type("Corner", (), {"folder": tmp_path})()
    nodes = np.array([[0.15, 0.40, 0.10], [0.55, 0.44, 0.50]])
    names = ["v(xbias_off.pgate)", "v(xpump_off.vdump)"]
    monkeypatch.setitem(mode_pfdcp.SWEEPS, str(tmp_path), (None, nodes, names))
    assert mode_pfdcp.bias_hints(cor, 0.25).split("\n")[:2] == [".ic v(xbias.pgate)=0.41", ".ic v(xpump.vdump)=0.2"]
    with pytest.raises(BenchError):
        mode_pfdcp.bias_hints(cor, 0.60)


class FrontEndSimulator:
    """Stands in for ngspice: collapses at the bounds in collapse, else writes a six-column wave of stop."""

    def __init__(self, monkeypatch, tmp_path, collapse=(), error="Timestep too small; time = 1e-08"):
        self.bounds, self.collapse, self.error, self.folder = [], collapse, error, tmp_path
        monkeypatch.setattr(mode_pfdcp, "bias_hints", lambda cor, vctrl: "")
        monkeypatch.setattr(mode_pfdcp.spicerun, "simulate", self.simulate)

    def simulate(self, cor, deck, name, params, extra=(), stop=None):
        self.bounds.append(float(params["tmax"]))
        if float(params["tmax"]) in self.collapse:
            raise BenchError(f"{name}: ngspice doAnalyses: TRAN:  {self.error}")
        time = np.linspace(0, stop, 50)
        table = np.column_stack([time] + [np.zeros_like(time)] * 5)
        return type("Run", (), {"table": lambda run: table})()


def front_end_corner(tmp_path):
    return type("Corner", (), {"folder": tmp_path, "vdd": 0.7})()


def test_a_coarse_run_that_collapses_runs_again_at_the_fine_bound(monkeypatch, tmp_path):
    simulator = FrontEndSimulator(monkeypatch, tmp_path, collapse=(mode_pfdcp.COARSE_STEP,))
    table, offsets = mode_pfdcp.front_end(front_end_corner(tmp_path), 0.15, [0.0, 15 * PS], mode_pfdcp.COARSE_STEP)
    assert simulator.bounds == [mode_pfdcp.COARSE_STEP, mode_pfdcp.MAX_STEP]
    assert table.shape[1] == 6 and offsets == [0.0, 15 * PS]


def test_a_run_that_collapses_at_the_fine_bound_runs_again_finer(monkeypatch, tmp_path):
    simulator = FrontEndSimulator(monkeypatch, tmp_path, collapse=(mode_pfdcp.COARSE_STEP, mode_pfdcp.MAX_STEP))
    mode_pfdcp.front_end(front_end_corner(tmp_path), 0.15, [0.0], mode_pfdcp.COARSE_STEP)
    assert simulator.bounds == [mode_pfdcp.COARSE_STEP, mode_pfdcp.MAX_STEP, mode_pfdcp.MAX_STEP / 2]
    simulator = FrontEndSimulator(monkeypatch, tmp_path, collapse=(mode_pfdcp.MAX_STEP,))
    mode_pfdcp.front_end(front_end_corner(tmp_path), 0.15, [0.0])
    assert simulator.bounds == [mode_pfdcp.MAX_STEP, mode_pfdcp.MAX_STEP / 2]


def test_a_coarse_run_that_holds_runs_once(monkeypatch, tmp_path):
    simulator = FrontEndSimulator(monkeypatch, tmp_path)
    mode_pfdcp.front_end(front_end_corner(tmp_path), 0.15, [0.0], mode_pfdcp.COARSE_STEP)
    assert simulator.bounds == [mode_pfdcp.COARSE_STEP]


def test_a_collapse_at_the_finest_bound_or_another_failure_is_kept(monkeypatch, tmp_path):
    simulator = FrontEndSimulator(monkeypatch, tmp_path, collapse=(mode_pfdcp.MAX_STEP, mode_pfdcp.MAX_STEP / 2))
    with pytest.raises(BenchError, match="too small"):
        mode_pfdcp.front_end(front_end_corner(tmp_path), 0.15, [0.0])
    assert simulator.bounds == [mode_pfdcp.MAX_STEP, mode_pfdcp.MAX_STEP / 2]
    simulator = FrontEndSimulator(monkeypatch, tmp_path, collapse=(mode_pfdcp.COARSE_STEP,), error="no convergence")
    with pytest.raises(BenchError, match="no convergence"):
        mode_pfdcp.front_end(front_end_corner(tmp_path), 0.15, [0.0], mode_pfdcp.COARSE_STEP)
    assert simulator.bounds == [mode_pfdcp.COARSE_STEP]


# MISMATCH SEEDS

CELLS = """* cells
.subckt mamvo_pfd REF FB VDD VSS
NA ref_b REF VSS VSS nmos_lvt l=20n nfin=1
NB ref_b REF VDD VDD pmos_lvt l=20n nfin=4
.ends
.subckt mamvo_lf VCTRL VSS
R1 VCTRL vc1 6.4k
NFORCE vc1 VSS VSS VSS nmos_lvt l=20n nfin=16
.ends
.subckt mamvo_cp IBIAS VCTRL VDD VSS
NSOURCE VCTRL IBIAS VSS VSS nmos_lvt l=40n nfin=2 m=8
CBP VCTRL VSS 2p
.ends
"""


def offsets_of(text, leaf):
    lines = mode_pfdcp.mode_quad.subcircuits(text)[leaf]
    return [float(re.search(r"delvtrand=(\S+)", line)[1]) for line in lines if line.startswith("N")]


def test_a_seed_offsets_every_device_of_the_leaves_alone():
    text = mode_pfdcp.seed_cells(CELLS, 5, 0.015, ("mamvo_pfd", "mamvo_cp"))
    draws = np.random.default_rng(5).standard_normal(3)
    assert offsets_of(text, "mamvo_pfd") == pytest.approx([0.015 * draws[0], 0.0075 * draws[1]], rel=1e-5)
    assert offsets_of(text, "mamvo_cp") == pytest.approx([0.015 / 4 * draws[2]], rel=1e-5)
    assert "delvtrand" not in "\n".join(mode_pfdcp.mode_quad.subcircuits(text)["mamvo_lf"])
    assert "CBP VCTRL VSS 2p" in text and text.count(".subckt") == 3


def test_seeds_differ_and_repeat():
    leaves = ("mamvo_pfd", "mamvo_cp")
    first = mode_pfdcp.seed_cells(CELLS, 5, 0.015, leaves)
    again = mode_pfdcp.seed_cells(CELLS, 5, 0.015, leaves)
    other = mode_pfdcp.seed_cells(CELLS, 6, 0.015, leaves)
    assert first == again and first != other


def test_a_netlist_without_a_leaf_fails():
    with pytest.raises(BenchError, match="mamvo_bias"):
        mode_pfdcp.seed_cells(CELLS, 5, 0.015)


def idle_corner(tmp_path, text):
    def simulate(cor, deck, name, params, extra=(), stop=None):
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        if text is not None:
            (folder / "idle.txt").write_text(text)
        return type("Run", (), {"folder": folder})()
    return simulate


def idle_table(last=0.35, pgate="0.42"):
    return (" v-sweep         ibias           vdd             xbias.pgate     xpump.vbp       n.xpump.nbd#di  vhold#branch\n"
            f" 1.50000000e-01  0.30 0.7 0.41 0.43 0.1 1e-9\n {last:.8e}  0.31 0.7 {pgate} 0.435 0.1 2e-9\n")


def test_the_idle_start_keeps_the_bias_and_pump_nodes_of_the_last_point(monkeypatch, tmp_path):
    monkeypatch.setattr(mode_pfdcp.spicerun, "simulate", idle_corner(tmp_path, idle_table()))
    lines = mode_pfdcp.idle_start(None, 15, 0.35).split("\n")
    assert lines == [".ic v(ibias)=0.31", ".ic v(xbias.pgate)=0.42", ".ic v(xpump.vbp)=0.435", ""]


def test_an_idle_start_without_its_nodes_fails(monkeypatch, tmp_path):
    no_pump = idle_table().replace("xpump.vbp", "vbp      ")
    short = "\n".join(idle_table().split("\n")[:2]) + "\n"
    for text in (None, no_pump, short, idle_table(last=0.30), idle_table(pgate="nan"), idle_table(pgate="0.4x")):
        monkeypatch.setattr(mode_pfdcp.spicerun, "simulate", idle_corner(tmp_path, text))
        with pytest.raises(BenchError):
            mode_pfdcp.idle_start(None, 15, 0.35)


class SeedFrontEnd:
    """Stands in for the front end: net charge per cycle rising through zero at the given error."""

    def __init__(self, monkeypatch, error):
        self.error, self.runs = error, []
        monkeypatch.setattr(mode_pfdcp, "idle_start", lambda cor, code, vctrl: "")
        monkeypatch.setattr(mode_pfdcp, "front_end", self.front_end)

    def front_end(self, cor, vctrl, offsets, max_step, code, start, name):
        self.runs.append(list(offsets))
        offsets = [float(offset) for offset in offsets]
        return np.column_stack(pump_wave([offset - self.error for offset in offsets], leakage=0.0)), offsets


def seed_corner(tmp_path):
    return Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 0.15e-15, 0.015, tmp_path / "header.spice", tmp_path / "cells.spice",
                  tmp_path)


def test_a_seed_reads_its_error_on_either_side(monkeypatch, tmp_path):
    cor = seed_corner(tmp_path)
    for error in (-23 * PS, 14 * PS):
        runs = SeedFrontEnd(monkeypatch, error)
        assert mode_pfdcp.seed_error(cor, None, 15, 0.35) == pytest.approx(error, abs=0.2 * PS)
        assert len(runs.runs) == 1


def test_a_seed_beyond_the_offsets_runs_again_toward_its_zero(monkeypatch, tmp_path):
    cor = seed_corner(tmp_path)
    for error in (-90 * PS, 130 * PS):
        runs = SeedFrontEnd(monkeypatch, error)
        assert mode_pfdcp.seed_error(cor, None, 15, 0.35) == pytest.approx(error, abs=0.5 * PS)
        assert len(runs.runs) == 2 and np.sign(runs.runs[1][0] - runs.runs[0][0]) == np.sign(error)
    SeedFrontEnd(monkeypatch, -400 * PS)
    with pytest.raises(BenchError):
        mode_pfdcp.seed_error(cor, None, 15, 0.35)


# TRIM CODE


def trim_corner(monkeypatch, tmp_path, low, high, vdd=0.7):
    monkeypatch.setattr(mode_pfdcp.mode_ring, "band_search", lambda cor, target: 24 if target == 4e9 else -1)
    monkeypatch.setattr(mode_pfdcp.mode_ring, "tune", lambda cor, band, vctrls, name: [low, high])
    cor = seed_corner(tmp_path)
    cor.vdd = vdd
    return cor


def test_the_trim_code_follows_the_gain_between_the_taps(monkeypatch, tmp_path):
    # 3 GHz/V at 0.7 V over the 0.18 VDD between the taps gives ICP0 = 28, and twice the gain half of it
    cor = trim_corner(monkeypatch, tmp_path, 3.8e9, 3.8e9 + 3e9 * 0.18 * 0.7)
    band, gain, code = mode_pfdcp.trim_code(cor)
    assert (band, code) == (24, 28) and gain == pytest.approx(3e9)
    cor = trim_corner(monkeypatch, tmp_path, 3.8e9, 3.8e9 + 6e9 * 0.18 * 0.7)
    assert mode_pfdcp.trim_code(cor)[2] == 14
    cor = trim_corner(monkeypatch, tmp_path, 3.8e9, 3.8e9 + 5.72e9 * 0.18 * 0.7)
    assert mode_pfdcp.trim_code(cor)[2] == 15


def test_a_trim_code_from_a_falling_or_flat_ring_fails(monkeypatch, tmp_path):
    for low, high in ((4.2e9, 3.8e9), (4e9, 4e9), (4e9, 4e9 + 1e6)):
        cor = trim_corner(monkeypatch, tmp_path, low, high)
        with pytest.raises(BenchError):
            mode_pfdcp.trim_code(cor)
