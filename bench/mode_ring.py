import numpy as np

import spicerun
from spicerun import BenchError

PHASES = ["ph0p", "ph0n", "ph1p", "ph1n", "ph2p", "ph2n", "ph3p", "ph3n"]
BITS = 6
SLOWEST = 2 ** BITS - 1

# RUN TIMES
# EN rises at 50 ps (0.3 ns in the start run); the first 0.4 ns after it hold the start-up and are never measured.
# Each measured window holds two periods of the slowest band at its VCTRL (1.9 and 2.6 GHz), so that every phase
# gives at least one whole period.
ENABLE = 50e-12
HOLD = 0.3e-9
SETTLE = 0.4e-9
POINT = 1.5e-9
SWITCH = 1.65e-9
PAIR = 2.65e-9
STEP_SETTLE = 0.15e-9

# Band 0 to 1, the largest step by share of f, and the pairs whose steps carry one to five bits
PAIRS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]
LOCK_TARGET = 4.0e9
LOCK_POINTS = 9
TEMPERATURES = (-40.0, 125.0)


# SIMULATION
def temperature_file(cor, temp):
    """A one-line include that sets the run's temperature after the corner's header."""
    folder = cor.folder / "temperature" / f"{temp:g}".replace("-", "minus")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "temperature.spice"
    path.write_text(f".temp {temp:g}\n")
    return path


def oscillate(cor, band, vctrl_low, vctrl_high, name, stop, switch, temp=None, enable=ENABLE):
    """One transient of the loaded ring at one band, VCTRL stepping from low to high at switch."""
    if not 0 <= band <= SLOWEST:
        raise BenchError(f"{name}: band {band} is outside 0 to {SLOWEST}")
    params = {"vctrl_low": f"{vctrl_low:.6g}", "vctrl_high": f"{vctrl_high:.6g}", "tswitch": f"{switch:.6g}",
              "tstop": f"{stop:.6g}", "tenable": f"{enable:.6g}"}
    params.update({f"bit{bit}": (band >> bit) & 1 for bit in range(BITS)})
    heat = temperature_file(cor, cor.temp if temp is None else temp)
    return spicerun.simulate(cor, "ring", name, params, extra=[heat], stop=stop)


def phase_frequency(table, vdd, start, end):
    """Mean frequency of the eight phases over one time window, from their rising mid-supply crossings.

    Every phase must swing through 10% and 90% of the supply in the window, so that a ring stuck with equal outputs
    or a phase that only wobbles gives no figure.
    """
    time = table[:, 0]
    inside = (time >= start) & (time <= end)
    if table.shape[1] < 1 + len(PHASES) or np.count_nonzero(inside) < 10:
        raise BenchError(f"the window {start * 1e9:.3g} to {end * 1e9:.3g} ns holds no phase waves")
    periods = []
    for column in range(1, 1 + len(PHASES)):
        wave = table[inside, column]
        if wave.min() > 0.1 * vdd or wave.max() < 0.9 * vdd:
            raise BenchError(f"{PHASES[column - 1]} does not swing from {start * 1e9:.3g} to {end * 1e9:.3g} ns: "
                             "no oscillation")
        edges = spicerun.crossings(time[inside], wave, vdd / 2)
        periods.extend(np.diff(edges))
    if len(periods) < len(PHASES):
        raise BenchError(f"only {len(periods)} periods from {start * 1e9:.3g} to {end * 1e9:.3g} ns: no steady oscillation")
    return 1 / np.mean(periods)


def supply_power(table, vdd, start, end):
    """Mean power of the ring's own supply over one window, in watts."""
    time = table[:, 0]
    inside = (time >= start) & (time <= end)
    current = table[inside, 1 + len(PHASES)]
    return -vdd * np.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0])


def point(cor, band, vctrl, name, temp=None):
    """Frequency and ring power at one band and VCTRL."""
    run = oscillate(cor, band, vctrl, vctrl, name, POINT, POINT, temp)
    table = run.table()
    start = ENABLE + SETTLE
    return phase_frequency(table, cor.vdd, start, POINT), supply_power(table, cor.vdd, start, POINT)


def tune(cor, band, vctrls, name):
    """Frequencies in Hz of the loaded ring at one band, one short transient for each VCTRL."""
    return [point(cor, band, vctrl, f"{name}_{index}")[0] for index, vctrl in enumerate(vctrls)]


def band_search(cor, f_target, measured=None):
    """The band whose mid-window frequency is nearest f_target, by a binary search and one neighbour check.

    A higher code is slower. The search keeps each bit that leaves the band at or above the target, so that it ends
    on the slowest band still above it; the next slower band is then measured and the nearer one kept. measured, when
    given, collects the mid-window frequency of every band tried.
    """
    low, high = spicerun.window(cor.vdd)
    middle = (low + high) / 2
    measured = {} if measured is None else measured

    def frequency(band):
        if band not in measured:
            measured[band] = tune(cor, band, [middle], f"search_band{band}")[0]
        return measured[band]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if frequency(trial) >= f_target:
            code = trial
    candidates = [code] + ([code + 1] if code < SLOWEST else [])
    return min(candidates, key=lambda band: abs(frequency(band) - f_target))


# MEASUREMENTS
def overlap_percent(lower_a, upper_a, lower_b, upper_b):
    """Overlap of two bands as a share of the wider one, in percent; negative for a gap."""
    if upper_a <= lower_a or upper_b <= lower_b:
        raise BenchError("a band whose top lies below its bottom: frequency does not rise with VCTRL")
    return 100 * (min(upper_a, upper_b) - max(lower_a, lower_b)) / max(upper_a - lower_a, upper_b - lower_b)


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


# MODE
def run():
    cor = spicerun.corner()
    low, high = spicerun.window(cor.vdd)

    # Start from equal outputs at the slowest setting
    stop = HOLD + SETTLE + 1.2e-9
    start = oscillate(cor, SLOWEST, low, low, "start", stop, stop, enable=HOLD)
    phase_frequency(start.table(), cor.vdd, HOLD + SETTLE, stop)

    # Window ends of the fastest, slowest and carry bands
    ends = {}
    for band in sorted({band for pair in PAIRS for band in pair} | {SLOWEST}):
        table = oscillate(cor, band, low, high, f"ends_band{band}", PAIR, SWITCH).table()
        ends[band] = (phase_frequency(table, cor.vdd, ENABLE + SETTLE, SWITCH),
                      phase_frequency(table, cor.vdd, SWITCH + STEP_SETTLE, PAIR))
    spicerun.figure("fmin_ghz", ends[SLOWEST][0] / 1e9)
    spicerun.figure("fmax_ghz", ends[0][1] / 1e9)
    spicerun.figure("overlap_min_pct", min(overlap_percent(*ends[a], *ends[b]) for a, b in PAIRS))
    spicerun.figure("step_max_pct", max(100 * (ends[a][side] / ends[b][side] - 1) for a, b in PAIRS for side in (0, 1)))
    spicerun.figure("span_min_pct", min(200 * (upper - lower) / (upper + lower) for lower, upper in ends.values()))

    # Lock band at 4.0 GHz
    searched = {}
    band = band_search(cor, LOCK_TARGET, searched)
    spicerun.figure("lock_band", band, 2)
    vctrls = np.linspace(low, high, LOCK_POINTS)
    middle = LOCK_POINTS // 2
    others = np.delete(vctrls, middle)
    measured = [point(cor, band, vctrl, f"lock_{index}") for index, vctrl in enumerate(vctrls) if index != middle]
    frequencies = [frequency for frequency, _ in measured]
    frequencies.insert(middle, searched[band])
    powers = [power for _, power in measured]
    vctrl, gain = crossing_gain(vctrls, frequencies, LOCK_TARGET)
    spicerun.figure("lock_vctrl_v", vctrl, 4)
    spicerun.figure("kvco_ghz_per_v", gain / 1e9, 4)
    spicerun.figure("lock_span_pct", 200 * (frequencies[-1] - frequencies[0]) / (frequencies[-1] + frequencies[0]), 4)
    spicerun.figure("lock_power_mw", np.interp(vctrl, others, powers) * 1e3, 4)

    # Drift of the lock band at fixed VCTRL over temperature
    cold, hot = (point(cor, band, vctrl, f"drift_{temp:g}C".replace("-", "minus"), temp)[0] for temp in TEMPERATURES)
    spicerun.figure("drift_pct", 100 * (cold - hot) / LOCK_TARGET, 4)
