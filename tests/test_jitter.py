import numpy as np
import pytest

from model import jitter, mash, spur
from model.spectrogram import WaveformError

FREQUENCY = 4e9
PERIOD = 8000
DEPTH, HALF = 83886, 4000


def wave(amplitude, periods=4, cycles=3):
    """A phase sine of amplitude cycles, cycles times over each of periods spread periods."""
    k = np.arange(periods * PERIOD)
    return amplitude * np.sin(2 * np.pi * cycles * k / PERIOD)


# KNOWN WAVES

def test_a_phase_sine_gives_its_rms_and_peak():
    rms, peak = jitter.phase_jitter(wave(0.02), np.zeros(4 * PERIOD), FREQUENCY, PERIOD)
    assert rms == pytest.approx(0.02 / np.sqrt(2) / FREQUENCY, rel=1e-6)
    assert peak == pytest.approx(0.02 / FREQUENCY, rel=1e-4)
    assert rms == pytest.approx(3.536e-12, rel=1e-3)


def test_twice_the_wave_reads_twice_and_a_fixed_phase_reads_nothing():
    single = jitter.phase_jitter(wave(0.02), np.zeros(4 * PERIOD), FREQUENCY)
    double = jitter.phase_jitter(wave(0.04) + 5.3, np.zeros(4 * PERIOD), FREQUENCY)
    assert double[0] == pytest.approx(2 * single[0], rel=1e-9)
    assert double[1] == pytest.approx(2 * single[1], rel=1e-9)


def test_the_peak_reads_either_sign():
    record = np.zeros(PERIOD)
    record[100] = -0.08
    record -= record.mean()
    rms, peak = jitter.phase_jitter(record, np.zeros(PERIOD), FREQUENCY)
    assert peak == pytest.approx(0.08 * (1 - 1 / PERIOD) / FREQUENCY, rel=1e-9)
    assert rms == pytest.approx(0.08 / np.sqrt(PERIOD) / FREQUENCY, rel=1e-3)


def test_a_frequency_ramp_that_the_ideal_clock_follows_gives_zero():
    k = np.arange(2 * PERIOD)
    ramp = 0.5 * 1e-6 * k ** 2 - 0.04 * k
    rms, peak = jitter.phase_jitter(ramp, ramp + 3.7, FREQUENCY, PERIOD)
    assert rms < 1e-18 and peak < 1e-18
    # Against a clock that does not follow it, the ramp reads as jitter
    assert jitter.phase_jitter(ramp, 0.0 * ramp, FREQUENCY)[0] > 1e-9


def test_the_repeating_part_keeps_a_wave_of_the_period_and_drops_noise():
    noise = np.random.default_rng(7).normal(0, 0.02, 16 * PERIOD)
    repeating = jitter.repeating_part(wave(0.02, 16, 1) + noise, np.zeros(16 * PERIOD), FREQUENCY, PERIOD)
    assert repeating == pytest.approx(np.hypot(0.02 / np.sqrt(2), 0.02 / 4) / FREQUENCY, rel=0.03)
    # A wave that does not repeat with the period averages out
    other = jitter.repeating_part(wave(0.02, 16, 1.5), np.zeros(16 * PERIOD), FREQUENCY, PERIOD)
    assert other < 0.02 / FREQUENCY / 10


# SPREAD PROFILE

@pytest.mark.parametrize("start", [0, 2999, 5003])
def test_the_ideal_spread_clock_leaves_only_the_ring_own_wave(start):
    # Counts of the modified MASH over the profile, and a ring that follows the ideal clock plus a known wave
    x = 1 << 19
    words = x - spur.spread_offsets(4 * PERIOD, DEPTH, HALF, start)
    ratios = 16 + mash.modified(words, dither=True, s1=1)
    exact = np.concatenate([[0.0], np.cumsum(words / 2 ** 20)])[:-1]
    ring = exact + wave(0.01) + 2.0
    ideal = jitter.spread_ideal(ratios, 16, x, DEPTH, HALF)[:-1]
    rms, peak = jitter.phase_jitter(ring, ideal, FREQUENCY, PERIOD)
    assert rms == pytest.approx(0.01 / np.sqrt(2) / FREQUENCY, rel=1e-3)
    assert peak == pytest.approx(0.01 / FREQUENCY, rel=1e-3)


def test_a_profile_one_cycle_off_shows_as_a_triangle():
    x = 1 << 19
    words = x - spur.spread_offsets(4 * PERIOD, DEPTH, HALF, 1000)
    late = x - spur.spread_offsets(4 * PERIOD, DEPTH, HALF, 1001)
    exact, shifted = (np.concatenate([[0.0], np.cumsum(w / 2 ** 20)])[:-1] for w in (words, late))
    # The gap is the offset itself, a triangle from 0 to depth/modulus cycles, 20 ps at 4.0 GHz
    rms, peak = jitter.phase_jitter(exact, shifted, FREQUENCY, PERIOD)
    assert peak == pytest.approx(DEPTH / 2 ** 20 / 2 / FREQUENCY, rel=0.01)
    assert rms == pytest.approx(DEPTH / 2 ** 20 / np.sqrt(12) / FREQUENCY, rel=0.01)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("phase, ideal", [
    (np.zeros(0), np.zeros(0)),
    (np.zeros(1), np.zeros(1)),
    (np.zeros(PERIOD), np.zeros(PERIOD - 1)),
    (np.r_[np.zeros(PERIOD - 1), np.nan], np.zeros(PERIOD)),
    (np.zeros(PERIOD), np.r_[np.inf, np.zeros(PERIOD - 1)]),
    (np.zeros((2, PERIOD)), np.zeros((2, PERIOD))),
])
def test_empty_short_unequal_or_garbled_records_fail(phase, ideal):
    with pytest.raises(WaveformError):
        jitter.phase_jitter(phase, ideal, FREQUENCY)


def test_a_record_of_part_periods_fails():
    with pytest.raises(WaveformError, match="whole number"):
        jitter.phase_jitter(np.zeros(PERIOD + 10), np.zeros(PERIOD + 10), FREQUENCY, PERIOD)
    with pytest.raises(WaveformError):
        jitter.repeating_part(np.zeros(PERIOD + 10), np.zeros(PERIOD + 10), FREQUENCY, PERIOD)


def test_a_clock_without_frequency_fails():
    with pytest.raises(ValueError):
        jitter.phase_jitter(np.zeros(PERIOD), np.zeros(PERIOD), 0.0)


def test_counts_short_of_a_period_or_garbled_fail():
    with pytest.raises(WaveformError):
        jitter.spread_ideal(np.full(PERIOD - 1, 16), 16, 0, DEPTH, HALF)
    with pytest.raises(WaveformError):
        jitter.spread_ideal(np.r_[np.full(PERIOD, 16.0), np.nan], 16, 0, DEPTH, HALF)
