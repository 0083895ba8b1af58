import re

import numpy as np

import loopmeasure
import mode_loop
import mode_ring
import modulator
import spicerun
from lockpoint import FRACTION, ICP_BITS, NINT, RATIO, REFERENCE, prepare
from mode_loop import RESET_TIME, bits, edges, fits
from model import loopfilter
from spicerun import BenchError, figure

# RUN LENGTHS
# Counts, never seconds. The run goes on CORE_TAIL reference periods past the last counted cycle, which holds
# the charge window of the last reference edge.
CORE_CYCLES = 10
CORE_TAIL = 0.6
# Upper bound of the time to the second DIVCLK edge, in reference periods: the ring's start and two counts.
START_BOUND = 4
MAX_STEP = "2p"
# The second DIVCLK edge of the run and of the wave are the same crossing.
ALIGN_TOLERANCE = 1e-13

# OPERATING POINT
# Nodes left out of the initial conditions that the first run hands to the main run: those that sources and
# bridges drive, on which KLU refuses them (the supply meters tie the core's rails to VDD), and the front end's,
# which come from its own start.
CORE_SKIPPED = re.compile(r"(_ideal|_bridge|_start)$|^(vdd|vdd_core|rst_n)$|"
                          r"^xcore\.(vdd_\w+|vctrl|xlf\.vc1|xcp\.(vdump|vrep))$")
# Nodes of the front end's start run that lie inside the core
FRONT_NODES = re.compile(r"^(xpfd|xbias|xcp|xlf)\.|^(up|upb|dn|dnb|ibias)$")
# Newton fails on the whole core even from .nodeset hints, and the transient fallback would drop the preset, so
# the main run's operating point holds every node at its initial condition.
HINT = ".ic"
# The main run's operating point must hold the preset: ngspice's transient fallback would drop it.
PRESET_HELD = 1e-3
# The first run's operating point is taken at 125 C, where source stepping reaches it with every process. At tt
# and ff at their own temperatures gmin and source stepping and the transient fallback all fail on the whole core
# with the gate-capacitor bank. Its solution only seeds the ring and divider of the main run, which runs at the
# corner's temperature, and the front end's nodes come from its own start at the corner.
OPERATING_POINT_TEMPERATURE = 125.0

# SIGNS
# Phase errors within this window have no required pump sign.
DEAD_ZONE = 2e-12
# The modulator moves DIVCLK up to about four VCO periods from the reference, so each cycle's charge is
# taken from 1.5 ns before its reference edge to half a reference period after it.
CHARGE_BEFORE = 1.5e-9


def method(cor, temp):
    """method.spice for a run at this temperature: gear below 0 C, where trap collapses the step at the PFD's
    edges, and trap elsewhere, which takes fewer steps."""
    folder = fits(cor) / f"method_{temp:g}".replace("-", "minus")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "method.spice"
    path.write_text(f".option method={'gear' if temp < 0 else 'trap'}\n")
    return path


def core(cor, band, vctrl, code, cycles, name="core"):
    """The whole core on transistors, started in lock with the reference one VCO period late.

    Returns the counts, signs, mean frequency and cost of the given number of reference cycles, and the lock
    figures of their last LAST_CYCLES when there are enough of them.
    """
    harness = modulator.compile_harness(fits(cor), "mash_cosim", NINT, FRACTION)
    core_time = (cycles + CORE_TAIL) / REFERENCE
    run, cpu = start_in_lock(cor, band, vctrl, code, harness, name, core_time)
    end, table = run.value("core_end"), run.table()
    if table[-1, 0] < end * (1 - 1e-9):
        raise BenchError(f"{name}: the run stopped at {table[-1, 0]:.4g} s of {end:.4g} s")
    result = measure(table, modulator.read_ratios(run.folder / "ratio.txt"), run.value("aligned"), cycles, cor)
    seconds = cpu["first"] + cpu["main"]
    return result | {"cpu_s": seconds, "cpu_s_per_ns": seconds / (table[-1, 0] * 1e9)} | \
        {f"{part}_cpu_s": value for part, value in cpu.items()}


def start_in_lock(cor, band, vctrl, code, harness, name, core_time, edges=0, meters=False):
    """First run and main run of the whole core, started in lock with the reference one VCO period late.

    The main run goes on core_time from the aligned DIVCLK edge, or with edges set, to that many rising DIVCLK
    edges after it (core_time then only bounds the run). meters writes the supply meters' currents. Returns the
    main run, whose VCTRL has been checked to start at the preset, and the CPU seconds of the first run, the
    front end's start and the main run.
    """
    period = 1 / (RATIO * REFERENCE)
    params = {"fref": REFERENCE, "vpreset": f"{vctrl:.6g}", "reset_time": RESET_TIME, "max_step": MAX_STEP,
              "vco_period": f"{period:.9g}", "core_time": f"{core_time:.9g}", "core_edges": int(edges),
              "meters": int(meters)}
    params |= {f"icp{index}": bit for index, bit in bits(code, ICP_BITS).items()}
    params |= {f"band{index}": bit for index, bit in bits(band, mode_ring.BITS).items()}

    # FRONT END
    # The front end's nodes come from the settling run's own start at the preset.
    before = spicerun.cpu_seconds()
    front = mode_loop.front_state(cor, vctrl, code, name)
    front = {f"xcore.{node}": value for node, value in front.items() if FRONT_NODES.search(node)}
    cpu = {"front": spicerun.cpu_seconds() - before}

    # OPERATING POINT
    # The front end is held at its own state here too, so that Newton solves only the ring and the divider.
    hints = fits(cor) / name / "initial.spice"
    hints.parent.mkdir(parents=True, exist_ok=True)
    hints.write_text(mode_loop.cards(front, HINT))
    point = params | {"op_only": 1, "tstop": 2e-12}
    warm = [mode_ring.temperature_file(cor, OPERATING_POINT_TEMPERATURE), method(cor, OPERATING_POINT_TEMPERATURE)]
    run = spicerun.simulate(cor, "loop_core", f"{name}_op", point, extra=[harness, hints] + warm)
    heat = [mode_ring.temperature_file(cor, cor.temp), method(cor, cor.temp)]
    state = mode_loop.log_state(run.log, CORE_SKIPPED) | front
    cpu["first"] = run.cpu_seconds
    hints.write_text(mode_loop.cards(state, HINT))

    # MAIN RUN
    # The deck finds the second DIVCLK edge, aligns the reference to it and runs on from it, all in one run.
    main = params | {"op_only": 0, "tstop": f"{START_BOUND / REFERENCE + core_time:.9g}"}
    run = spicerun.simulate(cor, "loop_core", name, main, extra=[harness, hints] + heat)
    table = run.table()
    if abs(table[0, 4] - vctrl) > PRESET_HELD:
        raise BenchError(f"{name}: VCTRL starts at {table[0, 4]:.4g} V, not at the preset {vctrl:.4g} V")
    return run, cpu | {"main": run.cpu_seconds}


def measure(table, ratios, aligned, cycles, cor):
    """Counts, signs and mean frequency of the cycles from the aligned DIVCLK edge.

    The table holds time, REF, DIVCLK, the divider's input and the two capacitor voltages of the filter.
    """
    period = 1 / (RATIO * REFERENCE)
    ref = edges(table, 1, cor.vdd, RESET_TIME)
    divclk, fin = edges(table, 2, cor.vdd, RESET_TIME), edges(table, 3, cor.vdd, RESET_TIME)
    if divclk.size < 2 or abs(divclk[1] - aligned) > ALIGN_TOLERANCE:
        raise BenchError("the second DIVCLK edge of the wave is not the one the run aligned the reference to")

    # COUNTS
    # The divider loads P and EXT on DIVCLK, so the count that follows an edge uses the ratio launched at the
    # edge before it.
    counted = divclk[1:cycles + 2]
    if counted.size < cycles + 1:
        raise BenchError(f"only {counted.size - 1} whole DIVCLK cycles on transistors, {cycles} wanted")
    found = loopmeasure.counts(fin, counted)
    logged = np.searchsorted(ratios.time, counted[:-1] - period / 2)
    if logged[0] < 1 or logged[-1] >= ratios.time.size:
        raise BenchError("the ratio file does not cover the DIVCLK edges of the counted cycles")
    result = {"count_errors": loopmeasure.count_errors(found, ratios.ratio[logged - 1]), "counted_cycles": found.size}

    # FREQUENCY
    # The counts make the mean exact whatever the modulator does inside the cycles.
    result["freq_signed_ppm"] = loopmeasure.lock_frequency(counted, found, RATIO * REFERENCE) * 1e6

    # SIGNS
    # Charge into the filter over each reference cycle, from the two capacitor voltages.
    loop_filter = loopfilter.read_filter().at(cor.rscale, cor.cscale)
    ref_cycles, errors = loopmeasure.phase_errors(ref, counted)
    charge = []
    for begin in ref_cycles:
        before = np.searchsorted(table[:, 0], begin - CHARGE_BEFORE)
        after = np.searchsorted(table[:, 0], begin + 0.5 / REFERENCE)
        if after >= table.shape[0]:
            raise BenchError(f"the run ends inside the charge window of the reference edge at {begin:.4g} s")
        charge.append(loop_filter.c2 * (table[after, 4] - table[before, 4])
                      + loop_filter.c1 * (table[after, 5] - table[before, 5]))
    result |= {"sign_errors": loopmeasure.sign_errors(errors, charge, DEAD_ZONE), "signed_cycles": errors.size}

    # LOCK FIGURES
    if cycles > mode_loop.LAST_CYCLES:
        quantization = loopmeasure.quantization_phase(found, RATIO)
        result["lock_phase_ps"] = loopmeasure.lock_phase(ref, counted, mode_loop.LAST_CYCLES, quantization, period) * 1e12
        result["lock_freq_ppm"] = loopmeasure.lock_frequency(counted[-mode_loop.LAST_CYCLES - 1:],
                                                             found[-mode_loop.LAST_CYCLES:], RATIO * REFERENCE) * 1e6
    return result


# MODES
def run():
    cor = spicerun.corner()
    band, _, _, vctrl, code, _ = prepare(cor)
    result = core(cor, band, vctrl, code, CORE_CYCLES)
    for name in ("count_errors", "counted_cycles", "sign_errors", "signed_cycles", "freq_signed_ppm"):
        figure(name, result[name])
    figure("freq_ppm", abs(result["freq_signed_ppm"]))
    figure("core_cpu_s", result["cpu_s"])
    figure("core_cpu_s_per_ns", result["cpu_s_per_ns"])
    for part in ("first", "front", "main"):
        figure(f"{part}_cpu_s", result[f"{part}_cpu_s"])
    figure("cpu_s", spicerun.cpu_seconds())


def run_full():
    """Every reference cycle of the settling run on transistors: the make target loop-full-tt."""
    cor = spicerun.corner()
    band, _, _, vctrl, code, _ = prepare(cor)
    result = core(cor, band, vctrl, code, mode_loop.SETTLE_CYCLES, "full")
    for name, value in result.items():
        figure(f"full_{name}", value)
