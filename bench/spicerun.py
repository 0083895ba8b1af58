import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "decks"
HIERARCHY = sorted((ROOT / "spice").glob("*.spice")) + sorted(DECKS.glob("*.spice"))


class BenchError(Exception):
    """A simulation or measurement that gave no trustworthy figure."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    cwire: float
    sigvt_1fin: float
    header: Path
    netlist: Path
    folder: Path


def corner():
    """The corner that signoff hands the command through its environment."""
    wanted = ["CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "CWIRE", "SIGVT_1FIN", "HEADER", "NETLIST", "DIR"]
    missing = [name for name in wanted if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"run under signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} not set")
    env = {name: os.environ[f"SIGNOFF_{name}"] for name in wanted}
    return Corner(env["CORNER"], env["PROCESS"], float(env["VDD"]), float(env["TEMP"]), float(env["RSCALE"]),
                  float(env["CSCALE"]), float(env["CWIRE"]), float(env["SIGVT_1FIN"]),
                  Path(env["HEADER"]), Path(env["NETLIST"]), Path(env["DIR"]))


def window(vdd):
    """Control window of VCTRL, read from spice/params.spice so that every user shares it."""
    text = (ROOT / "spice" / "params.spice").read_text()
    margin = float(re.search(r"window_margin\s*=\s*([\d.eE+-]+)", text)[1])
    return margin, vdd - margin


@dataclass
class Run:
    folder: Path
    log: str
    values: dict
    cpu_seconds: float

    def value(self, name):
        if name not in self.values:
            raise BenchError(f"{self.folder.name}: measure {name} gave no value; see {self.folder / 'run.log'}")
        return self.values[name]

    def table(self, name="wave.txt"):
        return read_table(self.folder / name)


# ngspice lines that void a run
# Singular-matrix and stepping warnings are not among them: the OSDI model's thermal nodes give the first at every
# operating point, and ngspice goes on from a failed gmin or source stepping to its transient operating point. A
# point that never converges ends in one of these lines.
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no convergence|"
                     r"transient op failed|"
                     r"no such vector|could not find|unknown subckt|unable to find definition|too (few|many) parameters",
                     re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)", re.M)
FAILED_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*failed|measure\s+\w+\s+(\w+).*failed", re.I | re.M)


def run_own(command, folder):
    """Run a command in folder; its exit code, its output and error text, and its own CPU seconds.

    A bench keeps two simulators going at once, so the growth of the process's children's CPU over one run would
    also count every other run that ended meanwhile. wait4 gives this child's own.
    """
    streams = [folder / "stdout.txt", folder / "stderr.txt"]
    try:
        with open(streams[0], "w+") as out, open(streams[1], "w+") as err:
            process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err, text=True)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            out.seek(0)
            err.seek(0)
            text = out.read() + err.read()
    finally:
        for stream in streams:
            stream.unlink(missing_ok=True)
    return process.returncode, text, usage.ru_utime + usage.ru_stime


def simulate(cor, deck, name, params=None, extra=(), stop=None):
    """Run bench/decks/DECK.sp in its own folder with .param lines for this point.

    The deck includes header.spice, cells.spice, the hierarchy under spice/ and run.spice, which are linked or
    written here. stop, when given, is the transient's end time that the wave file must reach.
    """
    folder = cor.folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    links = [(cor.header, "header.spice"), (cor.netlist, "cells.spice"), (DECKS / f"{deck}.sp", "deck.sp")]
    links += [(path, path.name) for path in HIERARCHY] + [(Path(path), Path(path).name) for path in extra]
    for source, target in links:
        if not Path(source).exists():
            raise BenchError(f"{name}: {source} is missing")
        (folder / target).symlink_to(Path(source).resolve())
    lines = [f".param {key}={value}" for key, value in (params or {}).items()]
    (folder / "run.spice").write_text("\n".join(lines) + "\n")

    returncode, log, cpu = run_own(["ngspice", "-b", "deck.sp"], folder)
    (folder / "run.log").write_text(log)

    failures = [line.strip() for line in log.split("\n") if FAILURE.search(line)]
    if returncode != 0 or failures:
        raise BenchError(f"{name}: ngspice {'; '.join(failures[:2]) or f'exit {returncode}'}; see {folder / 'run.log'}")
    failed = {match[1] or match[2] for match in FAILED_MEASURE.finditer(log)}
    values = {key.lower(): float(number) for key, number in VALUE.findall(log) if key not in failed}
    if stop is not None:
        table = read_table(folder / "wave.txt")
        if table[-1, 0] < stop * (1 - 1e-6):
            raise BenchError(f"{name}: the transient stopped at {table[-1, 0]:.4g} s of {stop:.4g} s; see {folder / 'run.log'}")
    return Run(folder, log, values, cpu)


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().split("\n")
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise BenchError(f"{path} is empty, truncated or out of order")
    return table


def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses the level in one direction, by linear interpolation."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise BenchError("a crossing search needs a time and a wave of one length")
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, wave, level, skip=2):
    """Mean frequency from the rising crossings after the first few, in Hz."""
    edges = crossings(time, wave, level)[skip:]
    if edges.size < 3:
        raise BenchError(f"only {edges.size} edges after the first {skip}: no oscillation")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cpu_seconds():
    """CPU time of every simulator and compiler run so far, the bench's own cost."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def figure(name, value, digits=6):
    """Print one figure as signoff reads it; a value that is not finite is a failed measure."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def standalone(name, folder):
    """The environment signoff would give at one corner of signoff/mamvo.limits.toml, for runs longer than its limit.

    Only the make targets of the long runs use this; every row is judged by signoff.
    """
    import tomllib
    corners = {entry["name"]: entry for entry in tomllib.loads((ROOT / "signoff" / "mamvo.limits.toml").read_text())["corner"]}
    if name not in corners:
        raise BenchError(f"no corner {name} in signoff/mamvo.limits.toml")
    entry, kit = corners[name], Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = [f".include {kit}/models/ngspice/7nm_{entry['process'].upper()}.pm", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    header += [f".param {key}={value}" for key, value in entry["params"].items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    leaves = sorted((ROOT / "build" / "spice").glob("mamvo_*.spice"))
    if not leaves:
        raise BenchError("no netlists in build/spice: run make netlists")
    (folder / "cells.spice").write_text("".join(path.read_text() for path in leaves))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit}/models/osdi/bsimcmg.osdi\n")
    os.environ |= {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": entry["process"], "SIGNOFF_VDD": str(entry["vdd"]),
                   "SIGNOFF_TEMP": str(entry["temp"]), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder / "runs"),
                   "SPICE_USERINIT_DIR": str(folder)}
    os.environ |= {f"SIGNOFF_{key.upper()}": str(value) for key, value in entry["params"].items()}


def main(modes):
    """Run the mode named on the command line; any failure exits non-zero with no figure for what failed.

    MODE alone runs under signoff; MODE CORNER FOLDER runs a make target's long run on its own.
    """
    if len(sys.argv) not in (2, 4) or sys.argv[1] not in modes:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(modes)} [CORNER FOLDER]")
    try:
        if len(sys.argv) == 4:
            standalone(sys.argv[2], sys.argv[3])
        modes[sys.argv[1]]()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        # The bench's own CPU and its simulators', for the notes on runs
        used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        print(f"bench CPU: {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f} s", file=sys.stderr)
