from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spicerun
from spicerun import BenchError

PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 20e-12
SETTLE_CYCLES = 1
STEP = 0.5e-12

# Icp0 of the loop design, the code the static phase error is read at
NOMINAL_CODE = 28
OFFSETS = np.arange(-40, 41, 10) * 1e-12


# PUMP CURRENTS

def code_bits(code):
    if not 0 <= int(code) <= 63 or int(code) != code:
        raise BenchError(f"pump code {code} is outside 0 to 63")
    return {f"bit{bit}": (int(code) >> bit) & 1 for bit in range(6)}


def sweep_currents(table):
    """Control voltage and the up, down and idle currents of a sweep table, each positive into VCTRL for up."""
    if table.ndim != 2 or table.shape[1] != 4:
        raise BenchError("a pump sweep needs the control voltage and three currents")
    vctrl = table[:, 0]
    up, down, idle = -table[:, 1], table[:, 2], -table[:, 3]
    if np.any(np.diff(vctrl) <= 0):
        raise BenchError("the pump sweep's control voltage does not rise")
    return vctrl, up, down, idle


def pump_sweep(cor, code):
    """Up, down and idle currents in A over the control window at one code."""
    run = spicerun.simulate(cor, "pfdcp_dc", f"sweep_code{code}", code_bits(code))
    return sweep_currents(run.table("sweep.txt"))


def at_voltage(vctrl, current, voltage):
    if not vctrl[0] - 1e-9 <= voltage <= vctrl[-1] + 1e-9:
        raise BenchError(f"{voltage:.3f} V lies outside the sweep")
    return float(np.interp(voltage, vctrl, current))


def pump_current(cor, code):
    """Measured up and down currents in A at the middle of the control window."""
    low, high = spicerun.window(cor.vdd)
    vctrl, up, down, _ = pump_sweep(cor, code)
    middle = (low + high) / 2
    return at_voltage(vctrl, up, middle), at_voltage(vctrl, down, middle)


def mismatch_pct(up, down):
    """Worst up to down mismatch, as a share of their mean."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.shape != down.shape or up.size == 0:
        raise BenchError("mismatch needs up and down currents of one length")
    mean = (up + down) / 2
    if np.any(mean <= 0):
        raise BenchError("a pump current is zero or of the wrong sign")
    return float(np.max(np.abs(up - down) / mean) * 100)


# CHARGE AGAINST OFFSET

def feedback_source(offsets, vdd):
    """The vfb line: one FB edge a reference cycle, after the REF edge by that cycle's offset."""
    offsets = [offsets[0]] * SETTLE_CYCLES + list(offsets)
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        if abs(offset) >= PERIOD / 4:
            raise BenchError(f"offset {offset * 1e12:.0f} ps is beyond a quarter of the reference period")
        rise = FIRST_EDGE + cycle * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    pairs = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vfb fb_s 0 pwl({pairs})\n"


def integrate(time, wave, start, stop):
    """Integral of the wave from start to stop, trapezoidal, with the ends interpolated."""
    # Window ends are sums of floats: a femtosecond past the data still counts as inside
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise BenchError(f"no data from {start:.4g} s to {stop:.4g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def cycle_charges(time, current, count):
    """Net charge of each measured reference cycle; a cycle runs from 1 ns before its REF edge to 1 ns before the next."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise BenchError("a charge needs a time and a current of one length")
    starts = FIRST_EDGE - 1e-9 + (SETTLE_CYCLES + np.arange(count)) * PERIOD
    return np.array([integrate(time, current, start, start + PERIOD) for start in starts])


def pulse_widths(time, wave, level, start, stop):
    """Widths of the high pulses that rise and fall between start and stop."""
    rises = spicerun.crossings(time, wave, level, rising=True)
    falls = spicerun.crossings(time, wave, level, rising=False)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > rise]
        if after.size and after[0] < stop:
            widths.append(after[0] - rise)
    return np.array(widths)


def front_end(cor, vctrl, offsets):
    """One transient of PFD, pump and filter with VCTRL preset; one offset a cycle after a settling cycle."""
    offsets = [float(offset) for offset in offsets]
    if not offsets:
        raise BenchError("a charge curve needs offsets")
    name = f"charge_{vctrl * 1000:.0f}mv"
    source = cor.folder / "sources" / name / "feedback.spice"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(feedback_source(offsets, cor.vdd))
    stop = FIRST_EDGE - 1e-9 + (SETTLE_CYCLES + len(offsets)) * PERIOD + 20e-12
    params = {"vstart": f"{vctrl:.6g}", "tstop": f"{stop:.6g}", "tstep": f"{STEP:.3g}", **code_bits(NOMINAL_CODE)}
    run = spicerun.simulate(cor, "pfdcp_tran", name, params, extra=[source], stop=stop)
    table = run.table()
    if table.shape[1] != 6:
        raise BenchError(f"{name}: the wave file holds {table.shape[1]} columns, not 6")
    return table, offsets


def charge_curve(cor, vctrl, offsets):
    """Net pump charge per reference cycle in C against REF-to-FB offset in s, VCTRL held by the filter."""
    table, offsets = front_end(cor, vctrl, offsets)
    return cycle_charges(table[:, 0], table[:, 1], len(offsets))


def zero_crossing(offsets, charges):
    """Offset at which the net charge is zero, by linear interpolation between the two straddling points."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.shape != charges.shape or offsets.size < 2 or not np.all(np.isfinite(charges)):
        raise BenchError("a zero crossing needs finite charges, one for each offset")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.polyfit(offsets, charges, 1)[0] <= 0:
        raise BenchError("net charge does not rise with REF leading FB: up and down are swapped")
    signs = np.sign(charges)
    change = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if change.size != 1:
        raise BenchError(f"net charge crosses zero {change.size} times over the offsets")
    index = change[0]
    if charges[index] == charges[index + 1]:
        return float(offsets[index])
    fraction = -charges[index] / (charges[index + 1] - charges[index])
    return float(offsets[index] + fraction * (offsets[index + 1] - offsets[index]))


def worst(values):
    """The value of largest magnitude."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


# MODE

def run():
    cor = spicerun.corner()
    low, high = spicerun.window(cor.vdd)

    # Pump currents from DC sweeps
    vctrl, up, down, idle = pump_sweep(cor, NOMINAL_CODE)
    unit_up, unit_down = pump_current(cor, 1)
    middle = (low + high) / 2
    spicerun.figure("unit_ua", (unit_up + unit_down) / 2 * 1e6)
    spicerun.figure("unit_up_ua", unit_up * 1e6)
    spicerun.figure("unit_down_ua", unit_down * 1e6)
    spicerun.figure("icp_nominal_ua", (at_voltage(vctrl, up, middle) + at_voltage(vctrl, down, middle)) / 2 * 1e6)
    spicerun.figure("mismatch_pct", mismatch_pct(up, down))
    spicerun.figure("leakage_na", abs(worst(idle)) * 1e9)

    # Static phase error at both window ends, two runs at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        ends = list(pool.map(lambda voltage: front_end(cor, voltage, OFFSETS), (low, high)))
    errors = []
    for label, (table, offsets) in zip(("low", "high"), ends):
        charges = cycle_charges(table[:, 0], table[:, 1], len(offsets))
        error = zero_crossing(offsets, charges)
        errors.append(error)
        spicerun.figure(f"spe_{label}_ps", error * 1e12)
    spicerun.figure("spe_ps", abs(worst(errors)) * 1e12)

    # Reset pulse and PFD power from the cycle nearest zero offset at the low end
    table, offsets = ends[0]
    cycle = SETTLE_CYCLES + int(np.argmin(np.abs(offsets)))
    start = FIRST_EDGE - 1e-9 + cycle * PERIOD
    widths = [pulse_widths(table[:, 0], table[:, column], cor.vdd / 2, start, start + PERIOD) for column in (3, 4)]
    if any(width.size != 1 for width in widths):
        raise BenchError("expected one UP and one DN pulse in the zero-offset cycle")
    spicerun.figure("reset_ps", (widths[0][0] + widths[1][0]) / 2 * 1e12)
    supply = -integrate(table[:, 0], table[:, 5], FIRST_EDGE - 1e-9 + SETTLE_CYCLES * PERIOD, table[-1, 0])
    spicerun.figure("pfd_uw", supply * cor.vdd / (table[-1, 0] - FIRST_EDGE + 1e-9 - SETTLE_CYCLES * PERIOD) * 1e6)
