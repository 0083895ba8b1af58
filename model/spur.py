import numpy as np
from numba import njit

from model.spectrogram import WaveformError, spectrogram

WINDOW = 5000
# A peak counts when it stands this far above the median of the bins around it. The median of 80 noise bins
# scatters by 0.7 dB, so about one noise bin in 10^7 passes it by 15 dB (one in 8.4 x 10^6 bins of white noise,
# four at 14 dB): under one false peak in the 6.3 x 10^6 bins of the four spur records, and such a peak reads
# within a dB of the detection bound.
THRESHOLD_DB = 15.0
FLOOR_BINS = 40
LOBE_BINS = 2
# Bins next to DC carry what is left of the carrier and the spread's trend after detrending
LOWEST_BIN = 4


def tone_dbc(amplitude):
    """Level of a phase tone of amplitude A rad relative to the carrier: each sideband is A/2."""
    return 20 * np.log10(amplitude / 2)


def bin_levels(spec, window=WINDOW):
    """Level in dBc that a phase tone centred on each bin would have, from the spectrogram's power density."""
    taper = np.hanning(window)
    sample_rate = spec.resolution * window
    amplitude = 2 * np.sqrt(np.maximum(spec.power, 1e-300) * sample_rate * np.sum(taper ** 2)) / np.sum(taper)
    return tone_dbc(amplitude)


def floors(level):
    """Median level of the FLOOR_BINS bins on each side of every bin, its own lobe left out; ends reflected.

    level is one window's row of bin levels, or a table of them, one row a window.
    """
    level = np.asarray(level, float)
    rows = np.atleast_2d(level)
    if rows.ndim != 2 or rows.shape[1] < 2:
        raise WaveformError("a floor needs at least two bins in each row")
    reach = LOBE_BINS + FLOOR_BINS
    if not np.all(np.isfinite(rows)):
        # A level that is not finite has no place in a sorted window, so such rows take numpy's median
        padded = np.pad(rows, ((0, 0), (reach, reach)), mode="reflect")
        around = np.lib.stride_tricks.sliding_window_view(padded, 2 * reach + 1, axis=1)
        result = np.median(np.concatenate([around[..., :FLOOR_BINS], around[..., -FLOOR_BINS:]], axis=2), axis=2)
    else:
        result = _running_median(np.pad(rows, ((0, 0), (reach, reach)), mode="reflect"), FLOOR_BINS, reach + LOBE_BINS + 1)
    return result if level.ndim == 2 else result[0]


# The median of each bin's 2 * FLOOR_BINS neighbours comes from one sorted copy of them, which takes two values
# out and two in from one bin to the next. It gives np.median's figures exactly: the mean of the two middle
# values of the same set.
@njit(cache=True, error_model="numpy")
def _running_median(padded, width, far):
    """Median of the width values from each place and the width values from far after it, in each row."""
    rows, size = padded.shape[0], padded.shape[1] - (far + width) + 1
    result = np.empty((rows, size))
    for row in range(rows):
        values = padded[row]
        window = np.sort(np.concatenate((values[:width], values[far:far + width])))
        result[row, 0] = (window[width - 1] + window[width]) / 2
        for place in range(1, size):
            _replace(window, values[place - 1], values[place - 1 + width])
            _replace(window, values[place - 1 + far], values[place - 1 + far + width])
            result[row, place] = (window[width - 1] + window[width]) / 2
    return result


@njit(cache=True, error_model="numpy")
def _replace(window, old, new):
    """Take old out of the sorted window and put new in, keeping it sorted."""
    index = np.searchsorted(window, old)
    if new >= old:
        while index + 1 < window.size and window[index + 1] < new:
            window[index] = window[index + 1]
            index += 1
    else:
        while index > 0 and window[index - 1] > new:
            window[index] = window[index - 1]
            index -= 1
    window[index] = new


def spur_dbc(phase, reference, window=WINDOW, detrend=2):
    """Largest narrow peak of the ring's phase (rad, one sample a reference cycle) over every window, in dBc.

    Windows of window samples overlap by half. Each is Hann-tapered after a polynomial of degree detrend is taken
    out of it, which removes the carrier's offset and the spread's frequency ramp. A peak is a bin above both
    neighbours that stands THRESHOLD_DB above its floor; its level is refined by a parabola through the three
    bins in dB, so that a tone between bins reads its own amplitude. Returns the largest peak's level and its
    window's time, or, when no peak stands higher than the highest floor plus the threshold (the least level
    at which a peak would have shown in every bin of every window), that bound and None. A weaker peak found
    in one bin rules out no spur under the bound in another.
    """
    spec = spectrogram(np.asarray(phase, float), window, window // 2, reference, detrend=detrend)
    levels = bin_levels(spec, window)
    inside = np.arange(LOWEST_BIN, levels.shape[1] - 1)
    best, when, limit = -np.inf, None, -np.inf
    for time, level, floor in zip(spec.times, levels, floors(levels)[:, inside]):
        middle, left, right = level[inside], level[inside - 1], level[inside + 1]
        standing = (middle > left) & (middle >= right) & (middle >= floor + THRESHOLD_DB)
        limit = max(limit, float(np.max(floor)) + THRESHOLD_DB)
        if np.any(standing):
            middle, left, right = middle[standing], left[standing], right[standing]
            shift = 0.5 * (left - right) / (left - 2 * middle + right)
            peak = float(np.max(middle - 0.25 * (left - right) * shift))
            if peak > best:
                best, when = peak, float(time)
    if not np.isfinite(limit):
        raise WaveformError("the phase record holds no finite spectrum")
    return (best, when) if best >= limit else (limit, None)


# SPREAD

def spread_offsets(count, depth, half, start):
    """Offset that the spread profile takes off the word in each of count DIVCLK cycles, from start cycles into
    its period: floor(depth k / half) up the rising leg and the same down the falling one."""
    place = (np.arange(count) + start) % (2 * half)
    leg = np.where(place <= half, place, 2 * half - place)
    return (depth * leg) // half


def spread_phase(ratios, nint, x, depth, half, modulus=1 << 20):
    """Phase of the ideal spread carrier against the mean of the counts, in cycles at each count's start.

    The profile's place in its period is found as the one that keeps the counts' own phase nearest the ideal
    one, coarse then fine; the modulator's quantization stays within a few cycles of the right place and drifts
    away from any other.
    """
    ratios = np.asarray(ratios, float)
    period = 2 * half
    if ratios.size < period:
        raise WaveformError(f"{ratios.size} counts hold less than one spread period of {period}")
    counted = np.concatenate([[0.0], np.cumsum(ratios - nint)])

    def ideal(start):
        words = x - spread_offsets(ratios.size, depth, half, start)
        return np.concatenate([[0.0], np.cumsum(words / modulus)])

    def spread(start):
        gap = counted - ideal(start)
        return np.ptp(gap)

    coarse = min(range(0, period, 16), key=spread)
    best = min(range(coarse - 16, coarse + 17), key=lambda start: spread(start % period))
    gap = spread(best % period)
    if gap > 16:
        raise WaveformError(f"no place in the spread period keeps the counts within {gap:.1f} cycles of it")
    phase = ideal(best % period)
    return phase - phase.mean()
