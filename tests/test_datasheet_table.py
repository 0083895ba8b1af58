import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import datasheet_table
from sweeps import SweepError

CASES = Path(__file__).parent / "cases" / "datasheet"
SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "datasheet_table.py"


def table(run=CASES / "run"):
    corners, found, notes = datasheet_table.lines(run, CASES / "limits.toml", CASES / "pending")
    return corners, {line[0].split("``")[1]: line[1:] for line in found}, notes


def copy(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path / "run"


# KNOWN RUN

def test_a_known_run_gives_the_known_rows():
    corners, rows, _ = table()
    assert corners == ["tt", "ss", "ff"]
    assert rows["range_high"] == ["≥ 4.8 GHz", "6.33", "5.24", "7.88", "schematic, ring bench", "met"]
    assert rows["phase_margin"] == ["≥ 55°", "62.8", "60.8", "62.6", "model fitted to the schematic benches, model bench",
                                    "met"]
    assert rows["spur"][:5] == ["≤ −35 dBc", "−28.7", "−29.3", "−27.1", "model fitted to the schematic benches, model bench"]
    assert rows["spur"][5] == "not met (open item)"
    assert rows["spur_stretch"][0] == "≤ −45 dBc (stretch)"
    assert rows["spur_stretch"][5] == "not met, a stretch row that gates nothing"


def test_the_about_text_with_a_bar_matches_its_escaped_line_and_is_escaped_again():
    _, found, _ = datasheet_table.lines(CASES / "run", CASES / "limits.toml", CASES / "pending")
    assert found[2][0] == "Largest spur \\| any window (``spur``)"


# MISSING CORNERS

def test_a_missing_corner_shows_as_missing_with_its_reason():
    _, rows, notes = table()
    assert rows["lock_count"][1:4] == ["0", "0", "no figure"]
    assert rows["lock_count"][5] == "no figure at ff (open item)"
    assert ("lock_count, lock_core_frequency at ff: core_op: ngspice Error: Transient op failed, timestep too small; "
            "see build/signoff/mamvo/spec/core/ff/core_op/run.log") in notes


def test_a_bench_that_is_not_built_shows_so():
    _, rows, notes = table()
    assert rows["power"][1:4] == ["no figure", "n/a", "n/a"]
    assert rows["power"][5] == "not built in this run (open item)"
    assert "power at tt: the power mode is not built yet; signoff/pending lists its rows" in notes


def test_a_printout_of_two_figures_gives_the_worse_in_either_order():
    # tt prints 2314.2 then 2500.5, ss 3600 then 3455.1; the row has a max, so the larger is the worse
    _, rows, _ = table()
    assert rows["lock_core_frequency"][1:4] == ["2500", "3600", "no figure"]


def test_a_corner_missing_from_values_and_printout_never_shows_a_number(tmp_path):
    run = copy(tmp_path)
    lines = (run / "spec" / "values.csv").read_text().split("\n")
    (run / "spec" / "values.csv").write_text("\n".join(line for line in lines if not line.startswith("range_high,ss")))
    (run / "spec" / "ring" / "ss").mkdir(parents=True)
    (run / "spec" / "ring" / "ss" / "command.log").write_text("bench failed: ring: no oscillation\nbench CPU: 40 s\n")
    _, rows, notes = table(run)
    assert rows["range_high"][1:4] == ["6.33", "no figure", "7.88"]
    assert "range_high at ss: ring: no oscillation" in notes


def test_a_met_status_with_a_missing_corner_still_shows_no_figure(tmp_path):
    run = copy(tmp_path)
    lines = (run / "spec" / "values.csv").read_text().split("\n")
    (run / "spec" / "values.csv").write_text("\n".join(line for line in lines if not line.startswith("phase_margin,ff")))
    _, rows, notes = table(run)
    assert rows["phase_margin"][3] == "no figure"
    assert "phase_margin at ff: the bench printed no such figure" in notes


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("name, text", [
    ("values.csv", None),
    ("values.csv", "row;where;value\nrange_high;tt;6.3\n"),
    ("values.csv", "row,where,value,unit,netlist\nrange_high,tt,six,GHz,schematic\n"),
    ("values.csv", "row,where,value,unit,netlist\nrange_high,tt,nan,GHz,schematic\n"),
    ("table.md", None),
    ("table.md", "| Row | Limit |\n|---|---|\n"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, name, text):
    run = copy(tmp_path)
    if text is None:
        (run / "spec" / name).unlink()
    else:
        (run / "spec" / name).write_text(text)
    with pytest.raises(SweepError):
        table(run)


def test_a_status_line_out_of_order_fails(tmp_path):
    run = copy(tmp_path)
    lines = (run / "spec" / "table.md").read_text().split("\n")
    lines[2], lines[3] = lines[3], lines[2]
    (run / "spec" / "table.md").write_text("\n".join(lines))
    with pytest.raises(SweepError, match="range_high"):
        table(run)


def test_a_status_that_signoff_does_not_write_fails(tmp_path):
    run = copy(tmp_path)
    path = run / "spec" / "table.md"
    path.write_text(path.read_text().replace("| met on the schematic |\n| Least", "| fine |\n| Least", 1))
    with pytest.raises(SweepError, match="fine"):
        table(run)


def test_a_missing_pending_list_fails():
    with pytest.raises(SweepError):
        datasheet_table.lines(CASES / "run", CASES / "limits.toml", CASES / "no_pending")


# COMMAND

def test_the_command_writes_the_file_with_its_run_on_the_first_line(tmp_path):
    output = tmp_path / "figures.rst"
    datasheet_table.write(CASES / "run", "the sign-off run of commit 1234abc", output, CASES / "limits.toml",
                          CASES / "pending")
    text = output.read_text()
    assert text.split("\n")[0] == (".. Generated by bench/datasheet_table.py from spec/values.csv of the sign-off run of "
                                   "commit 1234abc (make datasheet); do not edit.")
    assert ".. list-table::" in text and "Corners without a figure" in text


def test_the_command_exits_non_zero_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none"), "no run", str(tmp_path / "out.rst")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "values.csv is missing" in done.stderr
    assert not (tmp_path / "out.rst").exists()
