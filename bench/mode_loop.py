import re

import numpy as np

import loopmeasure
import mode_pfdcp
import mode_ring
import modulator
import spicerun
from model import loopfilter
from spicerun import BenchError, figure

# FREQUENCY PLAN
# N = 15.875 asks the divider for 12 to 19, so counts cross 16 in both directions.
REFERENCE = 250e6
NINT = 15
FRACTION = 917505
RATIO = NINT + FRACTION / modulator.MODULUS

# LOOP DESIGN
# Icp0 is the pump current for the plan's nominal gain at N = 16; the trim scales it by N/Kvco.
ICP_NOMINAL = 28e-6
KVCO_NOMINAL = 3.0e9
ICP_BITS = 6

# RUN LENGTHS
# Counts, never seconds: 220 reference cycles cover five time constants of the slowest closed-loop pole at ss.
SETTLE_CYCLES = 220
LAST_CYCLES = 50
CORE_CYCLES = 10
PRESET_TOLERANCE = 2e-3
PRESET_STEPS = 4
START_CYCLES = 3
CORE_START_CYCLES = 1.6
CPEN_LEAD = 40e-12
# Nodes left out of the operating point handed from one run to the next: those that sources and bridges drive,
# on which KLU refuses a .nodeset, and those that the deck presets.
CORE_SKIPPED = re.compile(r"(_ideal|_bridge)$|^(vdd|rst_n)$|^xcore\.(vctrl|xlf\.vc1|xcp\.(vbp|vdump|vrep))$")
# The settling run starts with uic, where a capacitor's charge comes from its nodes' .ic and an unlisted node
# counts as 0 V, so every node of the operating point is listed, supplies too.
SETTLE_SKIPPED = re.compile(r"^(vctrl|xlf\.vc1)$")
RESET_TIME = 0.2e-9
# Phase errors within this window have no required pump sign.
DEAD_ZONE = 2e-12
# The modulator moves DIVCLK up to about four VCO periods from the reference, so each cycle's charge is
# taken from 1.5 ns before its reference edge to half a reference period after it.
CHARGE_BEFORE = 1.5e-9


def fits(cor):
    """Folder of the files that the runs of one corner share: fits, harnesses, hints."""
    folder = cor.folder / "fits"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def bits(code, count):
    return {index: (code >> index) & 1 for index in range(count)}


def lock_band(cor, target):
    """Band, tuning curve, preset VCTRL and gain at lock, from short open-loop runs of the ring."""
    low, high = spicerun.window(cor.vdd)
    band = mode_ring.band_search(cor, target)
    controls = np.linspace(low, high, mode_ring.LOCK_POINTS)
    curve = np.array(mode_ring.tune(cor, band, controls, "lock_band"))
    vctrl, gain = mode_ring.crossing_gain(controls, curve, target)

    # PRESET
    # Secant steps on the ring itself until the frequency left is under the tolerance times the gain.
    for step in range(PRESET_STEPS):
        found = mode_ring.tune(cor, band, [vctrl], f"preset_{step}")[0]
        controls, curve = np.append(controls, vctrl), np.append(curve, found)
        offset = (target - found) / gain
        if abs(offset) < PRESET_TOLERANCE:
            break
        vctrl += offset
    else:
        raise BenchError(f"VCTRL not within {PRESET_TOLERANCE * 1e3:g} mV of lock after {PRESET_STEPS} steps")
    order = np.argsort(controls)
    return band, controls[order], curve[order], vctrl, gain


def pump_code(cor, gain):
    """ICP code for the nominal loop gain at this ratio and measured oscillator gain."""
    up, down = mode_pfdcp.pump_current(cor, 1)
    unit = (up + down) / 2
    wanted = ICP_NOMINAL * RATIO * KVCO_NOMINAL / (16 * gain)
    code = int(round(wanted / unit))
    if not 1 <= code < 2 ** ICP_BITS:
        raise BenchError(f"pump code {code} for {wanted * 1e6:.3g} uA at a {unit * 1e6:.3g} uA unit is outside the ICP range")
    return code, unit


def vco_fit(cor, controls, curve):
    """ring_hz(v): the ring's measured tuning curve, piecewise linear and flat beyond the points."""
    path = fits(cor) / "vco_fit.spice"
    points = [(0.0, curve[0]), *zip(controls, curve), (cor.vdd, curve[-1])]
    path.write_text(".func ring_hz(v) {pwl(v, " + ", ".join(f"{v:.6g}, {f:.8g}" for v, f in points) + ")}\n")
    return path


def sequence_states(cor, ratios):
    """d_state file that steps through the ratios, one state for each divider edge, and stays on the last."""
    path = fits(cor) / "sequence.txt"
    lines = []
    for state, ratio in enumerate(ratios):
        following = min(state + 1, len(ratios) - 1)
        bits = " ".join("1s" if ratio >> bit & 1 else "0s" for bit in reversed(range(5)))
        lines += [f"{state} {bits} 0 -> {following}", f"{state} {bits} 1 -> {following}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def edges(table, column, vdd, after=0.0):
    """Rising mid-supply crossings of one column after a time, which leaves out the blocks' power-up."""
    found = spicerun.crossings(table[:, 0], table[:, column], vdd / 2)
    return found[found > after]


# SETTLING RUN
def settle(cor, vctrl, code, fit, period, name="settle"):
    """Behavioural ring and divider with the transistor PFD, pump and filter; returns the lock figures and run."""
    # The divider's ratio register adds one count of latency, which the replay keeps.
    launched = modulator.ratio_sequence(fits(cor), NINT, FRACTION, SETTLE_CYCLES + 10)
    ratios = np.concatenate([launched[:1], launched])
    states = sequence_states(cor, ratios)
    params = {"fref": REFERENCE, "vpreset": f"{vctrl:.6g}", "reset_time": RESET_TIME, "max_step": "100p"}
    params |= {f"icp{index}": bit for index, bit in bits(code, ICP_BITS).items()}

    # OPERATING POINT
    point = params | {"cpen": 1, "ref_delay": 1.0, "tstop": 2e-12}
    run = spicerun.simulate(cor, "loop_settle_op", f"{name}_op", point, stop=point["tstop"])
    initial = fits(cor) / name / "initial.spice"
    initial.parent.mkdir(parents=True, exist_ok=True)
    initial.write_text(f".ic v(vctrl)={vctrl:.6g} v(xlf.vc1)={vctrl:.6g}\n"
                       + operating_point(run.log, ".ic", SETTLE_SKIPPED))

    # START
    # A short run with the pump off gives the first feedback edges; the reference then starts one VCO period late.
    start = params | {"cpen": 0, "ref_delay": 1.0, "tstop": (START_CYCLES + 1.5) / REFERENCE}
    run = spicerun.simulate(cor, "loop_settle", f"{name}_start", start, extra=[fit, states, initial], stop=start["tstop"])
    first = edges(run.table(), 2, cor.vdd, RESET_TIME)
    if first.size < 1:
        raise BenchError("the behavioural divider gave no feedback edge in the start run")

    main = params | {"cpen": 1, "ref_delay": f"{first[0] + period:.6g}", "tstop": (SETTLE_CYCLES + 1.2) / REFERENCE}
    run = spicerun.simulate(cor, "loop_settle", name, main, extra=[fit, states, initial], stop=main["tstop"])
    table = run.table()
    ref, fb = edges(table, 1, cor.vdd, RESET_TIME), edges(table, 2, cor.vdd, RESET_TIME)
    if ref.size < SETTLE_CYCLES or fb.size < SETTLE_CYCLES:
        raise BenchError(f"{ref.size} reference and {fb.size} feedback edges in the settling run, {SETTLE_CYCLES} wanted")

    # LOCK FIGURES
    # The first feedback edge ends the count held in reset and launches ratios[1], so the count that follows
    # edge k is ratios[k + 1].
    # The modulator moves each feedback edge by whole VCO periods; that offset is known from the counts and
    # is taken out of the phase error, which leaves the loop's own error.
    counts = ratios[1:fb.size]
    quantization = loopmeasure.quantization_phase(counts, RATIO)
    raw = loopmeasure.lock_phase(ref, fb, LAST_CYCLES)
    phase = loopmeasure.lock_phase(ref, fb, LAST_CYCLES, quantization, period)
    error = loopmeasure.lock_frequency(fb[-LAST_CYCLES - 1:], counts[-LAST_CYCLES:], RATIO * REFERENCE)
    return phase, raw, error, run


# TRANSISTOR CYCLES
def operating_point(log, card, skip):
    """One card (.nodeset or .ic) for each node of the initial solution that a run printed, but those skipped."""
    lines = log.split("\n")
    try:
        first = next(index for index, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"]) + 2
    except StopIteration:
        raise BenchError("the operating-point run printed no initial solution") from None
    cards = []
    for line in lines[first:]:
        words = line.split()
        if len(words) != 2 or "#" in words[0]:
            break
        if not skip.search(words[0]):
            cards.append(f"{card} v({words[0]})={float(words[1]):.6g}")
    if len(cards) < 10:
        raise BenchError(f"only {len(cards)} nodes in the initial solution")
    return "\n".join(cards) + "\n"


def core(cor, band, vctrl, code, period, cycles, name="core"):
    """The whole core on transistors, started in lock with the reference one VCO period late.

    Returns the counts, signs and cost of the given number of reference cycles, and the lock figures of their
    last LAST_CYCLES when there are enough of them.
    """
    harness = modulator.compile_harness(fits(cor), "mash_cosim", NINT, FRACTION)
    params = {"fref": REFERENCE, "vpreset": f"{vctrl:.6g}", "reset_time": RESET_TIME, "max_step": "2p"}
    params |= {f"icp{index}": bit for index, bit in bits(code, ICP_BITS).items()}
    params |= {f"band{index}": bit for index, bit in bits(band, mode_ring.BITS).items()}

    # OPERATING POINT
    hints = fits(cor) / name / "nodeset.spice"
    hints.parent.mkdir(parents=True, exist_ok=True)
    hints.write_text("")
    point = params | {"cpen_time": 1.0, "ref_delay": 1.0, "tstop": 2e-12}
    run = spicerun.simulate(cor, "loop_core", f"{name}_op", point, extra=[harness, hints], stop=point["tstop"])
    hints.write_text(operating_point(run.log, ".nodeset", CORE_SKIPPED))
    cpu = run.cpu_seconds

    # START
    # The divider's first count starts from its power-up state, so the reference is aligned to the second
    # DIVCLK edge of a short run with the pump off.
    start = params | {"cpen_time": 1.0, "ref_delay": 1.0, "tstop": CORE_START_CYCLES / REFERENCE}
    run = spicerun.simulate(cor, "loop_core", f"{name}_start", start, extra=[harness, hints], stop=start["tstop"])
    cpu, simulated = cpu + run.cpu_seconds, start["tstop"]
    first = edges(run.table(), 2, cor.vdd, RESET_TIME)
    if first.size < 2:
        raise BenchError(f"{first.size} DIVCLK edges in the start run of the core: the ring or divider did not start")

    stop = first[1] + (cycles + 0.6) / REFERENCE
    main = params | {"cpen_time": f"{first[1] - CPEN_LEAD:.6g}", "ref_delay": f"{first[1] + period:.6g}",
                     "tstop": f"{stop:.6g}"}
    run = spicerun.simulate(cor, "loop_core", name, main, extra=[harness, hints], stop=stop)
    cpu, simulated = cpu + run.cpu_seconds, simulated + stop
    table = run.table()
    ref = edges(table, 1, cor.vdd, RESET_TIME)
    divclk, fin = edges(table, 2, cor.vdd, RESET_TIME), edges(table, 3, cor.vdd, RESET_TIME)
    ratios = modulator.read_ratios(run.folder / "ratio.txt")

    # COUNTS
    # The divider loads P and EXT on DIVCLK, so the count that follows an edge uses the ratio launched at the
    # edge before it.
    counted = divclk[divclk >= first[1] - period / 2][:cycles + 1]
    if counted.size < cycles + 1:
        raise BenchError(f"only {counted.size - 1} whole DIVCLK cycles on transistors, {cycles} wanted")
    found = loopmeasure.counts(fin, counted)
    logged = np.searchsorted(ratios.time, counted[:-1] - period / 2)
    if logged[0] < 1 or logged[-1] >= ratios.time.size:
        raise BenchError("the ratio file does not cover the DIVCLK edges of the counted cycles")
    result = {"count_errors": loopmeasure.count_errors(found, ratios.ratio[logged - 1]), "counted_cycles": found.size}

    # SIGNS
    # Charge into the filter over each reference cycle, from the two capacitor voltages.
    loop_filter = loopfilter.read_filter().at(cor.rscale, cor.cscale)
    c1, c2 = loop_filter.c1, loop_filter.c2
    ref_cycles, errors = loopmeasure.phase_errors(ref, counted)
    charge = []
    for begin in ref_cycles:
        before = np.searchsorted(table[:, 0], begin - CHARGE_BEFORE)
        after = np.searchsorted(table[:, 0], begin + 0.5 / REFERENCE)
        charge.append(c2 * (table[after, 4] - table[before, 4]) + c1 * (table[after, 5] - table[before, 5]))
    result |= {"sign_errors": loopmeasure.sign_errors(errors, charge, DEAD_ZONE), "signed_cycles": errors.size}

    # LOCK FIGURES
    if cycles > LAST_CYCLES:
        quantization = loopmeasure.quantization_phase(found, RATIO)
        result["lock_phase_ps"] = loopmeasure.lock_phase(ref, counted, LAST_CYCLES, quantization, period) * 1e12
        result["lock_freq_ppm"] = loopmeasure.lock_frequency(counted[-LAST_CYCLES - 1:], found[-LAST_CYCLES:],
                                                             RATIO * REFERENCE) * 1e6
    result |= {"cpu_s": cpu, "cpu_s_per_ns": cpu / (simulated * 1e9)}
    return result


# MODES
def prepare(cor):
    target = RATIO * REFERENCE
    band, controls, curve, vctrl, gain = lock_band(cor, target)
    code, unit = pump_code(cor, gain)
    figure("band", band)
    figure("kvco_ghz_per_v", gain / 1e9)
    figure("vctrl_preset_v", vctrl)
    figure("icp_unit_ua", unit * 1e6)
    figure("icp_code", code)
    return band, controls, curve, vctrl, code


def run():
    cor = spicerun.corner()
    period = 1 / (RATIO * REFERENCE)
    band, controls, curve, vctrl, code = prepare(cor)

    # SETTLING RUN
    phase, raw, error, _ = settle(cor, vctrl, code, vco_fit(cor, controls, curve), period)
    figure("lock_phase_raw_ps", raw * 1e12)
    figure("lock_phase_signed_ps", phase * 1e12)
    figure("lock_phase_ps", abs(phase) * 1e12)
    figure("lock_freq_signed_ppm", error * 1e6)
    figure("lock_freq_ppm", abs(error) * 1e6)

    # TRANSISTOR CYCLES
    result = core(cor, band, vctrl, code, period, CORE_CYCLES)
    for name in ("count_errors", "counted_cycles", "sign_errors", "signed_cycles"):
        figure(name, result[name])
    figure("core_cpu_s_per_ns", result["cpu_s_per_ns"])


def run_full():
    """Every reference cycle of the settling run on transistors: the make target loop-full-tt."""
    cor = spicerun.corner()
    period = 1 / (RATIO * REFERENCE)
    band, _, _, vctrl, code = prepare(cor)
    result = core(cor, band, vctrl, code, period, SETTLE_CYCLES, "full")
    for name, value in result.items():
        figure(f"full_{name}", value)


def run_preset():
    """The settling run with VCTRL preset off lock by -10, -5, +5 and +10 mV: the make target loop-preset-ss."""
    cor = spicerun.corner()
    period = 1 / (RATIO * REFERENCE)
    band, controls, curve, vctrl, code = prepare(cor)
    fit = vco_fit(cor, controls, curve)
    for offset in (-10e-3, -5e-3, 5e-3, 10e-3):
        tag = f"{offset * 1e3:+.0f}mv".replace("+", "plus").replace("-", "minus")
        phase, _, error, _ = settle(cor, vctrl + offset, code, fit, period, tag)
        figure(f"lock_phase_ps_{tag}", abs(phase) * 1e12)
        figure(f"lock_freq_ppm_{tag}", abs(error) * 1e6)
