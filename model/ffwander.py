import argparse
from dataclasses import dataclass

import numpy as np

from . import mash, spectrogram

REFERENCE = 250e6             # Hz, one modulator sample a reference cycle
RATIO = 16
SPREAD_DEPTH = 0.005          # downspread
SPREAD_RATE = 31.25e3         # Hz
DISTORTION = 0.03             # second-order term of the pump's nonlinearity

# One period of the standard modulator at an odd fraction (2M samples) holds five wandering events at X = 3.
SAMPLES = 2 * mash.MODULUS

# The fundamental spur at X = 3 moves X/M of the sample rate per sample, 3 bins across a window of 1,024 samples.
# Longer windows smear it below the threshold; shorter ones widen the bins past the rate.
WINDOW = 1024
HOP = 256
BAND = (0.5e6, 20e6)          # Hz, from two bins to four loop bandwidths


@dataclass
class Wander:
    name: str
    tracks: list
    spectrogram: spectrogram.Spectrogram


# DRIVE


def triangular_spread(count, ratio=RATIO, depth=SPREAD_DEPTH, rate=SPREAD_RATE, reference=REFERENCE,
                      modulus=mash.MODULUS):
    """Integer part and fraction of the divider word, one a reference cycle, for a triangular downspread.

    The word falls by depth times the ratio over half a period and rises back over the other half, in whole LSBs.
    """
    period = round(reference / rate)
    half = period // 2
    lowest = round(depth * ratio * modulus)
    phase = np.arange(count) % period
    offset = lowest * np.minimum(phase, period - phase) // half
    word = round(ratio * modulus) - offset
    return word // modulus, word % modulus


# FEEDFORWARD MODEL


def accumulated_error(y, fraction, modulus=mash.MODULUS):
    """eacc[n], the sum of y[k] - x[k]/M over k < n, exactly in integers before the last division."""
    excess = np.cumsum(np.asarray(y, np.int64) * modulus - np.broadcast_to(np.asarray(fraction, np.int64), y.shape))
    return np.concatenate(([0], excess[:-1])) / modulus


def distort(error, coefficient=DISTORTION):
    """The memoryless nonlinearity of the phase detector and pump."""
    return error + coefficient * error ** 2


def wander(modified, fraction=3, count=SAMPLES, s1=1, dither=True, coefficient=DISTORTION, window=WINDOW, hop=HOP,
           band=BAND):
    """Wandering-spur tracks of the distorted accumulated error, at a fixed fraction or with fraction="spread"."""
    if isinstance(fraction, str):
        if fraction != "spread":
            raise ValueError(f"the drive is a fraction or 'spread', not {fraction!r}")
        fraction = triangular_spread(count)[1]
    y = mash.mash111(fraction, count, modified=modified, dither=dither, s1=s1)
    error = distort(accumulated_error(y, fraction), coefficient)
    spec = spectrogram.spectrogram(error, window, hop, REFERENCE)
    name = "modified" if modified else "standard"
    return Wander(name, spectrogram.tracks(spec, band), spec)


def main():
    parser = argparse.ArgumentParser(description="Wandering-spur tracks of both modulators")
    parser.add_argument("--fraction", default="3", help="X, or spread for the triangular downspread around N = 16")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--s1", type=int, default=1)
    parser.add_argument("--no-dither", action="store_true")
    arguments = parser.parse_args()
    fraction = arguments.fraction if arguments.fraction == "spread" else int(arguments.fraction)

    for modified in (False, True):
        result = wander(modified, fraction, arguments.samples, arguments.s1, not arguments.no_dither)
        print(f"{result.name}: {len(result.tracks)} tracks")
        for track in result.tracks:
            print(f"  {track.times[0] * 1e6:9.2f} to {track.times[-1] * 1e6:9.2f} us"
                  f"  {track.frequencies[0] / 1e6:6.2f} to {track.frequencies[-1] / 1e6:6.2f} MHz"
                  f"  {track.rate / 1e9:+9.2f} MHz/ms  {np.mean(track.power_db):5.1f} dB")


if __name__ == "__main__":
    main()
