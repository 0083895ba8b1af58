import sys
import time

import numpy as np
from numba import njit

from spicerun import ROOT

sys.path.insert(0, str(ROOT))
from model import control, loop as core, loopfilter  # noqa: E402
from model.pump import fit_pump  # noqa: E402
from model.ring import fit_ring  # noqa: E402

VDD = 0.7
RATIO = 16.0
RAMP = (-40.0, 125.0)
RATE = 10e3 / core.REFERENCE


def plan_ring():
    """A ring of the plan's figures: 6.5 GHz at band 0, 1.6% steps, 30% of f over the window, 8% drift."""
    def period(band, vctrl, temperature=25.0):
        return (1 / 6.5e9 + band / 63 * 2.6e-10) * (1 - 0.75 * (vctrl - 0.35)) * (1 + 4.8e-4 * (temperature - 25.0))
    points = [0.15, 0.41 * VDD, 0.5 * VDD, 0.59 * VDD, 0.55]
    runs = [[1 / period(band, vctrl) for vctrl in points] for band in (0, 63)]
    ends = [[1 / period(band, 0.35, temperature) for band in (0, 63)] for temperature in RAMP]
    bands = [1 << bit for bit in range(6)]
    return fit_ring(VDD, 25.0, points, *runs, 0.35, bands, [1 / period(band, 0.35) for band in bands], *ends, *RAMP)


def plan_pump():
    grid = np.linspace(0.15, 0.55, 41)
    unit = np.outer(2.0 ** np.arange(6), np.ones(grid.size)) * 1e-6
    return fit_pump(VDD, grid, unit, unit, [-10e-12, 10e-12], [-0.33e-15, 0.23e-15], 50e-12)


@njit
def logic_alone(cycles, ref_edge, div_edge):
    total = 0
    for _ in range(cycles):
        total += ref_edge() + div_edge()
    return total


def main():
    loop = core.Loop(plan_ring(), plan_pump(), loopfilter.read_filter(), VDD, 1.0, window=(0.15, 0.55))
    run = control.Run(loop)
    run.lock(RATIO, RAMP[0], spreading=True)
    cycles = int(round(2 * (RAMP[1] - RAMP[0]) / RATE))
    loop.settings[[core.RAMP_START, core.RAMP_LOW, core.RAMP_HIGH, core.RAMP_RATE]] = (
        loop.state[core.REF_INDEX], RAMP[0], RAMP[1], RATE)
    began = time.process_time()
    done = run.edges(cycles)
    seconds = time.process_time() - began
    run.check("ramp")

    # The logic's own share: one REF and one DIVCLK edge a cycle with no loop around it
    logic_alone(10, run.lib.ctrl_ref_edge, run.lib.ctrl_div_edge)
    began = time.process_time()
    logic_alone(1000000, run.lib.ctrl_ref_edge, run.lib.ctrl_div_edge)
    logic = (time.process_time() - began) / 1000000
    print(f"ramp of {done} reference cycles ({(RAMP[1] - RAMP[0]) * 2 / 10:.1f} ms) in {seconds:.1f} CPU s, "
          f"{int(loop.summary[core.LOL_RISES])} loss-of-lock flags")
    print(f"logic alone {logic * 1e9:.0f} ns and loop {(seconds / done - logic) * 1e9:.0f} ns a reference cycle")
    print(f"reference cycles a second = {done / seconds:.4g}")


if __name__ == "__main__":
    main()
