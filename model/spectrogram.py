from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is empty, truncated, garbled or too short to analyse."""


@dataclass
class Spectrogram:
    times: np.ndarray          # window centres, s
    frequencies: np.ndarray    # bin frequencies, Hz
    power: np.ndarray          # one row a window, one column a bin
    hop: float                 # time between windows, s
    resolution: float          # bin width, Hz


@dataclass
class Track:
    times: np.ndarray          # s
    frequencies: np.ndarray    # Hz
    power_db: np.ndarray       # peak above the bin's floor
    rate: float                # Hz/s, positive when the spur moves up
    residual: float            # rms distance from the fitted line, in bins

    @property
    def windows(self):
        return self.times.size

    @property
    def excursion(self):
        return abs(self.rate) * (self.times[-1] - self.times[0])


# WAVEFORMS


def read_waveform(path):
    """Time and value columns of a text file, as ngspice's wrdata writes them with wr_singlescale.

    A first line of names is skipped. Every other line must hold the same count of numbers.
    """
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if lines and not _numeric(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise WaveformError(f"{path} holds no samples")
    width = len(lines[0])
    if width < 2:
        raise WaveformError(f"{path} has no value column")
    for number, fields in enumerate(lines):
        if len(fields) != width:
            raise WaveformError(f"{path} is truncated or garbled at sample {number}: {len(fields)} of {width} columns")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} is garbled: {error}") from None
    time, value = table[:, 0], table[:, 1]
    check_waveform(time, value)
    return time, value


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_waveform(time, value, tolerance=0.01):
    """Sample rate of a finite waveform on a uniform, rising time axis.

    Each time may stray from the uniform grid by tolerance of a step, plus the rounding of the eight significant
    digits that wrdata prints.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveformError("time and value must be two columns of one length")
    if time.size < 2:
        raise WaveformError(f"a waveform of {time.size} samples holds no spectrum")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("the waveform holds a value that is not finite")
    step = (time[-1] - time[0]) / (time.size - 1)
    grid = time[0] + step * np.arange(time.size)
    if step <= 0 or np.any(np.abs(time - grid) > tolerance * step + 1e-8 * np.max(np.abs(time))):
        raise WaveformError("the waveform is not uniformly sampled on a rising time axis")
    return 1 / step


# SPECTROGRAM


def spectrogram(value, window, hop=None, sample_rate=1.0, minimum_windows=2, detrend=0):
    """Hann-windowed periodograms of successive windows of window samples, hop samples apart.

    Each window's mean is removed first, or with detrend above 0 its least-squares polynomial of that degree.
    Time stamps are window centres from the first sample (Mai and Kennedy,
    Wandering Spurs in MASH-Based Fractional-N Frequency Synthesizers, section 3.2.2).
    """
    value = np.asarray(value, float)
    hop = window // 2 if hop is None else hop
    if value.ndim != 1:
        raise WaveformError("a spectrogram takes one waveform")
    if window < 8 or not 0 < hop <= window:
        raise WaveformError(f"a window of {window} samples with a hop of {hop} makes no spectrogram")
    if not np.all(np.isfinite(value)):
        raise WaveformError("the waveform holds a value that is not finite")
    count = (value.size - window) // hop + 1 if value.size >= window else 0
    if count < minimum_windows:
        raise WaveformError(f"{value.size} samples hold {count} windows of {window}; {minimum_windows} are needed")

    segments = np.lib.stride_tricks.sliding_window_view(value, window)[::hop][:count]
    if detrend > 0:
        axis = np.linspace(-1, 1, window)
        basis = np.vander(axis, detrend + 1)
        segments = segments - (basis @ (np.linalg.pinv(basis) @ segments.T)).T
    else:
        segments = segments - segments.mean(axis=1, keepdims=True)
    taper = np.hanning(window)
    power = np.abs(np.fft.rfft(segments * taper, axis=1)) ** 2 / (sample_rate * np.sum(taper ** 2))
    times = (np.arange(count) * hop + window / 2) / sample_rate
    frequencies = np.fft.rfftfreq(window, 1 / sample_rate)
    return Spectrogram(times, frequencies, power, hop / sample_rate, sample_rate / window)


# TRACKS


def peaks(spec, band, threshold_db=10.0):
    """Spectral peaks of each window that stand threshold_db above their bin's floor, inside band (Hz).

    The floor of a bin is its median power over all windows, which a spur that wanders through the bin barely moves,
    while a fixed spur sits in its own floor and is never a peak. Returns, for each window, rows of (bin position
    refined by a parabola through the peak and its neighbours in dB, dB above the floor).
    """
    floor = np.median(spec.power, axis=0)
    if np.any(floor <= 0):
        raise WaveformError("a bin holds no power in half of the windows; the waveform is constant or garbled")
    level = 10 * np.log10(np.maximum(spec.power, 1e-300) / floor)
    inside = np.nonzero((spec.frequencies >= band[0]) & (spec.frequencies <= band[1]))[0]
    inside = inside[(inside > 0) & (inside < spec.frequencies.size - 1)]
    if inside.size < 3:
        raise WaveformError(f"the band {band[0]:.4g} to {band[1]:.4g} Hz holds fewer than three bins")

    found = []
    for row in level:
        middle, below, above = row[inside], row[inside - 1], row[inside + 1]
        chosen = (middle > below) & (middle >= above) & (middle >= threshold_db)
        centre, left, right = middle[chosen], below[chosen], above[chosen]
        curvature = left - 2 * centre + right
        bent = curvature < 0
        shift = np.where(bent, 0.5 * (left - right) / np.where(bent, curvature, -1.0), 0.0)
        found.append(np.column_stack((inside[chosen] + shift, centre)))
    return found


def tracks(spec, band, threshold_db=10.0, minimum_windows=6, minimum_excursion=4.0, maximum_step=3.0,
           tolerance=1.5, maximum_gap=1, maximum_residual=0.75):
    """Wandering-spur tracks: peaks that move steadily in frequency over several successive windows.

    A track takes the nearest unclaimed peak within tolerance bins of where its rate puts it (within maximum_step bins
    of its last peak while it has one point), and may miss maximum_gap windows. It counts when it spans
    minimum_windows peaks, moves minimum_excursion bins along its fitted line and stays within maximum_residual bins
    of that line, which leaves out fixed spurs and chance alignments of noise peaks.
    """
    found = peaks(spec, band, threshold_db)
    active, closed = [], []
    for window, candidates in enumerate(found):
        free = np.ones(len(candidates), bool)
        survivors = []
        for points in sorted(active, key=lambda points: -max(point[2] for point in points)):
            last_window, last_bin = points[-1][0], points[-1][1]
            gap = window - last_window
            if len(points) >= 2:
                steps = points[-1][0] - points[-2][0]
                slope = (points[-1][1] - points[-2][1]) / steps
                expected, reach = last_bin + slope * gap, tolerance
            else:
                expected, reach = last_bin, maximum_step * gap
            distance = np.where(free, np.abs(candidates[:, 0] - expected), np.inf)
            chosen = int(np.argmin(distance)) if distance.size else -1
            if chosen >= 0 and distance[chosen] <= reach:
                free[chosen] = False
                points.append((window, candidates[chosen, 0], candidates[chosen, 1]))
                survivors.append(points)
            elif gap <= maximum_gap:
                survivors.append(points)
            else:
                closed.append(points)
        for index in np.nonzero(free)[0]:
            survivors.append([(window, candidates[index, 0], candidates[index, 1])])
        active = survivors
    closed.extend(active)

    result = []
    for points in closed:
        if len(points) < minimum_windows:
            continue
        window, position, level = (np.array(column) for column in zip(*points))
        slope, offset = np.polyfit(window, position, 1)
        residual = float(np.sqrt(np.mean((position - (slope * window + offset)) ** 2)))
        if abs(slope) * (window[-1] - window[0]) < minimum_excursion or residual > maximum_residual:
            continue
        times = spec.times[window]
        frequencies = position * spec.resolution
        rate = slope * spec.resolution / spec.hop
        result.append(Track(times, frequencies, level, rate, residual))
    return sorted(result, key=lambda track: track.times[0])


def wander_rate(found):
    """Rate of the strongest track (highest mean level above the floor), Hz/s."""
    if not found:
        raise WaveformError("no wandering-spur track to give a rate")
    return max(found, key=lambda track: np.mean(track.power_db)).rate
