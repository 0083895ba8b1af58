import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "mamvo.toml"
LIMITS = ROOT / "signoff" / "mamvo.limits.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]


class SweepError(Exception):
    """An input that no report can be made from."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple | None
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit(self):
        bounds = ([f"≥ {self.minimum:g}"] if self.minimum is not None else []) + \
            ([f"≤ {self.maximum:g}"] if self.maximum is not None else [])
        return " and ".join(bounds) + f" {self.unit}" * bool(self.unit)

    def margin(self, value):
        """Distance inside the limit, negative outside it."""
        sides = ([value - self.minimum] if self.minimum is not None else []) + \
            ([self.maximum - value] if self.maximum is not None else [])
        return min(sides)


# CONFIGURATION
def rows(limits=LIMITS):
    entries = tomllib.loads(Path(limits).read_text()).get("spec", [])
    return [Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                tuple(entry["corners"]) if "corners" in entry else None, bool(entry.get("stretch")))
            for entry in entries]


def corners(limits=LIMITS):
    return [entry["name"] for entry in tomllib.loads(Path(limits).read_text())["corner"]]


def supplies(limits=LIMITS):
    return {entry["name"]: entry["vdd"] for entry in tomllib.loads(Path(limits).read_text())["corner"]}


def temperatures(limits=LIMITS):
    return {entry["name"]: entry["temp"] for entry in tomllib.loads(Path(limits).read_text())["corner"]}


def cornered_benches(config=CONFIG):
    """Benches of the configuration that run at corners, in its order."""
    return [entry["name"] for entry in tomllib.loads(Path(config).read_text())["bench"] if "no_corners" not in entry]


def bench_corners(bench, limits=LIMITS):
    """Corners at which a bench's rows are judged."""
    every = corners(limits)
    wanted = {corner for row in rows(limits) if row.bench == bench for corner in (row.corners or every)}
    return [corner for corner in every if corner in wanted]


# RUN FILES
def read_csv(path, header, missing):
    """The lines after the header of a CSV file, with their line numbers; missing says what to run for it."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing: {missing}")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != header:
        raise SweepError(f"{path} is garbled: its first line is not {','.join(header)}")
    return list(enumerate(lines[1:], 2))


def read_values(path):
    """{(row, corner): value} from a spec/values.csv; the corner is the first word of its where column."""
    values = {}
    for number, line in read_csv(path, HEADER, "the run did not finish"):
        try:
            row, where, value = line[0], line[1].split()[0], float(line[2])
        except (IndexError, ValueError):
            raise SweepError(f"{path} is garbled at line {number}: {','.join(line)}") from None
        if len(line) != len(HEADER) or not math.isfinite(value):
            raise SweepError(f"{path} is garbled at line {number}: {','.join(line)}")
        values[row, where] = value
    return values


def error_line(folder):
    """The line of a bench's command.log that says why it failed, or None."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None
    lines = [line.strip() for line in log.read_text(errors="replace").split("\n") if line.strip()]
    failed = [line for line in lines if line.startswith("bench failed:")]
    return failed[-1] if failed else None


def printed(folder):
    """{name: [values]} that a bench printed as "name = number" in its command.log; empty if it failed."""
    log = Path(folder) / "command.log"
    if not log.is_file() or error_line(folder):
        return {}
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(errors="replace"), re.M):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            continue
    return {name: values for name, values in found.items() if all(map(math.isfinite, values))}


def bench_cpu(folder):
    """CPU seconds that a bench wrote to its command.log, or None."""
    log = Path(folder) / "command.log"
    found = re.findall(r"^bench CPU: (\d+) s", log.read_text(errors="replace"), re.M) if log.is_file() else []
    return float(found[-1]) if found else None


def run_cpu(base):
    """User and system CPU seconds of one sim from the file that /usr/bin/time wrote beside its folder, or None."""
    times = Path(f"{base}.time")
    found = re.findall(r"^([\d.]+) ([\d.]+) ([\d.]+)$", times.read_text(), re.M) if times.is_file() else []
    return float(found[-1][0]) + float(found[-1][1]) if found else None


def point_folders(spec, bench):
    """Run folders of one bench under a spec folder."""
    return sorted(path.parent for path in (Path(spec) / bench).glob("*/command.log"))


def point_of(folder):
    """The point that signoff wrote on the first line of a run's header, as 'tt cwire=3e-16'."""
    header = Path(folder) / "header.spice"
    first = header.read_text().split("\n")[0] if header.is_file() else ""
    return first[1:].strip() if first.startswith("*") else None


def header_params(folder):
    """.temp and .param values of a run's header."""
    header = Path(folder) / "header.spice"
    text = header.read_text() if header.is_file() else ""
    found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M))
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    return found | ({"temp": temp[1]} if temp else {})


def report_texts(path):
    """{row: text} of the spec items of a signoff report.json."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError):
        raise SweepError(f"{path} is garbled: no spec items") from None
    return {item["name"]: item.get("text", "") for item in items}


def signoff_line(log, row):
    """signoff's own line about a row in a sim's printout, or None."""
    log = Path(log)
    if not log.is_file():
        return None
    found = [line.strip() for line in log.read_text(errors="replace").split("\n") if line.startswith(f"row {row}, ")]
    return found[-1] if found else None


# TEXT
def number(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.3g}"


def table(header, lines):
    """An RST list-table."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text += [f"   * - {line[0]}"] + [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"
