import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spicerun import ROOT, BenchError, crossings

MODULUS = 1 << 20
RTL = sorted((ROOT / "rtl").glob("*.sv"))
HARNESSES = {"mash_cosim": ROOT / "bench" / "cosim" / "mash_cosim.sv",
             "ratio_sequence": ROOT / "bench" / "cosim" / "ratio_sequence.sv"}

# an edge in the ratio file and on the wire are the same edge within this
EDGE_TOLERANCE = 10e-12


def compile_harness(folder, harness, nint, x, seed=1, dither=True, ratio_file="ratio.txt", count=256, band=32, icp=28,
                    spread=False):
    """Compile a harness of mamvo_ctrl into FOLDER/HARNESS.vvp with its Nint, X, s1[0] and dither fixed.

    The harnesses set these, and the band and pump codes, as register reset values with calibration
    bypassed, and run REF from DIVCLK. With spread, mash_cosim starts the logic and brings it through lock
    to spreading on a clock of its own before DIVCLK takes over.

    Compile outside the run folder, which spicerun.simulate empties, and pass the result in its extra list; ngspice
    then loads it by name and the harness writes its ratio file in the run folder.
    """
    if harness not in HARNESSES:
        raise BenchError(f"no harness {harness}; the harnesses are {', '.join(HARNESSES)}")
    if not 12 <= nint <= 19:
        raise BenchError(f"Nint {nint} is outside 12 to 19")
    if not 0 <= x < MODULUS:
        raise BenchError(f"X {x} is outside 0 to 2^20 - 1")
    if not (0 <= band < 64 and 0 <= icp < 64):
        raise BenchError(f"band {band} or pump code {icp} is outside 0 to 63")
    parameters = {"NINT": nint, "X": x, "SEED": int(seed), "DITHER": int(bool(dither)), "BAND": band, "ICP": icp,
                  "RATIO_FILE": f'"{ratio_file}"'}
    if harness == "ratio_sequence":
        parameters["COUNT"] = count
    if spread:
        if harness != "mash_cosim":
            raise BenchError(f"the {harness} harness has no spreading")
        parameters["SPREAD"] = 1
    output = Path(folder) / f"{harness}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", harness, "-o", str(output)]
    command += [f"-P{harness}.{name}={value}" for name, value in parameters.items()]
    command += [str(HARNESSES[harness])] + [str(path) for path in RTL]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not output.exists():
        raise BenchError(f"iverilog failed on {harness}: {(done.stderr or done.stdout).strip()[:300]}")
    return output


def divider_ratio(p, ext):
    """Count of the divider for codes P[3:0] and EXT[1:0]; -1 where the code is not one the map gives."""
    p, ext = np.asarray(p, int), np.asarray(ext, int)
    ratio = np.full(np.broadcast(p, ext).shape, -1)
    ratio = np.where(ext == 0b00, 16 + p, ratio)
    ratio = np.where((ext == 0b01) & (p < 8), 8 + p, ratio)
    ratio = np.where((ext == 0b11) & (p < 4), 4 + p, ratio)
    return np.where((p < 0) | (p > 15), -1, ratio)


@dataclass
class Ratios:
    time: np.ndarray     # DIVCLK or FB edge, s
    ratio: np.ndarray    # ratio launched at that edge
    p: np.ndarray
    ext: np.ndarray
    word: np.ndarray = None    # Nint * 2^20 + X out of the spread profile after that edge


def read_ratios(path):
    """The harness's ratio file: one line per edge with time in ps, ratio, P, EXT and the modulator's word."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 5 or not all(word.isdigit() for word in words):
            raise BenchError(f"{path}:{number} is garbled: {line[:60]!r}")
        rows.append([int(word) for word in words])
    if not rows:
        raise BenchError(f"{path} holds no edges")
    table = np.array(rows)
    ratios = Ratios(table[:, 0] * 1e-12, table[:, 1], table[:, 2], table[:, 3], table[:, 4])
    if np.any(np.diff(ratios.time) <= 0):
        raise BenchError(f"{path} has edges out of order")
    bad = np.nonzero((divider_ratio(ratios.p, ratios.ext) != ratios.ratio) | (ratios.ratio < 4) | (ratios.ratio > 31)
                     | (ratios.word < 12 * MODULUS) | (ratios.word >= 20 * MODULUS))[0]
    if bad.size:
        row = bad[0]
        raise BenchError(f"{path}: line {row + 1} gives ratio {ratios.ratio[row]} with P {ratios.p[row]} EXT {ratios.ext[row]} "
                         f"and word {ratios.word[row]}")
    return ratios


def check_code(ratios, time, divclk, bits, vdd):
    """Check that the P and EXT wires carry the ratio the file gives for every DIVCLK edge after reset.

    bits maps p3, p2, p1, p0, ext1 and ext0 to their waves. Each code is read halfway to the next edge, and
    every rising DIVCLK edge from the first logged one on must be in the file. Returns the edges checked.
    """
    time = np.asarray(time, float)
    names = ["p3", "p2", "p1", "p0", "ext1", "ext0"]
    missing = [name for name in names if name not in bits]
    if missing:
        raise BenchError(f"no wave for {', '.join(missing)}")

    # edges in the file against edges on the wire
    edges = crossings(time, divclk, vdd / 2)
    edges = edges[(edges > ratios.time[0] - EDGE_TOLERANCE) & (edges < time[-1] - EDGE_TOLERANCE)]
    if edges.size != ratios.time.size:
        raise BenchError(f"{edges.size} DIVCLK edges on the wire against {ratios.time.size} in the ratio file")
    offset = np.abs(edges - ratios.time)
    if np.max(offset) > EDGE_TOLERANCE:
        row = int(np.argmax(offset))
        raise BenchError(f"ratio file edge {row + 1} at {ratios.time[row] * 1e9:.4f} ns has no DIVCLK edge within "
                         f"{EDGE_TOLERANCE * 1e12:.0f} ps")

    # code halfway through each cycle
    if edges.size < 2:
        raise BenchError("fewer than two DIVCLK edges after reset")
    period = np.median(np.diff(edges))
    samples = np.append((edges[:-1] + edges[1:]) / 2, edges[-1] + period / 2)
    keep = samples < time[-1]
    levels = {name: np.interp(samples[keep], time, np.asarray(bits[name], float)) > vdd / 2 for name in names}
    p = 8 * levels["p3"] + 4 * levels["p2"] + 2 * levels["p1"] + levels["p0"]
    ext = 2 * levels["ext1"] + levels["ext0"]
    wire = divider_ratio(p, ext)
    wrong = np.nonzero(wire != ratios.ratio[keep])[0]
    if wrong.size:
        row = wrong[0]
        raise BenchError(f"edge {row + 1} at {edges[row] * 1e9:.4f} ns: the wires count {wire[row]}, "
                         f"the ratio file {ratios.ratio[row]} ({wrong.size} of {wire.size} edges differ)")
    return int(wire.size)


def ratio_sequence(folder, nint, x, count, seed=1, dither=True):
    """Ratios of the control logic in Icarus: [0] is held in reset, [k] is launched by the k-th edge after it.

    Lines 1 to 3 hold 16 as well: two edges release the synchronised reset, and the first ratio out of it
    carries no modulator output yet.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_harness(folder, "ratio_sequence", nint, x, seed, dither, "sequence.txt", count=count)
    done = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True)
    path = folder / "sequence.txt"
    if done.returncode != 0 or not path.exists():
        raise BenchError(f"the ratio sequence did not run: {(done.stderr or done.stdout).strip()[:300]}")
    words = path.read_text().split()
    if len(words) != count + 1 or not all(word.isdigit() for word in words):
        raise BenchError(f"{path} holds {len(words)} words, {count + 1} ratios wanted")
    ratios = np.array([int(word) for word in words])
    if np.any((ratios < 4) | (ratios > 31)):
        raise BenchError(f"{path} holds a ratio outside 4 to 31")
    return ratios
