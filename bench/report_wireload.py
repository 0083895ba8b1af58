import re
import sys
from pathlib import Path

import sweeps
from sweeps import SweepError, number, signed

CWIRE = 0.3e-15
# An extracted ring runs at 0.45 to 0.8 of its bare schematic
EXTRACTED = 0.8
COVER = (3.2, 4.8)
MOST = 8


def runs():
    """bench.corner of every run of the sweep: each bench that has corners, at the corners of its rows."""
    return [f"{bench}.{corner}" for bench in sweeps.cornered_benches() for corner in sweeps.bench_corners(bench)]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(sweeps.ROOT)) if path.is_relative_to(sweeps.ROOT) else str(path)


def short(line):
    """An error line with the project's root, or another checkout's, taken out of its paths."""
    return re.sub(r"(?<![\w.])/\S*?/(build/)", r"\1", line) if line else line


# SIDES
def sweep_side(folder, run):
    """Figures, error lines and CPU of one bench.corner run of the sweep at 0.3 fF."""
    bench, corner = run.split(".")
    base = Path(folder) / f"{bench}-{corner}"
    values = sweeps.read_values(base / "spec" / "values.csv")
    points = sweeps.point_folders(base / "spec", bench)
    for point in points:
        found = sweeps.header_params(point).get("cwire")
        if found is None or abs(float(found) - CWIRE) > 1e-21:
            raise SweepError(f"{point}/header.spice carries cwire {found}, not {CWIRE:g}: --at did not reach the run")
    error = next(filter(None, map(sweeps.error_line, points)), None)
    return values, error, base, sweeps.run_cpu(base)


def base_side(signoff_run):
    """Figures of the sign-off run at 0.15 fF, and its error line for each bench and corner."""
    spec = Path(signoff_run) / "spec"
    values = sweeps.read_values(spec / "values.csv")
    texts = sweeps.report_texts(Path(signoff_run) / "report.json")
    # A row that failed at one corner has no values in values.csv at all; its other corners' figures are those
    # that their benches printed, which signoff read.
    errors = {}
    for bench in sweeps.cornered_benches():
        for corner in sweeps.corners():
            errors[bench, corner] = sweeps.error_line(spec / bench / corner)
            for name, numbers in sweeps.printed(spec / bench / corner).items():
                for row in sweeps.rows():
                    if row.figure == f"{bench}.{name}" and (row.name, corner) not in values:
                        values[row.name, corner] = min(numbers, key=row.margin)
    return values, errors, texts


# TABLE
def lines(rows, base, sweep):
    """One line a row and corner: figures and margins at both loads, and the change.

    Also the rows that fail at 0.3 fF, and the moves of the margin as shares of the margin at 0.15 fF, largest first.
    """
    base_values, base_errors, texts = base
    found, failing, moved = [], [], []
    for row in rows:
        for corner in row.corners or sweeps.corners():
            key = f"{row.bench}.{corner}"
            if key not in sweep:
                continue
            values, error, base_folder, _ = sweep[key]
            before, after = base_values.get((row.name, corner)), values.get((row.name, corner))
            cells = [row.name + " (stretch)" * row.stretch, row.figure, row.limit, corner]
            if before is None:
                why = base_errors.get((row.bench, corner)) or texts.get(row.name, "no line in the report")
                cells += [f"no figure: {short(why)}", ""]
            else:
                cells += [number(before), number(row.margin(before))]
            if after is None:
                why = error or sweeps.signoff_line(f"{base_folder}.log", row.name) or "the bench printed no such figure"
                cells += [f"no figure: {short(why)}", ""]
                failing.append(f"{row.name} at {corner}: no figure")
            else:
                cells += [number(after), number(row.margin(after))]
                if row.margin(after) < 0:
                    failing.append(f"{row.name} at {corner}: {number(after)} {row.unit} against {row.limit}"
                                   + " (stretch row, gates nothing)" * row.stretch)
            cells.append(signed(after - before) if None not in (before, after) else "")
            found.append(cells)
            if None not in (before, after) and row.margin(before) > 0 and after != before:
                share = (row.margin(after) - row.margin(before)) / row.margin(before)
                moved.append((abs(share), f"{row.name} at {corner}: {number(before)} to {number(after)} {row.unit}, margin "
                                          f"{number(row.margin(before))} to {number(row.margin(after))} ({100 * share:+.0f}%)"))
    return found, failing, [text for _, text in sorted(moved, reverse=True)]


def cover(base_values, sweep):
    """The ring's cover at the 0.50 tap scaled to 0.8 of the schematic, at both loads."""
    found = []
    for corner in sweeps.corners():
        if f"ring.{corner}" not in sweep:
            continue
        for load, values in (("0.15 fF", base_values), ("0.3 fF", sweep[f"ring.{corner}"][0])):
            low, high = values.get(("range_low", corner)), values.get(("range_high", corner))
            if None in (low, high):
                found.append([corner, load, "no figure", "no figure", "no figure"])
                continue
            low, high = EXTRACTED * low, EXTRACTED * high
            short_by = [f"{low - COVER[0]:.3g} GHz at the low end"] * (low > COVER[0])
            short_by += [f"{COVER[1] - high:.3g} GHz at the high end"] * (high < COVER[1])
            found.append([corner, load, number(low), number(high), ", ".join(short_by) or "covers"])
    return found


def report(folder, signoff_run, base_name, output):
    rows = [row for row in sweeps.rows() if row.bench in sweeps.cornered_benches()]
    sweep = {run: sweep_side(folder, run) for run in runs()}
    base = base_side(signoff_run)
    table, failing, moved = lines(rows, base, sweep)
    commit_file = Path(folder) / "commit"
    commit = commit_file.read_text().strip() if commit_file.is_file() else "unknown"
    title = "Doubled wire loads"
    text = [title, "=" * len(title), "",
            f".. Generated by bench/report_wireload.py from the runs in {shown(folder)} (make wireload); do not edit.", "",
            "Nothing is drawn on ASAP7, so we stand in for layout by doubling the estimated load of every local net:",
            f"each bench that has corners ran at the corners of its rows with cwire = 0.3 fF (``signoff sim signoff/mamvo.toml",
            f"BENCH --corner C --at cwire=0.3e-15``), in the sweep of commit {commit}. The figures at 0.15 fF come from",
            f"{base_name}, and where a row failed at one corner there, its figures at the other corners come from",
            "their benches' printouts. Every run's header carried ``.param cwire=3e-16``.",
            "All figures come from schematics with estimated wire loads, except those of the model bench, which come",
            "from the loop model fitted to the schematic benches at the corner. The margin is the distance inside the",
            "limit, negative outside it, and the change is the figure at 0.3 fF less the figure at 0.15 fF.", "",
            sweeps.table(["Row", "Figure", "Limit", "Corner", "0.15 fF", "Margin", "0.3 fF", "Margin", "Change"], table)]
    text += ["Rows that fail at 0.3 fF:", ""] + [f"- {line}" for line in failing] + [""] if failing else \
        ["No row fails at 0.3 fF.", ""]
    text += ["The margins that moved most, as shares of the margin at 0.15 fF:", ""] + [f"- {line}" for line in moved[:MOST]] + [""]
    text += ["An extracted ring runs at 0.45 to 0.8 of its bare schematic. At 0.8 of the ring bench's figures, the",
             "slowest and fastest bands at the 0.50 VDD tap would cover the range as below. This binds nothing.", "",
             sweeps.table(["Corner", "Load", "fmin × 0.8 (GHz)", "fmax × 0.8 (GHz)", "Against 3.2 to 4.8 GHz"],
                          cover(base[0], sweep))]
    runs_table = []
    for run, (values, error, base_folder, cpu) in sweep.items():
        cpu_text = f"{cpu / 60:.1f}" if cpu is not None else "not recorded"
        runs_table.append([run.split(".")[0], run.split(".")[1], cpu_text, short(error) or "ran"])
    text += ["The runs, with the CPU minutes of each (signoff, the bench and its simulators):", "",
             sweeps.table(["Bench", "Corner", "CPU (min)", "Result"], runs_table)]
    recorded = [outcome[3] for outcome in sweep.values() if outcome[3] is not None]
    text += [f"The {len(sweep)} runs took {sum(recorded) / 60:.0f} CPU minutes in all"
             + f", {len(sweep) - len(recorded)} of them not recorded" * (len(recorded) < len(sweep)) + ".", ""]
    Path(output).write_text("\n".join(text))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["runs"]:
            print(" ".join(runs()))
        elif len(sys.argv) == 6 and sys.argv[1] == "report":
            report(*sys.argv[2:])
        else:
            sys.exit(f"usage: {sys.argv[0]} runs | report SWEEP_FOLDER SIGNOFF_RUN BASE_NAME OUTPUT")
    except SweepError as error:
        sys.exit(f"report_wireload: {error}")
