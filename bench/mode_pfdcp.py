from dataclasses import replace

import numpy as np

import mode_quad
import mode_ring
import spicerun
from spicerun import BenchError

PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 20e-12
SETTLE_CYCLES = 1
STEP = 0.5e-12
# At tt and the window's high end, 10 ps steps put the static phase error at 2.50 ps against 1.94 ps with 1 ps
# steps (2 ps steps: 1.88), for a fifth of the CPU time
MAX_STEP = 10e-12
# The static phase error runs bound the step at 40 ps. The bound holds only between the edges: after each source
# breakpoint the step starts near 2 ps whatever the bound, and the charges differ from those of 10 ps steps in the
# edges' first half nanosecond alone. At tt the high end read 2.48, 2.51 and 2.49 ps at 20, 40 and 100 ps, and the
# low end 1.36, 1.09, 0.84, 0.86 and 0.85 ps at 5, 10, 20, 40 and 100 ps. At ff and the low end gear's step
# collapsed at a REF edge with 20 ps, so a run whose step collapses runs again at MAX_STEP.
COARSE_STEP = 40e-12
# A run whose step collapses runs again at the next finer of these bounds. At ff one seed of the mismatch run
# collapsed at a REF edge with 40 and 10 ps and went through with 5 ps.
FINER_STEPS = (MAX_STEP, MAX_STEP / 2)
BITS = 6

# Unit current at tt, the mean of up and down at code 1 in the middle of the window, as this bench printed it
# (unit_ua) at tt on the schematic with the parked pump; every corner's unit must follow it as VDD/Rb
REFERENCE_UNIT = 0.992202e-6
REFERENCE_VDD = 0.7

# One sweep a corner serves every user in this process
SWEEPS = {}

# Icp0 of the loop design, the code the static phase error is read at
NOMINAL_CODE = 28
OFFSETS = np.arange(-30, 31, 15) * 1e-12

# MISMATCH
# Ten fixed seeds. Each draws one threshold offset (delvtrand) for every device of the PFD, bias and pump from a
# normal of sigma sigvt_1fin / sqrt(nfin * m), 15 mV for one fin, as the quad bench draws them. The drivers and
# the filter stay matched.
MISMATCH_SEEDS = [101, 211, 307, 401, 503, 601, 701, 809, 907, 1009]
MISMATCH_LEAVES = ("mamvo_pfd", "mamvo_bias", "mamvo_cp")
# The error is read at the trim's code at N = 16 with VCTRL at mid window. Each seed's transient starts from its
# own idle operating point at that code, so the bias and the dump buffer have settled before the first edge. The
# offsets step by 20 ps with 0 among them, so that the two straddling the zero lie on one side of the kink at 0.
# With the first cut of the pump, seed 101 at tt read -31.49, -31.62 and -31.56 ps after one, three and ten
# settling cycles, so one is kept.
TRIM_RATIO = 16
REFERENCE = 250e6
MISMATCH_OFFSETS = np.arange(-40, 41, 20) * 1e-12
# A seed whose net charge keeps one sign over the offsets runs once more with them moved this far toward its zero
WIDEN = 120e-12


# PUMP CURRENTS

def code_bits(code):
    if not 0 <= int(code) <= 63 or int(code) != code:
        raise BenchError(f"pump code {code} is outside 0 to 63")
    return {f"bit{bit}": (int(code) >> bit) & 1 for bit in range(6)}


def sweep_currents(table):
    """Control voltage, the up and down currents of each bit (rows bit 0 to 5) and the idle current, positive into VCTRL for up."""
    if table.ndim != 2 or table.shape[1] != 2 + 2 * BITS:
        raise BenchError(f"a pump sweep needs the control voltage and {2 * BITS + 1} currents")
    vctrl = table[:, 0]
    up, down, idle = -table[:, 1:-1:2].T, table[:, 2:-1:2].T, -table[:, -1]
    if np.any(np.diff(vctrl) <= 0):
        raise BenchError("the pump sweep's control voltage does not rise")
    return vctrl, up, down, idle


def code_currents(bits, codes):
    """Currents of whole codes from the currents of their bits, one row a code."""
    bits = np.asarray(bits, float)
    if bits.ndim != 2 or bits.shape[0] != BITS:
        raise BenchError(f"code currents need one row for each of the {BITS} bits")
    weights = np.array([[(code >> bit) & 1 for bit in range(BITS)] for code in codes], float)
    return weights @ bits


def pump_sweep(cor):
    """Bit currents over the control window and the idle pump's bias node voltages; one run a corner."""
    key = str(cor.folder)
    if key not in SWEEPS:
        run = spicerun.simulate(cor, "pfdcp_dc", "sweep")
        nodes = run.table("nodes.txt")
        names = (run.folder / "nodes.txt").read_text().split("\n")[0].split()[1:]
        if len(names) != nodes.shape[1] - 1:
            raise BenchError("the node file's names do not match its columns")
        SWEEPS[key] = (sweep_currents(run.table("sweep.txt")), nodes, names)
    return SWEEPS[key]


def at_voltage(vctrl, current, voltage):
    if not vctrl[0] - 1e-9 <= voltage <= vctrl[-1] + 1e-9:
        raise BenchError(f"{voltage:.3f} V lies outside the sweep")
    return float(np.interp(voltage, vctrl, current))


def middle(cor):
    low, high = spicerun.window(cor.vdd)
    return (low + high) / 2


def pump_current(cor, code):
    """Measured up and down currents in A at the middle of the control window."""
    (vctrl, up, down, _), _, _ = pump_sweep(cor)
    up, down = code_currents(up, [code])[0], code_currents(down, [code])[0]
    return at_voltage(vctrl, up, middle(cor)), at_voltage(vctrl, down, middle(cor))


def tracking_pct(units, reference):
    """Worst share by which unit currents miss the reference unit, signed, in %."""
    units = np.asarray(units, float)
    if reference <= 0 or units.size == 0 or not np.all(np.isfinite(units)):
        raise BenchError("tracking needs finite unit currents and a positive reference")
    if np.any(units <= 0):
        raise BenchError("a pump current is zero or of the wrong sign")
    return worst(units / reference - 1) * 100


def mismatch_pct(up, down):
    """Worst up to down mismatch, as a share of their mean."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.shape != down.shape or up.size == 0:
        raise BenchError("mismatch needs up and down currents of one length")
    mean = (up + down) / 2
    if np.any(mean <= 0):
        raise BenchError("a pump current is zero or of the wrong sign")
    return float(np.max(np.abs(up - down) / mean) * 100)


def bias_hints(cor, vctrl):
    """.ic lines for the front end's bias and pump amplifiers, from the idle pump of the sweep at this VCTRL."""
    _, nodes, names = pump_sweep(cor)
    lines = []
    for column, name in enumerate(names, start=1):
        node = name[2:-1].replace("xbias_off.", "xbias.").replace("xpump_off.", "xpump.").replace("ibias_off", "ibias")
        lines.append(f".ic v({node})={at_voltage(nodes[:, 0], nodes[:, column], vctrl):.6g}")
    return "\n".join(lines) + "\n"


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


def front_end(cor, vctrl, offsets, max_step=MAX_STEP, code=NOMINAL_CODE, start=None, name=None):
    """One transient of PFD, pump and filter with VCTRL preset; one offset a cycle after a settling cycle.

    start holds the .ic lines of the bias and pump nodes; by default they come from the idle pump of the sweep.
    A run whose step collapses runs again at each finer bound of FINER_STEPS in turn.
    """
    offsets = [float(offset) for offset in offsets]
    if not offsets:
        raise BenchError("a charge curve needs offsets")
    name = name or f"charge_{vctrl * 1000:.0f}mv"
    source = cor.folder / "sources" / name / "feedback.spice"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(feedback_source(offsets, cor.vdd))
    hints = source.parent / "bias.spice"
    hints.write_text(bias_hints(cor, vctrl) if start is None else start)
    stop = FIRST_EDGE - 1e-9 + (SETTLE_CYCLES + len(offsets)) * PERIOD + 20e-12
    params = {"vstart": f"{vctrl:.6g}", "tstop": f"{stop:.6g}", "tstep": f"{STEP:.3g}", "tmax": f"{max_step:.3g}", **code_bits(code)}
    bounds = [max_step] + [bound for bound in FINER_STEPS if bound < max_step]
    for bound in bounds:
        params["tmax"] = f"{bound:.3g}"
        try:
            run = spicerun.simulate(cor, "pfdcp_tran", name, params, extra=[source, hints], stop=stop)
            break
        except BenchError as error:
            if bound == bounds[-1] or "timestep too small" not in str(error).lower():
                raise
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


# MISMATCH

def trim_code(cor):
    """Band, gain in Hz/V and pump code of the trim at N = 16, from runs of the ring at this corner.

    The search picks the band nearest N times the reference at mid window, and the gain is the ring's between the
    trim taps of that band.
    """
    band = mode_ring.band_search(cor, TRIM_RATIO * REFERENCE)
    taps = [mode_ring.TAPS[0] * cor.vdd, mode_ring.TAPS[2] * cor.vdd]
    low, high = mode_ring.tune(cor, band, taps, "trim_taps")
    code = int(round(mode_ring.trim_code(low, high, cor.vdd, TRIM_RATIO)))
    code_bits(code)
    return band, (high - low) / (taps[1] - taps[0]), code


def seed_cells(text, seed, sigvt, leaves=MISMATCH_LEAVES):
    """The netlist's subcircuits, with a threshold offset drawn from one seed on every device of the leaves."""
    found = mode_quad.subcircuits(text)
    missing = [leaf for leaf in leaves if leaf not in found]
    if missing:
        raise BenchError(f"the netlist holds no {', '.join(missing)}")
    generator = np.random.default_rng(seed)
    drawn = {}
    for leaf in leaves:
        lines = found[leaf]
        sigmas = np.array([sigvt / np.sqrt(mode_quad.fins(lines[index])) for index in mode_quad.devices(lines)])
        drawn[leaf] = sigmas * generator.standard_normal(sigmas.size)
    parts = [mode_quad.leaf_copy(lines, name, drawn[name]) if name in drawn else "\n".join(lines) + "\n"
             for name, lines in found.items()]
    return "".join(parts)


def idle_start(cor, code, vctrl):
    """.ic lines of every bias and pump node at their idle operating point with this code and VCTRL.

    The deck sweeps VCTRL up to the point, and its last row holds every node's voltage.
    """
    run = spicerun.simulate(cor, "pfdcp_idle", "idle", {"vstart": f"{vctrl:.6g}", **code_bits(code)})
    path = run.folder / "idle.txt"
    table = spicerun.read_table(path)
    names = path.read_text().split("\n", 1)[0].split()
    if len(names) != table.shape[1] or abs(table[-1, 0] - vctrl) > 1e-6:
        raise BenchError(f"{path} is garbled: {len(names)} names for {table.shape[1]} columns, or no row at {vctrl:.4g} V")
    kept = {name: value for name, value in zip(names, table[-1])
            if "#" not in name and (name == "ibias" or name.startswith(("xbias.", "xpump.")))}
    if not any(node.startswith("xpump.") for node in kept) or not any(node.startswith("xbias.") for node in kept):
        raise BenchError(f"the idle operating point holds no bias or pump node; see {run.folder / 'run.log'}")
    return "".join(f".ic v({node})={value:.9g}\n" for node, value in sorted(kept.items()))


def seed_error(cor, seed, code, vctrl):
    """Static phase error in s of one seed of mismatch (None: matched devices) at this code and VCTRL."""
    folder = cor.folder / ("matched" if seed is None else f"seed{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    own = replace(cor, folder=folder)
    if seed is not None:
        own = replace(own, netlist=folder / "cells.spice")
        own.netlist.write_text(seed_cells(cor.netlist.read_text(), seed, cor.sigvt_1fin))
    start = idle_start(own, code, vctrl)
    offsets = MISMATCH_OFFSETS
    for attempt in range(2):
        table, offsets = front_end(own, vctrl, offsets, COARSE_STEP, code, start, f"charge_{attempt}")
        charges = cycle_charges(table[:, 0], table[:, 1], len(offsets))
        if np.any(charges > 0) and np.any(charges < 0) or attempt:
            return zero_crossing(offsets, charges)
        offsets = np.asarray(offsets) - np.sign(charges[0]) * WIDEN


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

    # Pump currents from one DC sweep of the bits
    (vctrl, up, down, idle), _, _ = pump_sweep(cor)
    codes = np.arange(1, 2 ** BITS)
    up_codes, down_codes = code_currents(up, codes), code_currents(down, codes)
    at_middle = lambda currents: np.array([at_voltage(vctrl, row, middle(cor)) for row in currents])
    up_units, down_units = at_middle(up_codes) / codes, at_middle(down_codes) / codes
    reference = REFERENCE_UNIT * (cor.vdd / REFERENCE_VDD) / cor.rscale
    spicerun.figure("unit_ua", (up_units[0] + down_units[0]) / 2 * 1e6)
    spicerun.figure("unit_up_ua", up_units[0] * 1e6)
    spicerun.figure("unit_down_ua", down_units[0] * 1e6)
    spicerun.figure("unit_reference_ua", reference * 1e6)
    spicerun.figure("unit_tracking_up_pct", tracking_pct(up_units, reference))
    spicerun.figure("unit_tracking_down_pct", tracking_pct(down_units, reference))
    spicerun.figure("unit_tracking_pct", tracking_pct(np.concatenate((up_units, down_units)), reference))
    nominal = NOMINAL_CODE - 1
    spicerun.figure("icp_nominal_ua", (up_units[nominal] + down_units[nominal]) / 2 * NOMINAL_CODE * 1e6)
    spicerun.figure("mismatch_pct", mismatch_pct(up_codes, down_codes))
    spicerun.figure("leakage_na", abs(worst(idle)) * 1e9)

    # Static phase error at both window ends, one run after the other
    ends = [front_end(cor, voltage, OFFSETS, COARSE_STEP) for voltage in (low, high)]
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

    # Static phase error over the seeds at the trim's code
    band, gain, code = trim_code(cor)
    spicerun.figure("trim_band", band)
    spicerun.figure("trim_kvco_ghz_per_v", gain / 1e9)
    spicerun.figure("trim_code", code)
    spicerun.figure("spe_trim_ps", seed_error(cor, None, code, middle(cor)) * 1e12)
    errors = []
    for seed in MISMATCH_SEEDS:
        errors.append(seed_error(cor, seed, code, middle(cor)))
        spicerun.figure(f"spe_seed{seed}_ps", errors[-1] * 1e12)
    spicerun.figure("spe_mismatch_mean_ps", np.mean(errors) * 1e12)
    spicerun.figure("spe_mismatch_sigma_ps", np.std(errors, ddof=1) * 1e12)
    spicerun.figure("spe_mismatch_ps", abs(worst(errors)) * 1e12)
