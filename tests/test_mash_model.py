import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ffwander, mash  # noqa: E402

M = mash.MODULUS
FRACTIONS = [1, 3, M // 4 + 1, M // 2, M - 3, 700001]


def period(y, start):
    """Shortest p with y[n + p] = y[n] over the tail from start."""
    tail = y[start:]
    for p in range(1, tail.size // 2):
        if np.array_equal(tail[p:], tail[:-p]):
            return p
    return None


# MODULATORS


@pytest.mark.parametrize("modified", [False, True])
@pytest.mark.parametrize("fraction", FRACTIONS)
def test_mean_is_the_fraction(modified, fraction):
    y = mash.mash111(fraction, 1 << 20, modified=modified, dither=True, s1=1)
    # the sum differs from n X / M by a bounded sum of stage errors, never by a drift
    assert abs(y.sum() - y.size * fraction / M) < 4


@pytest.mark.parametrize("modified, low, high", [(False, -3, 4), (True, -5, 6)])
def test_output_range(modified, low, high):
    for fraction in FRACTIONS:
        y = mash.mash111(fraction, 1 << 18, modified=modified, dither=True, s1=1)
        assert low <= y.min() and y.max() <= high
    y = mash.mash111(M // 2 + 12345, 1 << 18, modified=modified, dither=True, s1=1)
    assert y.min() <= -2 and y.max() >= 3


def test_stage_recursions():
    words = np.random.default_rng(1).integers(0, M, 5000)
    dither = mash.lfsr_dither(words.size)
    for modified in (False, True):
        y, e1, e2, e3 = mash.mash111(words, modified=modified, dither=dither, s1=7, states=True)
        assert e1[0] == (7 + words[0]) % M
        assert np.array_equal(e1[1:], (e1[:-1] + words[1:]) % M)
        assert np.array_equal(e2[1:], (e2[:-1] + e1[1:] + dither[1:]) % M)
        feedback = e3[1:-1] + (e3[:-2] if modified else 0)
        assert np.array_equal(e3[2:], (feedback + e2[2:]) % M)


def test_first_stage_is_a_sawtooth():
    _, e1, _, _ = mash.standard(3, 1000, s1=1, states=True)
    assert np.array_equal(e1, (1 + 3 * np.arange(1, 1001)) % M)


def test_modified_third_stage_can_carry_two():
    y, _, e2, e3 = mash.modified(M // 2 + 1, 1 << 16, s1=1, dither=True, states=True)
    assert np.any(e2[2:] + e3[1:-1] + e3[:-2] >= 2 * M)


def test_modified_period_is_three_times_the_standard():
    # without dither at an odd fraction the standard MASH 1-1-1 repeats every 2M samples
    modulus = 1 << 8
    for fraction in (1, 3, modulus // 4 + 1):
        standard = mash.standard(fraction, 60 * modulus, s1=1, modulus=modulus)
        modified = mash.modified(fraction, 60 * modulus, s1=1, modulus=modulus)
        assert period(standard, 4 * modulus) == 2 * modulus
        assert period(modified, 4 * modulus) == 6 * modulus


def test_lfsr_matches_its_seed_and_period():
    bits = mash.lfsr_dither((1 << 23) + 99)
    seed = [int(bit) for bit in format(mash.LFSR_SEED, "023b")]
    assert list(bits[:23]) == seed
    whole = (1 << 23) - 1
    assert np.array_equal(bits[whole:whole + 100], bits[:100])
    for part in (whole // 47, whole // 178481):
        assert not np.array_equal(bits[part:part + 100], bits[:100])


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        mash.mash111(M, 100)
    with pytest.raises(ValueError):
        mash.mash111(-1, 100)
    with pytest.raises(ValueError):
        mash.mash111(3)
    with pytest.raises(ValueError):
        mash.mash111(np.array([], np.int64))
    with pytest.raises(ValueError):
        mash.mash111(3, 4, dither=[0, 1, 2, 0])
    with pytest.raises(ValueError):
        mash.mash111(3, 4, dither=[0, 1])
    with pytest.raises(ValueError):
        mash.mash111(3, 100, s1=M)
    with pytest.raises(ValueError):
        mash.lfsr_dither(10, seed=0)
    with pytest.raises(ValueError):
        ffwander.wander(False, "sawtooth", count=1000)


# FEEDFORWARD MODEL


def test_accumulated_error_of_a_known_sequence():
    y = np.array([1, 0, 0, 1, 0, 0, 1])
    error = ffwander.accumulated_error(y, M // 3 + 1, M)
    x = (M // 3 + 1) / M
    assert error == pytest.approx(np.concatenate(([0], np.cumsum(y - x)[:-1])), abs=1e-12)
    assert error[1] == pytest.approx(1 - x)


def test_distortion_is_second_order():
    assert ffwander.distort(np.array([-2.0, 0.0, 2.0])) == pytest.approx([-1.88, 0.0, 2.12])


def test_triangular_spread():
    integer, fraction = ffwander.triangular_spread(16000)
    word = integer * M + fraction
    assert word[0] == 16 * M
    assert word.min() == 16 * M - 83886
    assert np.argmin(word) == 4000
    assert np.array_equal(word[:8000], word[8000:])
    assert np.all(np.diff(word[:4000]) < 0) and np.all(np.diff(word[4000:8000]) > 0)


def test_standard_mash_wanders_at_x_over_m_and_modified_does_not():
    # one wandering event at n = M/3, at the fundamental wander rate X/M of the sample rate per sample
    count = 450000
    expected = 3 / M * ffwander.REFERENCE ** 2
    standard = ffwander.wander(False, 3, count=count)
    rates = [track.rate for track in standard.tracks if track.windows >= 40]
    assert min(rates) == pytest.approx(-expected, rel=0.02)
    assert max(rates) == pytest.approx(expected, rel=0.02)
    assert ffwander.wander(True, 3, count=count).tracks == []
