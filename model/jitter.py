import numpy as np

from model.spectrogram import WaveformError
from model.spur import spread_offsets

# A profile placed one cycle off its counts puts a triangle of depth/modulus cycles (0.08 VCO cycles, 20 ps at
# 4.0 GHz) on the phase. The spur bench's place, the one with the least peak-to-peak gap, can miss by a few
# cycles, which its windows' detrending takes out; here the place is the one with the least mean-square gap.
COARSE_STEP = 16


def spread_ideal(ratios, nint, x, depth, half, modulus=1 << 20):
    """Phase of the ideal clock that follows the spread profile, in cycles against nint, at each count's start.

    The profile's place in its period is the one whose phase stays nearest the counts' own in the least-squares
    sense, coarse then fine. Returns ratios.size + 1 values, the first 0.
    """
    ratios = np.asarray(ratios, float)
    period = 2 * half
    if ratios.ndim != 1 or ratios.size < period or not np.all(np.isfinite(ratios)):
        raise WaveformError(f"{ratios.size} counts hold less than one spread period of {period}, or are not finite")
    counted = np.concatenate([[0.0], np.cumsum(ratios - nint)])

    def ideal(start):
        words = x - spread_offsets(ratios.size, depth, half, start % period)
        return np.concatenate([[0.0], np.cumsum(words / modulus)])

    def gap(start):
        return np.var(counted - ideal(start))

    coarse = min(range(0, period, COARSE_STEP), key=gap)
    best = min(range(coarse - COARSE_STEP, coarse + COARSE_STEP + 1), key=gap)
    return ideal(best)


def phase_jitter(phase, ideal, frequency, period=None):
    """RMS and peak timing error of a clock against an ideal one, in seconds.

    phase and ideal are in cycles at the same instants, and 1/frequency is the length of a cycle. The mean gap is a
    fixed phase and is taken out; the peak is the largest distance from it. period, when given, is the length in
    samples that the record must hold a whole number of (a spread period).
    """
    phase, ideal = np.asarray(phase, float), np.asarray(ideal, float)
    if phase.ndim != 1 or phase.shape != ideal.shape or phase.size < 2:
        raise WaveformError(f"a phase record of {phase.size} samples against an ideal of {ideal.size}")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(ideal))):
        raise WaveformError("the phase record holds values that are not finite")
    if period is not None and phase.size % period:
        raise WaveformError(f"{phase.size} samples are not a whole number of periods of {period}")
    if not frequency > 0:
        raise ValueError(f"a clock needs a positive frequency, not {frequency}")
    error = phase - ideal
    error = error - error.mean()
    return float(np.sqrt(np.mean(error ** 2)) / frequency), float(np.max(np.abs(error)) / frequency)


def repeating_part(phase, ideal, frequency, period):
    """RMS in seconds of the part of the timing error that repeats every period: the mean over the record's
    periods at each place in the period, with its own mean taken out."""
    phase_jitter(phase, ideal, frequency, period)
    error = (np.asarray(phase, float) - np.asarray(ideal, float)).reshape(-1, period).mean(axis=0)
    return float(np.sqrt(np.mean((error - error.mean()) ** 2)) / frequency)
