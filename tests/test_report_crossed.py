import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import report_crossed
import sweeps
from sweeps import SweepError

CASES = Path(__file__).parent / "cases" / "sweeps"
SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "report_crossed.py"
HEADERS = {
    "ss_cold": "* ss temp=-40.0\n.temp -40.0\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n",
    "ff_hot_low": "* ff temp=125.0 vdd=0.665\n.temp 125.0\n.param vdd=0.665\n.param rscale=0.8\n.param cscale=0.8\n",
}


def case_folder(tmp_path, case, bench, values, header=None, error=None):
    """One case and bench as the Makefile leaves it: values.csv, the point's header and command.log."""
    spec = tmp_path / f"{case}-{bench}" / "spec"
    point = spec / bench / "point"
    point.mkdir(parents=True)
    shutil.copy(CASES / values, spec / "values.csv")
    (point / "header.spice").write_text(header or HEADERS[case])
    (point / "command.log").write_text((CASES / error).read_text() if error else "bench CPU: 60 s\n")
    return tmp_path


def test_each_row_of_the_bench_against_its_limit():
    found = report_crossed.lines("ss_cold", "ring", ({("range_low", "ss"): 3.3, ("range_high", "ss"): 4.9}, None, "ss", 1),
                                 sweeps.rows())
    assert [line[2:] for line in found] == [["range_low", "≤ 3.2 GHz", "3.3", "miss"], ["range_high", "≥ 4.8 GHz", "4.9", "pass"],
                                            ["band_overlap", "≥ 20 %", "no figure", "the bench printed no such figure"]]


def test_the_typical_rows_are_left_out_at_another_corner():
    found = report_crossed.lines("ss_cold", "loop", ({("lock_phase", "ss"): 25.0}, None, "ss", 1), sweeps.rows())
    assert [line[2] for line in found] == ["lock_phase", "lock_frequency", "model_agreement"]
    assert found[0][4:] == ["25", "miss"]


def test_a_failed_bench_shows_no_figure_with_its_error_line(tmp_path):
    folder = case_folder(tmp_path, "ff_hot_low", "pfdcp", "values_wire.csv", error="command_failed.log")
    outcome = report_crossed.run(folder, "ff_hot_low", "pfdcp")
    found = report_crossed.lines("ff_hot_low", "pfdcp", outcome, sweeps.rows())
    assert [line[2] for line in found] == ["static_phase_error", "static_phase_error_mismatch"]
    for line in found:
        assert line[4] == "no figure" and line[5].startswith("bench failed: core: ngspice")


def test_two_conditions_must_both_reach_the_header(tmp_path):
    header = HEADERS["ff_hot_low"].replace(".param vdd=0.665", ".param vdd=0.735")
    folder = case_folder(tmp_path, "ff_hot_low", "div", "values_wire.csv", header=header)
    with pytest.raises(SweepError, match="vdd 0.735, not 0.665"):
        report_crossed.run(folder, "ff_hot_low", "div")


def test_the_point_and_figures_are_read(tmp_path):
    folder = case_folder(tmp_path, "ss_cold", "ring", "values_wire.csv")
    values, error, point, _ = report_crossed.run(folder, "ss_cold", "ring")
    assert point == "ss temp=-40.0" and error is None and values[("range_high", "tt")] == 5.5


@pytest.mark.parametrize("values", [None, "values_garbled.csv"])
def test_the_generator_exits_non_zero_on_a_missing_or_garbled_values_file(tmp_path, values):
    if values:
        case_folder(tmp_path, "ss_cold", "ring", values)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path / "out.rst")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "values.csv is " + ("garbled" if values else "missing") in done.stderr
    assert not (tmp_path / "out.rst").exists()
