import ctypes
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from model import control, loop as core
from model.loopfilter import LoopFilter
from model.pump import fit_pump
from test_model import VDD, synthetic_ring

PLAN_FILTER = LoopFilter(6.4e3, 28e-12, 1.2e-12)


@pytest.fixture(scope="module")
def loop():
    done = subprocess.run(["make", "-s", "model-lib"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-500:]
    ring, _ = synthetic_ring()
    grid = np.linspace(0.15, 0.55, 41)
    unit = np.outer(2.0 ** np.arange(6), np.ones(grid.size)) * 1e-6
    pump = fit_pump(VDD, grid, unit, unit, [-10e-12, 10e-12], [-0.33e-15, 0.23e-15], 50e-12)
    return core.Loop(ring, pump, PLAN_FILTER, VDD, 1.0)


def count(ring, band, tap):
    """DIVCLK edges at N = 16 over 1,024 REF cycles with VCTRL at a tap."""
    return 1024 * 4e-9 * ring.frequency(band, tap * VDD) / 16


@pytest.mark.parametrize("ratio", [12.8, 16.0, 19.2])
def test_cold_start_locks_on_the_nearest_band(loop, ratio):
    run = control.Run(loop)
    lock = run.lock(ratio, 25.0)
    middle = np.array([loop.ring.frequency(band, 0.5 * VDD) for band in range(64)])
    assert lock.band == int(np.argmin(np.abs(middle - ratio * 250e6)))
    # The trim's code from the counts at the outer taps, within one step
    wanted = 28 * ratio / 16 * 97 / (count(loop.ring, lock.band, 0.59) - count(loop.ring, lock.band, 0.41))
    assert abs(lock.code - wanted) <= 1
    assert loop.ring.frequency(lock.band, lock.vctrl) == pytest.approx(ratio * 250e6, rel=1e-4)


def test_override_moves_the_code(loop):
    run = control.Run(loop)
    lock = run.lock(16.0, 25.0)
    assert run.override_code(lock.code - 1) == lock.code - 1
    assert run.override_code(lock.code + 1) == lock.code + 1


def test_ring_stopped_ends_in_the_error_state(loop):
    run = control.Run(loop)
    run.start(16.0, 25.0)
    loop.tables.fixed[:] = 1.0   # a ring at 1 Hz: DIVCLK stops
    try:
        run.edges(5000)
    finally:
        loop.tables.fixed[:] = loop.ring.tables()[1]
    assert loop.summary[core.ERROR] == 1
    with pytest.raises(control.CalibrationError):
        run.check("stopped ring")


def test_ramp_holds_lock_and_reads_its_span(loop):
    run = control.Run(loop)
    run.lock(16.0, -40.0, spreading=True)
    rate = 10e3 / 250e6
    loop.settings[[core.RAMP_START, core.RAMP_LOW, core.RAMP_HIGH, core.RAMP_RATE]] = (
        loop.state[core.REF_INDEX], -40.0, 10.0, rate)
    loop.settings[core.RECORD_FROM] = loop.state[core.REF_INDEX]
    loop.summary[[core.LEAST, core.GREATEST, core.COLDEST, core.HOTTEST]] = np.inf, -np.inf, np.inf, -np.inf
    run.edges(int(2 * 50 / rate))
    assert loop.summary[core.LOL_RISES] == 0
    assert loop.summary[core.HOTTEST] - loop.summary[core.COLDEST] == pytest.approx(50.0, abs=0.01)
    # The ring slows as it warms, so VCTRL rises
    assert loop.summary[core.GREATEST] - loop.summary[core.LEAST] > 0.01


def test_ref_falls_half_a_period_after_its_rise_in_time_order(loop):
    """Stand-ins for the library record the calls. The ring runs forced at 3.96 GHz, so DIVCLK sweeps every phase
    of REF, and the two runs leave a fall pending between them."""
    calls, high = [], [False]
    outputs = 24 | 28 << 6 | 1 << 13 | 1 << 16   # band 24, FORCE at the 0.50 tap, EN

    def rise():
        calls.append(("rise", loop.state[core.TIME]))
        high[0] = True
        return outputs

    def fall():
        if high[0]:
            calls.append(("fall", np.nan))
            high[0] = False

    def divide():
        calls.append(("div", loop.state[core.TIME]))
        return 16

    rise_call = ctypes.CFUNCTYPE(ctypes.c_int)(rise)
    fall_call = ctypes.CFUNCTYPE(None)(fall)
    divide_call = ctypes.CFUNCTYPE(ctypes.c_int)(divide)
    loop.state[:] = core.initial_state(0.5 * VDD, 25.0)
    loop.state[core.COUNT] = 16
    loop.summary[:] = core.new_summary()
    loop.controls[[core.BAND, core.CODE, core.CPEN, core.FORCE, core.TAP, core.ENABLE]] = 24, 28, 0, 1, 0, 1
    for _ in range(2):
        core.run_logic(300, *loop.arrays(), loop.summary, core.NOTHING, core.NOTHING, core.NOTHING, -1,
                       rise_call, fall_call, divide_call)
    # The order the times give, each fall half a period after its rise
    half = 0.5 * loop.settings[core.PERIOD]
    timed = [(time, kind) for kind, time in calls if kind != "fall"]
    timed += [(time + half, "fall") for kind, time in calls if kind == "rise"]
    wanted = [kind for _, kind in sorted(timed)][:len(calls)]
    assert [kind for kind, _ in calls] == wanted
    between = [index for index, (kind, _) in enumerate(calls) if kind == "div" and calls[index - 1][0] == "rise"]
    assert 100 < len(between) < 500
