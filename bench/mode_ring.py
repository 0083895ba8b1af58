import sys
import threading
from dataclasses import dataclass, replace

import numpy as np

import spicerun
from spicerun import BenchError

PHASES = ["ph0p", "ph0n", "ph1p", "ph1n", "ph2p", "ph2n", "ph3p", "ph3n"]
BITS = 6
SLOWEST = 2 ** BITS - 1

# CALIBRATION TAPS
# The band search forces VCTRL to the 0.50 VDD tap and the trim counts at the 0.41 and 0.59 taps.
TAPS = (0.41, 0.50, 0.59)

# TRIM
# The trim's reference: K0 = 3 GHz/V at 0.7 V gives ICP0 = 28 at N = 16. The pump unit follows VDD, so the
# code that holds the loop gain is ICP0 (N/16) K0 0.7 V / (Kvco VDD), with Kvco the gain between the trim taps.
K0 = 3e9
K0_SUPPLY = 0.7
ICP0 = 28

# RUN LENGTHS
# Every window counts periods, never seconds. Before a run, each segment's period is bounded from the periods of
# bands 0 and 63 at the window's low end, which the start run measures: the bank adds capacitance in equal steps,
# so a band's slowest period lies near the line between theirs. A segment that runs slower than its bound is run
# again with the measured period. The start run itself begins from a guess that it corrects the same way.
# Settling after EN and after a bank bit turns off counts periods of the slowest bound in the run: the bias nodes
# recover from the held start, and an off bit's floating channel charges up, with a time constant near 0.35 ns
# whatever the band.
# A VCTRL step or a bit turning on settles within a period of the band itself.
ENABLE = 50e-12
FIRST_GUESS = 1 / 1.6e9
FIRST_SETTLE = 3.5
BIT_OFF_SETTLE = 2.5
SETTLE = 0.5
# Two periods hold at least two rising crossings of every phase
MEASURE = 2.0
MARGIN = 1.05
# 75 steps in a bounded period leave about 50 at the top of the window
STEPS_PER_PERIOD = 75
# With trtol=1 a step much longer than an edge is rejected at most edges and taken again, so no run steps longer
# than a share of band 0's bound, which follows the edges' speed from corner to corner. At ff the lock run took
# 63 CPU s at 4.0 ps (1174 steps rejected) and 45 at 3.0 ps (752), with frequencies within 0.06%.
EDGE_STEPS = 50
RETRIES = 3
STEP_TIME = 20e-12

# Band 0 to 1 and the pairs whose steps carry one to five bits
PAIRS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]
LOCK_TARGET = 4.0e9
LOCK_POINTS = 9
TEMPERATURES = (-40.0, 125.0)

# TUNING TABLE
# Every segment that a run measured, in the run folder, for the tuning plot. The model bench's runs go side by side.
TABLE = "tuning.csv"
TABLE_LOCK = threading.Lock()
# The tuning mode, outside CI: every eighth band over the window
TUNING_BANDS = tuple(range(0, SLOWEST, 8)) + (SLOWEST,)
TUNING_POINTS = 9


class ShortWindow(BenchError):
    """A window that held too few periods: the ring ran slower than its bound."""


@dataclass(frozen=True)
class Segment:
    """One band and VCTRL held for a settling time and a window, both counted in periods of the bound."""
    band: int
    vctrl: float
    period: float


# SIMULATION
def temperature_file(cor, temp):
    """A one-line include that sets the run's temperature after the corner's header."""
    folder = cor.folder / "temperature" / f"{temp:g}".replace("-", "minus")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "temperature.spice"
    # Written once: runs side by side read it, and a rewrite could hand one of them an empty file
    text = f".temp {temp:g}\n"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def layout(segments):
    """Switch times and measurement windows of a run's segments, from EN rising."""
    slowest = max(segment.period for segment in segments)
    switches, windows = [], []
    time, previous = ENABLE, None
    for segment in segments:
        if previous is None:
            settle = FIRST_SETTLE * slowest
        elif previous.band & ~segment.band:
            settle = BIT_OFF_SETTLE * slowest
        else:
            settle = SETTLE * segment.period
        switches.append(time if previous is not None else 0.0)
        start = time + settle
        windows.append((start, start + MEASURE * segment.period))
        time, previous = start + MEASURE * segment.period, segment
    return switches, windows


def pwl(levels, switches):
    """A PWL source text that holds each level from its switch time, with STEP_TIME edges."""
    points = [f"0 {levels[0]:.6g}"]
    for before, level, switch in zip(levels, levels[1:], switches[1:]):
        points.append(f"{switch:.6g} {before:.6g} {switch + STEP_TIME:.6g} {level:.6g}")
    return "pwl(" + " ".join(points) + ")"


def schedule_file(cor, name, segments, switches):
    """The VCTRL source and the band code's ideal sources of one run, as schedule.spice."""
    for segment in segments:
        if not 0 <= segment.band <= SLOWEST:
            raise BenchError(f"{name}: band {segment.band} is outside 0 to {SLOWEST}")
    lines = [f"vtune vctrl 0 {pwl([segment.vctrl for segment in segments], switches)}"]
    for bit in range(BITS):
        levels = [cor.vdd * ((segment.band >> bit) & 1) for segment in segments]
        lines.append(f"vband{bit} band{bit}_ideal 0 {pwl(levels, switches)}")
    folder = cor.folder / "schedules" / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "schedule.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(cor, segments, name, temp=None):
    """Frequency in Hz and ring power in watts of each segment, from one transient of the loaded ring."""
    segments = list(segments)
    if not segments:
        raise BenchError(f"{name}: a run needs at least one segment")
    heat = temperature_file(cor, cor.temp if temp is None else temp)
    refine, failure = 1, "the ring ran slower than its windows"
    for _ in range(RETRIES):
        switches, windows = layout(segments)
        stop = float(f"{windows[-1][1]:.6g}")
        windows[-1] = (windows[-1][0], stop)
        params = {"tstop": f"{stop:.6g}", "tenable": f"{ENABLE:.6g}",
                  "tstep": f"{time_step(cor, segments) / refine:.6g}"}
        plan = schedule_file(cor, name, segments, switches)
        try:
            run = spicerun.simulate(cor, "ring", name, params, extra=[heat, plan], stop=stop)
        except BenchError as error:
            # A run of slow bands alone has the coarsest step, and trap's step can collapse at an edge there
            # (band 63 at the window's low end at tt). It is run again with twice the steps.
            if "timestep too small" not in str(error).lower():
                raise
            refine, failure = 2 * refine, str(error)
            continue
        print(f"{name}: {stop * 1e9:.3g} ns in {run.cpu_seconds:.1f} CPU s", file=sys.stderr)
        table = run.table()
        try:
            found = [(phase_frequency(table, cor.vdd, *window), supply_power(table, cor.vdd, *window))
                     for window in windows]
        except ShortWindow:
            segments = [replace(segment, period=2 * segment.period) for segment in segments]
            failure = "the ring ran slower than its windows"
            continue
        if all(1 / frequency <= segment.period for (frequency, _), segment in zip(found, segments)):
            record(cor, name, segments, found, cor.temp if temp is None else temp)
            return found
        segments = [replace(segment, period=max(segment.period, MARGIN / frequency))
                    for (frequency, _), segment in zip(found, segments)]
        failure = "the ring ran slower than its windows"
    raise BenchError(f"{name}: {failure} after {RETRIES} runs")


def time_step(cor, segments):
    """A run's largest time step: a share of its fastest bound, and once the start has run, of band 0's bound."""
    step = min(segment.period for segment in segments) / STEPS_PER_PERIOD
    if str(cor.folder) in _ENDS:
        step = min(step, bound(cor, 0) / EDGE_STEPS)
    return step


def record(cor, name, segments, found, temp):
    """Append each segment's band, VCTRL and measured frequency to the run folder's tuning table."""
    path = cor.folder / TABLE
    with TABLE_LOCK:
        new = not path.exists()
        with path.open("a") as table:
            if new:
                table.write("run,band,vctrl_v,temp_c,frequency_hz,power_w\n")
            for segment, (frequency, power) in zip(segments, found):
                table.write(f"{name},{segment.band},{segment.vctrl:.6g},{temp:g},{frequency:.7g},{power:.5g}\n")


# PERIOD BOUNDS
# Periods of bands 0 and 63 at the window's low end, by corner folder, measured once in a process.
_ENDS = {}


def start(cor):
    """The start run: band 63 at the window's low end from equal outputs, then band 0 there.

    Returns both frequencies in Hz and keeps their periods as the bounds of later runs in this process.
    """
    low, _ = spicerun.window(cor.vdd)
    segments = [Segment(SLOWEST, low, FIRST_GUESS), Segment(0, low, FIRST_GUESS / 2)]
    (slowest, _), (fastest, _) = sweep(cor, segments, "start")
    _ENDS[str(cor.folder)] = (1 / fastest, 1 / slowest)
    return slowest, fastest


def ends(cor):
    """Periods of bands 0 and 63 at the window's low end, from the start run, which runs once in a process."""
    if str(cor.folder) not in _ENDS:
        start(cor)
    return _ENDS[str(cor.folder)]


def bound(cor, band):
    """Upper bound on the period of a band at the window's low end."""
    fastest, slowest = ends(cor)
    return MARGIN * (fastest + (slowest - fastest) * band / SLOWEST)


def point(cor, band, vctrl, name, temp=None):
    """Frequency and ring power at one band and VCTRL."""
    return sweep(cor, [Segment(band, vctrl, bound(cor, band))], name, temp)[0]


def tune(cor, band, vctrls, name):
    """Frequencies in Hz of the loaded ring at one band, every VCTRL in one transient."""
    return [frequency for frequency, _ in sweep(cor, [Segment(band, vctrl, bound(cor, band)) for vctrl in vctrls], name)]


# BAND SEARCH
# Mid window runs 1.165, 1.177 and 1.154 times as fast as the start run's bounds put the window's low end at tt,
# ss and ff (bands 23 and 24, 13 and 14, 36 and 37). The search's first guess takes the middle ratio; every later
# guess scales from the bracket's end run last, so a wrong ratio costs runs, never the band.
MIDDLE_RATIO = 1.165


def next_band(measured, target, periods, faster, slower):
    """The band that the search runs next, strictly between the bands faster and slower.

    measured maps each band known so far, in the order found, to its frequency at mid window; periods(band) is the
    period at the window's low end, linear in the code as in the bounds. Mid window is taken to run a fixed ratio
    faster than the low end: MIDDLE_RATIO while neither end of the bracket is known, then the ratio of the end
    found last. Before any end is known and after one below the target, the guess is the last band predicted at or
    above the target; after one at or above it, the first band predicted below.
    """
    if not slower - faster > 1:
        raise BenchError(f"no band lies between {faster} and {slower}")
    ratio, above = MIDDLE_RATIO, False
    known = [band for band in measured if band in (faster, slower)]
    if known:
        band = known[-1]
        # bool and int keep the band a Python integer when the runs give numpy floats, as JSON needs.
        ratio, above = measured[band] * periods(band), bool(measured[band] >= target)
    crossing = SLOWEST * (ratio / target - periods(0)) / (periods(SLOWEST) - periods(0))
    if not np.isfinite(crossing):
        raise BenchError("the start run's periods give no crossing of the target")
    guess = int(np.floor(min(max(crossing, -1), SLOWEST + 1))) + above
    return int(min(max(guess, faster + 1), slower - 1))


def bracket(measured, target):
    """The slowest known band at or above target and the fastest known band below it; -1 and 64 stand for the ends.

    Every known frequency must fall with the code, or the bracket means nothing.
    """
    codes = sorted(measured)
    frequencies = np.array([measured[code] for code in codes], float)
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) >= 0):
        table = ", ".join(f"{code}: {measured[code] / 1e9:.4f}" for code in codes)
        raise BenchError(f"the mid-window frequency does not fall with the band code ({table} GHz)")
    faster = max((code for code in codes if measured[code] >= target), default=-1)
    slower = min((code for code in codes if measured[code] < target), default=SLOWEST + 1)
    return faster, slower


def band_search(cor, f_target, measured=None):
    """The band whose mid-window frequency is nearest f_target, from the bands next to the target alone.

    A higher code is slower, so only the slowest band at or above the target and the next slower band decide, and
    the nearer of the two is kept, the faster on a tie. The start run's period bounds place the target between two
    bands, and each run of a band at mid window narrows the bracket until the two are neighbours. measured, when
    given, collects the mid-window frequency of every band run; bands already in it bound the bracket from the
    start and are not run again.
    """
    low, high = spicerun.window(cor.vdd)
    middle = (low + high) / 2
    measured = {} if measured is None else measured
    fastest, slowest = ends(cor)
    if not slowest > fastest > 0:
        raise BenchError(f"band {SLOWEST} is not slower than band 0 at the window's low end: "
                         f"{1e12 * slowest:.1f} against {1e12 * fastest:.1f} ps")

    def periods(band):
        return fastest + (slowest - fastest) * band / SLOWEST

    faster, slower = bracket(measured, f_target)
    while slower - faster > 1:
        band = next_band(measured, f_target, periods, faster, slower)
        measured[band] = tune(cor, band, [middle], f"search_band{band}")[0]
        faster, slower = bracket(measured, f_target)
    candidates = [band for band in (faster, slower) if band in measured]
    return int(min(candidates, key=lambda band: abs(measured[band] - f_target)))


def trim_code(low, high, vdd, ratio):
    """The trim's pump code, unrounded, from the ring's frequencies in Hz at the 0.41 and 0.59 VDD taps."""
    gain = (high - low) / ((TAPS[2] - TAPS[0]) * vdd)
    if not gain > 0:
        raise BenchError(f"the ring's frequency does not rise between the trim taps: {low:.4g} to {high:.4g} Hz")
    return ICP0 * ratio / 16 * K0 * K0_SUPPLY / (gain * vdd)


# MEASUREMENTS
def phase_frequency(table, vdd, start, end):
    """Mean frequency of the eight phases over one time window, from their rising mid-supply crossings.

    Every phase must swing through 10% and 90% of the supply in the window, so that a ring stuck with equal outputs
    or a phase that only wobbles gives no figure. A window in which some phase has fewer than two rising crossings
    raises ShortWindow.
    """
    time = table[:, 0]
    inside = (time >= start) & (time <= end)
    if table.shape[1] < 1 + len(PHASES) or np.count_nonzero(inside) < 10:
        raise BenchError(f"the window {start * 1e9:.4g} to {end * 1e9:.4g} ns holds no phase waves")
    periods = []
    for column in range(1, 1 + len(PHASES)):
        wave = table[inside, column]
        if wave.min() > 0.1 * vdd or wave.max() < 0.9 * vdd:
            raise BenchError(f"{PHASES[column - 1]} does not swing from {start * 1e9:.4g} to {end * 1e9:.4g} ns: "
                             "no oscillation")
        edges = spicerun.crossings(time[inside], wave, vdd / 2)
        if edges.size < 2:
            raise ShortWindow(f"{PHASES[column - 1]} has {edges.size} rising crossings from {start * 1e9:.4g} to "
                              f"{end * 1e9:.4g} ns")
        periods.extend(np.diff(edges))
    return 1 / np.mean(periods)


def supply_power(table, vdd, start, end):
    """Mean power of the ring's own supply over one window, in watts."""
    time = table[:, 0]
    inside = (time >= start) & (time <= end)
    if table.shape[1] < 2 + len(PHASES) or np.count_nonzero(inside) < 2:
        raise BenchError(f"no ring supply current from {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    current = table[inside, 1 + len(PHASES)]
    return -vdd * np.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0])


def overlap_percent(lower_a, upper_a, lower_b, upper_b):
    """Overlap of two bands as a share of the wider one, in percent; negative for a gap."""
    if upper_a <= lower_a or upper_b <= lower_b:
        raise BenchError("a band whose top lies below its bottom: frequency does not rise with VCTRL")
    return 100 * (min(upper_a, upper_b) - max(lower_a, lower_b)) / max(upper_a - lower_a, upper_b - lower_b)


def step_percent(faster, slower):
    """Step from one band to the next slower one, as a share of the slower band's frequency."""
    if not faster > slower > 0:
        raise BenchError(f"band step from {faster / 1e9:.4g} to {slower / 1e9:.4g} GHz: a higher code must be slower")
    return 100 * (faster / slower - 1)


def span_percent(lower, upper):
    """Span of a band between two VCTRL points, as a share of their mean frequency."""
    if upper <= lower:
        raise BenchError("a band whose top lies below its bottom: frequency does not rise with VCTRL")
    return 200 * (upper - lower) / (upper + lower)


def crossing_gain(vctrls, frequencies, target):
    """VCTRL at which the curve passes target, and the local gain there in Hz/V from a quadratic on three points."""
    vctrls, frequencies = np.asarray(vctrls, float), np.asarray(frequencies, float)
    if vctrls.size < 3 or vctrls.shape != frequencies.shape or np.any(np.diff(vctrls) <= 0):
        raise BenchError("a gain needs at least three rising VCTRL points, each with one frequency")
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("frequency does not rise with VCTRL over the points")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError(f"{target / 1e9:.4g} GHz lies outside {frequencies[0] / 1e9:.4g} to {frequencies[-1] / 1e9:.4g} GHz")
    guess = float(np.interp(target, frequencies, vctrls))
    nearest = int(np.clip(np.searchsorted(vctrls, guess), 1, vctrls.size - 2))
    chosen = slice(nearest - 1, nearest + 2)
    curve = np.polyfit(vctrls[chosen], frequencies[chosen], 2)
    roots = np.roots(curve - np.array([0, 0, target]))
    vctrl = float(min(roots.real[np.abs(roots.imag) < 1e-9], key=lambda root: abs(root - guess)))
    return vctrl, float(np.polyval(np.polyder(curve), vctrl))


def band_figures(taps):
    """Cover, overlap and step figures from each band's frequencies at the 0.41, 0.50 and 0.59 taps."""
    missing = sorted(({band for pair in PAIRS for band in pair} | {0, SLOWEST}) - set(taps))
    if missing or any(len(frequencies) != len(TAPS) for frequencies in taps.values()):
        raise BenchError(f"band figures need three tap frequencies of every band; missing bands {missing}")
    return {
        "fmin_ghz": taps[SLOWEST][1] / 1e9,
        "fmax_ghz": taps[0][1] / 1e9,
        "overlap_min_pct": min(overlap_percent(taps[a][0], taps[a][2], taps[b][0], taps[b][2]) for a, b in PAIRS),
        "step_max_pct": max(step_percent(taps[a][tap], taps[b][tap]) for a, b in PAIRS for tap in range(len(TAPS))),
    }


# MODES
def run():
    cor = spicerun.corner()
    low, high = spicerun.window(cor.vdd)
    (cor.folder / TABLE).unlink(missing_ok=True)

    # Start from equal outputs at the slowest setting, and the period bounds
    slowest_low, fastest_low = start(cor)

    # Carry pairs and end bands at the three taps, the end bands also at the window's high end
    # Bands whose bits only turn on come first, so that few segments wait for an off bit's channel; the rest follow
    # from the top, so that the largest change of the bank lands on the carry with the smallest step.
    bands = sorted({band for pair in PAIRS for band in pair} | {0, SLOWEST},
                   key=lambda band: (band & (band + 1) != 0, band if band & (band + 1) == 0 else -band))
    segments = []
    for band in bands:
        levels = [tap * cor.vdd for tap in TAPS] + ([high] if band in (0, SLOWEST) else [])
        segments += [Segment(band, level, bound(cor, band)) for level in levels]
    found = iter(frequency for frequency, _ in sweep(cor, segments, "bands"))
    taps, ends = {}, {}
    for band in bands:
        taps[band] = [next(found) for _ in TAPS]
        if band in (0, SLOWEST):
            ends[band] = (fastest_low if band == 0 else slowest_low, next(found))
    for band in bands:
        print(f"band {band}: " + " ".join(f"{frequency / 1e9:.4f}" for frequency in taps[band]) + " GHz at the taps",
              file=sys.stderr)
    for name, value in band_figures(taps).items():
        spicerun.figure(name, value)

    # Lock band at 4.0 GHz: the bands run at the 0.50 tap bound the search's bracket
    searched = {band: frequencies[1] for band, frequencies in taps.items()}
    band = band_search(cor, LOCK_TARGET, searched)
    spicerun.figure("lock_band", band, 2)
    vctrls = np.linspace(low, high, LOCK_POINTS)
    measured = sweep(cor, [Segment(band, vctrl, bound(cor, band)) for vctrl in vctrls], "lock")
    frequencies = [frequency for frequency, _ in measured]
    powers = [power for _, power in measured]
    vctrl, gain = crossing_gain(vctrls, frequencies, LOCK_TARGET)
    spicerun.figure("lock_vctrl_v", vctrl, 4)
    spicerun.figure("kvco_ghz_per_v", gain / 1e9, 4)
    spicerun.figure("lock_span_pct", span_percent(frequencies[0], frequencies[-1]), 4)
    ends[band] = (frequencies[0], frequencies[-1])
    spicerun.figure("span_min_pct", min(span_percent(lower, upper) for lower, upper in ends.values()), 4)
    spicerun.figure("lock_power_mw", np.interp(vctrl, vctrls, powers) * 1e3, 4)

    # Drift of the lock band at fixed VCTRL over temperature
    cold, hot = (point(cor, band, vctrl, f"drift_{temp:g}C".replace("-", "minus"), temp)[0] for temp in TEMPERATURES)
    spicerun.figure("drift_pct", 100 * abs(cold - hot) / LOCK_TARGET, 4)
    spicerun.figure("drift_cold_minus_hot_pct", 100 * (cold - hot) / LOCK_TARGET, 4)


def run_tuning():
    """Every eighth band over the control window and at the taps, into the tuning table: the make target tuning."""
    cor = spicerun.corner()
    low, high = spicerun.window(cor.vdd)
    cor.folder.mkdir(parents=True, exist_ok=True)
    (cor.folder / TABLE).unlink(missing_ok=True)
    vctrls = sorted(set(np.round(np.linspace(low, high, TUNING_POINTS), 6)) | {round(tap * cor.vdd, 6) for tap in TAPS})
    start(cor)
    for band in TUNING_BANDS:
        tune(cor, band, vctrls, f"tuning_band{band}")
    spicerun.figure("tuning_segments", len(TUNING_BANDS) * len(vctrls), 3)
    print(f"tuning table: {cor.folder / TABLE}", file=sys.stderr)
