import subprocess
import sys
from pathlib import Path

import pytest

import mode_ring
import plot_tuning
from sweeps import SweepError

CASES = Path(__file__).parent / "cases" / "sweeps"
SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "plot_tuning.py"


def tuning_table(path, bands=mode_ring.TUNING_BANDS, temp=25, vdd=0.7):
    """A table of straight curves, f = 5 - band / 20 + 6 (v - 0.35) GHz, at the window's ends and the taps."""
    lines = ["run,band,vctrl_v,temp_c,frequency_hz,power_w"]
    for band in bands:
        for vctrl in [0.15] + [round(tap * vdd, 6) for tap in mode_ring.TAPS] + [vdd - 0.15]:
            lines.append(f"tuning_band{band},{band},{vctrl},{temp},{(5 - band / 20 + 6 * (vctrl - 0.35)) * 1e9:.7g},0.001")
    path.write_text("\n".join(lines) + "\n")
    return path


def signoff_run(tmp_path):
    for corner, temp, vdd in (("ss", 125, 0.665), ("ff", -40, 0.735)):
        folder = tmp_path / "signoff" / "spec" / "ring" / corner
        folder.mkdir(parents=True)
        tuning_table(folder / mode_ring.TABLE, temp=temp, vdd=vdd)
    return tmp_path / "signoff"


def test_the_tt_cover_is_band_63_and_band_0_at_the_middle_tap(tmp_path):
    curves = plot_tuning.read_tuning(tuning_table(tmp_path / "t.csv"), 25)
    assert plot_tuning.at(curves, 63, 0.35) == pytest.approx(5 - 63 / 20)
    assert plot_tuning.at(curves, 0, 0.35) == pytest.approx(5.0)


def test_other_temperatures_are_left_out(tmp_path):
    assert plot_tuning.read_tuning(tuning_table(tmp_path / "t.csv", temp=125), 25) == {}


def test_a_corner_cover_from_the_ring_bench_table_at_its_temperature(tmp_path):
    run = signoff_run(tmp_path)
    low, high = plot_tuning.cover(run / "spec" / "ring" / "ff", 0.735, -40)
    assert (low, high) == pytest.approx((5 - 63 / 20 + 6 * (0.3675 - 0.35), 5 + 6 * (0.3675 - 0.35)))
    with pytest.raises(SweepError, match="band 63 was not measured"):
        plot_tuning.cover(run / "spec" / "ring" / "ss", 0.735, -40)
    with pytest.raises(SweepError, match="missing"):
        plot_tuning.cover(tmp_path, 0.7, -40)


def test_a_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(SweepError, match="garbled at line 2"):
        plot_tuning.read_tuning(CASES / "tuning_garbled.csv", 25)
    with pytest.raises(SweepError, match="missing"):
        plot_tuning.read_tuning(tmp_path / "none.csv", 25)


def test_a_missing_band_fails(tmp_path):
    table = tuning_table(tmp_path / "t.csv", bands=[0, 8, 16, 63])
    with pytest.raises(SweepError, match="lacks curves of bands"):
        plot_tuning.main(table, signoff_run(tmp_path), "run", "base", tmp_path / "out.png")


def test_the_plot_is_small(tmp_path):
    plot_tuning.main(tuning_table(tmp_path / "t.csv"), signoff_run(tmp_path), "run", "base", tmp_path / "out.png")
    assert 0 < (tmp_path / "out.png").stat().st_size < 150_000


def test_the_script_exits_non_zero_on_a_garbled_table(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "tuning_garbled.csv"), str(signoff_run(tmp_path)), "run",
                           "base", str(tmp_path / "out.png")], capture_output=True, text=True)
    assert done.returncode != 0 and "garbled" in done.stderr
    assert not (tmp_path / "out.png").exists()
