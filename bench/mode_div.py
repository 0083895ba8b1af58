import sys

import numpy as np

import spicerun
from spicerun import BenchError
from mode_ring import tune

OVERSPEED = 1.2
TOP_BAND = 0

# SOURCES
# The supply ramps from 0 V and the input starts once it is up.
RAMP = 100e-12
START = 150e-12
EDGE = 10e-12
STEP = 1e-12
# Steps of up to 4 ps move the DIVCLK edges by under 2 ps against 1 ps steps and halve the CPU time. Longer steps
# cost more Newton iterations than they save.
MAX_STEP = 4e-12
# The P and EXT buffers of the deck (two kit inverters) take about this long, so a step meant to reach the pins at
# a given time starts this much earlier.
BUFFER_DELAY = 7e-12

# WINDOW
# P and EXT may change from the DIVCLK rising edge to SETUP before the next one. The register inside the chain
# loads them on that next edge, and the count after it uses them.
LOGIC_DELAY = 30e-12
SETUP = 40e-12

# PROGRAM
# The chain powers up counting the reset ratio, and the anchor run finds DIVCLK edge ANCHOR_EDGE (from 0) within
# ANCHOR_PERIODS input periods. The ratio run repeats that start and launches its program from the anchor edge. Each
# entry is launched on one DIVCLK edge and sets the count that starts on the next edge. After power-up the bypassed
# cells run on to their start state for about three counts, so the program holds the range extension for two counts
# after the anchor's before it first lets them count. All six bits then change at the window's late end (4 to 31), the
# four P bits at its early end (31 to 16), and both extension levels change at the early end (8 to 25 and 25 to 4), so
# that the 8 and 25 counts run with the next ratio already on the pins.
ANCHOR_EDGE = 1
ANCHOR_PERIODS = 9
RESET_RATIO = 4
NORMAL, EARLY, LATE = "normal", "early", "late"
PROGRAM = [(7, NORMAL), (4, NORMAL), (31, LATE), (16, EARLY), (15, NORMAL), (16, NORMAL), (8, NORMAL), (7, NORMAL),
           (8, NORMAL), (25, EARLY), (4, EARLY)]
BITS = ["p0", "p1", "p2", "p3", "ext0", "ext1"]


def controls(ratio):
    """P[3:0] and EXT[1:0] of one ratio: 16 + P with EXT 00, 8 + P[2:0] with 01, 4 + P[1:0] with 11."""
    if not 4 <= ratio <= 31:
        raise BenchError(f"ratio {ratio} is outside 4 to 31")
    if ratio >= 16:
        p, ext = ratio - 16, 0b00
    elif ratio >= 8:
        p, ext = ratio - 8, 0b01
    else:
        p, ext = ratio - 4, 0b11
    return {"p0": p & 1, "p1": p >> 1 & 1, "p2": p >> 2 & 1, "p3": p >> 3 & 1, "ext0": ext & 1, "ext1": ext >> 1}


def change_time(timing, edge, next_edge):
    """When a ratio launched on the DIVCLK edge at edge reaches the pins: as logic would, or at a window end."""
    if timing == NORMAL:
        return edge + LOGIC_DELAY
    if timing == EARLY:
        return edge
    if timing == LATE:
        return next_edge - SETUP
    raise BenchError(f"unknown launch timing {timing}")


def schedule(anchor, period, program):
    """Predicted DIVCLK edges and the pin change times of each launch, for a divider that counts right.

    The count from the anchor edge to the next was set before the program, so it is RESET_RATIO.
    """
    edges = [anchor, anchor + RESET_RATIO * period]
    changes = []
    for ratio, timing in program:
        changes.append((change_time(timing, edges[-2], edges[-1]), ratio))
        edges.append(edges[-1] + ratio * period)
    return edges, changes


def program_deck(changes, vdd, path):
    """PWL sources of the six control bits: the reset ratio first, then a step at each change time."""
    levels = {bit: [(0.0, controls(RESET_RATIO)[bit])] for bit in BITS}
    for time, ratio in changes:
        for bit, value in controls(ratio).items():
            if value != levels[bit][-1][1]:
                levels[bit].append((time, value))
    lines = []
    for bit in BITS:
        points = [f"0 {levels[bit][0][1] * vdd:.4g}"]
        for (time, value), (_, before) in zip(levels[bit][1:], levels[bit]):
            start = time - BUFFER_DELAY - EDGE / 2
            points.append(f"{start:.6e} {before * vdd:.4g} {start + EDGE:.6e} {value * vdd:.4g}")
        lines.append(f"vsource_{bit} source_{bit} 0 pwl({' '.join(points)})")
    path.write_text("\n".join(lines) + "\n")
    return path


# MEASUREMENT
def rising_edges(time, wave, vdd, name):
    """Rising mid-supply crossings of a wave that must swing through 10% and 90% of the supply."""
    wave = np.asarray(wave, float)
    if wave.size < 3 or wave.min() > 0.1 * vdd or wave.max() < 0.9 * vdd:
        raise BenchError(f"{name} does not swing rail to rail")
    return spicerun.crossings(time, wave, vdd / 2)


def cycle_counts(edges, period):
    """Input cycles between successive DIVCLK rising edges; None where a gap is not a whole number of cycles."""
    if period <= 0:
        raise BenchError("the input period must be positive")
    spans = np.diff(np.asarray(edges, float)) / period
    if np.any(spans <= 0):
        raise BenchError("DIVCLK edges are out of order")
    return [int(round(span)) if abs(span - round(span)) < 0.25 else None for span in spans]


def count_errors(edges, anchor, expected, period):
    """Counts after the anchor edge that differ from the expected ones; a missing count is wrong too."""
    edges = np.asarray(edges, float)
    if edges.size == 0:
        return len(expected)
    nearest = int(np.argmin(np.abs(edges - anchor)))
    if abs(edges[nearest] - anchor) > period / 2:
        raise BenchError(f"no DIVCLK edge within half an input period of the anchor at {anchor * 1e9:.4g} ns")
    counts = cycle_counts(edges[nearest:], period)
    counts += [None] * (len(expected) - len(counts))
    return sum(1 for got, want in zip(counts, expected) if got != want)


def divclk_edges(table, vdd):
    """DIVCLK rising edges of a wave file written as time, FIN, DIVCLK, ..."""
    if table.shape[1] < 3:
        raise BenchError("the wave file lacks the FIN and DIVCLK columns")
    return rising_edges(table[:, 0], table[:, 2], vdd, "DIVCLK")


# MODE
def simulate(cor, name, finput, stop, changes):
    stop = float(f"{stop:.9g}")
    folder = cor.folder / "program" / name
    folder.mkdir(parents=True, exist_ok=True)
    program = program_deck(changes, cor.vdd, folder / "program.spice")
    params = {"finput": f"{finput:.6g}", "tedge": f"{EDGE:.3g}", "tdelay": f"{START:.3g}", "tramp": f"{RAMP:.3g}",
              "tstep": f"{STEP:.3g}", "tmax": f"{MAX_STEP:.3g}", "tstop": f"{stop:.9g}"}
    return spicerun.simulate(cor, "div", name, params, extra=[program], stop=stop)


def run():
    cor = spicerun.corner()
    low, high = spicerun.window(cor.vdd)

    # Ring's highest frequency at this corner
    top = tune(cor, TOP_BAND, [high], "ring_top")[0]
    finput = OVERSPEED * top
    period = 1 / finput

    # Anchor: a DIVCLK edge of the reset ratio after power-up
    first = simulate(cor, "anchor", finput, START + ANCHOR_PERIODS * period, [])
    edges = divclk_edges(first.table(), cor.vdd)
    if edges.size <= ANCHOR_EDGE:
        raise BenchError(f"only {edges.size} DIVCLK edges in {ANCHOR_PERIODS} input periods; see {first.folder}")
    anchor = float(edges[ANCHOR_EDGE])

    # Ratio program
    predicted, changes = schedule(anchor, period, PROGRAM)
    expected = [RESET_RATIO] + [ratio for ratio, _ in PROGRAM]
    counted = simulate(cor, "ratios", finput, predicted[-1] + period * 2, changes)
    errors = count_errors(divclk_edges(counted.table(), cor.vdd), anchor, expected, period)
    print(f"div: {len(expected)} counts from the edge at {anchor * 1e9:.4f} ns in {counted.folder}, "
          f"{first.cpu_seconds + counted.cpu_seconds:.0f} s of CPU", file=sys.stderr)

    spicerun.figure("fin_ghz", finput / 1e9, 5)
    spicerun.figure("count_errors", errors, 3)
