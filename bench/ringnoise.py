import re
import sys
from dataclasses import dataclass, field

import numpy as np

import spicerun
from spicerun import BenchError

STAGES = 4
STAGE = "mamvo_vco_stage"
PHASES = ["ph0p", "ph0n", "ph1p", "ph1n", "ph2p", "ph2n", "ph3p", "ph3n"]
BITS = 6
BOLTZMANN = 1.380649e-23

# SYMMETRY
# The four stages are equal in lock (EN high, and stages 1 to 3 carry stage 0's start devices), so a node of stage
# K has stage 0's sensitivity delayed by K/8 of a period (eight phases, T/8 apart), and the P and N halves of a
# stage are equal with a delay of half a period. Every stage gives the same cycle averages, so the bench kicks
# stage 0's P half and its shared nodes only, and counts stage 0 four times. The nodes that both halves share
# (the header's drain and the bias nodes) repeat every half period, so their kicks cover half a period.
# Checked at tt, band 23, against a run without kicks: kicks 4 ps before the rising edges of ph0p, ph0n and ph1p
# gave -1081, -1040 and -1016 s/C, and before the falling edges of ph0p, ph0n and ph2n 758, 768 and 776 s/C; kicks
# on source_p and source_n gave 696 and 712 s/C. The spread follows the kicks' own order, since each earlier kick
# moves the edges by about 0.5 ps and the rising edge's sensitivity changes by 4% a ps there.
HALF = 0.5
MIRRORED = {"outn": "outp", "source_n": "source_p", "degen_n": "degen_p",
            **{f"bank{bit}_n": f"bank{bit}_p" for bit in range(BITS)}}
SUPPLIES = ("vdd", "vss")

# KICKS
# Each kicked node of stage 0: the phases of its kicks in periods after ph0p's rising edge (for a node shared by
# both halves, within the half period that repeats), the charge of each, and whether its response is slow. The
# sensitivities peak within 0.08 of a period around the edges of OUTP (near -0.03 and 0.47 at every corner), so
# the kicks crowd there: spread evenly over the period on a ring 0.5% off the planned frequency, 16 kicks fell in
# eight pairs of like phase and missed the peaks, and the inverters' white coefficient moved by a factor of two
# between runs. A start run of the ring gives the phase and period that the kicks are planned on. The charges keep
# the largest timing step near 1 ps, where steps stay linear: at tt, 0.5, 0.25, 1, 0.5, 0.25 and 1 fC in turn at
# one phase of ph0p's rising edge gave -1048, -1018, -976, -927, -904 and -861 s/C, a trend with the kicks' order
# (see above) and none with the charge. The fast nodes settle within FAST_SETTLE of a period (within 10 fs after a
# fifth of one).
# The bias nodes PHEAD, NFLOOR, PDIODE and NDIODE recover through their resistors with time constants of one to two
# periods, PDIODE and NDIODE through a second, faster pole too. Each kick on them is split into two half charges a
# quarter period apart: for a sensitivity that repeats every half period the pair reads its cycle average, which is
# all that the bias network's steady noise sees. Each node gets one pair with SLOW_SPACING quiet periods after it,
# its tail fitted as one exponential. A slow step looks much like the slow background: with 4.5 quiet periods or
# fewer its fitted size moved by up to 25% with the background's order. Further pairs of alternate signs
# (SLOW_SIGNS) would share one step and tail in the fit, but an opposite pair three periods on still missed PDIODE
# and NDIODE by 20%. With seven quiet periods the four steps came within 8% of kicks left twelve periods to settle
# against a run without kicks (tt: -1.4%, -3.1%, -5.7% and +8.2% for PHEAD, NFLOOR, PDIODE and NDIODE). PDIODE
# and NDIODE reach the ring only through PHEAD and NFLOOR, but the running ring loads those nodes through its
# switching gate capacitance: at tt their kicks gave 0.475 and 0.319 of PHEAD's and NFLOOR's, against DC transfers of
# 0.447 and 0.388 in the resistor network, so they are kicked too.
FAST, SLOW = "fast", "slow"
EDGES = (-0.03, 0.47)
NEAR = (-0.075, -0.045, -0.015, 0.015, 0.045, 0.075)
KICKS = {
    "outp": (tuple(edge + offset for edge in EDGES for offset in NEAR) + (0.15, 0.3, 0.65, 0.8), 1.0, 0.5e-15, FAST),
    "source_p": ((0.38, 0.42, 0.46, 0.5, 0.54, 0.58, 0.0, 0.75), 1.0, 0.5e-15, FAST),
    "degen_p": ((0.4, 0.45, 0.5, 0.55, 0.0, 0.75), 1.0, 1e-15, FAST),
    "source_up": ((-0.05, -0.02, 0.01, 0.2), HALF, 2e-15, FAST),
    "phead": ((0.0,), HALF, 0.2e-15, SLOW),
    "nfloor": ((0.0,), HALF, 0.2e-15, SLOW),
    "pdiode": ((0.0,), HALF, 0.2e-15, SLOW),
    "ndiode": ((0.0,), HALF, 0.2e-15, SLOW),
}
BANK_KICKS = (EDGES, 1.0, 2e-15, FAST)
KICK_WIDTH = 2e-12

# RUN LENGTHS
# Counted in periods of the target frequency. The ring runs from its first step (the start holds a state with
# one edge on its way), and its period settles by 1.5 ps over the first eight periods as the bias nodes recover;
# the off bank bits' floating channels then drift it by another 0.1 ps over 50 periods, which the fit's slow
# background takes. Kicks during the first settling gave steps wrong by up to 0.1 ps, since the free steps
# absorb a background that the polynomial cannot follow; from period 8 on the steps agree with those against
# a run without kicks within 5 fs. The fit keeps the edges of the two periods before the first kick.
TARGET = 4.0e9
STEPS_PER_PERIOD = 200
START_PERIODS = 8.0
SKIP_PERIODS = 6.0
FAST_SPACING = 0.48
FAST_SETTLE = 0.22
SLOW_SPACING = 7.0
SLOW_SIGNS = (1,)
SLOW_SETTLE = 0.5
END_PERIODS = 1.5
BACKGROUND_ORDER = 4
TAILS = np.geomspace(0.3, 4.0, 25)
# Residual of the edge fit above which the run is not trusted
FIT_LIMIT = 0.02e-12

# BIAS POINTS AND NOISE
BIAS_POINTS = 20
NOISE_POINTS_PER_DECADE = 5
NOISE_LOW = 1e4
NOISE_HIGH = 1e9
# Share of the white level by which the density at the ring's frequency may differ from the fit's white level
WHITE_AGREEMENT = 0.25
GRID = 2000

# CROSS-CHECK
# The white device noise as seeded sample-and-hold gaussian currents (trrandom type 2; type 1 is uniform, with a
# third of the variance), each a node pair's density times POWER_SCALE, modulated over the cycle by the Fourier
# series through its 20 bias points, which puts no breakpoints in the run as a PWL envelope would. A held source
# of variance s^2 held ts has the one-sided density 2 s^2 ts below 1/ts; ts is a 40th of a period, so that the
# density stays within 5% of flat to the fifth harmonic. The power scale lifts the jitter far above the run's
# numerical timing noise (about 5 fs a period at 200 steps a period).
POWER_SCALE = 100.0
SEED = 20231
HOLD_SHARE = 1 / 40
CHECK_PERIODS = 400
CHECK_SPAN = 10
CHECK_BLOCKS = 4

# NOISE GROUPS
# Devices of the stage by name. Devices whose drain is their source (gate capacitors) carry no channel noise
# into a node, and the enable inverter holds still and drives only the off start device's gate.
GROUPS = [("inverters", r"^n(rise|fall)_[pn]$"), ("keepers", r"^nkeep_"), ("start", r"^nstart_"),
          ("tune", r"^ntune_"), ("floor", r"^nfloor_"), ("head", r"^nhead$"), ("bank", r"^nband\d_"),
          ("bias", r"^ndiode_"), ("resistors", r"^r")]
SILENT = r"^n(load_|cap\d_|enable_)"


@dataclass
class RingNoise:
    frequency: float
    sources: dict
    check: dict = field(default_factory=dict)
    isf: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)

    def timing_psd(self, offset, group=None):
        """One-sided PSD in s^2/Hz of the free-running ring's excess edge timing at offset (Hz, array)."""
        offset = np.asarray(offset, float)
        names = list(self.sources) if group is None else [group]
        if any(name not in self.sources for name in names):
            raise BenchError(f"no noise group {group}")
        white = sum(self.sources[name][0] for name in names)
        flicker = sum(self.sources[name][1] for name in names)
        return (white + flicker / offset) / (2 * np.pi * offset) ** 2


# PROBED RING
def subcircuit(text, name):
    """Port names and body lines of one .subckt in a netlist, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return [word.lower() for word in words[2:] if "=" not in word], body
                if inner.strip() and not inner.lstrip().startswith("*"):
                    body.append(inner.strip())
            raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"no subcircuit {name} in the netlist")


def device_nodes(line):
    """Nodes of a device line: four for a FinFET, two for a resistor, capacitor or source."""
    words = line.split()
    count = {"n": 4, "r": 2, "c": 2, "v": 2, "i": 2}.get(words[0][0].lower())
    if count is None or len(words) < count + 2:
        raise BenchError(f"unexpected line in the stage: {line}")
    return [word.lower() for word in words[1:1 + count]]


def inner_nodes(ports, body):
    """Nodes of the stage that are not its ports, in order of first use."""
    found = []
    for line in body:
        for node in device_nodes(line):
            if node not in ports and node not in found and node != "0":
                found.append(node)
    return found


def probed_ring(cells, ring, folder):
    """probed.spice: the ring instance xring with every inner node of stage K as the top-level node sK_NODE.

    The stage is copied from the corner's netlist with its inner nodes added to its ports, and the ring from
    its own netlist with those ports wired out, so that the copy cannot drift from the built circuit.
    """
    ports, body = subcircuit(cells, STAGE)
    inner = inner_nodes(ports, body)
    ring_ports, ring_body = subcircuit(ring, "mamvo_ring")
    stages = [line for line in ring_body if line.split()[-1].lower() == STAGE]
    if len(stages) != STAGES:
        raise BenchError(f"the ring has {len(stages)} stages, not {STAGES}")
    outer = [f"s{index}_{node}" for index in range(STAGES) for node in inner]
    lines = [f".subckt {STAGE}_probed {' '.join(ports + inner)}", *body, ".ends",
             f".subckt mamvo_ring_probed {' '.join(ring_ports + outer)}"]
    for index, line in enumerate(stages):
        words = line.split()
        lines.append(" ".join(words[:-1] + [f"s{index}_{node}" for node in inner] + [f"{STAGE}_probed"]))
    lines += [".ends",
              "xring vctrl band0 band1 band2 band3 band4 band5 en ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n "
              f"vdd_ring 0 {' '.join(outer)} mamvo_ring_probed"]
    path = folder / "probed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, inner


def top_node(node):
    """Top-level name of a node of stage 0."""
    ports = {"inp": "ph3n", "inn": "ph3p", "outp": "ph0p", "outn": "ph0n", "vdd": "vdd_ring", "vss": "0"}
    if node in ports:
        return ports[node]
    if node in PHASES:
        return node
    if re.fullmatch(r"vctrl|en|band\d", node):
        return node
    return f"s0_{node}"


# KICK PLAN
@dataclass(frozen=True)
class Kick:
    """Charge pulses on one node of stage 0 whose lasting step the fit reads as one: (centre time, charge) each."""
    node: str
    pulses: tuple
    kind: str

    @property
    def charge(self):
        return sum(charge for _, charge in self.pulses)

    @property
    def time(self):
        return max(time for time, _ in self.pulses)

    @property
    def centre(self):
        return float(np.mean([time for time, _ in self.pulses]))


def kicked_nodes(band):
    """The kicked nodes of stage 0 with their plans: every node above and the bank nodes of the bits that are on."""
    plans = dict(KICKS)
    plans |= {f"bank{bit}_p": BANK_KICKS for bit in range(BITS) if (band >> bit) & 1}
    return plans


def kick_plan(band, period, reference=0.0):
    """Kicks in time order and the run's end, in seconds, for a ring of the given period whose ph0p rises at
    reference.

    The fast kicks come first, each the one left, of any node, that lands soonest after the last kick's spacing;
    the slow kicks follow, each node's with alternate signs and SLOW_SPACING quiet periods after each.
    """
    def landing(phase, after):
        return reference + period * (np.ceil((after - reference) / period - phase) + phase)

    fast, slow = [], []
    for node, (phases, _, charge, kind) in kicked_nodes(band).items():
        (slow if kind == SLOW else fast).extend((node, phase, charge) for phase in phases)
    kicks, time = [], START_PERIODS * period
    while fast:
        landings = [landing(phase, time) for _, phase, _ in fast]
        chosen = int(np.argmin(landings))
        node, _, charge = fast.pop(chosen)
        kicks.append(Kick(node, ((landings[chosen], charge),), FAST))
        time = landings[chosen] + FAST_SPACING * period
    # A slow pair reads the cycle average at any phase, so it lands at once
    for node, _, charge in slow:
        for sign in SLOW_SIGNS:
            start = time
            pulses = ((start, sign * charge / 2), (start + period / 4, sign * charge / 2))
            kicks.append(Kick(node, pulses, SLOW))
            time = start + period / 4 + SLOW_SPACING * period
    return kicks, time if slow else time + (END_PERIODS - FAST_SPACING) * period


def ring_start(cor, band, vctrl, period):
    """The ring's phase and period after its start: the last rising edge of ph0p and the mean of the last periods."""
    run, table, _ = ring_run(cor, band, vctrl, "ring_start", "", START_PERIODS * period, period, PHASES)
    edges = spicerun.crossings(table[:, 0], table[:, 1], cor.vdd / 2)
    if edges.size < START_PERIODS - 2:
        raise BenchError(f"ring_start: only {edges.size} rising edges of ph0p in {START_PERIODS:g} periods")
    return edges[-1], float(np.mean(np.diff(edges[-4:]))), run.cpu_seconds


def kick_sources(kicks):
    """PWL current sources of the kicks, one a node, each pulse a triangle KICK_WIDTH wide."""
    pulses = {}
    for kick in kicks:
        pulses.setdefault(kick.node, []).extend(kick.pulses)
    lines = []
    for node, found in pulses.items():
        points = ["0 0"]
        for centre, charge in sorted(found):
            peak = 2 * charge / KICK_WIDTH
            points.append(f"{centre - KICK_WIDTH / 2:.9g} 0 {centre:.9g} {peak:.6g} {centre + KICK_WIDTH / 2:.9g} 0")
        lines.append(f"ikick_{node} 0 {top_node(node)} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


# ISF TRANSIENT
def inputs(cor, name):
    """Folder for the files that the bench writes for one run."""
    folder = cor.folder / "inputs" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def ring_run(cor, band, vctrl, name, sources, stop, period, probes):
    """One transient of the probed ring in lock with the given current sources; returns the run and its table."""
    # The deck's stop is written to six digits, and the wave must reach that value
    stop = float(f"{stop:.6g}")
    folder = inputs(cor, name)
    probed, inner = probed_ring(cor.netlist.read_text(), (spicerun.ROOT / "spice" / "mamvo_ring.spice").read_text(),
                                folder)
    (folder / "kicks.spice").write_text(sources)
    (folder / "probes.spice").write_text("wrdata wave.txt " + " ".join(f"v({node})" for node in probes) + "\n")
    params = {"vctrl": f"{vctrl:.6g}", "tstep": f"{period / STEPS_PER_PERIOD:.6g}", "tstop": f"{stop:.6g}"}
    params |= {f"band{bit}": (band >> bit) & 1 for bit in range(BITS)}
    run = spicerun.simulate(cor, "ring_kick", name, params, stop=stop,
                            extra=[probed, folder / "kicks.spice", folder / "probes.spice"])
    table = run.table()
    if table.shape[1] != 1 + len(probes):
        raise BenchError(f"{name}: wave.txt has {table.shape[1] - 1} columns, not {len(probes)}")
    return run, table, inner


def edge_classes(time, waves, vdd):
    """Mid-supply crossings of every phase, rising and falling: one array of times a phase and direction.

    Every phase must swing through 10% and 90% of the supply, and its edges must come about a period apart.
    """
    classes = []
    for wave in waves:
        if wave.min() > 0.1 * vdd or wave.max() < 0.9 * vdd:
            raise BenchError("a phase does not swing: no oscillation")
        for rising in (True, False):
            classes.append(spicerun.crossings(time, wave, vdd / 2, rising))
    counts = [edges.size for edges in classes]
    if min(counts) < 4:
        raise BenchError(f"only {min(counts)} edges of some phase")
    return classes


# STEP FIT
def fixed_design(classes, kicks, period):
    """The kept edges' times and every column of the edge fit that does not depend on the slow nodes' tails.

    Edge j of class c lies at a_c + T j + B(t) + the kicks' steps before it, with B a slow background polynomial
    from the second order up. A fast kick adds its own step s_k. The slow kicks of one node share a step per unit
    charge and a tail, and kick k adds q_k / q (s - r exp(-(t - t_k - settling) / tau)), with tau from tails (in
    periods, by node; slow_columns). Edges from a kick's first pulse to its settling time are left out.
    """
    times, rows = [], []
    for index, edges in enumerate(classes):
        periods = np.diff(edges)
        if np.any(np.abs(periods / period - 1) > 0.3):
            raise BenchError("edges of a phase are not a period apart: a kick too large or a lost edge")
        for cycle, edge in enumerate(edges):
            kept = edge > SKIP_PERIODS * period
            for kick in kicks:
                settle = FAST_SETTLE if kick.kind == FAST else SLOW_SETTLE
                first = min(time for time, _ in kick.pulses) - KICK_WIDTH
                if first <= edge <= kick.time + settle * period:
                    kept = False
                    break
            if kept:
                times.append(edge)
                rows.append((index, cycle))
    times = np.array(times)
    start, end = times.min(), times.max()
    if times.size < 3 * len(kicks) + len(classes):
        raise BenchError(f"only {times.size} edges left for {len(kicks)} kicks")
    scaled = 2 * (times - start) / (end - start) - 1
    columns = [np.array([row[0] == index for row in rows], float) for index in range(len(classes))]
    columns.append(np.array([row[1] for row in rows], float) * period)
    columns += [scaled ** order for order in range(2, BACKGROUND_ORDER + 1)]
    for kick in kicks:
        if kick.kind == FAST:
            columns.append((times > kick.time).astype(float))
    return times, columns


def slow_columns(times, kicks, period, tails):
    """The step and tail columns of each slow node, with its tail time constant from tails in periods."""
    columns = []
    for node in slow_nodes(kicks):
        group = [kick for kick in kicks if kick.kind == SLOW and kick.node == node]
        step, tail = np.zeros_like(times), np.zeros_like(times)
        for kick in group:
            after = (times > kick.time) * kick.charge / abs(group[0].charge)
            elapsed = times - kick.time - SLOW_SETTLE * period
            step += after
            tail += after * np.exp(-np.clip(elapsed, 0, None) / (tails[node] * period))
        columns += [step, tail]
    return columns


def slow_nodes(kicks):
    """Nodes of the slow kicks in the order of their first kick."""
    return list(dict.fromkeys(kick.node for kick in kicks if kick.kind == SLOW))


def solve(times, matrix):
    """Least-squares coefficients and the rms residual of the edge model, in seconds."""
    # The first edges' times set a common offset; solving for the rest in ps keeps the matrix well scaled
    scale = 1e12
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, times * scale, rcond=None)
    if rank < matrix.shape[1]:
        raise BenchError("the edge fit is singular: kicks without edges between them")
    residual = times * scale - matrix @ coefficients
    return coefficients / scale, float(np.sqrt(np.mean(residual ** 2))) / scale


def step_fit(classes, kicks, period):
    """Lasting timing step of each kick in seconds (positive: later edges), the fit's rms residual, the slow
    nodes' tail time constants in periods and the fitted period.

    The slow nodes' tail time constants are chosen one node at a time from TAILS for the least residual.
    """
    slow = slow_nodes(kicks)
    tails = {node: 1.0 for node in slow}
    # The kept edges and the columns that no tail changes are found once for every trial
    times, fixed = fixed_design(classes, kicks, period)

    def design(tails):
        return np.column_stack(fixed + slow_columns(times, kicks, period, tails))

    for _ in range(2 if slow else 0):
        for node in slow:
            best = None
            for tail in TAILS:
                trial = tails | {node: tail}
                _, residual = solve(times, design(trial))
                if best is None or residual < best[0]:
                    best = (residual, tail)
            tails[node] = best[1]
    coefficients, residual = solve(times, design(tails))
    column = len(classes) + BACKGROUND_ORDER
    fast = iter(coefficients[column:column + sum(kick.kind == FAST for kick in kicks)])
    column += sum(kick.kind == FAST for kick in kicks)
    shared = {}
    for node in slow:
        first = next(kick for kick in kicks if kick.kind == SLOW and kick.node == node)
        shared[node] = coefficients[column] / abs(first.charge)
        column += 2
    steps = [next(fast) if kick.kind == FAST else shared[kick.node] * kick.charge for kick in kicks]
    if not np.isfinite(residual) or residual > FIT_LIMIT:
        raise BenchError(f"the edge fit leaves {residual * 1e15:.3g} fs rms, above {FIT_LIMIT * 1e15:.3g} fs")
    return np.array(steps), residual, tails, coefficients[len(classes)] * period


def kick_phases(kicks, reference):
    """Phase of each kick's centre in periods after the last rising edge of ph0p before it."""
    phases = []
    for kick in kicks:
        before = reference[reference < kick.centre]
        if before.size < 2:
            raise BenchError(f"a kick on {kick.node} comes before the ring's second edge")
        phases.append(((kick.centre - before[-1]) / (before[-1] - before[-2])) % 1.0)
    return np.array(phases)


# DEVICES
@dataclass(frozen=True)
class Device:
    """A noisy element of stage 0: its group, its nodes (drain, gate, source, bulk, or two for a resistor)."""
    name: str
    group: str
    nodes: tuple
    model: str = ""
    sizes: str = ""
    resistance: float = 0.0


def value(text, cor):
    """A resistor's value from the netlist: a number or a braced expression of rscale."""
    text = text.strip("{}").lower().replace("rscale", repr(cor.rscale))
    if not re.fullmatch(r"[\d.eE+\-*/() ]+", text):
        raise BenchError(f"resistor value {text} is not a plain expression")
    return float(eval(text))


def stage_devices(cor, body, band):
    """The stage's noisy devices, each in a group; a device in no group fails, so a new device is not missed."""
    devices = []
    for line in body:
        words = line.split()
        name = words[0].lower()
        if name[0] not in "nr" or re.match(SILENT, name):
            continue
        group = next((group for group, pattern in GROUPS if re.match(pattern, name)), None)
        if group is None:
            raise BenchError(f"stage device {name} is in no noise group")
        nodes = tuple(device_nodes(line))
        bank = re.match(r"^nband(\d)_", name)
        # An off bank bit's switch carries no current and its node no kick
        if bank and not (band >> int(bank[1])) & 1:
            continue
        if name[0] == "r":
            multiplier = next((float(word[2:]) for word in words[3:] if word.lower().startswith("m=")), 1.0)
            devices.append(Device(name, group, nodes, resistance=value(words[3], cor) / multiplier))
        else:
            devices.append(Device(name, group, nodes, words[5], " ".join(words[6:])))
    return devices


def mirror(name):
    """The P-half device whose bias the N-half device has half a period later, or None.

    The start devices differ between the halves (a PMOS on OUTN, an NMOS on OUTP), so each is simulated.
    """
    if name.endswith("_n") and not name.startswith("nstart"):
        return name[:-2] + "_p"
    return None


# BIAS POINTS
def bias_points(table, names, reference, period, end):
    """Node voltages of stage 0 at BIAS_POINTS phases of the last whole period before end, from ph0p's rising edge.

    Returns the phases and a dict probe name -> voltages.
    """
    time = table[:, 0]
    starts = reference[reference + period <= end]
    if starts.size == 0:
        raise BenchError("no whole period for the bias points")
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = starts[-1] + phases * period
    voltages = {}
    for column, name in enumerate(names, start=1):
        voltages[name] = np.interp(moments, time, table[:, column])
    return phases, voltages


def terminal_voltages(device, voltages, vdd, vctrl, band):
    """Voltages of a device's terminals at every bias point."""
    fixed = {"vdd": vdd, "vss": 0.0, "vctrl": vctrl, "en": vdd}
    fixed |= {f"band{bit}": vdd * ((band >> bit) & 1) for bit in range(BITS)}
    found = []
    for node in device.nodes:
        if node in fixed:
            found.append(np.full(BIAS_POINTS, fixed[node]))
        elif top_node(node) in voltages:
            found.append(voltages[top_node(node)])
        else:
            raise BenchError(f"no voltage of node {node} for {device.name}")
    return found


# DEVICE NOISE
def noise_cards(devices, terminals):
    """Copies of every device at every bias point, each on ideal sources, its drain current sensed into a chain.

    The chain of 1-ohm current-controlled sources sums the drain currents into one output, and ngspice's
    per-device summary gives each copy's share of it: the copy's drain current noise in A^2/Hz.
    """
    lines, previous, names = [], "0", {}
    for device in devices:
        for point in range(BIAS_POINTS):
            copy = f"n{point:02d}_{device.name}"
            pins = [f"{copy}_{pin}" for pin in "dgsb"]
            lines.append(f"{copy} {' '.join(pins)} {device.model} {device.sizes}")
            for pin, voltage in zip(pins, terminals[device.name]):
                lines.append(f"v{pin} {pin} 0 {voltage[point]:.6g}")
            lines.append(f"h{copy} chain_{copy} {previous} v{pins[0]} 1")
            previous = f"chain_{copy}"
            names[(device.name, point)] = copy
    lines += ["vinput input 0 0 ac 1", "rinput input 0 1k", f"hinput output {previous} vinput 1"]
    return "\n".join(lines) + "\n", names


def noise_control(names, frequency):
    """The deck's two noise analyses, each written with every copy: the decade sweep, and the ring's frequency and
    its double (wrdata needs two rows)."""
    vectors = " ".join(f"onoise_{copy}" for copy in names.values())
    sweep = f"dec {NOISE_POINTS_PER_DECADE} {NOISE_LOW:g} {NOISE_HIGH:g}"
    return ("set wr_singlescale\nset wr_vecnames\n"
            f"noise v(output) vinput {sweep} 1\nsetplot noise1\nwrdata sweep.txt {vectors}\n"
            f"noise v(output) vinput lin 2 {frequency:.6g} {2 * frequency:.6g} 1\nsetplot noise3\n"
            f"wrdata ring.txt {vectors}\n")


def read_noise(path, names):
    """Densities in A^2/Hz by copy from a wrdata file of the noise vectors, and its frequencies."""
    table = spicerun.read_table(path)
    header = path.read_text().split("\n", 1)[0].split()
    wanted = [f"onoise_{copy}" for copy in names.values()]
    if header[1:] != wanted or table.shape[1] != 1 + len(wanted):
        raise BenchError(f"{path} does not hold the noise of every device copy")
    densities = table[:, 1:] ** 2
    if not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise BenchError(f"{path} holds a density that is not positive")
    return table[:, 0], {copy: densities[:, index] for index, copy in enumerate(names.values())}


def white_flicker(frequencies, density, ring_density, ring_frequency):
    """White level and flicker coefficient (S = white + flicker / f) of one density, by a relative least squares.

    The white level is the density at the ring's frequency less the flicker part there; it must agree with the
    sweep's fitted level, so that a density that is not white above the flicker corner gives no figure.
    """
    weights = 1 / density
    matrix = np.column_stack([weights, weights / frequencies])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(density), rcond=None)
    flicker = max(flicker, 0.0)
    at_ring = ring_density - flicker / ring_frequency
    if not at_ring > 0 or abs(at_ring - white) > WHITE_AGREEMENT * at_ring:
        raise BenchError(f"a device's density is not white above its flicker corner: {white:.3g} A^2/Hz fitted, "
                         f"{at_ring:.3g} at {ring_frequency / 1e9:.3g} GHz")
    return at_ring, flicker


# COMBINATION
def periodic(phases, values, grid):
    """Values at grid phases by linear interpolation between samples of a function of period one."""
    phases, values = np.asarray(phases, float) % 1.0, np.asarray(values, float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return np.interp(grid, np.concatenate([phases - 1, phases, phases + 1]), np.tile(values, 3))


def node_sensitivities(samples, kinds, grid):
    """h(phase) in s/C on the grid for every node of stage 0, from the kicked nodes' samples by symmetry.

    samples: node -> (phases, h). Nodes that repeat every half period have their samples repeated half a period
    on; a slow node's pair kicks read its cycle average, which stands for the whole cycle.
    """
    found = {supply: np.zeros_like(grid) for supply in SUPPLIES}
    for node, (phases, values) in samples.items():
        _, span, _, kind = kinds[node]
        if kind == SLOW:
            found[node] = np.full_like(grid, np.mean(values))
        elif span == HALF:
            found[node] = periodic(np.concatenate([phases, phases + HALF]), np.tile(values, 2), grid)
        else:
            found[node] = periodic(phases, values, grid)
    for node, source in MIRRORED.items():
        if source in found:
            found[node] = periodic(grid + HALF, found[source], grid)
    return found


def device_coefficients(device, sensitivities, white, flicker, grid, phases):
    """White and flicker coefficients of one device: cycle averages of h^2 S and of h sqrt(S_flicker), squared.

    h is the drain's sensitivity less the source's (a resistor: its first node's less its second's); white and
    flicker hold the device's white density and flicker coefficient at the bias phases.
    """
    first, second = (device.nodes[0], device.nodes[2]) if device.name[0] == "n" else device.nodes
    if first not in sensitivities or second not in sensitivities:
        raise BenchError(f"no sensitivity of {first} or {second} for {device.name}")
    h = sensitivities[first] - sensitivities[second]
    white_grid = periodic(phases, white, grid)
    flicker_grid = periodic(phases, flicker, grid)
    return float(np.mean(h ** 2 * white_grid)), float(np.mean(h * np.sqrt(flicker_grid)) ** 2)


def group_coefficients(devices, sensitivities, densities, phases):
    """Sum of each group's device coefficients over the four stages: name -> (white, flicker)."""
    grid = (np.arange(GRID) + 0.5) / GRID
    sources = {}
    for device in devices:
        white, flicker = densities[device.name]
        found = device_coefficients(device, sensitivities, white, flicker, grid, phases)
        total = sources.get(device.group, (0.0, 0.0))
        sources[device.group] = (total[0] + STAGES * found[0], total[1] + STAGES * found[1])
    return sources


def device_noise(cor, devices, terminals, frequency, name):
    """White density and flicker coefficient of every device at every bias point: name -> (white, flicker), and
    the run's CPU seconds.

    Devices of the N half take their P twin's figures half a period on; resistors give 4kT/R without flicker.
    """
    simulated = [device for device in devices if device.name[0] == "n" and mirror(device.name) is None]
    folder = inputs(cor, name)
    cards, names = noise_cards(simulated, terminals)
    (folder / "devices.spice").write_text(cards)
    (folder / "analyses.spice").write_text(noise_control(names, frequency))
    run = spicerun.simulate(cor, "ring_noise", name, extra=[folder / "devices.spice", folder / "analyses.spice"])
    frequencies, sweep = read_noise(run.folder / "sweep.txt", names)
    ring_frequencies, ring = read_noise(run.folder / "ring.txt", names)
    covered = frequencies[0] <= NOISE_LOW * 1.001 and frequencies[-1] >= NOISE_HIGH * 0.999
    if not covered or abs(ring_frequencies[0] / frequency - 1) > 1e-4:
        raise BenchError(f"{name}: the noise runs did not cover {NOISE_LOW:g} to {NOISE_HIGH:g} Hz and the ring")
    found = {}
    for device in simulated:
        pairs = [white_flicker(frequencies, sweep[names[(device.name, point)]], ring[names[(device.name, point)]][0],
                               frequency) for point in range(BIAS_POINTS)]
        found[device.name] = (np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs]))
    thermal = 4 * BOLTZMANN * (cor.temp + 273.15)
    for device in devices:
        twin = mirror(device.name)
        if device.name[0] == "r":
            found[device.name] = (np.full(BIAS_POINTS, thermal / device.resistance), np.zeros(BIAS_POINTS))
        elif twin is not None:
            if twin not in found:
                raise BenchError(f"{device.name} has no P-half twin {twin}")
            found[device.name] = tuple(np.roll(values, BIAS_POINTS // 2) for values in found[twin])
    return found, run.cpu_seconds


# ISF SUMMARY
def summary(samples, found, grid):
    """Shape of each kicked node's sensitivity: peak and its phase, cycle mean and rms, all in s/C."""
    shapes = {}
    for node in samples:
        h = found[node]
        peak = int(np.argmax(np.abs(h)))
        shapes[node] = {"kicks": len(samples[node][0]), "peak": float(h[peak]),
                        "peak_phase": float(grid[peak]), "mean": float(np.mean(h)),
                        "rms": float(np.sqrt(np.mean(h ** 2)))}
    return shapes


# RING NOISE
def ring_noise(cor, band, vctrl, check=False):
    """The ring's noise groups at one band and VCTRL, from the kicks' sensitivities and .noise at the bias points.

    check runs the seeded trrandom cross-check as well, which binds no row.
    """
    period = 1 / TARGET
    cells = cor.netlist.read_text()
    ports, body = subcircuit(cells, STAGE)
    inner = inner_nodes(ports, body)
    probes = PHASES + [f"s0_{node}" for node in inner]

    # Kicks on the ring's own phase
    reference, period, cpu_start = ring_start(cor, band, vctrl, period)
    kicks, stop = kick_plan(band, period, reference)
    run, table, _ = ring_run(cor, band, vctrl, "ring_kick", kick_sources(kicks), stop, period, probes)
    cpu = {"start": cpu_start, "kicks": run.cpu_seconds}
    classes = edge_classes(table[:, 0], table[:, 1:1 + len(PHASES)].T, cor.vdd)
    steps, residual, tails, fitted = step_fit(classes, kicks, period)
    phases = kick_phases(kicks, classes[0])
    kinds = kicked_nodes(band)
    samples = {}
    for kick, step, phase in zip(kicks, steps, phases):
        found = samples.setdefault(kick.node, ([], []))
        found[0].append(phase)
        found[1].append(step / kick.charge)
    samples = {node: (np.array(found[0]), np.array(found[1])) for node, found in samples.items()}
    print(f"ring_kick: {len(kicks)} kicks in {stop / period:.1f} periods, {run.cpu_seconds:.1f} CPU s, "
          f"fit residual {residual * 1e15:.1f} fs", file=sys.stderr)

    # Device noise at the bias points
    bias_phases, voltages = bias_points(table, probes, classes[0], fitted, table[-1, 0])
    devices = stage_devices(cor, body, band)
    terminals = {device.name: terminal_voltages(device, voltages, cor.vdd, vctrl, band)
                 for device in devices if device.name[0] == "n" and mirror(device.name) is None}
    densities, cpu["noise"] = device_noise(cor, devices, terminals, 1 / fitted, "ring_noise")
    grid = (np.arange(GRID) + 0.5) / GRID
    sensitivities = node_sensitivities(samples, kinds, grid)
    sources = group_coefficients(devices, sensitivities, densities, bias_phases)
    print(f"ring_noise: {len(terminals)} devices at {BIAS_POINTS} bias points in {cpu['noise']:.1f} CPU s",
          file=sys.stderr)

    noise = RingNoise(1 / fitted, sources, isf=summary(samples, sensitivities, grid), cpu=cpu)
    noise.isf["fit"] = {"residual": residual, "tails": tails}
    if check:
        noise.check, cpu["check"] = cross_check(cor, band, vctrl, noise, devices, densities, fitted, classes[0])
    return noise


# CROSS-CHECK
def accumulated_estimate(white, span):
    """Rms growth of the edge timing over span seconds from the white coefficient, in seconds.

    dtau/dt is white noise of one-sided density W = white, so its two-sided density is W/2 and its
    autocorrelation (W/2) delta(u). Then var(tau(t + span) - tau(t)) = double integral of (W/2) delta(u - v)
    over the span = W span / 2, and the rms is sqrt(white * span / 2).
    """
    if not white > 0 or not span > 0:
        raise BenchError("an accumulated jitter needs a positive white coefficient and span")
    return float(np.sqrt(white * span / 2))


def lag_variance(classes, lag):
    """Mean square growth of the excess edge timing over lag periods, over every phase and direction.

    For each class, edge times less a straight line (the mean period) give the excess timing x(n), and the mean of
    (x(n + lag) - x(n))^2 is taken over all of them.
    """
    squares = []
    for edges in classes:
        if edges.size <= lag + 2:
            raise BenchError(f"only {edges.size} edges for a lag of {lag} periods")
        cycles = np.arange(edges.size)
        excess = edges - np.polyval(np.polyfit(cycles, edges, 1), cycles)
        squares.append((excess[lag:] - excess[:-lag]) ** 2)
    return float(np.mean(np.concatenate(squares)))


def envelope(levels, period, delay):
    """B-source expression of the Fourier series through a period's equally spaced levels, delayed by delay."""
    count = levels.size
    spectrum = np.fft.rfft(levels) / count
    terms = [f"{spectrum[0].real:.6g}"]
    for harmonic in range(1, count // 2 + 1):
        weight = 1.0 if 2 * harmonic == count else 2.0
        cosine, sine = weight * spectrum[harmonic].real, -weight * spectrum[harmonic].imag
        angle = f"{2 * np.pi * harmonic / period:.9g}*(time-{delay:.9g})"
        terms.append(f"{cosine:+.6g}*cos({angle}){sine:+.6g}*sin({angle})")
    return "".join(terms)


def noise_sources(devices, densities, period, start, scale, seed):
    """Seeded held gaussian currents for the white noise of every device of the four stages.

    Devices on the same node pair of a stage (supplies counting as ground) share one source with the sum of their
    densities. Stage K's envelope is stage 0's delayed by K/8 of a period, and the N half's is the P half's
    delayed by half a period for the devices simulated on the P side, which their densities already carry.
    """
    hold = HOLD_SHARE * period
    pairs = {}
    for device in devices:
        first, second = (device.nodes[0], device.nodes[2]) if device.name[0] == "n" else device.nodes
        first, second = ("vss" if node in SUPPLIES else node for node in (first, second))
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + densities[device.name][0]
    lines = [f".option seed={seed}"]
    for index, ((first, second), white) in enumerate(sorted(pairs.items())):
        levels = np.sqrt(scale * white / (2 * hold))
        for stage in range(STAGES):
            name = f"{stage}_{index}"
            nodes = [stage_node(node, stage) for node in (first, second)]
            lines += [f"vrandom{name} random{name} 0 dc 0 trrandom(2 {hold:.6g} 0 1 0)",
                      f"bnoise{name} {nodes[0]} {nodes[1]} "
                      f"i=v(random{name})*({envelope(levels, period, start + stage * period / 8)})"]
    return "\n".join(lines) + "\n", len(pairs)


def stage_node(node, stage):
    """Top-level name of a node of stage K."""
    if node == "vss":
        return "0"
    if node in ("outp", "outn"):
        return f"ph{stage}{node[-1]}"
    return f"s{stage}_{node}"


def cross_check(cor, band, vctrl, noise, devices, densities, period, reference):
    """Accumulated jitter of a transient with seeded white noise sources against the white coefficients' estimate.

    Returns the check dict and the run's CPU seconds. Both figures are the rms timing growth over CHECK_SPAN
    periods at the devices' own noise (the transient's variance divided by POWER_SCALE); the transient's spread is
    the standard error over CHECK_BLOCKS consecutive blocks of the run.
    """
    white = sum(coefficients[0] for coefficients in noise.sources.values())
    # The envelopes start at a rising edge of ph0p in the kick run, whose start this run repeats
    start = reference[reference > 1.5 * period][0]
    sources, count = noise_sources(devices, densities, period, start, POWER_SCALE, SEED)
    stop = (SKIP_PERIODS + CHECK_PERIODS) * period
    probes = PHASES
    run, table, _ = ring_run(cor, band, vctrl, "ring_noise_check", sources, stop, period, probes)
    classes = edge_classes(table[:, 0], table[:, 1:1 + len(PHASES)].T, cor.vdd)
    classes = [edges[edges > SKIP_PERIODS * period] for edges in classes]
    # Consecutive blocks give the figure's spread; ten-period windows of one run are few and share their noise
    blocks = [lag_variance([np.array_split(edges, CHECK_BLOCKS)[block] for edges in classes], CHECK_SPAN)
              for block in range(CHECK_BLOCKS)]
    transient = float(np.sqrt(np.mean(blocks) / POWER_SCALE))
    spread = float(np.std(np.sqrt(np.array(blocks) / POWER_SCALE)) / np.sqrt(CHECK_BLOCKS))
    estimate = accumulated_estimate(white, CHECK_SPAN * period)
    print(f"ring_noise_check: {count} node pairs a stage, {CHECK_PERIODS} periods in {run.cpu_seconds:.1f} CPU s",
          file=sys.stderr)
    check = {"estimate_ps": estimate * 1e12, "transient_ps": transient * 1e12, "transient_spread_ps": spread * 1e12,
             "periods": CHECK_SPAN, "run_periods": CHECK_PERIODS}
    return check, run.cpu_seconds


# CROSS-CHECK ON ITS OWN
# The cross-check takes several CPU minutes a corner, beyond the noise bench's budget, so the bench leaves it out.
# `make noise-check-tt` runs the lock band, the ring's noise and the cross-check at tt.
def standalone_check():
    import lockpoint
    cor = spicerun.corner()
    band, _, _, vctrl, _ = lockpoint.lock_band(cor, TARGET)
    noise = ring_noise(cor, band, vctrl, check=True)
    for name, (white, flicker) in sorted(noise.sources.items()):
        print(f"{name}: white {white:.4g} s, flicker {flicker:.4g} s/s", file=sys.stderr)
    spicerun.figure("ring_frequency_ghz", noise.frequency / 1e9)
    spicerun.figure("check_estimate_ps", noise.check["estimate_ps"], 4)
    spicerun.figure("check_transient_ps", noise.check["transient_ps"], 4)
    spicerun.figure("check_periods", noise.check["periods"], 3)

