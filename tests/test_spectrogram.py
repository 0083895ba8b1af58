import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spectrogram  # noqa: E402
from model.spectrogram import WaveformError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RATE = 250e6
BAND = (0.5e6, 20e6)


def time_axis(samples=24000):
    return np.arange(samples) / RATE


def tone(time, rate, start):
    """A linear chirp from start (Hz) at rate (Hz/s)."""
    return np.cos(2 * np.pi * (start * time + 0.5 * rate * time ** 2))


def noise(samples, seed=1):
    return np.random.default_rng(seed).normal(0, 1.0, samples)


def chirp(rate, start=2e6, samples=24000, seed=1):
    time = time_axis(samples)
    return time, tone(time, rate, start) + noise(samples, seed)


def measured_rate(value, window=512, hop=128):
    spec = spectrogram.spectrogram(value, window, hop, RATE)
    return spectrogram.wander_rate(spectrogram.tracks(spec, BAND))


# SPECTROGRAM


def test_time_stamps_are_window_centres():
    spec = spectrogram.spectrogram(np.zeros(1000) + np.arange(1000) % 7, 200, 100, 1e3)
    assert spec.times.size == 9
    assert spec.times[0] == pytest.approx(0.1)
    assert spec.hop == pytest.approx(0.1)
    assert spec.resolution == pytest.approx(5.0)


def test_tone_power_lands_in_its_bin():
    time = np.arange(4096) / RATE
    spec = spectrogram.spectrogram(np.sin(2 * np.pi * 10e6 * time), 1024, 512, RATE)
    assert spec.frequencies[np.argmax(spec.power[0])] == pytest.approx(10e6, abs=spec.resolution / 2)


# WANDER RATE


def test_rising_chirp_rate_within_two_percent():
    assert measured_rate(chirp(1.5e11)[1]) == pytest.approx(1.5e11, rel=0.02)


def test_falling_chirp_has_a_negative_rate():
    assert measured_rate(chirp(-1.5e11, start=18e6)[1]) == pytest.approx(-1.5e11, rel=0.02)


def test_doubled_rate_is_read_double():
    assert measured_rate(chirp(3e11, samples=14000)[1]) == pytest.approx(3e11, rel=0.02)


@pytest.mark.parametrize("slow_level, fast_level, expected", [(2.0, 1.0, 1e11), (1.0, 2.0, -2e11)])
def test_strongest_track_sets_the_rate(slow_level, fast_level, expected):
    time = time_axis()
    value = slow_level * tone(time, 1e11, 1e6) + fast_level * tone(time, -2e11, 21e6) + noise(time.size, 2)
    assert measured_rate(value) == pytest.approx(expected, rel=0.02)


def test_both_branches_of_a_vee_are_tracks():
    # instantaneous frequency 0.2 MHz + 1.5e11 Hz/s * |t - 48 us|, like a wandering event
    time = time_axis()
    away = time - 48e-6
    value = np.cos(2 * np.pi * (0.2e6 * time + 0.5 * 1.5e11 * np.sign(away) * away ** 2)) + noise(time.size, 4)
    spec = spectrogram.spectrogram(value, 512, 128, RATE)
    rates = sorted(track.rate for track in spectrogram.tracks(spec, BAND))
    assert len(rates) == 2
    assert rates[0] == pytest.approx(-1.5e11, rel=0.02)
    assert rates[1] == pytest.approx(1.5e11, rel=0.02)


def test_fixed_spur_and_noise_give_no_track():
    time = np.arange(60000) / RATE
    noise = np.random.default_rng(5).normal(0, 1.0, time.size)
    spec = spectrogram.spectrogram(noise + 3 * np.sin(2 * np.pi * 7e6 * time), 512, 128, RATE)
    assert spectrogram.tracks(spec, BAND) == []
    with pytest.raises(WaveformError):
        spectrogram.wander_rate([])


# WAVEFORMS


def test_waveform_file_round_trip(tmp_path):
    time, value = chirp(1.5e11)
    path = tmp_path / "wave.txt"
    lines = [" time            v(vctrl)"] + [f" {t:.8e}  {v:.8e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    read_time, read_value = spectrogram.read_waveform(path)
    assert spectrogram.check_waveform(read_time, read_value) == pytest.approx(RATE, rel=1e-6)
    assert measured_rate(read_value) == pytest.approx(1.5e11, rel=0.02)


@pytest.mark.parametrize("name", ["waveform_empty.txt", "waveform_truncated.txt", "waveform_garbled.txt",
                                  "waveform_missing.txt"])
def test_bad_waveform_files_raise(name):
    with pytest.raises(WaveformError):
        spectrogram.read_waveform(CASES / name)


def test_bad_waveforms_raise():
    time, value = chirp(1.5e11, samples=2000)
    with pytest.raises(WaveformError):
        spectrogram.spectrogram(np.array([]), 512)
    with pytest.raises(WaveformError):
        spectrogram.spectrogram(value[:600], 512, 128, minimum_windows=2)
    garbled = value.copy()
    garbled[700] = np.nan
    with pytest.raises(WaveformError):
        spectrogram.spectrogram(garbled, 512)
    with pytest.raises(WaveformError):
        spectrogram.check_waveform(time, garbled)
    with pytest.raises(WaveformError):
        spectrogram.check_waveform(time[:-1], value)
    with pytest.raises(WaveformError):
        spectrogram.check_waveform(np.delete(time, 900), np.delete(value, 900))
    with pytest.raises(WaveformError):
        spectrogram.check_waveform(time[::-1], value)
    with pytest.raises(WaveformError):
        spectrogram.tracks(spectrogram.spectrogram(np.ones(4096), 512), BAND)
