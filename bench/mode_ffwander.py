import sys

import spicerun
from model import ffwander

FRACTION = 3
S1 = 1


def run():
    for modified in (False, True):
        try:
            result = ffwander.wander(modified, FRACTION, s1=S1, dither=True)
        except ValueError as error:
            raise spicerun.BenchError(f"ffwander: {error}") from None
        # The run that makes the figure goes to stderr, so that signoff reads no number from it.
        print(f"ffwander: model, {result.name} MASH 1-1-1, fraction {FRACTION}, s1[0] {S1}, LSB dither, "
              f"{ffwander.SAMPLES} samples, error through x + {ffwander.DISTORTION} x^2, "
              f"{result.spectrogram.times.size} windows of {ffwander.WINDOW}", file=sys.stderr)
        spicerun.figure(f"{result.name}_tracks", len(result.tracks))
