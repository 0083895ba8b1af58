import json
import re
import sys
from pathlib import Path

import numpy as np

import loopmeasure
import mode_pfdcp
import modulator
import spicerun
from lockpoint import FRACTION, ICP_BITS, NINT, RATIO, REFERENCE, prepare
from model import loop as core, loopfilter
from model.pump import PumpFit
from model.ring import FitError
from spicerun import BenchError, figure

# RUN LENGTHS
# Counts, never seconds: 220 reference cycles cover five time constants of the slowest closed-loop pole at ss.
SETTLE_CYCLES = 220
LAST_CYCLES = 50
MAX_STEP = "100p"
# The first feedback edge of both runs and of the wave are the same crossing.
ALIGN_TOLERANCE = 1e-13

# FRONT END START
# One REF and one FB edge START_EDGE into the front end's run reset the PFD, and the bias and pump must then be
# still, within STILL_VOLTAGE over the last STILL_SHARE of the run, before it gives the settling run its state.
# The PFD's keeper nodes drift by a few mV for longer, which does not matter.
START_EDGE = 0.2e-9
START_TIME = 4e-9
STILL_SHARE = 0.2
STILL_VOLTAGE = 1e-3
STILL_NODES = re.compile(r"^(xbias|xcp)\.|^ibias$")
# Nodes left out of the initial conditions that the front end's run gives the settling run: those that sources
# and bridges drive, on which KLU refuses them, and the filter, which the runs preset. The settling run drives the
# static codes from ideal sources, so their nets and their start's drivers are left out too.
HINTS_SKIPPED = re.compile(r"(_ideal|_bridge)$|^(vdd|vctrl|xlf\.vc1|icp\d|cpen|en|low)$|^x(icp\d|cpen|en|low)\.")
RESET_TIME = 0.2e-9

# MODEL COMPARISON
# The row's window: the first 100 reference cycles after the phase step
AGREE_CYCLES = 100


def fits(cor):
    """Folder of the files that the runs of one corner share: fits, harnesses, hints."""
    folder = cor.folder / "fits"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def bits(code, count):
    return {index: (code >> index) & 1 for index in range(count)}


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


# START
def front_state(cor, vctrl, code, name):
    """Node voltages of the front end at rest with the filter preset: an operating point, then one aligned edge."""
    params = {"fref": REFERENCE, "vpreset": f"{vctrl:.6g}", "cpen": 1, "ref_delay": START_EDGE,
              "tstop": START_TIME, "max_step": "100p"}
    params |= {f"icp{index}": bit for index, bit in bits(code, ICP_BITS).items()}
    run = spicerun.simulate(cor, "loop_front_op", f"{name}_front", params)
    names, table = read_state(run.folder / "state.txt")
    if table[-1, 0] < START_TIME * (1 - 1e-6):
        raise BenchError(f"{name}: the front end's run stopped at {table[-1, 0]:.4g} s of {START_TIME:.4g} s")
    return still_state(names, table, HINTS_SKIPPED, STILL_NODES) | {"vctrl": vctrl, "xlf.vc1": vctrl}


def cards(state, card):
    return "".join(f"{card} v({name})={value:.6g}\n" for name, value in state.items())


def read_state(path):
    """Vector names and rows of a wrdata file written with 'all'."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    header = path.read_text().split("\n", 1)[0].split()
    return header, spicerun.read_table(path)


def still_state(names, table, skip, still):
    """Voltage of each node at the last row of a run, which must be at rest by then.

    Branch currents and internal nodes (names with '#') are left out, and so are the nodes that skip matches.
    Nodes that still matches must have moved less than STILL_VOLTAGE over the last STILL_SHARE of the run.
    """
    if len(names) != table.shape[1] or names[0] != "time":
        raise BenchError(f"{len(names)} names against {table.shape[1]} columns in the run's state")
    time = table[:, 0]
    before = np.searchsorted(time, time[-1] * (1 - STILL_SHARE))
    if before >= time.size - 1:
        raise BenchError("the run's state has no rows in its last part")
    state = {}
    for column, name in enumerate(names[1:], 1):
        if name == "time" or "#" in name or skip.search(name):
            continue
        drift = abs(table[-1, column] - table[before, column])
        if still.search(name) and drift > STILL_VOLTAGE:
            raise BenchError(f"{name} still moves by {drift * 1e3:.2f} mV at the end of the run")
        state[name] = float(table[-1, column])
    if len(state) < 10:
        raise BenchError(f"only {len(state)} nodes in the run's state")
    return state


def log_state(log, skip):
    """Voltage of each node of the initial solution that a run printed, but those skipped."""
    lines = log.split("\n")
    try:
        first = next(index for index, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"]) + 2
    except StopIteration:
        raise BenchError("the operating-point run printed no initial solution") from None
    state = {}
    for line in lines[first:]:
        words = line.split()
        if len(words) != 2 or "#" in words[0]:
            break
        if not skip.search(words[0]):
            state[words[0]] = float(words[1])
    if len(state) < 10:
        raise BenchError(f"only {len(state)} nodes in the initial solution")
    return state


# SETTLING RUN
def settle(cor, vctrl, code, fit, name="settle"):
    """Behavioural ring and divider with the transistor PFD, pump and filter.

    Returns the run and its record: edges, ratios and the phase error of every reference cycle.
    """
    # The divider's ratio register adds one count of latency, which the replay keeps.
    launched = modulator.ratio_sequence(fits(cor), NINT, FRACTION, SETTLE_CYCLES + 10)
    ratios = np.concatenate([launched[:1], launched])
    states = sequence_states(cor, ratios)
    initial = fits(cor) / name / "initial.spice"
    initial.parent.mkdir(parents=True, exist_ok=True)
    initial.write_text(cards(front_state(cor, vctrl, code, name), ".ic"))

    # ALIGNMENT
    # The first run stops at the first feedback edge; the second starts the reference one VCO period after it
    # and runs SETTLE_CYCLES + 1.5 reference periods from that edge, which holds SETTLE_CYCLES + 1 pairs.
    period = 1 / (RATIO * REFERENCE)
    params = {"fref": REFERENCE, "vpreset": f"{vctrl:.6g}", "reset_time": RESET_TIME, "max_step": MAX_STEP,
              "cpen": 1, "settle_time": f"{(SETTLE_CYCLES + 1.5) / REFERENCE:.9g}",
              "tstop": f"{(SETTLE_CYCLES + 4) / REFERENCE:.9g}"}
    params |= {f"icp{index}": bit for index, bit in bits(code, ICP_BITS).items()}
    files = [fit, states, initial]
    run = spicerun.simulate(cor, "loop_settle", f"{name}_align", params | {"ref_delay": 1.0, "align_only": 1}, extra=files)
    aligned = run.value("aligned")

    # SETTLING
    run = spicerun.simulate(cor, "loop_settle", name, params | {"ref_delay": f"{aligned + period:.12g}", "align_only": 0},
                            extra=files)
    if abs(run.value("aligned") - aligned) > ALIGN_TOLERANCE:
        raise BenchError(f"{name}: the first feedback edge moved from {aligned:.6g} s to {run.value('aligned'):.6g} s")
    end, table = run.value("settle_end"), run.table()
    if table[-1, 0] < end * (1 - 1e-9):
        raise BenchError(f"{name}: the run stopped at {table[-1, 0]:.4g} s of {end:.4g} s")
    record = settling_record(table, cor.vdd, ratios, aligned, period)
    record |= {"vpreset": vctrl, "icp_code": code}
    return run, record


def settling_record(table, vdd, ratios, aligned, period):
    """Edges, counts and phase errors of a settling run.

    The first feedback edge ends the count held in reset and launches ratios[1], so the count that follows edge k
    is ratios[k + 1]. The modulator moves each feedback edge by whole VCO periods; that offset is known from the
    counts and is taken out of the phase error, which leaves the loop's own error.
    """
    ref, fb = edges(table, 1, vdd, RESET_TIME), edges(table, 2, vdd, RESET_TIME)
    if fb.size < 1 or abs(fb[0] - aligned) > ALIGN_TOLERANCE:
        raise BenchError("the first feedback edge of the wave is not the one the run aligned the reference to")
    if ref.size < SETTLE_CYCLES + 1:
        raise BenchError(f"{ref.size} reference edges in the settling run, {SETTLE_CYCLES + 1} wanted")
    ref_paired, fb_paired = loopmeasure.pair_edges(ref[:SETTLE_CYCLES + 1], fb)
    if ref_paired.size != SETTLE_CYCLES + 1 or not np.array_equal(fb_paired, fb[:SETTLE_CYCLES + 1]):
        raise BenchError(f"the first {SETTLE_CYCLES + 1} reference edges do not pair with the first feedback edges")
    ref, fb = ref_paired, fb_paired
    counts = ratios[1:fb.size]
    quantization = loopmeasure.quantization_phase(counts, RATIO)
    raw = fb - ref
    error = fb - quantization * period - ref
    # The same with the offset counted from the first edge, as the model counts it
    from_first = fb - (quantization - quantization[0]) * period - ref
    return {"ref": ref, "fb": fb, "counts": counts, "raw_error": raw, "phase_error": error,
            "phase_error_from_first": from_first, "quantization": quantization}


def lock_figures(record):
    """Signed phase (s), raw phase at the PFD (s) and frequency error over the last LAST_CYCLES cycles."""
    phase = float(np.mean(record["phase_error"][-LAST_CYCLES:]))
    raw = float(np.mean(record["raw_error"][-LAST_CYCLES:]))
    error = loopmeasure.lock_frequency(record["fb"][-LAST_CYCLES - 1:], record["counts"][-LAST_CYCLES:],
                                       RATIO * REFERENCE)
    return phase, raw, error


# RECORD FOR THE MODEL
# The model's comparison reads the settling run back from settle.json in its run folder: the preset, the ring's
# curve and its frequency at the preset, the pump code and unit, the filter, the phase step of one VCO period,
# the counts from the first FB edge on, and each cycle's FB minus REF edge with the quantization taken out,
# about its mean (phase_error) and counted from the first edge (phase_error_from_first). Units are SI.
RECORD = "settle.json"


def write_record(folder, cor, record, band, controls, curve, unit):
    """The settling run's inputs and phase-error response as plain lists, in SI units."""
    loop_filter = loopfilter.read_filter().at(cor.rscale, cor.cscale)
    data = {"corner": cor.name, "vdd": cor.vdd, "temp": cor.temp, "fref": REFERENCE, "nint": NINT,
            "fraction": FRACTION, "modulus": modulator.MODULUS, "ratio": RATIO, "band": band,
            "icp_code": record["icp_code"], "icp_unit": unit, "vpreset": record["vpreset"],
            "f_preset": float(np.interp(record["vpreset"], controls, curve)),
            "phase_step": 1 / (RATIO * REFERENCE), "r1": loop_filter.r1, "c1": loop_filter.c1, "c2": loop_filter.c2,
            "curve_vctrl": list(map(float, controls)), "curve_hz": list(map(float, curve)),
            "counts": list(map(int, record["counts"])), "ref_edges": list(map(float, record["ref"])),
            "fb_edges": list(map(float, record["fb"])), "phase_error": list(map(float, record["phase_error"])),
            "phase_error_from_first": list(map(float, record["phase_error_from_first"])),
            "quantization": list(map(float, record["quantization"]))}
    path = Path(folder) / RECORD
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read_record(folder):
    """The settling run's record: a dict of floats, ints and numpy arrays, checked for what the model needs."""
    path = Path(folder) / RECORD
    if not path.exists():
        raise BenchError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    arrays = ("curve_vctrl", "curve_hz", "counts", "ref_edges", "fb_edges", "phase_error", "phase_error_from_first",
              "quantization")
    scalars = ("fref", "ratio", "band", "icp_code", "icp_unit", "vpreset", "f_preset", "phase_step", "r1", "c1", "c2")
    missing = [key for key in arrays + scalars if key not in data]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    for key in arrays:
        data[key] = np.asarray(data[key], float)
        if data[key].size < 2 or not np.all(np.isfinite(data[key])):
            raise BenchError(f"{path}: {key} is empty or not finite")
    data["counts"] = data["counts"].astype(int)
    if data["phase_error"].size != data["ref_edges"].size or data["counts"].size + 1 != data["fb_edges"].size:
        raise BenchError(f"{path}: edges, counts and phase errors do not match")
    return data


# MODEL COMPARISON
def describe(text):
    # The run behind each figure goes to stderr, so that signoff reads no number from it.
    print(f"loop: {text}", file=sys.stderr, flush=True)


def pump_fit(cor):
    """The pump's DC bit currents over the control window from the loop bench's own sweep, with no reset charge."""
    (vctrl, up, down, _), _, _ = mode_pfdcp.pump_sweep(cor)
    low, high = spicerun.window(cor.vdd)
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    try:
        return PumpFit(cor.vdd, vctrl[inside], up[:, inside], down[:, inside], [-1e-9, 1e-9], [0.0, 0.0], 0.0)
    except FitError as error:
        raise BenchError(f"pump fit: {error}") from None


def model_response(record, vdd, pump, loop_filter, cycles=AGREE_CYCLES):
    """The model's step response from the settling run's preset, frequency at the preset, counts and step.

    The step is the settling run's own first FB to REF gap at the PFD. It exceeds the VCO period that the bench
    asks for by the reference driver's delay and half of its source's edge, 17 ps at ss.
    """
    step = -record["phase_error_from_first"][0]
    if not 0 < step < 0.5 / record["fref"]:
        raise BenchError(f"the settling run's first REF edge is {step * 1e12:.1f} ps after its FB edge")
    try:
        curve = core.TuningCurve(vdd, record["curve_vctrl"], record["curve_hz"])
        return core.step_response(curve, record["vpreset"], pump, int(record["icp_code"]), loop_filter,
                                  record["counts"], record["ratio"], step, cycles, frequency=record["f_preset"],
                                  reference=record["fref"])
    except ValueError as error:
        raise BenchError(f"model: {error}") from None


def agreement(folder, vdd, pump, loop_filter, cycles=AGREE_CYCLES):
    """Largest gap between the model's and the settling run's phase errors over the first cycles, in % of the step.

    Both take the quantization out counted from the first edge. The share is of one VCO period, the step that
    the bench asks for. Returns the share, the model's response and the record.
    """
    record = read_record(folder)
    response = model_response(record, vdd, pump, loop_filter, cycles)
    share = loopmeasure.agreement_pct(response.errors, record["phase_error_from_first"], record["phase_step"], cycles)
    return share, response, record


# MODES
def run():
    cor = spicerun.corner()
    band, controls, curve, vctrl, code, unit = prepare(cor)

    # SETTLING RUN
    run, record = settle(cor, vctrl, code, vco_fit(cor, controls, curve))
    write_record(run.folder, cor, record, band, controls, curve, unit)
    phase, raw, error = lock_figures(record)
    figure("lock_phase_raw_ps", raw * 1e12)
    figure("lock_phase_signed_ps", phase * 1e12)
    figure("lock_phase_ps", abs(phase) * 1e12)
    figure("lock_freq_signed_ppm", error * 1e6)
    figure("lock_freq_ppm", abs(error) * 1e6)

    # MODEL COMPARISON
    try:
        loop_filter = loopfilter.read_filter().at(cor.rscale, cor.cscale)
    except loopfilter.FilterError as error:
        raise BenchError(str(error)) from None
    pump = pump_fit(cor)
    share, response, record = agreement(run.folder, cor.vdd, pump, loop_filter)
    gap = np.abs(response.errors - record["phase_error_from_first"][:AGREE_CYCLES])
    worst = int(np.argmax(gap))
    describe(f"model from {run.folder.name}: band {band}, {controls.size} curve points, preset {vctrl:.4f} V at "
             f"{record['f_preset'] / 1e9:.5f} GHz, code {code} at {pump.current(code, vctrl) * 1e6:.3g} uA (DC sweep, "
             f"no reset charge), R1 {loop_filter.r1:.4g} ohm, C1 {loop_filter.c1:.4g} F, C2 {loop_filter.c2:.4g} F, "
             f"step {-response.errors[0] * 1e12:.2f} ps at the PFD, shares of {record['phase_step'] * 1e12:.2f} ps")
    describe(f"largest gap over {AGREE_CYCLES} cycles at cycle {worst}: model {response.errors[worst] * 1e12:.2f} ps, "
             f"settling run {record['phase_error_from_first'][worst] * 1e12:.2f} ps")
    figure("agree_pct", share)
    figure("settle_cpu_s", run.cpu_seconds)
    figure("cpu_s", spicerun.cpu_seconds())


def run_preset():
    """The settling run with VCTRL preset off lock by +10, +5, -5 and -10 mV: the make target loop-preset-ss."""
    cor = spicerun.corner()
    band, controls, curve, vctrl, code, unit = prepare(cor)
    fit = vco_fit(cor, controls, curve)
    for offset in (10e-3, 5e-3, -5e-3, -10e-3):
        tag = f"{offset * 1e3:+.0f}mv".replace("+", "plus").replace("-", "minus")
        run, record = settle(cor, vctrl + offset, code, fit, tag)
        write_record(run.folder, cor, record, band, controls, curve, unit)
        phase, _, error = lock_figures(record)
        figure(f"lock_phase_ps_{tag}", abs(phase) * 1e12)
        figure(f"lock_freq_ppm_{tag}", abs(error) * 1e6)
