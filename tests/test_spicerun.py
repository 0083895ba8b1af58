import sys
import threading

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


# OWN CPU OF A RUN
BUSY = [sys.executable, "-c", "sum(range(40_000_000))"]
SHORT = [sys.executable, "-c", "pass"]


def test_own_cpu_of_a_busy_child(tmp_path):
    code, text, cpu = spicerun.run_own(BUSY, tmp_path)
    assert code == 0 and text == ""
    assert 0.2 < cpu < 20
    assert not list(tmp_path.iterdir())


def test_own_cpu_leaves_out_a_child_that_ends_meanwhile(tmp_path):
    busy_folder, short_folder = tmp_path / "busy", tmp_path / "short"
    busy_folder.mkdir()
    short_folder.mkdir()
    found = {}
    worker = threading.Thread(target=lambda: found.update(busy=spicerun.run_own(BUSY, busy_folder)[2]))
    worker.start()
    short = []
    while worker.is_alive():
        short.append(spicerun.run_own(SHORT, short_folder)[2])
    worker.join()
    assert found["busy"] > 0.2
    assert max(short) < found["busy"] / 4


def test_own_run_gives_exit_code_and_both_streams(tmp_path):
    command = [sys.executable, "-c", "import sys; print('out'); print('err', file=sys.stderr); sys.exit(3)"]
    code, text, _ = spicerun.run_own(command, tmp_path)
    assert code == 3
    assert text == "out\nerr\n"


def test_own_run_of_a_missing_command_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spicerun.run_own([str(tmp_path / "nothing")], tmp_path)
    assert not list(tmp_path.iterdir())
