import numpy as np

from model.spectrogram import WaveformError, spectrogram

WINDOW = 5000
# A peak counts when it stands this far above the median of the bins around it, its own lobe left out
THRESHOLD_DB = 10.0
FLOOR_BINS = 40
LOBE_BINS = 2
# Bins next to DC carry what is left of the carrier and the spread's trend after detrending
LOWEST_BIN = 4


def tone_dbc(amplitude):
    """Level of a phase tone of amplitude A rad relative to the carrier: each sideband is A/2."""
    return 20 * np.log10(amplitude / 2)


def lobe_amplitudes(spec):
    """Amplitude in rad of a phase tone centred on each bin, from the power of its Hann lobe (the bin and two
    on each side), so that a tone between bins reads the same."""
    padded = np.pad(spec.power, ((0, 0), (LOBE_BINS, LOBE_BINS)))
    lobe = np.lib.stride_tricks.sliding_window_view(padded, 2 * LOBE_BINS + 1, axis=1).sum(axis=2)
    return 2 * np.sqrt(spec.resolution * lobe)


def spur_dbc(phase, reference, window=WINDOW, detrend=2):
    """Largest narrow peak of the ring's phase (rad, one sample a reference cycle) over every window, in dBc.

    Windows of window samples overlap by half. Each is Hann-tapered after a polynomial of degree detrend is taken
    out of it, which removes the carrier's offset and the spread's frequency ramp. A peak is a bin above both
    neighbours whose lobe stands THRESHOLD_DB above the median of FLOOR_BINS bins on each side, its own lobe left
    out. Returns the level of the largest peak and its window's time, or, when no window holds a peak, the
    highest floor plus the threshold (the least level at which a peak could have been seen) and None.
    """
    spec = spectrogram(np.asarray(phase, float), window, window // 2, reference, detrend=detrend)
    levels = tone_dbc(np.maximum(lobe_amplitudes(spec), 1e-300))
    bins = levels.shape[1]
    inside = np.arange(max(LOWEST_BIN, LOBE_BINS + FLOOR_BINS + 1), bins - LOBE_BINS - FLOOR_BINS - 1)
    if inside.size < 3:
        raise WaveformError(f"a window of {window} samples holds too few bins for a floor")
    reach = LOBE_BINS + FLOOR_BINS
    best, when, limit = -np.inf, None, -np.inf
    for time, level, power in zip(spec.times, levels, spec.power):
        around = np.lib.stride_tricks.sliding_window_view(level, 2 * reach + 1)[inside - reach]
        floor = np.median(np.concatenate([around[:, :FLOOR_BINS], around[:, -FLOOR_BINS:]], axis=1), axis=1)
        peak = (power[inside] > power[inside - 1]) & (power[inside] >= power[inside + 1])
        standing = peak & (level[inside] >= floor + THRESHOLD_DB)
        limit = max(limit, float(np.max(floor)) + THRESHOLD_DB)
        if np.any(standing) and level[inside][standing].max() > best:
            best, when = float(level[inside][standing].max()), float(time)
    if not np.isfinite(limit):
        raise WaveformError("the phase record holds no finite spectrum")
    return (best, when) if when is not None else (limit, None)
