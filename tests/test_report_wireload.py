import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import report_wireload
import sweeps
from sweeps import SweepError

CASES = Path(__file__).parent / "cases" / "sweeps"
SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "report_wireload.py"


def rows(*names):
    return [row for row in sweeps.rows() if row.name in names]


def run_folder(tmp_path, values, error=None, cwire="3e-16"):
    """A sweep folder of ring.tt as the Makefile leaves it: values.csv, the point's header and command.log."""
    spec = tmp_path / "sweep" / "ring-tt" / "spec"
    point = spec / "ring" / "tt_cwire_3e-16"
    point.mkdir(parents=True)
    shutil.copy(CASES / values, spec / "values.csv")
    (point / "header.spice").write_text(f"* tt cwire={cwire}\n.temp 25\n.param vdd=0.7\n.param cwire={cwire}\n")
    (point / "command.log").write_text((CASES / error).read_text() if error else "bench CPU: 200 s\n")
    (tmp_path / "sweep" / "ring-tt.time").write_text("Command exited with non-zero status 1\n190.5 9.5 201.0\n")
    return tmp_path / "sweep"


def base():
    return sweeps.read_values(CASES / "values_base.csv"), {}, {}


def test_worse_figures_show_their_change_with_sign(tmp_path):
    sweep = {"ring.tt": report_wireload.sweep_side(run_folder(tmp_path, "values_wire.csv"), "ring.tt")}
    found, failing, moved = report_wireload.lines(rows("range_high", "band_overlap"), base(), sweep)
    high, overlap = found
    assert high[3:] == ["tt", "6", "1.2", "5.5", "0.7", "-0.5"]
    assert overlap[3:] == ["tt", "84", "64", "86", "66", "+2"]
    assert failing == []
    assert moved == ["range_high at tt: 6 to 5.5 GHz, margin 1.2 to 0.7 (-42%)", "band_overlap at tt: 84 to 86 %, margin 64 to 66 (+3%)"]


def test_a_max_row_that_grows_shows_a_positive_change_and_a_smaller_margin(tmp_path):
    sweep = {"pfdcp.tt": (sweeps.read_values(CASES / "values_wire.csv"), None, tmp_path / "pfdcp-tt", 60.0)}
    (line,), _, _ = report_wireload.lines(rows("static_phase_error"), base(), sweep)
    assert line[4:] == ["2.5", "17.5", "3.5", "16.5", "+1"]


def test_a_row_past_its_limit_is_listed(tmp_path):
    values = {("range_high", "tt"): 4.7}
    (line,), failing, _ = report_wireload.lines(rows("range_high"), base(), {"ring.tt": (values, None, tmp_path, 1.0)})
    assert line[-3:] == ["4.7", "-0.1", "-1.3"]
    assert failing == ["range_high at tt: 4.7 GHz against ≥ 4.8 GHz"]


def test_a_missing_figure_shows_no_figure_with_the_bench_error_line(tmp_path):
    folder = run_folder(tmp_path, "values_wire.csv", error="command_failed.log")
    outcome = report_wireload.sweep_side(folder, "ring.tt")
    values = sweeps.read_values(CASES / "values_base.csv")
    (line,), failing, _ = report_wireload.lines(rows("lock_count"), (values, {}, {}), {"core.tt": outcome})
    assert line[4:6] == ["0", "0"]
    assert line[6].startswith("no figure: bench failed: core: ngspice doAnalyses")
    assert line[8] == ""
    assert failing == ["lock_count at tt: no figure"]
    (line,), _, _ = report_wireload.lines(rows("random_jitter"), (values, {("noise", "tt"): "bench failed: not built"}, {}),
                                       {"noise.tt": outcome})
    assert line[4] == "no figure: bench failed: not built"


def test_cpu_comes_from_the_time_file(tmp_path):
    assert report_wireload.sweep_side(run_folder(tmp_path, "values_wire.csv"), "ring.tt")[3] == pytest.approx(200.0)


def test_a_run_whose_header_lacks_the_doubled_load_fails(tmp_path):
    with pytest.raises(SweepError, match="--at did not reach"):
        report_wireload.sweep_side(run_folder(tmp_path, "values_wire.csv", cwire="1.5e-16"), "ring.tt")


def test_cover_at_the_extracted_share():
    values = sweeps.read_values(CASES / "values_wire.csv")
    ((_, _, low, high, verdict), (_, _, low_wire, high_wire, verdict_wire)) = report_wireload.cover(
        {("range_low", "tt"): 2.4, ("range_high", "tt"): 6.5}, {"ring.tt": (values, None, None, None)})
    assert (low, high, verdict) == ("1.92", "5.2", "covers")
    assert (low_wire, high_wire) == ("1.76", "4.4")
    assert verdict_wire == "0.4 GHz at the high end"


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_nan.csv", "values_noheader.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(SweepError, match="garbled"):
        sweeps.read_values(CASES / name)


@pytest.mark.parametrize("values", [None, "values_garbled.csv"])
def test_the_generator_exits_non_zero_on_a_missing_or_garbled_values_file(tmp_path, values):
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    if values:
        sweep = run_folder(tmp_path, values)
    done = subprocess.run([sys.executable, str(SCRIPT), "report", str(sweep), str(tmp_path), "base", str(tmp_path / "out.rst")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "values.csv is " + ("garbled" if values else "missing") in done.stderr
    assert not (tmp_path / "out.rst").exists()


def test_every_bench_with_corners_is_run_at_the_corners_of_its_rows():
    found = report_wireload.runs()
    assert {"ring.tt", "ring.ss", "ring.ff", "noise.ff", "quad.ss", "core.ff", "power.tt"} <= set(found)
    assert "power.ss" not in found and not any(run.split(".")[0] in ("logic", "flow", "ffwander") for run in found)


def test_a_row_failed_at_one_corner_takes_its_other_corners_from_the_bench_printout(tmp_path):
    spec = tmp_path / "spec"
    (spec / "core" / "tt").mkdir(parents=True)
    (spec / "core" / "ff").mkdir(parents=True)
    shutil.copy(CASES / "values_wire.csv", spec / "values.csv")
    (spec / "core" / "tt" / "command.log").write_text("count_errors = 0\nfreq_ppm = 129.5\nfreq_ppm = 140\nbench CPU: 800 s\n")
    shutil.copy(CASES / "command_failed.log", spec / "core" / "ff" / "command.log")
    (tmp_path / "report.json").write_text('{"checks": {"spec": {"items": []}}}')
    values, errors, _ = report_wireload.base_side(tmp_path)
    assert values[("lock_count", "tt")] == 0 and values[("lock_core_frequency", "tt")] == 140
    assert ("lock_count", "ff") not in values and errors[("core", "ff")].startswith("bench failed: core")


def test_error_lines_lose_the_checkout_before_build():
    line = "core_op: Transient op failed; see /srv/checkout/mamvo/build/signoff/mamvo/spec/core/ff/core_op/run.log"
    assert report_wireload.short(line) == "core_op: Transient op failed; see build/signoff/mamvo/spec/core/ff/core_op/run.log"
    assert report_wireload.short("no path here") == "no path here"
    assert report_wireload.short(None) is None
