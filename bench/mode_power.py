import math
from pathlib import Path

import numpy as np

import mode_core
import modulator
import spicerun
from lockpoint import FRACTION, NINT, REFERENCE, prepare
from mode_loop import RESET_TIME, edges, fits
from spicerun import ROOT, BenchError, figure

# RUN LENGTH
# Counted DIVCLK cycles from the aligned edge; the deck stops at the last one's closing edge. The time given
# to the deck only bounds the run.
CYCLES = 5
BOUND_CYCLES = CYCLES + 1

# SUPPLY
# Columns of the deck's supply file after time and DIVCLK: the core's own supply pin, then each group's meter.
GROUPS = ("ring", "d2s", "output_buffer", "divider", "front")
COLUMNS = 3 + len(GROUPS)
# The groups must add up to the pin's power within this share, or some device sits on no meter.
GROUP_SUM_TOLERANCE = 1e-3

# SPREAD PROFILE
# The register block's reset values: 0.5% of N = 16 in LSB of X, and half of the 8,000-cycle triangle.
SPREAD_DEPTH = 83886
SPREAD_HALF = 4000

# LOGIC
# The flow's report_power of the routed logic at 4.0 GHz with activity from a simulation
LOGIC_REPORT = ROOT / "build" / "flow" / "logic_power.rpt"
# The routed layout that the report must be newer than; the flow bench remakes the layout without the power.
ROUTED = ROOT / "build" / "flow" / "results" / "asap7" / "mamvo_ctrl" / "base" / "6_final.odb"
# Each power figure of the report has three significant digits by default.
REPORT_ROUNDING = 1e-2


# SUPPLY MEASUREMENT
def read_supply(path):
    """The deck's supply file: time, DIVCLK, the core's pin current and each group's current."""
    table = spicerun.read_table(path)
    if table.shape[1] != COLUMNS:
        raise BenchError(f"{path} has {table.shape[1]} columns, {COLUMNS} wanted")
    return table


def counted_window(time, divclk, vdd, aligned, cycles):
    """The aligned DIVCLK edge and the rising edge that closes the given number of cycles after it."""
    rising = edges(np.column_stack([time, divclk]), 1, vdd, RESET_TIME)
    if rising.size < 2 or abs(rising[1] - aligned) > mode_core.ALIGN_TOLERANCE:
        raise BenchError("the second DIVCLK edge of the supply wave is not the one the run aligned the reference to")
    if rising.size < cycles + 2:
        raise BenchError(f"only {rising.size - 2} DIVCLK cycles after the aligned edge, {cycles} wanted")
    return rising[1], rising[cycles + 1]


def mean_power(time, current, vdd, start, end):
    """Mean of vdd times the current from start to end, trapezoidal, with the ends interpolated."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < end <= time[-1]:
        raise BenchError(f"the wave from {time[0]:.4g} s to {time[-1]:.4g} s does not hold {start:.4g} s to {end:.4g} s")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, current)
    charge = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))
    return vdd * charge / (end - start)


def supply_power(table, vdd, aligned, cycles=CYCLES):
    """Mean power of the core's pin and of each group over the counted cycles, in W."""
    start, end = counted_window(table[:, 0], table[:, 1], vdd, aligned, cycles)
    pin = mean_power(table[:, 0], table[:, 2], vdd, start, end)
    groups = {name: mean_power(table[:, 0], table[:, 3 + index], vdd, start, end) for index, name in enumerate(GROUPS)}

    # A meter turned round reads negative; a device on no meter leaves the groups short of the pin.
    negative = [name for name, power in groups.items() if not power > 0]
    if negative:
        raise BenchError(f"the {', '.join(negative)} meter reads no positive power")
    if abs(sum(groups.values()) - pin) > GROUP_SUM_TOLERANCE * pin:
        raise BenchError(f"the groups add up to {sum(groups.values()) * 1e3:.4g} mW against {pin * 1e3:.4g} mW at the "
                         "core's supply pin")
    return {"pin": pin, **groups, "start": start, "end": end}


# SPREADING
def spread_steps(ratios, start, end, cycles=CYCLES, nint=NINT, x=FRACTION):
    """Check that the spread profile moves the modulator's word in every counted cycle, and return its steps.

    The rows run from the edge before start, whose ratio the first counted cycle uses, to the edge that opens the
    last counted cycle; the run stops at the edge at end, before the harness logs it. Each word must lie below the
    unspread word and fall by the profile's step of depth/half, rounded down or up.
    """
    if ratios.word is None:
        raise BenchError("the ratio file carries no modulator word")
    tolerance = modulator.EDGE_TOLERANCE
    first = np.searchsorted(ratios.time, start - tolerance) - 1
    last = np.searchsorted(ratios.time, end - tolerance) - 1
    if first < 0 or first + 1 >= ratios.time.size or abs(ratios.time[first + 1] - start) > tolerance \
            or last - first != cycles:
        raise BenchError(f"the ratio file does not hold one edge before and one in each of the {cycles} counted cycles")
    words = ratios.word[first:last + 1].astype(np.int64)
    unspread = nint * modulator.MODULUS + x
    if np.any(words >= unspread):
        raise BenchError(f"the modulator's word is not below {unspread} in every counted cycle: spreading does not act")
    steps = -np.diff(words)
    low = SPREAD_DEPTH // SPREAD_HALF
    if np.any((steps < low) | (steps > low + 1)):
        raise BenchError(f"the word falls by {list(steps)} LSB a cycle, not by the spread profile's {low} or {low + 1}")
    return steps


# LOGIC
def read_logic_power(path=LOGIC_REPORT, routed=ROUTED):
    """Total power in W from the Total row of OpenSTA's report_power, which must be newer than the routed layout."""
    path, routed = Path(path), Path(routed)
    remedy = "run make flow, which writes it"
    if not path.exists():
        raise BenchError(f"the logic's power report {path} is missing: {remedy}")
    if not routed.exists():
        raise BenchError(f"the routed layout {routed} is missing: {remedy}")
    if routed.stat().st_mtime > path.stat().st_mtime:
        raise BenchError(f"the logic's power report {path} is older than the routed layout: {remedy}")
    lines = path.read_text(errors="replace").split("\n")
    if not any("Power (Watts)" in line for line in lines):
        raise BenchError(f"{path} has no report_power header in watts: {remedy}")
    rows = [line.split() for line in lines if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise BenchError(f"{path} holds {len(rows)} Total rows, one wanted: {remedy}")
    words = rows[0]
    try:
        if len(words) != 6 or not words[5].endswith("%"):
            raise ValueError("not four powers and a share")
        internal, switching, leakage, total = (float(word) for word in words[1:5])
    except ValueError:
        raise BenchError(f"{path}: the Total row is garbled: {' '.join(words)[:80]!r}: {remedy}") from None
    parts = internal + switching + leakage
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)) or not total > 0:
        raise BenchError(f"{path}: the Total row holds no positive power: {remedy}")
    if abs(parts - total) > REPORT_ROUNDING * total:
        raise BenchError(f"{path}: the Total row's parts add up to {parts:.4g} W, not its total {total:.4g} W: {remedy}")
    return total


# FIGURES
def shares(power, logic):
    """Each block group's power, the logic's and the total, in mW: the core's supply pin and the logic."""
    result = {f"{name}_mw": power[name] * 1e3 for name in GROUPS}
    result["logic_mw"] = logic * 1e3
    result["total_mw"] = (power["pin"] + logic) * 1e3
    return result


# MODE
def run():
    cor = spicerun.corner()

    # The logic's share is read first: without it the row has no total, and the transistor run is not made.
    logic = read_logic_power()
    band, _, _, vctrl, code, _ = prepare(cor)

    # FIVE CYCLES WITH SPREADING
    folder = fits(cor) / "spread"
    folder.mkdir(parents=True, exist_ok=True)
    harness = modulator.compile_harness(folder, "mash_cosim", NINT, FRACTION, spread=True)
    run, cpu = mode_core.start_in_lock(cor, band, vctrl, code, harness, "power", BOUND_CYCLES / REFERENCE,
                                       edges=CYCLES, meters=True)
    power = supply_power(read_supply(run.folder / "supply.txt"), cor.vdd, run.value("aligned"))
    steps = spread_steps(modulator.read_ratios(run.folder / "ratio.txt"), power["start"], power["end"])

    # FIGURES
    figure("spread_step_lsb", float(np.mean(steps)))
    for name, value in shares(power, logic).items():
        figure(name, value)
    figure("power_cpu_s", cpu["first"] + cpu["main"])
    for part, seconds in cpu.items():
        figure(f"{part}_cpu_s", seconds)
    figure("cpu_s", spicerun.cpu_seconds())
