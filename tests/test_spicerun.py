import numpy as np
import pytest

import spicerun
from spicerun import BenchError

# CROSSINGS


def sine(frequency=4e9, cycles=20, points=400):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    return time, 0.35 + 0.3 * np.sin(2 * np.pi * frequency * time)


def test_rising_crossings_of_a_sine():
    time, wave = sine()
    edges = spicerun.crossings(time, wave, 0.35)
    # the sine starts on its rising crossing at t = 0, which is not counted
    assert np.allclose(edges, np.arange(1, 20) / 4e9, atol=1e-14)


def test_falling_crossings_are_half_a_period_later():
    time, wave = sine()
    falling = spicerun.crossings(time, wave, 0.35, rising=False)
    assert np.allclose(falling[:3], (np.arange(3) + 0.5) / 4e9, atol=1e-14)


def test_frequency_of_a_sine():
    assert spicerun.frequency(*sine(), 0.35) == pytest.approx(4e9, rel=1e-6)
    assert spicerun.frequency(*sine(frequency=2e9), 0.35) == pytest.approx(2e9, rel=1e-6)


def test_a_flat_wave_has_no_frequency():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(BenchError):
        spicerun.frequency(time, np.full_like(time, 0.7), 0.35)


def test_unequal_lengths_fail():
    with pytest.raises(BenchError):
        spicerun.crossings(np.arange(5.0), np.arange(4.0), 1.0)

# WAVE FILES


def test_table_reads_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n")
    assert spicerun.read_table(path).shape == (3, 2)


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 0.1\n 1e-12 zz\n", " time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n",
                                  " time v(a)\n 0 0.1\n 1e-12\n"])
def test_empty_garbled_or_disordered_tables_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        spicerun.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        spicerun.read_table(tmp_path / "none.txt")

# FIGURES


def test_figure_prints_as_signoff_reads(capsys):
    spicerun.figure("fmin_ghz", 3.14159265)
    assert capsys.readouterr().out == "fmin_ghz = 3.14159\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None])
def test_figure_refuses_what_is_not_finite(value):
    with pytest.raises(BenchError):
        spicerun.figure("fmin_ghz", value)


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError):
        spicerun.corner()
