import json
import re
from pathlib import Path

import numpy as np
import pytest

import mode_loop
from model.loop import TuningCurve, step_response
from model.loopfilter import LoopFilter
from model.pump import PumpFit
from spicerun import BenchError

LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
ref_ideal                                    0
xcp.vbp                               0.434599
vctrl                                 0.349445
xlf.vc1                               0.349445
up                                    0.699991
dn                                    0.699991
xpfd.rst                              0.350166
xpfd.u_mq                             0.397981
xbias.vref                            0.383665
ibias                                 0.255948
fb                                           0
ref                                          0
xref.mid                                   0.7
n.xcp.nnd2#t                                 0
vsupply#branch                    -1.23456e-05
"""

# OPERATING POINT


def test_log_state_gives_each_node_but_those_skipped():
    state = mode_loop.log_state(LOG, mode_loop.HINTS_SKIPPED)
    assert state["xcp.vbp"] == pytest.approx(0.434599) and state["up"] == pytest.approx(0.699991)
    assert not any(name in state for name in ("vdd", "ref_ideal", "vctrl", "xlf.vc1"))
    assert not any("#" in name for name in state) and len(state) == 10


def test_a_log_with_no_solution_fails():
    with pytest.raises(BenchError):
        mode_loop.log_state("Circuit: x\nno analysis\n", mode_loop.HINTS_SKIPPED)


def test_cards_name_each_node():
    assert mode_loop.cards({"xcp.vbp": 0.4346, "up": 0.0}, ".ic") == ".ic v(xcp.vbp)=0.4346\n.ic v(up)=0\n"


# FRONT END AT REST


def rest_table(pump_drift=0.0, keeper_drift=0.0):
    time = np.linspace(0, 4e-9, 41)
    names = ["time", "vdd", "xcp.vbp", "xpfd.dmk_p", "vsupply#branch"] + [f"xcp.n{index}" for index in range(10)]
    table = np.column_stack([time, np.full_like(time, 0.7), 0.43 + pump_drift * time / 4e-9,
                             0.73 - keeper_drift * time / 4e-9, np.full_like(time, -1e-5)]
                            + [np.full_like(time, 0.1 * index) for index in range(10)])
    return names, table


def test_a_front_end_at_rest_gives_its_last_row():
    names, table = rest_table(keeper_drift=20e-3)
    state = mode_loop.still_state(names, table, mode_loop.HINTS_SKIPPED, mode_loop.STILL_NODES)
    assert state["xcp.vbp"] == pytest.approx(0.43) and state["xpfd.dmk_p"] == pytest.approx(0.71)
    assert "vdd" not in state and "vsupply#branch" not in state


def test_a_pump_still_moving_fails():
    names, table = rest_table(pump_drift=10e-3)
    with pytest.raises(BenchError, match="xcp.vbp"):
        mode_loop.still_state(names, table, mode_loop.HINTS_SKIPPED, mode_loop.STILL_NODES)


def test_a_state_whose_names_do_not_match_fails():
    names, table = rest_table()
    with pytest.raises(BenchError):
        mode_loop.still_state(names[:-1], table, mode_loop.HINTS_SKIPPED, mode_loop.STILL_NODES)


# SETTLING RECORD

PERIOD = 1 / (mode_loop.RATIO * mode_loop.REFERENCE)


def settling_table(counts, loop_error, vdd=0.7):
    """Square waves of REF and FB whose FB edges lie at the counts' quantization plus a loop error."""
    first = 2e-9
    fb = first + np.concatenate([[0.0], np.cumsum(counts)]) * PERIOD
    ref = first + PERIOD + np.arange(fb.size + 1) / mode_loop.REFERENCE
    # an ideal divider by the mean ratio puts FB at ref - PERIOD, which the loop shifts by loop_error
    quantization = fb - (first + np.arange(fb.size) * mode_loop.RATIO * PERIOD)
    fb = ref[:fb.size] + quantization - quantization.mean() + loop_error
    time = np.sort(np.concatenate([np.arange(0, ref[-1] + 1e-9, 50e-12), ref - 1e-12, ref + 1e-12, fb - 1e-12, fb + 1e-12]))
    wave = lambda edges: vdd * (((time[:, None] >= edges) & (time[:, None] < edges + 1e-9)).any(axis=1))
    table = np.column_stack([time, wave(ref), wave(fb), np.full_like(time, 0.35), np.full_like(time, 0.35),
                             np.zeros_like(time), np.zeros_like(time)])
    return table, fb[0]


def ratios(count):
    pattern = np.array([16, 15, 17, 16, 15, 16, 17, 15])
    return np.resize(pattern, count)


@pytest.fixture
def short_run(monkeypatch):
    monkeypatch.setattr(mode_loop, "SETTLE_CYCLES", 30)
    monkeypatch.setattr(mode_loop, "LAST_CYCLES", 10)


@pytest.mark.parametrize("loop_error", [12e-12, -7e-12])
def test_the_record_takes_the_quantization_out(short_run, loop_error):
    sequence = ratios(40)
    table, aligned = settling_table(sequence[1:31], loop_error)
    record = mode_loop.settling_record(table, 0.7, sequence, aligned, PERIOD)
    assert record["ref"].size == 31 and record["counts"].size == 30
    phase, raw, _ = mode_loop.lock_figures(record)
    assert phase == pytest.approx(loop_error, abs=0.05e-12)
    assert abs(raw - loop_error) > 1e-12


def test_a_record_aligned_to_another_edge_fails(short_run):
    sequence = ratios(40)
    table, aligned = settling_table(sequence[1:31], 0.0)
    with pytest.raises(BenchError):
        mode_loop.settling_record(table, 0.7, sequence, aligned + PERIOD, PERIOD)


def test_a_short_record_fails(short_run):
    sequence = ratios(40)
    table, aligned = settling_table(sequence[1:20], 0.0)
    with pytest.raises(BenchError):
        mode_loop.settling_record(table, 0.7, sequence, aligned, PERIOD)


# RECORD FOR THE MODEL


def record():
    sequence = ratios(40)
    table, aligned = settling_table(sequence[1:31], 5e-12)
    data = mode_loop.settling_record(table, 0.7, sequence, aligned, PERIOD)
    return data | {"vpreset": 0.35, "icp_code": 14}


class Corner:
    name, vdd, temp, rscale, cscale = "tt", 0.7, 25.0, 1.0, 1.0


def test_the_record_reads_back(short_run, tmp_path):
    controls, curve = np.linspace(0.15, 0.55, 5), np.linspace(3.2e9, 4.8e9, 5)
    mode_loop.write_record(tmp_path, Corner, record(), 20, controls, curve, 1.0e-6)
    data = mode_loop.read_record(tmp_path)
    assert data["band"] == 20 and data["icp_code"] == 14 and data["counts"].dtype.kind == "i"
    assert data["phase_error"] == pytest.approx(np.full(31, 5e-12), abs=0.05e-12)
    assert data["f_preset"] == pytest.approx(4.0e9) and data["phase_step"] == pytest.approx(PERIOD)
    quantization = np.concatenate([[0.0], np.cumsum(data["counts"] - mode_loop.RATIO)]) * PERIOD
    assert data["phase_error_from_first"] == pytest.approx(data["fb_edges"] - quantization - data["ref_edges"])


def test_a_missing_or_garbled_record_fails(short_run, tmp_path):
    with pytest.raises(BenchError):
        mode_loop.read_record(tmp_path)
    (tmp_path / mode_loop.RECORD).write_text("{\"fref\": 250e6, ")
    with pytest.raises(BenchError):
        mode_loop.read_record(tmp_path)


def test_a_record_lacking_a_field_fails(short_run, tmp_path):
    controls, curve = np.linspace(0.15, 0.55, 5), np.linspace(3.2e9, 4.8e9, 5)
    path = mode_loop.write_record(tmp_path, Corner, record(), 20, controls, curve, 1.0e-6)
    data = json.loads(path.read_text())
    del data["counts"]
    path.write_text(json.dumps(data))
    with pytest.raises(BenchError, match="counts"):
        mode_loop.read_record(tmp_path)


# MODEL COMPARISON

FILTER = LoopFilter(6.4e3, 28e-12, 1.2e-12)
PUMP = PumpFit.plain(0.7, 20e-6, 20e-6)


def model_record(folder, offset=0.0, cycles=110, step=PERIOD):
    """A settle.json whose response is the model's own after the given step, moved from the second cycle on by
    offset times one VCO period."""
    counts = ratios(cycles + 2)
    data = {"fref": mode_loop.REFERENCE, "ratio": mode_loop.RATIO, "band": 20, "icp_code": 1, "icp_unit": 20e-6,
            "vpreset": 0.35, "f_preset": 3.968e9, "phase_step": PERIOD, "r1": FILTER.r1, "c1": FILTER.c1,
            "c2": FILTER.c2, "curve_vctrl": [0.1, 0.35, 0.6], "curve_hz": [3.3e9, 3.97e9, 4.6e9]}
    curve = TuningCurve(0.7, data["curve_vctrl"], data["curve_hz"])
    response = step_response(curve, 0.35, PUMP, 1, FILTER, counts, mode_loop.RATIO, step, cycles, frequency=3.968e9)
    errors = response.errors.copy()
    errors[1:] += offset * PERIOD
    errors = errors.tolist()
    # The settling run keeps one count fewer than its edges
    data |= {"counts": counts[:cycles - 1].tolist(), "ref_edges": response.reference.tolist(),
             "fb_edges": response.feedback.tolist(), "phase_error": errors, "phase_error_from_first": errors,
             "quantization": errors}
    path = Path(folder) / mode_loop.RECORD
    path.write_text(json.dumps(data))
    return path


def test_the_model_agrees_with_its_own_response(tmp_path):
    model_record(tmp_path)
    share, response, record = mode_loop.agreement(tmp_path, 0.7, PUMP, FILTER)
    assert share == pytest.approx(0.0, abs=1e-6)
    # The response moves: the comparison is not of two flat lines
    assert response.errors[0] == pytest.approx(-PERIOD, rel=1e-6) and abs(response.errors[20]) < 0.1 * PERIOD


def test_the_model_starts_from_the_runs_own_step(tmp_path):
    model_record(tmp_path, step=1.07 * PERIOD)
    share, response, _ = mode_loop.agreement(tmp_path, 0.7, PUMP, FILTER)
    assert share == pytest.approx(0.0, abs=1e-6)
    assert response.errors[0] == pytest.approx(-1.07 * PERIOD, rel=1e-6)


@pytest.mark.parametrize("step", [PERIOD, 1.07 * PERIOD])
def test_a_response_moved_by_a_share_of_the_period_reads_that_share(tmp_path, step):
    model_record(tmp_path, offset=-0.12, step=step)
    share, _, _ = mode_loop.agreement(tmp_path, 0.7, PUMP, FILTER)
    assert share == pytest.approx(12.0, rel=1e-4)


def test_a_model_with_twice_the_pump_disagrees(tmp_path):
    model_record(tmp_path)
    share, _, _ = mode_loop.agreement(tmp_path, 0.7, PumpFit.plain(0.7, 40e-6, 40e-6), FILTER)
    assert share > 20.0


def test_a_run_whose_reference_leads_fails(tmp_path):
    model_record(tmp_path, step=-0.5 * PERIOD)
    with pytest.raises(BenchError):
        mode_loop.agreement(tmp_path, 0.7, PUMP, FILTER)


def test_a_record_shorter_than_the_window_fails(tmp_path):
    model_record(tmp_path, cycles=90)
    with pytest.raises(BenchError):
        mode_loop.agreement(tmp_path, 0.7, PUMP, FILTER)


def test_a_missing_or_garbled_record_gives_no_agreement(tmp_path):
    with pytest.raises(BenchError):
        mode_loop.agreement(tmp_path, 0.7, PUMP, FILTER)
    (tmp_path / mode_loop.RECORD).write_text("{\"counts\": [16, 15, ")
    with pytest.raises(BenchError):
        mode_loop.agreement(tmp_path, 0.7, PUMP, FILTER)


# INTEGRATION METHOD


def test_the_settling_deck_runs_trap_at_every_corner():
    deck = (Path(mode_loop.__file__).parent / "decks" / "loop_settle.sp").read_text().lower()
    options = " ".join(line for line in deck.split("\n") if line.startswith(".option"))
    assert "method=trap" in options and "gear" not in options and "method.spice" not in deck


def test_the_settling_deck_sets_trtol_2_in_its_control_block():
    deck = (Path(mode_loop.__file__).parent / "decks" / "loop_settle.sp").read_text().lower()
    control = deck[deck.index("\n.control"):deck.index("\n.endc")]
    assert re.findall(r"^set xtrtol\s*=\s*(\S+)", deck, re.M) == ["2"]
    assert "set xtrtol=2" in control.split("\nrun\n")[0]


# STATIC CODES


def test_the_settling_run_drives_the_static_codes_from_ideal_sources():
    decks = Path(mode_loop.__file__).parent / "decks"
    settle, start = ((decks / name).read_text().lower() for name in ("loop_settle.sp", "loop_front_op.sp"))
    driven = [line.split()[2] for line in (settle + (decks / "loop_front.spice").read_text()).split("\n")
              if line.endswith("bench_driver")]
    assert sorted(driven) == ["fb", "ref"]
    for net in ("icp0", "icp5", "cpen", "en", "low"):
        assert re.search(rf"^v{net} {net} 0 ", settle, re.M)
        assert re.search(rf"^x{net} {net}_ideal {net} vdd 0 bench_driver", start, re.M)


def test_the_static_codes_and_their_drivers_are_left_out_of_the_hints():
    for node in ("icp0", "icp5", "cpen", "en", "low", "xicp3.mid", "xen.mid", "xlow.mid"):
        assert mode_loop.HINTS_SKIPPED.search(node)
    for node in ("xlf.low", "xbias.enb", "xcp.en0", "up", "xref.mid", "xfb.mid"):
        assert not mode_loop.HINTS_SKIPPED.search(node)
