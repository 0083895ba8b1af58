import os
import re
import subprocess
import sys
from pathlib import Path

import spicerun
from spicerun import ROOT, BenchError

RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "tests" / "rtl" / "mamvo_ctrl_reset_tb.sv"


def folder():
    """The run folder signoff gives, or one under build/ for a run by hand."""
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    path.mkdir(parents=True, exist_ok=True)
    return path


def read_reset_log(log):
    """The count of unknown output bits that the reset test printed, checked against its verdict."""
    counts = re.findall(r"^reset_unknown = (\d+)$", log, re.MULTILINE)
    verdicts = re.findall(r"^BENCH (PASS|FAIL)", log, re.MULTILINE)
    if len(counts) != 1 or len(verdicts) != 1:
        raise BenchError(f"the reset test did not finish: {log.strip()[-300:]!r}")
    if (verdicts[0] == "PASS") != (int(counts[0]) == 0):
        raise BenchError(f"the reset test says {verdicts[0]} with {counts[0]} unknown bits")
    return int(counts[0])


def reset_unknown(path, rtl=RTL):
    """Output bits of mamvo_ctrl unknown or high-impedance after reset, from the Icarus reset test."""
    program = path / "mamvo_ctrl_reset_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program)] + [str(file) for file in rtl]
    done = subprocess.run(command + [str(RESET_BENCH)], capture_output=True, text=True)
    if done.returncode != 0 or not program.exists():
        raise BenchError(f"iverilog failed on the reset test: {(done.stderr or done.stdout).strip()[:300]}")
    done = subprocess.run(["vvp", "-n", program.name], cwd=path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (path / "reset.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"vvp failed on the reset test: {log.strip()[-300:]}")
    return read_reset_log(log)


def run():
    path = folder()

    # RESET TEST
    unknown = reset_unknown(path)
    print(f"logic: Icarus reset test of mamvo_ctrl, {unknown} output bits unknown after reset", file=sys.stderr)
    spicerun.figure("reset_unknown", unknown)

    # CASES
    # The self-checking cases around the model (cold start, band boundary, cover, DIVCLK stopped,
    # saturation, drift, reset in the search, register access) go here, with logic.failures and
    # logic.cases.
