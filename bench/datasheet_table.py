import fnmatch
import re
import sys
import tomllib
from pathlib import Path

import sweeps
from sweeps import SweepError

ROOT = sweeps.ROOT
PENDING = ROOT / "signoff" / "pending"
NAME = "mamvo"

# SOURCES
# What each bench's figures come from. Every schematic carries the estimated wire loads.
SOURCES = {
    "ring": "schematic, ring bench",
    "quad": "schematic, quad bench, 30 fixed seeds",
    "div": "schematic, div bench",
    "pfdcp": "schematic, pfdcp bench",
    "noise": "estimate from the schematic's sensitivities and device noise, noise bench",
    "model": "model fitted to the schematic benches, model bench",
    "loop": "schematic settling run, loop bench",
    "core": "schematic, ten cycles of the whole core, core bench",
    "power": "schematic, power bench",
    "ffwander": "model of the modulator, ffwander bench",
    "logic": "RTL around the model, logic bench",
    "flow": "flow, flow bench",
}
ROW_SOURCES = {"model_agreement": "schematic settling run against the model, loop bench"}
UNITS = {"deg": "°", "C": "°C"}
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# The bench script's own words for a mode that does not exist yet
UNBUILT = "is not built yet"


# INPUTS
def abouts(limits):
    return {entry["name"]: entry.get("about", "") for entry in tomllib.loads(Path(limits).read_text()).get("spec", [])}


def read_status(path, rows, about):
    """{row: status} from signoff's spec/table.md, whose lines follow the rows of the limits file in order."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing: the run did not finish")
    lines = [line.strip() for line in path.read_text().split("\n") if line.strip().startswith("|")]

    def cells(line):
        return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]

    if not lines or cells(lines[0]) != TABLE_HEADER or len(lines) != len(rows) + 2:
        raise SweepError(f"{path} is garbled: not a table of {len(rows)} rows under {' | '.join(TABLE_HEADER)}")
    status = {}
    for row, line in zip(rows, lines[2:]):
        found = cells(line)
        if len(found) != len(TABLE_HEADER) or found[0] != about[row.name]:
            raise SweepError(f"{path} is garbled: the line for {row.name} reads {line}")
        status[row.name] = found[-1]
    return status


def read_pending(path=PENDING):
    """Keys of the open items."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    return [line.split()[0] for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]


def is_open(row, pending):
    return any(fnmatch.fnmatchcase(f"{NAME}:spec:{row}", key) for key in pending)


def escape(text):
    """Text for a table cell, with the characters that reStructuredText would read as markup escaped."""
    return re.sub(r"([\\|*`])", r"\\\1", text)


def short(line):
    """An error line with every path cut down to the part from build/ on."""
    return re.sub(r"\S*/(build/)", r"\1", line)


# TEXT
def number(value):
    text = f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"
    return text.replace("-", "−")


def limit(row):
    unit = UNITS.get(row.unit, row.unit)
    bounds = ([f"≥ {number(row.minimum)}"] if row.minimum is not None else []) + \
        ([f"≤ {number(row.maximum)}"] if row.maximum is not None else [])
    return " and ".join(bounds) + ("" if unit in ("", "°") else " ") + unit + " (stretch)" * row.stretch


def verdict(row, status, missing, reasons, pending):
    """The state of a row from signoff's status, the corners without a figure and the benches' error lines."""
    if status.startswith("met"):
        state = "met"
    elif status.startswith("missed"):
        state = "not met, a stretch row that gates nothing" if row.stretch else "not met"
    elif status == "not measured":
        if not missing:
            raise SweepError(f"signoff measured no {row.name}, yet every corner has a figure")
        unbuilt = all(UNBUILT in reasons.get(corner, "") for corner in missing)
        state = "not built in this run" if unbuilt else "no figure at " + ", ".join(missing)
    else:
        raise SweepError(f"the status of {row.name} reads {status!r}, which is not one that signoff writes")
    return state + " (open item)" * is_open(row.name, pending)


# TABLE
def lines(run, limits=sweeps.LIMITS, pending=PENDING):
    """One line a row: the row, its limit, a cell a corner, the source and the state; and the reasons for the
    corners without a figure."""
    spec = Path(run) / "spec"
    rows, corners, about = sweeps.rows(limits), sweeps.corners(limits), abouts(limits)
    values = sweeps.read_values(spec / "values.csv")
    status = read_status(spec / "table.md", rows, about)
    keys = read_pending(pending)
    found, notes = [], {}
    for row in rows:
        if row.bench not in SOURCES:
            raise SweepError(f"no source is known for the {row.bench} bench of {row.name}")
        cells, missing, reasons = [], [], {}
        for corner in corners:
            if row.corners and corner not in row.corners:
                cells.append("n/a")
                continue
            value = values.get((row.name, corner))
            if value is None:
                # signoff gives a row that failed at one corner no figure at any; the others are the benches' own
                numbers = sweeps.printed(spec / row.bench / corner).get(row.figure.split(".", 1)[1])
                value = min(numbers, key=row.margin) if numbers else None
            if value is None:
                why = sweeps.error_line(spec / row.bench / corner)
                reasons[corner] = short(why.removeprefix("bench failed: ")) if why else "the bench printed no such figure"
                missing.append(corner)
                notes.setdefault((corner, reasons[corner]), []).append(row.name)
                cells.append("no figure")
            else:
                cells.append(number(value))
        state = verdict(row, status[row.name], missing, reasons, keys)
        found.append([f"{escape(about[row.name])} (``{row.name}``)", limit(row)] + cells
                     + [ROW_SOURCES.get(row.name, SOURCES[row.bench]), state])
    return corners, found, [f"{', '.join(names)} at {corner}: {reason}" for (corner, reason), names in notes.items()]


def write(run, label, output, limits=sweeps.LIMITS, pending=PENDING):
    corners, found, notes = lines(run, limits, pending)
    text = [f".. Generated by bench/datasheet_table.py from spec/values.csv of {label} (make datasheet); do not edit.",
            "",
            f"Figures of {label}. Where a row has no figure at one corner, signoff gives it none at any, and the",
            "figures at its other corners are those that their benches printed. n/a marks a corner that the row",
            "does not cover. Rows marked open item are listed with their reasons in ``signoff/pending``.", "",
            sweeps.table(["Row", "Limit"] + corners + ["Source", "State"], found).replace(
                "   :header-rows: 1", "   :header-rows: 1\n   :widths: 34 10 " + "7 " * len(corners) + "20 15", 1)]
    if notes:
        text += ["Corners without a figure, with what their benches wrote:", ""] + [f"- {escape(note)}" for note in notes] + [""]
    Path(output).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(f"usage: {sys.argv[0]} SIGNOFF_RUN LABEL OUTPUT")
    try:
        write(*sys.argv[1:])
    except SweepError as error:
        sys.exit(f"datasheet_table: {error}")
