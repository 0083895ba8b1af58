import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import mode_pfdcp
import mode_ring
import spicerun
from model import control, jitter, loop as core, loopfilter, pump as pumpfit, ring as ringfit, spur
from model.spectrogram import WaveformError
from spicerun import BenchError, figure

REFERENCE = 250e6
MODULUS = 1 << 20

# FIT RUNS
# The pump's DC currents of each bit at mid window and the charge run come from the pump bench's functions.
# Bands 0 and 63 at the window's ends and the three taps, the bank bits at the middle tap, and bands 0 and
# 63 at the middle tap at both ends of the temperature range (the corner's own runs serve for the end it sits
# at). The charge run takes two offsets about zero, where the reset overlap and the dead zone act; beyond them the
# pump's DC currents set the charge. Two ngspice runs go at once.
TEMPERATURES = (-40.0, 125.0)
# Bits 3 to 5 alone and bits 0 to 2 together, whose share of a band is least
BIT_BANDS = (7, 8, 16, 32)
CHARGE_OFFSETS = (-10e-12, 10e-12)
WORKERS = 2

# ROWS
RATIOS = (12.8, 14.4, 16.0, 17.6, 19.2)
SPUR_WORDS = (1, MODULUS // 4 + 1, MODULUS // 2)
SPUR_SAMPLES = 1 << 21
SPREAD_PERIOD = 8000
SPREAD_PERIODS = 2
RAMP_RATIOS = (12.8, 16.0, 19.2)
RAMP_RATE = 10e3            # C/s

# JITTER WITH SPREADING (binds no row)
# Whole spread periods at 4.0 GHz with the pump as fitted, spreading on and then off. The fit runs go one at a
# time, so that the long run keeps to one core.
JITTER_PERIODS = 8
JITTER_WORKERS = 1


def describe(text):
    # The run behind each figure goes to stderr, so that signoff reads no number from it.
    print(f"model: {text}", file=sys.stderr, flush=True)


# FITS

def controls(vdd):
    low, high = spicerun.window(vdd)
    return [low] + [tap * vdd for tap in ringfit.TAPS] + [high]


def measure(cor, with_charge=True, workers=WORKERS):
    """Ring and pump runs at the corner, workers at a time; returns the fit files' paths.

    Without the charge run the pump fit holds the DC currents alone, with no reset charge.
    """
    points = controls(cor.vdd)
    middle = ringfit.TAPS[1] * cor.vdd
    single = [1 << bit for bit in range(ringfit.BITS)]

    def ring_sweep(bands_and_controls, name, temp=None):
        segments = [mode_ring.Segment(band, vctrl, mode_ring.bound(cor, band)) for band, vctrl in bands_and_controls]
        return [frequency for frequency, _ in mode_ring.sweep(cor, segments, name, temp)]

    def charge():
        table, offsets = mode_pfdcp.front_end(cor, middle, CHARGE_OFFSETS)
        charges = mode_pfdcp.cycle_charges(table[:, 0], table[:, 1], len(offsets))
        # The shorter of the first measured cycle's UP and DN pulses is the reset overlap
        start = mode_pfdcp.FIRST_EDGE - 1e-9 + mode_pfdcp.SETTLE_CYCLES * mode_pfdcp.PERIOD
        widths = [mode_pfdcp.pulse_widths(table[:, 0], table[:, column], cor.vdd / 2, start, start + mode_pfdcp.PERIOD)
                  for column in (3, 4)]
        if any(width.size != 1 for width in widths):
            raise BenchError("the first cycle of the charge run holds no single UP and DN pulse")
        return charges, min(widths[0][0], widths[1][0])

    # The pump bench may keep one sweep for all its users, so its currents come first and alone. The ring's start
    # run sets the period bounds of every later ring run, so it comes before them too.
    currents = np.array([mode_pfdcp.pump_current(cor, code) for code in single])
    mode_ring.start(cor)
    others = [temp for temp in TEMPERATURES if temp != cor.temp]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        charge_job = pool.submit(charge) if with_charge else None
        fast = pool.submit(ring_sweep, [(0, vctrl) for vctrl in points], "band0")
        slow = pool.submit(ring_sweep, [(63, vctrl) for vctrl in points], "band63")
        bits = pool.submit(ring_sweep, [(band, middle) for band in BIT_BANDS], "bits")
        heat = {temp: pool.submit(ring_sweep, [(0, middle), (63, middle)], f"ends_{temp:g}C".replace("-", "minus"), temp)
                for temp in others}
        fastest, slowest, bit_frequencies = fast.result(), slow.result(), bits.result()
        charges, reset = charge_job.result() if with_charge else (np.zeros(len(CHARGE_OFFSETS)), 0.0)

        # The corner's own runs serve for the end of the range it sits at
        ends = {temp: heat[temp].result() if temp in heat else [fastest[2], slowest[2]] for temp in TEMPERATURES}

    cold, hot = ends[TEMPERATURES[0]], ends[TEMPERATURES[1]]
    try:
        ring = ringfit.fit_ring(cor.vdd, cor.temp, points, fastest, slowest, middle, BIT_BANDS, bit_frequencies,
                                cold, hot, *TEMPERATURES)
        # The pump bench gives each bit's currents at mid window; the fit holds them over the window
        window = spicerun.window(cor.vdd)
        up, down = np.repeat(currents[:, :1], 2, axis=1), np.repeat(currents[:, 1:], 2, axis=1)
        if with_charge:
            pump = pumpfit.fit_pump(cor.vdd, window, up, down, CHARGE_OFFSETS, charges, reset)
        else:
            pump = pumpfit.PumpFit(cor.vdd, window, up, down, CHARGE_OFFSETS, charges, reset)
    except ringfit.FitError as error:
        raise BenchError(f"fit: {error}") from None

    folder = cor.folder / "fits"
    folder.mkdir(parents=True, exist_ok=True)
    ringfit.write_ring(ring, folder / "ring.json")
    pumpfit.write_pump(pump, folder / "pump.json")
    describe(f"ring fit from {3 + len(others)} ring runs after the start run, band 0 at {fastest[2] / 1e9:.4g} GHz and band 63 at "
             f"{slowest[2] / 1e9:.4g} GHz at the 0.50 tap, bank bits sum to {ring.weights.sum():.4f} of band 63's, "
             f"tempco {ring.fixed_tempco * 1e6:.1f} and {ring.bank_tempco * 1e6:.1f} ppm/C")
    charge_run = f"a charge run at {len(CHARGE_OFFSETS)} offsets" if with_charge else "no charge run"
    describe(f"pump fit from the currents of {len(single)} codes and {charge_run}, code 28 "
             f"{pump.current(28, middle) * 1e6:.3g} uA, reset {reset * 1e12:.3g} ps, residual "
             + ", ".join(f"{value * 1e15:.3g}" for value in pump.residual) + " fC")
    return folder / "ring.json", folder / "pump.json"


def load(cor, ring_path, pump_path, mismatch=0.0):
    try:
        ring, pump = ringfit.read_ring(ring_path), pumpfit.read_pump(pump_path)
        loop_filter = loopfilter.read_filter().at(cor.rscale, cor.cscale)
    except (ringfit.FitError, loopfilter.FilterError) as error:
        raise BenchError(str(error)) from None
    return core.Loop(ring, pump, loop_filter, cor.vdd, cor.rscale, mismatch, REFERENCE)


# ROWS

def dynamics(run, loop, cor):
    """Bandwidth and phase margin after a cold start at each ratio, at the trimmed code and one step either side."""
    results = {"": [], "_icp_low": [], "_icp_high": []}
    for ratio in RATIOS:
        lock = run.lock(ratio, cor.temp)
        kvco = loop.ring.gain(lock.band, lock.vctrl, lock.temperature)
        for label, step in (("", 0), ("_icp_low", -1), ("_icp_high", 1)):
            code = lock.code if step == 0 else run.override_code(lock.code + step)
            if code != lock.code + step:
                raise BenchError(f"OVERRIDE gave pump code {code}, not {lock.code + step}")
            bandwidth, margin = core.crossover(loop.pump.current(code, lock.vctrl), kvco, lock.ratio, loop.loop_filter)
            results[label].append((bandwidth, margin))
        bandwidth, margin = results[""][-1]
        describe(f"N = {ratio:g}: band {lock.band}, code {lock.code}, VCTRL {lock.vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
                 f"Icp {loop.pump.current(lock.code, lock.vctrl) * 1e6:.3g} uA, lock after {lock.cycles} cycles: "
                 f"{bandwidth / 1e6:.3f} MHz, {margin:.1f} deg")
    for label, values in results.items():
        values = np.array(values)
        figure(f"bw{label}_min_mhz", values[:, 0].min() / 1e6)
        figure(f"bw{label}_max_mhz", values[:, 0].max() / 1e6)
        figure(f"pm{label}_min_deg", values[:, 1].min())


def spurs(run, loop, cor):
    """Largest spur over the spread profile at 4.0 GHz and three fixed words, 8% pump mismatch."""
    loop.settings[core.MISMATCH] = core.SPUR_MISMATCH
    cases = [("spread", 0, SPREAD_PERIODS * SPREAD_PERIOD, True)] + [(f"X = {x}", x, SPUR_SAMPLES, False) for x in SPUR_WORDS]
    levels = []
    for name, x, samples, spreading in cases:
        lock = run.lock(16, cor.temp, spreading=spreading, x=x)
        ratios = run.ratios(samples + 64)
        phases = np.zeros(samples)
        loop.settings[core.RECORD_FROM] = loop.state[core.REF_INDEX]
        done = loop.run_ratios(ratios, samples, phases=phases)
        if done < samples:
            raise BenchError(f"spur run {name}: {done} of {samples} cycles")
        try:
            if spreading:
                # The ring's phase against the ideal spread carrier
                depth, half = run.spread()
                phases -= spur.spread_phase(ratios, 16, x, depth, half)[:samples]
            level, when = spur.spur_dbc(2 * np.pi * phases, REFERENCE)
        except WaveformError as error:
            raise BenchError(f"spur run {name}: {error}") from None
        where = f"at {when * 1e6:.1f} us" if when is not None else "no peak above the highest floor plus threshold"
        describe(f"spur, N = 16 {name}, s1[0] = 1, band {lock.band}, code {lock.code}, {samples} cycles, "
                 f"8% mismatch: {level:.1f} dBc ({where})")
        levels.append(level)
    loop.settings[core.MISMATCH] = 0.0
    figure("spur_dbc", max(levels))


def ramps(run, loop, cor, speed):
    """Temperature ramps with the band frozen and spreading on, from each end of the range."""
    low, high = spicerun.window(cor.vdd)
    rate = RAMP_RATE / REFERENCE
    flags, spans, margins = 0, [], []
    for start, end in (TEMPERATURES, TEMPERATURES[::-1]):
        for ratio in RAMP_RATIOS:
            lock = run.lock(ratio, start, spreading=True)
            cycles = int(round(2 * abs(end - start) / rate))
            loop.settings[[core.RAMP_START, core.RAMP_LOW, core.RAMP_HIGH, core.RAMP_RATE]] = (
                loop.state[core.REF_INDEX], start, end, rate)
            loop.settings[core.RECORD_FROM] = loop.state[core.REF_INDEX]
            loop.summary[[core.LEAST, core.GREATEST, core.COLDEST, core.HOTTEST]] = np.inf, -np.inf, np.inf, -np.inf
            loop.summary[[core.LOL_RISES, core.FIRST_LOL]] = 0, -1
            began = time.process_time()
            done = run.edges(cycles)
            speed.append((done, time.process_time() - began))
            run.check(f"ramp from {start:g} C at N = {ratio:g}")
            summary = loop.summary
            margin = min(summary[core.LEAST] - low, high - summary[core.GREATEST])
            span = summary[core.HOTTEST] - summary[core.COLDEST]
            flags += int(summary[core.LOL_RISES])
            spans.append(span)
            margins.append(margin)
            describe(f"ramp from {start:g} C at N = {ratio:g}: band {lock.band}, VCTRL {summary[core.LEAST]:.4f} to "
                     f"{summary[core.GREATEST]:.4f} V, {int(summary[core.LOL_RISES])} loss-of-lock flags, "
                     f"{span:.1f} C held, {done} cycles")
    figure("ramp_lol_count", flags)
    figure("ramp_span_c", min(spans))
    figure("ramp_vctrl_margin_mv", min(margins) * 1e3)


def spread_jitter(run, loop, cor):
    """Timing error of the ring at 4.0 GHz against an ideal clock, with the spread profile on and off."""
    frequency = 16 * REFERENCE
    for spreading, label in ((True, "on"), (False, "off")):
        lock = run.lock(16, cor.temp, spreading=spreading, x=0)
        depth, half = run.spread()
        period = 2 * half
        samples = JITTER_PERIODS * period
        ratios = run.ratios(samples + 64)
        phases = np.zeros(samples)
        loop.settings[core.RECORD_FROM] = loop.state[core.REF_INDEX]
        done = loop.run_ratios(ratios, samples, phases=phases)
        if done < samples:
            raise BenchError(f"jitter run with spreading {label}: {done} of {samples} cycles")
        try:
            # The ideal clock follows the programmed profile, or runs at 16 times the reference
            ideal = jitter.spread_ideal(ratios, 16, 0, depth, half)[:samples] if spreading else np.zeros(samples)
            rms, peak = jitter.phase_jitter(phases, ideal, frequency, period)
            repeating = jitter.repeating_part(phases, ideal, frequency, period)
            each = [jitter.phase_jitter(phases[start:start + period], ideal[start:start + period], frequency)[0]
                    for start in range(0, samples, period)]
        except WaveformError as error:
            raise BenchError(f"jitter run with spreading {label}: {error}") from None
        describe(f"jitter, N = 16 with spreading {label}, s1[0] = 1, band {lock.band}, code {lock.code}, "
                 f"{JITTER_PERIODS} periods of {period} cycles, depth {depth} LSB, no pump mismatch: rms "
                 f"{rms * 1e12:.3g} ps ({min(each) * 1e12:.3g} to {max(each) * 1e12:.3g} ps a period), peak "
                 f"{peak * 1e12:.3g} ps, the part that repeats each period {repeating * 1e12:.3g} ps rms")
        figure(f"spread_{label}_rms_ps", rms * 1e12)
        figure(f"spread_{label}_peak_ps", peak * 1e12)
        figure(f"spread_{label}_repeating_ps", repeating * 1e12)


def run_jitter_spread():
    """The ring and pump fits at the corner, then jitter with spreading on and off: the make target
    jitter-spread-tt."""
    cor = spicerun.corner()
    ring_path, pump_path = measure(cor, workers=JITTER_WORKERS)
    loop = load(cor, ring_path, pump_path)
    try:
        spread_jitter(control.Run(loop), loop, cor)
    except control.LogicError as error:
        raise BenchError(str(error)) from None


def run():
    cor = spicerun.corner()
    ring_path, pump_path = measure(cor)
    loop = load(cor, ring_path, pump_path)
    speed = []
    try:
        logic = control.Run(loop)
        # A loop that cannot calibrate or lock for one group leaves that group's rows without a figure, which
        # signoff counts as not measured; the other groups still print theirs.
        for group in (dynamics, spurs, lambda *arguments: ramps(*arguments, speed)):
            try:
                group(logic, loop, cor)
            except control.CalibrationError as error:
                describe(f"{error}; this group's figures are not printed")
    except control.LogicError as error:
        raise BenchError(str(error)) from None
    if speed:
        cycles, seconds = np.sum(speed, axis=0)
        describe(f"{cycles / seconds / 1e6:.2f} M reference cycles a second over the ramps")
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    describe(f"CPU {children.ru_utime + children.ru_stime:.0f} s in ngspice and {own.ru_utime + own.ru_stime:.0f} s "
             "in the bench and model")
