import os
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import mode_ring
import spicerun
from model import control, loop as core, loopfilter, pump as pumpfit, ring as ringfit
from model.control import (COUNT_HIGH, COUNT_LOW, COUNT_MID, CTRL, DITHER, FRAC, NINT, OVERRIDE, SEED, SPREAD, START,
                           STATUS, TRIM, fields, split)
from model.ring import TAPS
from spicerun import ROOT, BenchError

RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "tests" / "rtl" / "mamvo_ctrl_reset_tb.sv"
ERROR_BENCH = ROOT / "tests" / "rtl" / "mamvo_ctrl_error_tb.sv"
LIMITS = ROOT / "signoff" / "mamvo.limits.toml"

REFERENCE = 250e6
MODULUS = 1 << 20

# CORNER MODELS
# The bench has no corner and reads no other bench's output, so its rings are stated here, shaped like the
# plan: a 6-bit binary bank with band 0 fastest, the period of band b linear in b, 30% of f over the control
# window, and the whole ring 1.25 times slower at ss and faster at ff. The pump unit follows VDD/Rb. The
# supply, rscale and cscale of each corner come from the limits file.
CORNERS = ("tt", "ss", "ff")
SPEED = {"tt": 1.0, "ss": 1 / 1.25, "ff": 1.25}
FASTEST = 6.1e9             # band 0 at the 0.50 tap, tt
SLOWEST = 2.5e9             # band 63 at the 0.50 tap, tt
SPAN = 0.30                 # of f over the window
LOW_SPAN = 0.10             # saturation case: about 1 GHz/V at 4 GHz
CONTROL_POINTS = 9
UNIT = 1e-6                 # pump unit at tt
COVER = (3.2e9, 4.8e9)
LARGEST_STEP = 0.035

# SEQUENCE
# A calibration is the bias wait and at most nine counts, each a settling wait and a window that closes or
# times out; every error of the search and trim comes within this.
BIAS_WAIT = 256
SETTLE = 160
TIMEOUT = 1100
CALIBRATION_BOUND = BIAS_WAIT + 9 * (SETTLE + TIMEOUT)
LOCK_LIMIT = 40000
LOCKED_CYCLES = 10 ** 6
SPREAD_CYCLES = 8000
DRIFTS = (0.01, -0.002, -0.001)
DRIFT_CYCLES = 4000
DRIFT_LIMIT = 2000
STOP_WITHIN = 1100
SETTLE_AFTER_LOCK = 3000
RATIO_RANGE = (4 + 5, 31 - 6)   # divider range less the modulator's swing of -5 to +6
COUNT_HZ = 16 * REFERENCE / 1024
ERROR_HOLD = 16

# STATUS CODES
ERROR_STATE = 8
STOPPED, RANGE, SATURATED = 1, 2, 3


def folder():
    """The run folder signoff gives, or one under build/ for a run by hand."""
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    path.mkdir(parents=True, exist_ok=True)
    return path


def say(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


# RESET TEST

def read_reset_log(log):
    """The count of unknown output bits that the reset test printed, checked against its verdict."""
    counts = re.findall(r"^reset_unknown = (\d+)$", log, re.MULTILINE)
    verdicts = re.findall(r"^BENCH (PASS|FAIL)", log, re.MULTILINE)
    if len(counts) != 1 or len(verdicts) != 1:
        raise BenchError(f"the reset test did not finish: {log.strip()[-300:]!r}")
    if (verdicts[0] == "PASS") != (int(counts[0]) == 0):
        raise BenchError(f"the reset test says {verdicts[0]} with {counts[0]} unknown bits")
    return int(counts[0])


def compile_bench(bench, path, what, rtl=RTL):
    """An Icarus program of one bench around the RTL, in path."""
    program = path / f"{bench.stem}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program)] + [str(file) for file in rtl]
    done = subprocess.run(command + [str(bench)], capture_output=True, text=True)
    if done.returncode != 0 or not program.exists():
        raise BenchError(f"iverilog failed on {what}: {(done.stderr or done.stdout).strip()[:300]}")
    return program


def reset_unknown(path, rtl=RTL):
    """Output bits of mamvo_ctrl unknown or high-impedance after reset, from the Icarus reset test."""
    program = compile_bench(RESET_BENCH, path, "the reset test", rtl)
    done = subprocess.run(["vvp", "-n", program.name], cwd=path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (path / "reset.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"vvp failed on the reset test: {log.strip()[-300:]}")
    return read_reset_log(log)


# ERROR STATE IN FOUR STATES
# Verilator has two states, so the outputs of the error state are also checked for unknown bits in Icarus,
# around a behavioural ring of the same bands.

def build_error_test(path, rtl=RTL):
    return compile_bench(ERROR_BENCH, path, "the error-state test", rtl)


def read_error_log(log):
    """Cycles to the error state (-1 for none), STATUS and unknown output bits that the error-state test printed."""
    values = {}
    for name in ("error_cycles", "status", "error_unknown"):
        found = re.findall(rf"^{name} = (-?\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the error-state test did not finish: {log.strip()[-300:]!r}")
        values[name] = int(found[0])
    if len(re.findall(r"^BENCH DONE$", log, re.MULTILINE)) != 1:
        raise BenchError(f"the error-state test did not finish: {log.strip()[-300:]!r}")
    if values["error_unknown"] < 0 or values["status"] < 0:
        raise BenchError(f"the error-state test printed a negative count: {values}")
    return values


def error_test(program, table, ratio, limit):
    """One calibration in Icarus with the ring of the band table, to the error state or to limit REF cycles."""
    nint, fraction = split(ratio)
    arguments = [f"+fastest={table[0, 1]:.9e}", f"+slowest={table[-1, 1]:.9e}", f"+low={table[0, 0] / table[0, 1]:.9f}",
                 f"+high={table[0, 2] / table[0, 1]:.9f}", f"+nint={nint}", f"+frac={fraction}", f"+limit={limit}"]
    done = subprocess.run(["vvp", "-n", program.name] + arguments, cwd=program.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (program.parent / f"error_{nint}_{fraction}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"vvp failed on the error-state test: {log.strip()[-300:]}")
    return read_error_log(log)


def check_four_state(result, code, bound):
    failed = []
    if result["error_cycles"] < 0:
        return ["no error state in Icarus"]
    if result["status"] >> 4 & 15 != code or result["status"] & 15 != ERROR_STATE:
        failed.append(f"Icarus STATUS {result['status']:#x}, not state {ERROR_STATE} with code {code}")
    if result["error_cycles"] > bound:
        failed.append(f"error after {result['error_cycles']} cycles in Icarus, bound {bound}")
    if result["error_unknown"]:
        failed.append(f"{result['error_unknown']} output bits unknown in the error state")
    return failed


# CORNERS

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    rscale: float
    cscale: float


def read_corners(path=LIMITS):
    """Supply, temperature, rscale and cscale of tt, ss and ff from the limits file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no limits file")
    try:
        entries = tomllib.loads(path.read_text())["corner"]
        corners = {entry["name"]: Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]),
                                         float(entry["params"]["rscale"]), float(entry["params"]["cscale"]))
                   for entry in entries}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: garbled corner table ({error!r})") from None
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise BenchError(f"{path}: no corner {', '.join(missing)}")
    for cor in corners.values():
        values = [cor.vdd, cor.temp, cor.rscale, cor.cscale]
        if not all(np.isfinite(values)) or not (0.3 < cor.vdd < 1.2 and cor.rscale > 0 and cor.cscale > 0):
            raise BenchError(f"{path}: corner {cor.name} holds values no corner has: {values}")
    return {name: corners[name] for name in CORNERS}


def plan_ring(vdd, temp, speed, span=SPAN):
    """RingFit of the plan's shape: period (P0 + b PB / 63) / g(VCTRL), g linear over the window."""
    low, high = spicerun.window(vdd)
    controls = np.linspace(low, high, CONTROL_POINTS)
    shape = 1 + span * (controls - vdd / 2) / (high - low)
    fixed = 1 / (FASTEST * speed) / shape
    bank = (1 / (SLOWEST * speed) - 1 / (FASTEST * speed)) / shape
    weights = 2.0 ** np.arange(ringfit.BITS) / ringfit.SLOWEST
    return ringfit.RingFit(vdd, temp, controls, fixed, bank, weights, 0.0, 0.0)


def plan_pump(vdd, rscale):
    """Pump of 1 uA a unit at tt following VDD/Rb, up and down equal, no reset charge."""
    unit = UNIT * vdd / mode_ring.K0_SUPPLY / rscale
    currents = np.outer(2.0 ** np.arange(pumpfit.BITS), [unit, unit])
    return pumpfit.PumpFit(vdd, [0.0, vdd], currents, currents, [-1e-9, 1e-9], [0.0, 0.0], 0.0)


def band_table(ring, vdd):
    """Each band's frequency at the 0.41, 0.50 and 0.59 taps, from the model itself."""
    return np.array([[ring.frequency(band, tap * vdd) for tap in TAPS] for band in range(64)])


def check_plan(table):
    """The stated ring must cover 3.2 to 4.8 GHz at the 0.50 tap with steps no larger than the plan's."""
    middle = table[:, 1]
    steps = middle[:-1] / middle[1:] - 1
    problems = []
    if not (middle.min() <= COVER[0] and middle.max() >= COVER[1]):
        problems.append(f"covers {middle.min() / 1e9:.3f} to {middle.max() / 1e9:.3f} GHz at the 0.50 tap")
    if np.any(steps <= 0) or steps.max() > LARGEST_STEP:
        problems.append(f"steps from {steps.min():.2%} to {steps.max():.2%}")
    return problems


# EXPECTATIONS FROM THE MODEL

def nearest_bands(middle, target):
    """The bands whose 0.50-tap frequency lies nearest the target: the exhaustive table's answer.

    The search compares counts of DIVCLK over 1,024 REF cycles at N = 16, one count to 3.9 MHz of the ring, so
    bands whose distances differ by less than one count are equally near to it, and either is right.
    """
    distance = np.abs(np.asarray(middle, float) - target)
    return sorted(int(band) for band in np.nonzero(distance <= distance.min() + COUNT_HZ)[0])


def expected_code(row, vdd, ratio):
    """The trim's code with Kvco the model's gain between the trim taps."""
    return mode_ring.trim_code(row[0], row[2], vdd, ratio)


def out_of_cover_targets(table):
    """0.9 times the slowest band's 0.41-tap frequency and 1.1 times the fastest band's 0.59-tap frequency."""
    return {"slow": 0.9 * table[:, 0].min(), "fast": 1.1 * table[:, 2].max()}


def posed_ratio(target):
    """The target's ratio kept within the divider's range less the modulator's swing."""
    return min(max(target / REFERENCE, RATIO_RANGE[0]), RATIO_RANGE[1])


def first_slips(times, offset, period, start, before):
    """REF cycles at which each cycle slip happens after the ring is held.

    times are DIVCLK edge times, offset and period the REF edges' (edge i at offset + i period), start the
    first DIVCLK edge after the hold. The pairing of DIVCLK edge k with a REF edge is taken from the before
    edges preceding start, where the loop was locked. A slip is a DIVCLK edge that lands a whole REF cycle
    (or two, three...) away from its partner: it falls after REF edge k + m + j when slow, or before REF edge
    k + m - j when fast. Returns the REF index at which each whole cycle is lost, in order.
    """
    times = np.asarray(times, float)
    if start < before or start >= times.size or not np.all(np.isfinite(times)):
        raise BenchError("the DIVCLK edge record is short or holds an edge that was not kept")
    place = (times - offset) / period - np.arange(times.size)
    match = int(np.round(np.median(place[start - before:start])))
    error = place[start:] - match
    slips = []
    depth = 1
    for index, value in enumerate(error):
        while abs(value) >= depth:
            edge = start + index
            if value > 0:
                # REF edge edge + match + depth came before this DIVCLK edge
                slips.append(edge + match + depth)
            else:
                slips.append(int(np.ceil((times[edge] - offset) / period)))
            depth += 1
    return slips


# CHECKS
# Each takes the record of one run and what the model says it should hold, and returns the checks that failed.

def check_cold_start(record, bands, code):
    failed = []
    if record["error"]:
        failed.append(f"error state, code {record['code_status']}")
    if record["band"] not in bands:
        failed.append(f"band {record['band']}, the table says {' or '.join(map(str, bands))}")
    if record["icp"] is None or abs(record["icp"] - code) > 1:
        failed.append(f"pump code {record['icp']}, the model's gain wants {code:.2f}")
    if record["lock"] is None:
        failed.append("no lock declared")
    if not record["spreading"]:
        failed.append(f"spreading did not start: {record['deficit']:.4g} VCO cycles lost of "
                      f"{record['spread_area']:.4g}")
    if record["lol_rises"] != 0:
        failed.append(f"{record['lol_rises']} loss-of-lock flags over {record['locked_cycles']} cycles")
    if record["locked_cycles"] < LOCKED_CYCLES:
        failed.append(f"only {record['locked_cycles']} locked cycles run")
    return failed


def spread_started(deficit, area):
    """The ring's phase behind the nominal ratio over one spread period after lock, against the triangle's
    area in VCO cycles."""
    return bool(np.isfinite(deficit) and 0.9 * area <= deficit <= 1.1 * area)


def check_band(record, bands):
    failed = []
    if record["error"]:
        failed.append(f"error state, code {record['code_status']}")
    if record["band"] not in bands:
        failed.append(f"band {record['band']}, the nearer is {' or '.join(map(str, bands))}")
    return failed


def check_error(record, code, bound):
    """Error state with its code within bound REF cycles, with the error state's outputs."""
    failed = []
    if not record["error"]:
        failed.append(f"no error state within {record['cycles']} cycles")
        return failed
    if record["code_status"] != code:
        failed.append(f"error code {record['code_status']}, not {code}")
    if record["state"] != ERROR_STATE:
        failed.append(f"state {record['state']} with the error flag")
    if record["error_at"] > bound:
        failed.append(f"error after {record['error_at']} cycles, bound {bound}")
    failed += check_error_outputs(record["outputs"], record["status"])
    return failed


def check_error_outputs(outputs, status):
    """The error state drives EN high, the pump off, VCTRL forced to the 0.50 tap, no lock; STATUS agrees."""
    out = fields(outputs)
    failed = []
    wanted = {"en": 1, "cpen": 0, "force": 1, "fsel": 0, "locked": 0, "error": 1}
    for name, value in wanted.items():
        if out[name] != value:
            failed.append(f"{name} = {out[name]} in the error state")
    if (status >> 8 & 63, status >> 14 & 63, status >> 22 & 1) != (out["band"], out["icp"], out["error"]):
        failed.append(f"STATUS {status:#x} disagrees with the outputs {outputs:#x}")
    return failed


def check_drift(record, drift):
    """The flag rises no later than the first cycle slip, so no slip goes unflagged, and within 2,000 cycles
    of the hold at 1%."""
    failed = []
    flag, slips, held = record["flag"], record["slips"], record["held"]
    if flag is None:
        failed.append(f"no loss-of-lock flag, {len(slips)} slips")
        return failed
    if slips and flag > slips[0]:
        failed.append(f"flag {flag - held} cycles after the hold, the first slip at {slips[0] - held}")
    if abs(drift) >= 0.01 and flag - held > DRIFT_LIMIT:
        failed.append(f"flag {flag - held} cycles after the hold, limit {DRIFT_LIMIT}")
    if record["lol_rises"] != 1 or not record["lol_end"]:
        failed.append(f"the flag rose {record['lol_rises']} times and ends {'high' if record['lol_end'] else 'low'}")
    return failed


def check_recalibration(record, clean, reset_outputs):
    """Reset values while held, then the clean run's band and code, lock, no error."""
    failed = []
    out = fields(reset_outputs)
    wanted = {"en": 0, "cpen": 0, "force": 1, "fsel": 0, "locked": 0, "lol": 0, "error": 0, "band": 32}
    for name, value in wanted.items():
        if out[name] != value:
            failed.append(f"{name} = {out[name]} under reset")
    if record["error"]:
        failed.append(f"error state, code {record['code_status']}")
    if (record["band"], record["icp"]) != (clean["band"], clean["icp"]):
        failed.append(f"band {record['band']} and code {record['icp']}, "
                      f"the clean run {clean['band']} and {clean['icp']}")
    if record["lock"] is None:
        failed.append("no lock declared")
    if record["lol_rises"]:
        failed.append("loss of lock after the second calibration")
    return failed


def check_registers(accesses):
    """Each access as (what was done, the word read, the word wanted)."""
    return [f"{what}: read {read:#010x}, wanted {wanted:#010x}" for what, read, wanted in accesses if read != wanted]


# RUNS

@dataclass
class Bench:
    """The loop of each corner around the Verilated logic, and the model's band table there."""
    corners: dict
    tables: dict = field(default_factory=dict)
    error_program: Path = None

    def loop(self, name, span=SPAN):
        cor = self.corners[name]
        ring = plan_ring(cor.vdd, cor.temp, SPEED[name], span)
        try:
            loop_filter = loopfilter.read_filter().at(cor.rscale, cor.cscale)
        except loopfilter.FilterError as error:
            raise BenchError(str(error)) from None
        return core.Loop(ring, plan_pump(cor.vdd, cor.rscale), loop_filter, cor.vdd, cor.rscale, reference=REFERENCE)


def edges(run, cycles, after_lock=-1, phases=None, feedback=None):
    """REF cycles of the loop with the logic at every edge, keeping DIVCLK edge times when asked."""
    loop, lib = run.loop, run.lib
    return core.run_logic(int(cycles), *loop.arrays(), loop.summary, core.NOTHING,
                          core.NOTHING if phases is None else phases, core.NOTHING if feedback is None else feedback,
                          int(after_lock), lib.ctrl_ref_rise, lib.ctrl_ref_fall, lib.ctrl_div_edge)


def outputs(run):
    return int(run.loop.summary[core.LAST_OUTPUTS])


def until(run, wanted, limit):
    """One REF cycle at a time until wanted(outputs) holds; returns the cycles run."""
    for cycle in range(1, limit + 1):
        edges(run, 1)
        if wanted(outputs(run)):
            return cycle
    raise BenchError(f"the logic did not reach the wanted outputs in {limit} cycles")


def calibrate(run, ratio, temp, spreading=False):
    """Cold start to lock or to the error state; the record of what the logic did."""
    run.start(ratio, temp, spreading=spreading)
    cycles = edges(run, LOCK_LIMIT, after_lock=0)
    summary = run.loop.summary
    out = fields(outputs(run))
    record = {"ratio": ratio, "cycles": cycles, "band": out["band"], "icp": out["icp"], "outputs": outputs(run),
              "lock": None if summary[core.FIRST_LOCK] < 0 else int(summary[core.FIRST_LOCK]),
              "error": bool(summary[core.ERROR]), "error_at": cycles if summary[core.ERROR] else None}
    if record["error"]:
        record |= error_state(run)
    return record


def error_state(run):
    """Outputs and STATUS once the error state has held for a few REF cycles, FSEL's return to mid included."""
    for _ in range(ERROR_HOLD):
        edges(run, 1)
    status = run.lib.ctrl_apb_read(STATUS)
    return {"outputs": outputs(run), "status": status, "state": status & 15, "code_status": status >> 4 & 15}


def held_ring(loop, frequency):
    """The ring held at one frequency whatever VCTRL and the band: the loop at a window's end, or stopped."""
    loop.tables.fixed[:] = 1 / frequency
    loop.tables.bank[:] = 0.0


def describe_record(record):
    text = f"N = {record['ratio']:.6g}: band {record['band']}, code {record['icp']}"
    if record["error"]:
        return text + f", error code {record['code_status']} after {record['error_at']} cycles"
    return text + (f", lock after {record['lock']} cycles" if record["lock"] is not None else ", no lock")


# CASES
# Each returns the checks that failed; its runs are described on stderr.

def cold_start(bench, clean):
    failed = []
    for name, cor in bench.corners.items():
        table = bench.tables[name]
        for target in (3.2e9, 4.0e9, 4.8e9):
            loop = bench.loop(name)
            run = control.Run(loop)
            record = calibrate(run, target / REFERENCE, cor.temp, spreading=True)
            bands = nearest_bands(table[:, 1], target)
            band = record["band"] if record["band"] in bands else bands[0]
            code = expected_code(table[band], cor.vdd, record["ratio"])
            record |= {"spreading": False, "deficit": np.nan, "spread_area": np.nan, "lol_rises": 0, "locked_cycles": 0}
            if record["lock"] is not None and not record["error"]:
                depth, half = run.spread()
                phases = np.zeros(SPREAD_CYCLES)
                loop.settings[core.RECORD_FROM] = loop.state[core.REF_INDEX]
                loop.summary[[core.LOL_RISES, core.FIRST_LOL]] = 0, -1
                done = edges(run, LOCKED_CYCLES, phases=phases)
                area = depth * half / MODULUS
                deficit = phases[0] - phases[-1]
                record |= {"spreading": spread_started(deficit, area), "deficit": deficit, "spread_area": area,
                           "lol_rises": int(loop.summary[core.LOL_RISES]), "locked_cycles": done,
                           "error": bool(loop.summary[core.ERROR])}
                if record["error"]:
                    record["code_status"] = run.lib.ctrl_apb_read(STATUS) >> 4 & 15
            problems = check_cold_start(record, bands, code)
            say(f"  cold start {name} {target / 1e9:g} GHz, {describe_record(record)}; table band "
                f"{' or '.join(map(str, bands))}, "
                f"model code {code:.2f}; {record['deficit']:.1f} of {record['spread_area']:.1f} VCO cycles spread, "
                f"{record['lol_rises']} flags in {record['locked_cycles']} cycles"
                + (f": {'; '.join(problems)}" if problems else ""))
            failed += [f"{name} {target / 1e9:g} GHz: {problem}" for problem in problems]
            if name == "tt" and target == 4.0e9:
                clean.update(record)
    return failed


def neighbour(bench):
    failed = []
    for name, cor in bench.corners.items():
        middle = bench.tables[name][:, 1]
        band = nearest_bands(middle, 4.0e9)[0]
        for side, other in (("faster", band - 1), ("slower", band + 1)):
            target = middle[band] + 0.9 * (middle[other] - middle[band])
            record = calibrate(control.Run(bench.loop(name)), target / REFERENCE, cor.temp)
            problems = check_band(record, nearest_bands(middle, target))
            say(f"  neighbour {name}, 0.9 of a step {side} than band {band}, {describe_record(record)}"
                + (f": {'; '.join(problems)}" if problems else ""))
            failed += [f"{name} {side}: {problem}" for problem in problems]
    return failed


def outside_cover(bench):
    failed = []
    posed = 0
    for name, cor in bench.corners.items():
        table = bench.tables[name]
        for side, target in out_of_cover_targets(table).items():
            ratio = posed_ratio(target)
            if table[:, 0].min() <= ratio * REFERENCE <= table[:, 2].max():
                say(f"  outside the cover {name} {side}: {target / 1e9:.4g} GHz needs N = {target / REFERENCE:.4g}, "
                    f"and N = {ratio:g} lies inside the cover; not posed at this corner")
                continue
            posed += 1
            record = calibrate(control.Run(bench.loop(name)), ratio, cor.temp)
            problems = check_error(record, RANGE, CALIBRATION_BOUND)
            result = error_test(bench.error_program, table, ratio, LOCK_LIMIT)
            problems += check_four_state(result, RANGE, CALIBRATION_BOUND)
            say(f"  outside the cover {name} {side}, {ratio * REFERENCE / 1e9:.4g} GHz, {describe_record(record)}; "
                f"Icarus error after {result['error_cycles']} cycles, {result['error_unknown']} output bits unknown"
                + (f": {'; '.join(problems)}" if problems else ""))
            failed += [f"{name} {side}: {problem}" for problem in problems]
    if posed == 0:
        failed.append("no target outside the cover could be posed")
    return failed


def stopped(bench):
    """The ring stopped inside an open count window of the search and of the trim."""
    cor = bench.corners["tt"]
    failed = []
    for stage in ("band search", "trim"):
        loop = bench.loop("tt")
        run = control.Run(loop)
        run.start(16.0, cor.temp)
        if stage == "trim":
            until(run, lambda value: fields(value)["fsel"] == 1, LOCK_LIMIT)
        else:
            # the third trial of the search
            trials = set()
            until(run, lambda value: trials.add(fields(value)["band"]) or len(trials) >= 3, LOCK_LIMIT)
        # well inside the window, which opens SETTLE cycles after the band or tap changes
        edges(run, SETTLE + 240)
        held_ring(loop, 1.0)
        cycles = edges(run, 2 * STOP_WITHIN)
        record = {"error": bool(loop.summary[core.ERROR]), "cycles": cycles, "error_at": cycles,
                  "outputs": outputs(run)}
        if record["error"]:
            record |= error_state(run)
        problems = check_error(record, STOPPED, STOP_WITHIN)
        say(f"  DIVCLK stopped in the {stage}: "
            + (f"error code {record['code_status']} {cycles} cycles after the stop" if record["error"] else "no error")
            + (f": {'; '.join(problems)}" if problems else ""))
        failed += [f"{stage}: {problem}" for problem in problems]
    return failed


def saturation(bench):
    failed = []
    for name, cor in bench.corners.items():
        loop = bench.loop(name, span=LOW_SPAN)
        table = band_table(loop.ring, cor.vdd)
        band = nearest_bands(table[:, 1], 4.0e9)[0]
        code = expected_code(table[band], cor.vdd, 16.0)
        if code <= 64:
            raise BenchError(f"the low-gain ring at {name} wants code {code:.1f}, which does not saturate")
        record = calibrate(control.Run(loop), 16.0, cor.temp)
        problems = check_error(record, SATURATED, CALIBRATION_BOUND)
        say(f"  low gain {name}, model code {code:.1f}, {describe_record(record)}"
            + (f": {'; '.join(problems)}" if problems else ""))
        failed += [f"{name}: {problem}" for problem in problems]
    return failed


def drift(bench):
    cor = bench.corners["tt"]
    failed = []
    for change in DRIFTS:
        loop = bench.loop("tt")
        run = control.Run(loop)
        run.start(16.0, cor.temp)
        feedback = np.full(LOCK_LIMIT + SETTLE_AFTER_LOCK + 2 * DRIFT_CYCLES, np.nan)
        edges(run, LOCK_LIMIT, after_lock=0, feedback=feedback)
        if loop.summary[core.FIRST_LOCK] < 0 or loop.summary[core.ERROR]:
            failed.append(f"{change:+.1%}: no lock before the hold")
            say(f"  drift {change:+.1%}: no lock before the hold")
            continue
        edges(run, SETTLE_AFTER_LOCK, feedback=feedback)
        held, start = int(loop.state[core.REF_INDEX]), int(loop.state[core.DIV_INDEX])
        held_ring(loop, (1 + change) * 16 * REFERENCE)
        loop.summary[[core.LOL_RISES, core.FIRST_LOL]] = 0, -1
        edges(run, DRIFT_CYCLES, feedback=feedback)
        last = int(loop.state[core.DIV_INDEX])
        slips = first_slips(feedback[:last], loop.settings[core.REF_OFFSET], 1 / REFERENCE, start, 200)
        first = loop.summary[core.FIRST_LOL]
        record = {"flag": None if first < 0 else int(first), "slips": slips, "held": held,
                  "lol_rises": int(loop.summary[core.LOL_RISES]), "lol_end": bool(fields(outputs(run))["lol"])}
        problems = check_drift(record, change)
        flag = "no flag" if record["flag"] is None else f"flag {record['flag'] - held} cycles after the hold"
        say(f"  ring held {change:+.1%} after lock: {flag}, slips at "
            + (", ".join(str(slip - held) for slip in slips[:4]) or "none")
            + (f": {'; '.join(problems)}" if problems else ""))
        failed += [f"{change:+.1%}: {problem}" for problem in problems]
    return failed


def reset_in_search(bench, clean):
    cor = bench.corners["tt"]
    loop = bench.loop("tt")
    run = control.Run(loop)
    run.start(16.0, cor.temp)
    trials = []
    until(run, lambda value: trials.append(fields(value)["band"]) or len(set(trials)) >= 3, LOCK_LIMIT)
    edges(run, SETTLE + 300)
    run.lib.ctrl_reset(0)
    edges(run, 16)
    under_reset = outputs(run)
    run.lib.ctrl_reset(1)
    edges(run, 16)
    # Second calibration as software would start it
    run.lib.ctrl_apb_write(NINT, 16)
    run.lib.ctrl_apb_write(FRAC, 0)
    run.lib.ctrl_apb_write(CTRL, START | DITHER | SEED)
    began = int(loop.state[core.REF_INDEX])
    loop.summary[:] = core.new_summary()
    cycles = edges(run, LOCK_LIMIT, after_lock=0)
    out = fields(outputs(run))
    record = {"ratio": 16.0, "band": out["band"], "icp": out["icp"], "error": bool(loop.summary[core.ERROR]),
              "lock": None if loop.summary[core.FIRST_LOCK] < 0 else int(loop.summary[core.FIRST_LOCK]) - began,
              "cycles": cycles}
    if record["error"]:
        record["code_status"] = run.lib.ctrl_apb_read(STATUS) >> 4 & 15
        record["error_at"] = cycles
    else:
        edges(run, SETTLE_AFTER_LOCK)
    record["lol_rises"] = int(loop.summary[core.LOL_RISES])
    problems = check_recalibration(record, clean, under_reset)
    say(f"  reset after search trials {', '.join(str(band) for band in dict.fromkeys(trials))}: second calibration "
        f"{describe_record(record)}, clean run band {clean.get('band')} code {clean.get('icp')}"
        + (f": {'; '.join(problems)}" if problems else ""))
    return problems


def registers():
    lib = control.library()
    lib.ctrl_init()
    accesses = []
    resets = {CTRL: 0x0C, NINT: 16, FRAC: 0, SPREAD: 1000 << 20 | 83886, OVERRIDE: 28 << 6 | 32,
              TRIM: 28 << 16 | 97, STATUS: 28 << 14 | 32 << 8, COUNT_MID: 0, COUNT_LOW: 0, COUNT_HIGH: 0}
    for address, wanted in resets.items():
        accesses.append((f"{address:#04x} after reset", lib.ctrl_apb_read(address), wanted))
    # Read and write registers: every bit both ways; the clear bit of CTRL reads 0
    masks = {NINT: 0x1F, FRAC: 0xFFFFF, SPREAD: 0xFFFFFFFF, OVERRIDE: 0x7FFF, TRIM: 0x3FFFFF, CTRL: 0x1F}
    for address, mask in masks.items():
        for pattern in (0xFFFFFFFF, 0x00000000, 0xA5A5A5A5, 0x5A5A5A5A):
            lib.ctrl_apb_write(address, pattern)
            accesses.append((f"{address:#04x} written {pattern:#010x}", lib.ctrl_apb_read(address), pattern & mask))
    lib.ctrl_apb_write(CTRL, 0)
    # Read-only registers ignore writes
    for address in (STATUS, COUNT_MID, COUNT_LOW, COUNT_HIGH):
        before = lib.ctrl_apb_read(address)
        lib.ctrl_apb_write(address, 0xFFFFFFFF)
        accesses.append((f"{address:#04x} read only, written all ones", lib.ctrl_apb_read(address), before))
    # Reserved addresses read zero and leave the others alone
    kept = {address: (0x12345678 ^ address * 0x01010101) & mask for address, mask in masks.items() if address != CTRL}
    for address, value in kept.items():
        lib.ctrl_apb_write(address, value)
    for address in range(0x28, 0x40, 4):
        lib.ctrl_apb_write(address, 0xFFFFFFFF)
        accesses.append((f"{address:#04x} reserved, written all ones", lib.ctrl_apb_read(address), 0))
    for address, value in kept.items():
        accesses.append((f"{address:#04x} after the reserved writes", lib.ctrl_apb_read(address), value))
    failed = check_registers(accesses)
    say(f"  registers: {len(accesses)} reads, {len(failed)} wrong")
    return failed


def run():
    path = folder()

    # RESET TEST
    unknown = reset_unknown(path)
    say(f"Icarus reset test of mamvo_ctrl, {unknown} output bits unknown after reset")
    spicerun.figure("reset_unknown", unknown)

    # MODELS
    try:
        control.library()
    except control.LogicError as error:
        raise BenchError(str(error)) from None
    bench = Bench(read_corners(), error_program=build_error_test(path))
    for name, cor in bench.corners.items():
        table = band_table(bench.loop(name).ring, cor.vdd)
        problems = check_plan(table)
        if problems:
            raise BenchError(f"the stated ring at {name} is not the plan's: {'; '.join(problems)}")
        bench.tables[name] = table
        say(f"ring at {name}: bands {table[0, 1] / 1e9:.3f} to {table[-1, 1] / 1e9:.3f} GHz at the 0.50 tap, "
            f"VDD {cor.vdd} V, rscale {cor.rscale}, cscale {cor.cscale}")

    # CASES
    clean = {}
    cases = [("cold start at 3.2, 4.0 and 4.8 GHz", lambda: cold_start(bench, clean)),
             ("target 0.9 of a step from a band", lambda: neighbour(bench)),
             ("target outside the cover", lambda: outside_cover(bench)),
             ("DIVCLK stopped", lambda: stopped(bench)),
             ("pump code past 63", lambda: saturation(bench)),
             ("ring held off target after lock", lambda: drift(bench)),
             ("reset in the band search", lambda: reset_in_search(bench, clean)),
             ("register access", registers)]
    failures, finished = 0, 0
    for number, (name, case) in enumerate(cases, 1):
        failed = case()
        finished += 1
        failures += len(failed)
        say(f"case {number}, {name}: " + ("PASS" if not failed else f"FAIL, {len(failed)} checks: {'; '.join(failed)}"))
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    say(f"CPU {own.ru_utime + own.ru_stime:.1f} s in the bench and model, "
        f"{children.ru_utime + children.ru_stime:.1f} s in Icarus")
    spicerun.figure("failures", failures)
    spicerun.figure("cases", finished)
