from dataclasses import dataclass

import numpy as np
from numba import njit
from scipy.optimize import brentq

from model.ring import BITS, TABLE_POINTS, TAPS

REFERENCE = 250e6
# FORCE ties VCTRL and C1's node to the ladder tap through at most this much, times rscale
FORCE_RESISTANCE = 1.5e3
# Pump mismatch of the spur row, up larger than down
SPUR_MISMATCH = 0.08


# LINEAR LOOP

def impedance(frequency, loop_filter):
    """Impedance of R1 in series with C1, shunted by C2, in ohms."""
    s = 2j * np.pi * np.asarray(frequency, float)
    r1, c1, c2 = loop_filter.r1, loop_filter.c1, loop_filter.c2
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(frequency, current, kvco, ratio, loop_filter, reference=REFERENCE):
    """Open-loop gain Icp Kvco Z(s) / (N s) with the pump's half-cycle sampling delay; Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(frequency, float)
    return current * kvco * impedance(frequency, loop_filter) / (ratio * s) * np.exp(-s / (2 * reference))


def crossover(current, kvco, ratio, loop_filter, reference=REFERENCE):
    """Unity-gain frequency in Hz and the phase margin there in degrees."""
    if not (current > 0 and kvco > 0 and ratio > 0):
        raise ValueError(f"a loop needs a positive pump current, gain and ratio, not {current}, {kvco}, {ratio}")
    magnitude = lambda exponent: np.log(abs(open_loop(10 ** exponent, current, kvco, ratio, loop_filter, reference)))
    low, high = 2.0, np.log10(reference / 2)
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise ValueError("the loop gain does not cross unity below half the reference")
    bandwidth = 10 ** brentq(magnitude, low, high, xtol=1e-12)
    gain = open_loop(bandwidth, current, kvco, ratio, loop_filter, reference)
    return bandwidth, 180 + np.degrees(np.angle(gain))


# CORE
# Time advances from event to event (REF edges, DIVCLK edges). Between events the pump current is constant, so
# the filter's two capacitor voltages follow exactly, and the ring's phase gains f(mean VCTRL) times the time.
# The state is one array so that a run can be continued by the next.
TIME, VCTRL, NODE, PHASE, COUNT, PFD, PULSE, REF_INDEX, TOTAL, TEMPERATURE, DIV_INDEX = range(11)
STATE_SIZE = 11
# Settings of one run, in one array
(VDD, PERIOD, R1, C1, C2, SOURCE, RESET, MISMATCH, FIXED_TEMPCO, BANK_TEMPCO, FIT_TEMPERATURE, NOMINAL_CURRENT,
 NOMINAL_RATIO, REF_OFFSET, RAMP_START, RAMP_LOW, RAMP_HIGH, RAMP_RATE, RECORD_FROM,
 GRID_SCALE, SERIES_RATE, NODE_SHARE, VCTRL_SHARE, TOTAL_INVERSE, FIXED_CURVATURE, BANK_CURVATURE,
 FINAL_FACTOR) = range(27)
SETTINGS_SIZE = 27
# Controls of one run: band, pump code, pump enable, force, tap, ring enable
BAND, CODE, CPEN, FORCE, TAP, ENABLE = range(6)
# Results that every run keeps: least and greatest VCTRL from RECORD_FROM on, loss-of-lock rises, first loss
# of lock (REF index, -1 for none), the temperatures seen before it, the REF index of the first lock, error
LEAST, GREATEST, LOL_RISES, FIRST_LOL, COLDEST, HOTTEST, FIRST_LOCK, ERROR, LAST_OUTPUTS = range(9)
SUMMARY_SIZE = 9


# The stepping functions run without numba's reference counts (its _nrt option). With them, every call put an
# atomic count on each array argument, which took about a third of a ramp's CPU. Every array is the caller's
# and outlives the call, and none of them allocates one; _prepare, which copies slices, keeps the counts.
stepping = njit(cache=True, error_model="numpy", _nrt=False)


@stepping
def _place(settings, vctrl):
    """Index and fraction of VCTRL on the uniform grid over 0 to VDD; beyond it the end segments go on."""
    place = vctrl * settings[GRID_SCALE]
    index = min(max(int(place), 0), TABLE_POINTS - 2)
    return index, place - index


@njit(cache=True, error_model="numpy")
def _prepare(now, keys, controls, fixed, bank, weights, up_table, down_table):
    """The working tables for the band and pump code in force: fixed and weighted bank period, up, down and
    their mean."""
    if keys[0] != controls[BAND]:
        keys[0] = controls[BAND]
        weight = 0.0
        for bit in range(BITS):
            if (controls[BAND] >> bit) & 1:
                weight += weights[bit]
        now[0, :] = fixed
        now[1, :] = bank * weight
    if keys[1] != controls[CODE]:
        keys[1] = controls[CODE]
        now[2, :] = 0.0
        now[3, :] = 0.0
        for bit in range(BITS):
            if (controls[CODE] >> bit) & 1:
                now[2, :] += up_table[bit]
                now[3, :] += down_table[bit]
        now[4, :] = (now[2, :] + now[3, :]) / 2


@stepping
def _frequency(now, settings, vctrl, temperature):
    """Ring frequency in Hz and its slope in Hz/V."""
    shift = temperature - settings[FIT_TEMPERATURE]
    index, fraction = _place(settings, vctrl)
    scale_fixed = 1 + (settings[FIXED_TEMPCO] + settings[FIXED_CURVATURE] * shift) * shift
    scale_bank = 1 + (settings[BANK_TEMPCO] + settings[BANK_CURVATURE] * shift) * shift
    low = now[0, index] * scale_fixed + now[1, index] * scale_bank
    high = now[0, index + 1] * scale_fixed + now[1, index + 1] * scale_bank
    period = max(low + (high - low) * fraction, 1e-11)
    slope = (high - low) * settings[GRID_SCALE]
    frequency = 1 / period
    return frequency, -slope * frequency * frequency


@stepping
def _pump(now, settings, vctrl):
    """Up and down currents of the code in force at the applied mismatch."""
    index, fraction = _place(settings, vctrl)
    up = now[2, index] + (now[2, index + 1] - now[2, index]) * fraction
    down = now[3, index] + (now[3, index + 1] - now[3, index]) * fraction
    return up * (1 + settings[MISMATCH] / 2), down * (1 - settings[MISMATCH] / 2)


@stepping
def _filter(state, settings, current, forced, tap, duration):
    """Advance the capacitor voltages by duration at a constant pump current; returns the mean of VCTRL."""
    if duration <= 0:
        return state[VCTRL]
    vctrl, node = state[VCTRL], state[NODE]
    if forced:
        # Both nodes tied to the tap through the ladder's source resistance
        constant = settings[SOURCE] * (settings[C1] + settings[C2])
        decay = np.exp(-duration / constant)
        state[VCTRL] = tap + (vctrl - tap) * decay
        state[NODE] = tap + (node - tap) * decay
        return tap + (vctrl - tap) * constant * (1 - decay) / duration

    # Total charge ramps with the current; the difference across R1 settles with the series time constant
    charge = settings[C2] * vctrl + settings[C1] * node
    difference = vctrl - node
    rate = settings[SERIES_RATE]
    final = current * settings[FINAL_FACTOR]
    decay = np.exp(-duration * rate)
    later = final + (difference - final) * decay
    charge_later = (charge + current * duration) * settings[TOTAL_INVERSE]
    state[VCTRL] = min(max(charge_later + settings[NODE_SHARE] * later, 0.0), settings[VDD])
    state[NODE] = min(max(charge_later - settings[VCTRL_SHARE] * later, 0.0), settings[VDD])
    charge_area = (charge + current * duration / 2) * settings[TOTAL_INVERSE]
    difference_area = final + (difference - final) * (1 - decay) / (rate * duration)
    return charge_area + settings[NODE_SHARE] * difference_area


@stepping
def _reset_charge(state, settings, now, offsets, residual, offset):
    """Charge that the PFD's reset adds beyond the straight pulse: the fitted residual and the mismatch's share."""
    nominal = settings[NOMINAL_CURRENT]
    where, part = _place(settings, state[VCTRL])
    mean = now[4, where] + (now[4, where + 1] - now[4, where]) * part
    scale = mean / nominal if nominal > 0 else 0.0
    place = min(max(offset, offsets[0]), offsets[-1])
    index = 0
    while index < offsets.size - 2 and offsets[index + 1] < place:
        index += 1
    fraction = (place - offsets[index]) / (offsets[index + 1] - offsets[index])
    charge = (residual[index] + fraction * (residual[index + 1] - residual[index])) * scale
    # Overlap of the two reset pulses at the applied mismatch
    return charge + settings[MISMATCH] * mean * settings[RESET]


@stepping
def _tap(select):
    """Fraction of VDD at the ladder tap that FSEL selects: 00 the middle, 01 the low, 10 the high one."""
    if select == 1:
        return TAPS[0]
    if select == 2:
        return TAPS[2]
    return TAPS[1]


@stepping
def _advance(state, settings, controls, now, horizon):
    """Advance to the next DIVCLK edge or to horizon (a time), whichever is first; True at a DIVCLK edge."""
    forced = controls[FORCE] != 0
    tap = _tap(controls[TAP]) * settings[VDD]
    current = 0.0
    if controls[CPEN] != 0 and not forced and state[PFD] != 0:
        up, down = _pump(now, settings, state[VCTRL])
        current = up if state[PFD] > 0 else -down
    duration = horizon - state[TIME]
    remaining = state[COUNT] - state[PHASE]
    temperature = state[TEMPERATURE]
    saved_vctrl, saved_node = state[VCTRL], state[NODE]

    # An edge well inside the span goes straight to Newton; otherwise the whole span tells whether there is one
    if controls[ENABLE] == 0:
        _filter(state, settings, current, forced, tap, duration)
        state[TIME] = horizon
        return False
    frequency, _ = _frequency(now, settings, saved_vctrl, temperature)
    if remaining > 0.9 * frequency * duration:
        mean = _filter(state, settings, current, forced, tap, duration)
        frequency, _ = _frequency(now, settings, mean, temperature)
        if frequency * duration < remaining:
            state[PHASE] += frequency * duration
            state[TIME] = horizon
            return False

    # Newton on the phase gained
    step = min(max(remaining / frequency, 0.0), duration)
    for _ in range(12):
        state[VCTRL], state[NODE] = saved_vctrl, saved_node
        mean = _filter(state, settings, current, forced, tap, step)
        frequency, slope = _frequency(now, settings, mean, temperature)
        error = frequency * step - remaining
        if abs(error) < 1e-8:
            break
        change = error / (frequency + slope * (state[VCTRL] - mean))
        if abs(change) < 1e-13 and not forced and 0 < step - change < duration:
            # The last small step is taken along the voltages' slopes, which leaves an error of order change^2
            across = state[VCTRL] - state[NODE]
            rate = settings[SERIES_RATE]
            state[VCTRL] -= change * (current * settings[FINAL_FACTOR] * rate - across * rate * settings[NODE_SHARE])
            state[NODE] -= change * across * rate * settings[VCTRL_SHARE]
            step -= change
            break
        step = min(max(step - change, 0.0), duration)
    if step >= duration and error < 0:
        # Never reached: the ring slowed within the span
        state[PHASE] += frequency * step
        state[TIME] = horizon
        return False
    state[TIME] += step
    state[PHASE] = 0.0
    return True


@stepping
def _pfd_edge(state, settings, controls, now, offsets, residual, reference):
    """PFD state change at a REF edge (reference True) or a DIVCLK edge, with the reset's charge."""
    direction = 1.0 if reference else -1.0
    if state[PFD] == 0:
        state[PFD] = direction
        state[PULSE] = state[TIME]
    elif state[PFD] == -direction:
        offset = (state[TIME] - state[PULSE]) * (-direction)
        if controls[CPEN] != 0 and controls[FORCE] == 0:
            charge = _reset_charge(state, settings, now, offsets, residual, offset)
            state[VCTRL] += charge / settings[C2]
        state[PFD] = 0.0


@stepping
def _ref_time(state, settings):
    return settings[REF_OFFSET] + state[REF_INDEX] * settings[PERIOD]


@stepping
def _keep(state, settings, summary, records, phases, feedback):
    """Per-cycle records at a REF edge, before the edge acts: the extremes of VCTRL, C1's voltage (VCTRL without
    the pump's ripple) and the ring's phase against the nominal ratio, in cycles."""
    index = int(state[REF_INDEX])
    if index >= settings[RECORD_FROM]:
        summary[LEAST] = min(summary[LEAST], state[VCTRL])
        summary[GREATEST] = max(summary[GREATEST], state[VCTRL])
    slot = index - int(settings[RECORD_FROM])
    if 0 <= slot < records.size:
        records[slot] = state[NODE]
    if 0 <= slot < phases.size:
        whole = np.floor(settings[NOMINAL_RATIO])
        phases[slot] = (state[TOTAL] - index * whole) + state[PHASE] - index * (settings[NOMINAL_RATIO] - whole)


@stepping
def _temperature(settings, index):
    """Temperature of a REF cycle: held, then up at the ramp rate to the far end, then back, then held."""
    start, low, high, rate = settings[RAMP_START], settings[RAMP_LOW], settings[RAMP_HIGH], settings[RAMP_RATE]
    if rate == 0 or index < start:
        return low
    leg = abs(high - low) / rate
    elapsed = index - start
    if elapsed < leg:
        return low + (high - low) * elapsed / leg
    if elapsed < 2 * leg:
        return high - (high - low) * (elapsed - leg) / leg
    return low


@njit(cache=True, error_model="numpy")
def run_ratios(cycles, state, settings, controls, fixed, bank, weights, up_table, down_table, offsets, residual,
               ratios, summary, records, phases, feedback):
    """Run with the DIVCLK counts taken from ratios (one for each edge); the logic is not involved.

    Stops after cycles REF edges or when ratios run out; returns the REF edges done. feedback receives the time
    of each DIVCLK edge of the run.
    """
    now = np.zeros((5, TABLE_POINTS))
    keys = np.full(2, -1, np.int64)
    _prepare(now, keys, controls, fixed, bank, weights, up_table, down_table)
    done = 0
    used = 0
    while done < cycles:
        reference = _ref_time(state, settings)
        if _advance(state, settings, controls, now, reference):
            _pfd_edge(state, settings, controls, now, offsets, residual, False)
            if used < feedback.size:
                feedback[used] = state[TIME]
            if used >= ratios.size:
                break
            state[TOTAL] += state[COUNT]
            state[COUNT] = ratios[used]
            state[DIV_INDEX] += 1
            used += 1
        else:
            _keep(state, settings, summary, records, phases, feedback)
            _pfd_edge(state, settings, controls, now, offsets, residual, True)
            state[REF_INDEX] += 1
            done += 1
    return done


# Speed: each cycle costs about as much in the Verilated logic (two or three evaluations: REF's and DIVCLK's
# rising edges, with the falling edges carried by the next evaluation) as in the loop's own events (two filter
# spans, each with an exponential, and Newton steps for the DIVCLK edge). The lock detector must see REF and
# DIVCLK edges interleaved, so a run that watches it cannot take its counts from ctrl_div_run in bulk.
@njit(cache=True, error_model="numpy")
def run_logic(cycles, state, settings, controls, fixed, bank, weights, up_table, down_table, offsets, residual,
              summary, records, phases, feedback, after_lock, ref_rise, ref_fall, div_edge):
    """Run with the Verilated logic called at every REF and DIVCLK edge in time order.

    REF's falling edge comes half a period after its rising edge. It changes nothing in the loop, so it is
    called just before the first DIVCLK or REF rising edge that follows it, and no filter span is split there.
    The logic's outputs set band, pump code, pump enable, FORCE, FSEL and EN from each REF edge on. Stops after
    cycles REF edges, after_lock cycles after lock is first declared (when after_lock is not negative), or at the
    first REF edge that shows the error state. Returns the REF edges done.
    """
    now = np.zeros((5, TABLE_POINTS))
    keys = np.full(2, -1, np.int64)
    _prepare(now, keys, controls, fixed, bank, weights, up_table, down_table)
    done = 0
    lol = 0
    # the last rising edge's fall, which a run before this one may have left pending
    falling = _ref_time(state, settings) - 0.5 * settings[PERIOD]
    while done < cycles:
        reference = _ref_time(state, settings)
        if _advance(state, settings, controls, now, reference):
            if state[TIME] >= falling:
                ref_fall()
                falling = np.inf
            _pfd_edge(state, settings, controls, now, offsets, residual, False)
            edge = int(state[DIV_INDEX])
            if edge < feedback.size:
                feedback[edge] = state[TIME]
            state[TOTAL] += state[COUNT]
            state[COUNT] = div_edge()
            state[DIV_INDEX] += 1
            continue

        _keep(state, settings, summary, records, phases, feedback)
        _pfd_edge(state, settings, controls, now, offsets, residual, True)
        ref_fall()
        outputs = ref_rise()
        falling = reference + 0.5 * settings[PERIOD]
        controls[BAND] = outputs & 63
        controls[CODE] = (outputs >> 6) & 63
        controls[CPEN] = (outputs >> 12) & 1
        controls[FORCE] = (outputs >> 13) & 1
        controls[TAP] = (outputs >> 14) & 3
        controls[ENABLE] = (outputs >> 16) & 1
        # new tables only when band or code changes
        if controls[BAND] != keys[0] or controls[CODE] != keys[1]:
            _prepare(now, keys, controls, fixed, bank, weights, up_table, down_table)
        summary[LAST_OUTPUTS] = outputs
        index = state[REF_INDEX]
        state[REF_INDEX] += 1
        state[TEMPERATURE] = _temperature(settings, state[REF_INDEX])
        done += 1

        # Lock, loss of lock and error
        if (outputs >> 17) & 1 and summary[FIRST_LOCK] < 0:
            summary[FIRST_LOCK] = index
        flagged = (outputs >> 18) & 1
        if flagged and not lol:
            summary[LOL_RISES] += 1
            if summary[FIRST_LOL] < 0:
                summary[FIRST_LOL] = index
        lol = flagged
        if summary[FIRST_LOL] < 0:
            summary[COLDEST] = min(summary[COLDEST], state[TEMPERATURE])
            summary[HOTTEST] = max(summary[HOTTEST], state[TEMPERATURE])
        if (outputs >> 19) & 1:
            summary[ERROR] = 1
            break
        if after_lock >= 0 and summary[FIRST_LOCK] >= 0 and index - summary[FIRST_LOCK] >= after_lock:
            break
    return done


# SETUP

@dataclass
class Tables:
    """The arrays that the core reads: ring and pump on the uniform grid, the reset charge."""
    fixed: np.ndarray
    bank: np.ndarray
    weights: np.ndarray
    up: np.ndarray
    down: np.ndarray
    offsets: np.ndarray
    residual: np.ndarray


def tables(ring, pump):
    _, fixed, bank = ring.tables()
    _, up, down = pump.tables()
    return Tables(fixed, bank, ring.weights.copy(), up, down, pump.offsets.copy(), pump.residual.copy())


def make_settings(ring, pump, loop_filter, vdd, rscale, mismatch=0.0, ratio=16.0, reference=REFERENCE):
    from model.pump import NOMINAL_CODE
    values = np.zeros(SETTINGS_SIZE)
    values[[VDD, PERIOD, R1, C1, C2]] = vdd, 1 / reference, loop_filter.r1, loop_filter.c1, loop_filter.c2
    values[[SOURCE, RESET, MISMATCH]] = FORCE_RESISTANCE * rscale, pump.reset, mismatch
    values[[FIXED_TEMPCO, BANK_TEMPCO, FIT_TEMPERATURE]] = ring.fixed_tempco, ring.bank_tempco, ring.temperature
    values[[FIXED_CURVATURE, BANK_CURVATURE]] = ring.fixed_curvature, ring.bank_curvature
    values[NOMINAL_CURRENT] = pump.current(NOMINAL_CODE, (pump.controls[0] + pump.controls[-1]) / 2)
    values[NOMINAL_RATIO] = ratio
    values[[RAMP_LOW, RAMP_HIGH]] = ring.temperature, ring.temperature
    total = loop_filter.c1 + loop_filter.c2
    values[GRID_SCALE] = (TABLE_POINTS - 1) / vdd
    values[SERIES_RATE] = total / (loop_filter.r1 * loop_filter.c1 * loop_filter.c2)
    values[FINAL_FACTOR] = 1 / (values[SERIES_RATE] * loop_filter.c2)
    values[[NODE_SHARE, VCTRL_SHARE, TOTAL_INVERSE]] = loop_filter.c1 / total, loop_filter.c2 / total, 1 / total
    return values


def initial_state(vctrl, temperature, count=16):
    state = np.zeros(STATE_SIZE)
    state[[VCTRL, NODE, COUNT, TEMPERATURE]] = vctrl, vctrl, count, temperature
    return state


def new_summary():
    values = np.zeros(SUMMARY_SIZE)
    values[[LEAST, GREATEST, FIRST_LOL, FIRST_LOCK, COLDEST, HOTTEST]] = np.inf, -np.inf, -1, -1, np.inf, -np.inf
    return values


NOTHING = np.zeros(0)


@dataclass
class TuningCurve:
    """A ring known only by its frequency against VCTRL at one band, held flat beyond the points."""
    vdd: float
    controls: np.ndarray
    frequencies: np.ndarray
    temperature: float = 25.0

    def __post_init__(self):
        self.controls = np.asarray(self.controls, float)
        self.frequencies = np.asarray(self.frequencies, float)
        if (self.controls.size < 2 or self.controls.shape != self.frequencies.shape or np.any(np.diff(self.controls) <= 0)
                or not np.all(np.isfinite(self.frequencies)) or np.any(self.frequencies <= 0)):
            raise ValueError("a tuning curve needs two or more rising VCTRL points, each with a positive frequency")
        self.weights = np.zeros(BITS)
        self.fixed_tempco = self.bank_tempco = self.fixed_curvature = self.bank_curvature = 0.0

    def frequency(self, band, vctrl, temperature=None):
        return float(np.interp(vctrl, self.controls, self.frequencies))

    def tables(self):
        grid = np.linspace(0, self.vdd, TABLE_POINTS)
        return grid, 1 / np.interp(grid, self.controls, self.frequencies), np.zeros(TABLE_POINTS)


class Loop:
    """The loop at one corner: ring, pump and filter fits packed for the core, its state and controls."""

    def __init__(self, ring, pump, loop_filter, vdd, rscale, mismatch=0.0, reference=REFERENCE):
        self.ring, self.pump, self.loop_filter, self.vdd = ring, pump, loop_filter, vdd
        self.tables = tables(ring, pump)
        self.settings = make_settings(ring, pump, loop_filter, vdd, rscale, mismatch, reference=reference)
        self.state = initial_state(0.0, ring.temperature)
        self.controls = np.zeros(6, np.int64)
        self.summary = new_summary()

    def arrays(self):
        t = self.tables
        return (self.state, self.settings, self.controls, t.fixed, t.bank, t.weights, t.up, t.down, t.offsets,
                t.residual)

    def run_ratios(self, ratios, cycles, records=NOTHING, phases=NOTHING, feedback=NOTHING):
        return run_ratios(int(cycles), *self.arrays(), np.asarray(ratios, np.int64), self.summary, records, phases,
                          feedback)


@dataclass
class StepResponse:
    errors: np.ndarray      # FB minus REF edge of each cycle with the quantization taken out, s
    reference: np.ndarray   # REF edges, s
    feedback: np.ndarray    # DIVCLK edges, s, the first at 0
    counts: np.ndarray      # oscillator cycles from each DIVCLK edge to the next


def step_response(curve, vctrl, pump, code, loop_filter, counts, ratio, step, cycles, frequency=None,
                  rscale=1.0, reference=REFERENCE):
    """Phase error of the model, cycle by cycle, after a phase step of the reference.

    curve is a TuningCurve of the ring at its band (the settling run's behavioural ring), vctrl the preset of both
    capacitor voltages, pump a PumpFit and code its code, loop_filter the filter at the corner (rscale is only
    the force path's). frequency, when given, is the ring's own frequency at the preset in that run; the curve
    is scaled to pass through it. counts are the oscillator cycles of the divider from each DIVCLK edge on, the
    first starting at t = 0 (the settling run's ratios[1:]); ratio is their mean. The pump is enabled at t = 0,
    where a DIVCLK edge has just switched DN on, and the first REF edge comes step seconds later (one VCO
    period in the settling run).

    Returns a StepResponse over cycles REF edges. Its errors are FB minus REF of each cycle less the offset that
    the counts alone put on each DIVCLK edge, sum(counts[:k] - ratio) periods of 1/(ratio * reference),
    counted from the first edge (the settling run's data must take it out the same way).
    """
    counts = np.asarray(counts, np.int64)
    if counts.size < cycles + 2 or np.any(counts < 4) or np.any(counts > 31):
        raise ValueError(f"{counts.size} counts of 4 to 31 are needed for {cycles} cycles")
    if frequency is not None:
        curve = TuningCurve(curve.vdd, curve.controls, curve.frequencies * frequency / curve.frequency(0, vctrl),
                            curve.temperature)
    loop = Loop(curve, pump, loop_filter, curve.vdd, rscale, reference=reference)
    loop.controls[[CODE, CPEN, ENABLE]] = code, 1, 1
    loop.state[[VCTRL, NODE, COUNT, PFD]] = vctrl, vctrl, counts[0], -1
    loop.settings[REF_OFFSET] = step
    later = np.full(cycles, np.nan)
    done = loop.run_ratios(counts[1:], cycles + 1, feedback=later)
    feedback = np.concatenate([[0.0], later[:cycles - 1]])
    if done < cycles + 1 or np.any(np.isnan(feedback)):
        raise ValueError("the model's divider stopped before the cycles asked for")
    reference_edges = step + np.arange(cycles) / reference
    period = 1 / (ratio * reference)
    quantization = np.concatenate([[0.0], np.cumsum(counts[:cycles - 1] - ratio)]) * period
    return StepResponse(feedback[:cycles] - quantization - reference_edges, reference_edges, feedback[:cycles],
                        counts[:cycles])
