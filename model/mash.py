import numpy as np
from numba import njit

MODULUS = 1 << 20

# LSB dither from the 23-bit LFSR of rtl/mamvo_mash.sv: x^23 + x^18 + 1, the bit taken from bit 22 before the shift
LFSR_BITS = 23
LFSR_SEED = 0x5A5A5A


@njit(cache=True)
def _lfsr(count, seed):
    bits = np.empty(count, np.int64)
    mask = (1 << LFSR_BITS) - 1
    state = seed
    for n in range(count):
        out = (state >> 22) & 1
        bits[n] = out
        state = ((state << 1) | (out ^ ((state >> 17) & 1))) & mask
    return bits


def lfsr_dither(count, seed=LFSR_SEED):
    """The dither bits d[0..count-1] of the 23-bit LFSR started at seed."""
    if not 0 < seed < 1 << LFSR_BITS:
        raise ValueError(f"an LFSR seed must be 1 to 2^{LFSR_BITS} - 1, not {seed}")
    return _lfsr(int(count), int(seed))


@njit(cache=True)
def _mash(words, dither, s1, modulus, modified, y, e1, e2, e3):
    """Fill y and the stage errors e1, e2, e3 sample by sample.

    e1[n] = (e1[n-1] + x[n]) mod M,                    y1[n] = carry
    e2[n] = (e2[n-1] + e1[n] + d[n]) mod M,            y2[n] = carry
    e3[n] = (e3[n-1] + e2[n]) mod M                    standard
    e3[n] = (e3[n-1] + e3[n-2] + e2[n]) mod M          modified, so y3[n] is 0, 1 or 2
    y[n]  = y1[n] + y2[n] - y2[n-1] + y3[n] - 2 y3[n-1] + y3[n-2]
    with e1[-1] = s1[0] and every other state zero.
    """
    error1 = s1
    error2 = 0
    error3 = 0
    error3_last = 0
    carry2_last = 0
    carry3_last = 0
    carry3_before = 0
    for n in range(words.size):
        # FIRST STAGE
        total = error1 + words[n]
        carry1 = total // modulus
        error1 = total - carry1 * modulus

        # SECOND STAGE
        total = error2 + error1 + dither[n]
        carry2 = total // modulus
        error2 = total - carry2 * modulus

        # THIRD STAGE
        total = error3 + error2
        if modified:
            total += error3_last
        carry3 = total // modulus
        error3_last = error3
        error3 = total - carry3 * modulus

        # NOISE CANCELLATION
        y[n] = carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before
        carry2_last = carry2
        carry3_before = carry3_last
        carry3_last = carry3

        e1[n] = error1
        e2[n] = error2
        e3[n] = error3


def mash111(fraction, count=None, modified=False, dither=False, s1=0, modulus=MODULUS, states=False):
    """Output y[n] of a MASH 1-1-1 for a fraction X (an integer, or one word a sample).

    dither is False (none), True (the LFSR from its reset seed) or an array of 0 and 1, one a sample. With states the
    stage errors e1, e2 and e3 come back too, as (y, e1, e2, e3).
    """
    words = np.asarray(fraction, dtype=np.int64)
    if words.ndim == 0:
        if count is None:
            raise ValueError("a constant fraction needs a sample count")
        words = np.full(int(count), int(words), np.int64)
    elif words.ndim != 1 or (count is not None and count != words.size):
        raise ValueError("the fraction must be one integer or one word a sample")
    if words.size == 0:
        raise ValueError("no samples asked for")
    if words.min() < 0 or words.max() >= modulus:
        raise ValueError(f"a fraction must lie in 0 to {modulus - 1}")
    if not 0 <= s1 < modulus:
        raise ValueError(f"s1[0] must lie in 0 to {modulus - 1}")

    if dither is True:
        bits = lfsr_dither(words.size)
    elif dither is False or dither is None:
        bits = np.zeros(words.size, np.int64)
    else:
        bits = np.asarray(dither, dtype=np.int64)
        if bits.shape != words.shape or np.any((bits != 0) & (bits != 1)):
            raise ValueError("dither must hold one bit, 0 or 1, a sample")

    y = np.empty(words.size, np.int64)
    e1, e2, e3 = (np.empty(words.size, np.int64) for _ in range(3))
    _mash(words, bits, int(s1), int(modulus), bool(modified), y, e1, e2, e3)
    return (y, e1, e2, e3) if states else y


def standard(fraction, count=None, **options):
    """The standard MASH 1-1-1."""
    return mash111(fraction, count, modified=False, **options)


def modified(fraction, count=None, **options):
    """The MASH 1-1-1 whose third stage also feeds back e3[n-2]."""
    return mash111(fraction, count, modified=True, **options)
