import re
import sys

import numpy as np

import mode_ring
import spicerun
from spicerun import BenchError, figure

# MISMATCH
# Thirty fixed seeds. Each seed draws one threshold offset for every device of every leaf instance below, from a
# normal of sigma sigvt_1fin / sqrt(nfin * m): 15 mV for one fin at every corner of the specification.
# The kit's BSIM-CMG takes delvtrand as an instance parameter. A positive value lowers |Vth| of both n and p
# devices: at |Vgs| = 0.35 V and |Vds| = 0.7 V at tt, +15 mV raises the drain current of a one-fin device by 19%
# and -15 mV lowers it by 18%, n and p alike. The draws are symmetric, so the sign does not bias the figures.
SEEDS = [1009, 2017, 3001, 4003, 5003, 6007, 7001, 8009, 9001, 10007,
         11003, 12007, 13001, 14009, 15013, 16001, 17011, 18013, 19001, 20011,
         21001, 22003, 23003, 24001, 25013, 26003, 27011, 28001, 29009, 30011]

# Leaf instances of the deck and of the ring, each a subcircuit of its own, in the order of the draws
RING_STAGES = ["stage0", "stage1", "stage2", "stage3"]
DECK_LEAVES = {
    "d2s_ip": "mamvo_d2s", "d2s_in": "mamvo_d2s", "d2s_qp": "mamvo_d2s", "d2s_qn": "mamvo_d2s",
    "d2s_div": "mamvo_d2s", "d2s_dummy1": "mamvo_d2s", "d2s_dummy3": "mamvo_d2s", "d2s_dummy3n": "mamvo_d2s",
    "obuf_ip": "mamvo_obuf", "obuf_in": "mamvo_obuf", "obuf_qp": "mamvo_obuf", "obuf_qn": "mamvo_obuf",
}
STAGE = "mamvo_vco_stage"

# RUN
# The plan's window: 5 periods at 4.0 GHz with 100 time steps a period, after 0.6 ns of the ring's held start in
# the nominal run and after 0.1 ns of each seed's warm start (WARM START).
# Against 400 steps, seeds 1009 and 3001 at tt read every edge pair within 0.005 ps with 200 steps and within 0.03
# ps with 100, for about 60% of the CPU. Over all 30 seeds at tt from their warm starts, 100 steps read the output
# edge pairs 0.018 to 0.038 ps rms from 400 steps and at most 0.144 ps off. With 100 steps trap's step collapsed
# at tt (six of the 31 runs) and at ff (every run), so a run whose step collapses is run again with twice the
# steps, as in the ring bench, and runs below 0 C start at 200. At ff 100 steps also read an edge pair 0.18 ps off
# where a trial run got through.
# The bias is still settling after the held start, so five periods read a little high when taken early. Against ten
# periods after 0.5 ns, five after 0.6 ns read every edge pair within 0.023 ps at tt and 0.012 ps at ff, five
# after 0.5 ns within 0.026 ps, and after 0.3 ns within 0.10 ps.
COLD = 0.0
TARGET = 4.0e9
SKIP = 0.6e-9
PERIODS = 5
STEPS_PER_PERIOD = 100
ENABLE = 50e-12
# The first I edge comes within a period of the skip and the window's last I edge 5 periods later, in periods
# of a ring up to 3% slower than 4.0 GHz
SLOW_MARGIN = 1.03
# Columns of the wave file after time
COLUMNS = ["clk_ip", "clk_in", "clk_qp", "clk_qn", "ph0p", "ph0n", "ph2p", "ph2n"]
# Edge pairs: the rising and falling edges of the P outputs and of the N outputs, with the ring's edge behind each
EDGES = [("rise_p", 1, 3, True), ("fall_p", 1, 3, False), ("rise_n", 2, 4, True), ("fall_n", 2, 4, False)]
RING_EDGE = {"rise_p": "ring_rise", "fall_p": "ring_fall", "rise_n": "ring_fall", "fall_n": "ring_rise"}
# The lock point's VCTRL points about the middle of the window
TUNE_STEP = 0.05
NOMINAL_LIMIT = 0.5e-12

# WARM START
# Each seed starts from the nominal run's last point with EN high, so no seed runs the ring's start. Each stage's
# bias nodes run a few mV above their DC level, and a seed's offsets move that level by a few mV more, which then
# settles with a time constant near 0.2 ns. Each bias node therefore starts at its nominal value plus the seed's
# own DC shift, the difference of the held start's operating points with and without the seed's offsets. At
# 400 steps a period at tt, seed 8009 read its first period 0.10 ps under its settled spacing with the nominal
# bias and within 0.015 ps with its own shift, and its five periods after 0.6 ns of held start 0.029 ps over.
WARM_SKIP = 0.1e-9
BIAS_NODES = ("pdiode", "phead", "ndiode", "nfloor")

# ALIGNED START
# The nominal run goes on from its planned end to phase 0's next crossing of mid-rail, and every seed starts
# there: its ring edges fall at 0 and T/2 and the output edges within 35 ps after each (tt, ss and ff). The six
# edge pairs' first edges after WARM_SKIP then come 20 to 180 ps after it, and a seed's run ends after the last
# pair's fifth period, 60 to 68 ps sooner than 1.03 times six periods after WARM_SKIP at tt and ff. A seed's
# first edges came 5 ps early to 9 ps late against the nominal run's, so an edge pair due within ALIGN_GUARD
# after WARM_SKIP is taken a period later.
ALIGN_GUARD = 15e-12
HELD = ".ic " + " ".join(f"v({phase})=0" for phase in mode_ring.PHASES) + "\n"
# Newton's direct attempt at the operating point failed in every held start at tt, ss and ff and in the warm
# start at tt, and source stepping reached it each time; at tt the failed attempt took 100 of about 160
# iterations. Those runs go to source stepping at once. A seed's operating point instead starts Newton from
# the nominal one (SEED HINTS).
SOURCE_STEPPING = ".option noopiter\n"

# SEED HINTS
# Source stepping took 0.2 to 2.0 CPU s for a seed's operating point at ff, against 0.04 to 0.08 s for Newton
# from the nominal point. Against the same point at reltol 1e-6 (seed 1009, ff), the hinted point was within
# 0.06 mV and source stepping's within 0.13 mV.
NODE_VOLTAGE = re.compile(r"\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)", re.I)


# INSTANCES
def subcircuits(text):
    """Each subcircuit of a netlist as its name and list of lines, continuation lines joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    found, current = {}, None
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if words[0].lower() == ".ends":
                current = None
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def fins(line):
    """Fin count of a device line times its multiplier."""
    found = {key.lower(): value for key, value in re.findall(r"\b(nfin|m)\s*=\s*([\d.eE+-]+)", line, re.I)}
    if "nfin" not in found:
        raise BenchError(f"device line without nfin: {line}")
    return float(found["nfin"]) * float(found.get("m", 1))


def devices(lines):
    """Indices of the device lines (instances of the OSDI model begin with N) of a subcircuit."""
    return [index for index, line in enumerate(lines) if line[:1].lower() == "n"]


def leaf_copy(lines, name, offsets):
    """A copy of a leaf under its own name, with one delvtrand on each device line."""
    lines = list(lines)
    words = lines[0].split()
    lines[0] = " ".join([words[0], name] + words[2:])
    for index, offset in zip(devices(lines), offsets, strict=True):
        if re.search(r"\bdelvtrand\s*=", lines[index], re.I):
            raise BenchError(f"device line already carries delvtrand: {lines[index]}")
        lines[index] += f" delvtrand={offset:.6e}"
    return "\n".join(lines) + "\n"


def ring_copy(text):
    """mamvo_ring as quad_ring, each stage instance calling its own copy of the stage."""
    ring = subcircuits(text).get("mamvo_ring")
    if ring is None:
        raise BenchError("spice/mamvo_ring.spice holds no mamvo_ring")
    lines = [" ".join([".subckt", "quad_ring"] + ring[0].split()[2:])]
    stages = set()
    for line in ring[1:]:
        words = line.split()
        if words[0].lower().startswith("x") and words[-1].lower() == STAGE:
            stage = words[0][1:].lower()
            stages.add(stage)
            words[-1] = f"quad_{stage}"
            line = " ".join(words)
        lines.append(line)
    if stages != set(RING_STAGES):
        raise BenchError(f"mamvo_ring has stages {sorted(stages)}, not {RING_STAGES}")
    return "\n".join(lines) + "\n"


def instances(cells, ring, seed, sigvt):
    """The per-instance leaves and ring of one seed; seed None gives them with no offsets.

    Returns the netlist text and the offsets drawn, by instance, in volts.
    """
    leaves = subcircuits(cells)
    owners = [(stage, STAGE) for stage in RING_STAGES] + list(DECK_LEAVES.items())
    missing = sorted({leaf for _, leaf in owners} - set(leaves))
    if missing:
        raise BenchError(f"the netlist holds no {', '.join(missing)}")
    generator = None if seed is None else np.random.default_rng(seed)
    text, drawn = [], {}
    for instance, leaf in owners:
        lines = leaves[leaf]
        sigmas = np.array([sigvt / np.sqrt(fins(lines[index])) for index in devices(lines)])
        offsets = np.zeros_like(sigmas) if generator is None else sigmas * generator.standard_normal(sigmas.size)
        drawn[instance] = offsets
        text.append(leaf_copy(lines, f"quad_{instance}", offsets))
    text.append(ring_copy(ring))
    return "".join(text), drawn


# WARM START
def node_voltages(text):
    """Node voltages of an ngspice wrnodev file, by lower-case node name."""
    found = {}
    for line in text.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE_VOLTAGE.fullmatch(line)
        if match is None:
            raise BenchError(f"garbled node voltage line: {line}")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"garbled node voltage line: {line}") from None
        if not np.isfinite(value):
            raise BenchError(f"node {match[1]} has no finite voltage")
        found[match[1].lower()] = value
    if not found:
        raise BenchError("the node voltage file holds no node")
    return found


def warm_start(last, nominal, seed):
    """The .ic lines of a seed's warm start.

    last holds the nominal run's last point, nominal and seed the operating points of the held start without and
    with the seed's offsets. Every node starts at its last value, and each stage's bias nodes add the seed's DC
    shift.
    """
    bias = sorted(node for node in last if node.rsplit(".", 1)[-1] in BIAS_NODES)
    if len(bias) != len(BIAS_NODES) * len(RING_STAGES):
        raise BenchError(f"the nominal run's last point holds {len(bias)} bias nodes, not "
                         f"{len(BIAS_NODES)} in each of {len(RING_STAGES)} stages")
    missing = [node for node in bias if node not in nominal or node not in seed]
    if missing:
        raise BenchError(f"no operating point of {', '.join(missing)}")
    lines = []
    for node, value in last.items():
        if node in bias:
            value += seed[node] - nominal[node]
        lines.append(f".ic v({node})={value:.9g}")
    return "\n".join(lines) + "\n"


def hints(nominal):
    """The .nodeset lines of a seed's operating point: every node at its nominal value but the held phases."""
    if not nominal:
        raise BenchError("no nominal operating point to start a seed's from")
    held = {phase.lower() for phase in mode_ring.PHASES}
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in nominal.items() if node not in held)


def warm_stop(table, vdd):
    """End time of a seed's run from the nominal run's wave, whose last point is the seeds' start.

    Each edge pair's first I edge after WARM_SKIP is placed from the nominal run's last edge of that kind and its
    mean period, and the run goes on for PERIODS more, all stretched by SLOW_MARGIN, and ALIGN_GUARD after that.
    """
    if table.shape[1] != 1 + len(COLUMNS):
        raise BenchError(f"the wave table has {table.shape[1]} columns, not time and {', '.join(COLUMNS)}")
    time, end = table[:, 0], table[-1, 0]
    waves = [(table[:, i], vdd / 2, rising) for _, i, _, rising in EDGES]
    waves += [(table[:, 5] - table[:, 6], 0.0, rising) for rising in (True, False)]
    firsts, periods = [], []
    for wave, level, rising in waves:
        edges = spicerun.crossings(time, wave, level, rising)
        if edges.size < 2:
            raise BenchError(f"{edges.size} edges of a kind in the nominal run: no start for the seeds")
        period = (edges[-1] - edges[0]) / (edges.size - 1)
        first = WARM_SKIP + (edges[-1] - end - WARM_SKIP) % period
        firsts.append(first + period if first < WARM_SKIP + ALIGN_GUARD else first)
        periods.append(period)
    return (max(firsts) + PERIODS * max(periods)) * SLOW_MARGIN + ALIGN_GUARD


# MEASUREMENT
def spacing_error(time, wave_i, wave_q, level, start, rising=True, periods=PERIODS):
    """Mean of (t_Q - t_I) - T/4 over a number of periods from the first I edge after start, in seconds.

    t_I are the I output's crossings of the level in one direction and t_Q the Q output's next crossing after each;
    T is the mean period of the same I edges. A Q edge outside its I period or more than T/8 from its place, or too
    few edges, gives no figure.
    """
    edges_i = spicerun.crossings(time, wave_i, level, rising)
    edges_i = edges_i[edges_i >= start][:periods + 1]
    if edges_i.size < periods + 1:
        raise BenchError(f"{edges_i.size} I edges after {start * 1e9:.3g} ns, not {periods + 1}: no oscillation "
                         "or too short a run")
    edges_q = spicerun.crossings(time, wave_q, level, rising)
    edges_q = edges_q[edges_q > edges_i[0]][:periods]
    if edges_q.size < periods:
        raise BenchError(f"{edges_q.size} Q edges after the first I edge, not {periods}")
    period = (edges_i[-1] - edges_i[0]) / periods
    errors = edges_q - edges_i[:periods] - period / 4
    if np.any(edges_q >= edges_i[1:]) or np.any(np.abs(errors) > period / 8):
        raise BenchError(f"Q edges {np.max(np.abs(errors)) * 1e12:.3g} ps from a quarter period: no quadrature")
    return float(np.mean(errors))


def edge_errors(table, vdd, start):
    """Spacing error of each output edge pair of EDGES and of the ring's phases 0 and 2, from the quad deck's wave.

    The ring's edges are the zero crossings of PH0P - PH0N and PH2P - PH2N, which the d2s follows: rising for
    CLK_IP and falling for CLK_IN.
    """
    if table.shape[1] != 1 + len(COLUMNS):
        raise BenchError(f"the wave table has {table.shape[1]} columns, not time and {', '.join(COLUMNS)}")
    time = table[:, 0]
    for column, name in enumerate(COLUMNS, 1):
        wave = table[time >= start, column]
        if wave.size < 2 or wave.min() > 0.1 * vdd or wave.max() < 0.9 * vdd:
            raise BenchError(f"{name} does not swing from rail to rail after {start * 1e9:.3g} ns")
    found = {name: spacing_error(time, table[:, i], table[:, q], vdd / 2, start, rising)
             for name, i, q, rising in EDGES}
    phase0, phase2 = table[:, 5] - table[:, 6], table[:, 7] - table[:, 8]
    found |= {f"ring_{direction}": spacing_error(time, phase0, phase2, 0.0, start, direction == "rise")
              for direction in ("rise", "fall")}
    return found


def statistic(errors):
    """|mean| + 3 sigma of the per-seed errors, with the mean and the sample sigma."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise BenchError("a spread needs at least two finite per-seed errors")
    mean, sigma = float(np.mean(errors)), float(np.std(errors, ddof=1))
    return abs(mean) + 3 * sigma, mean, sigma


# SIMULATION
def lock_point(cor):
    """Band and VCTRL at which the ring of the ring bench runs at 4.0 GHz, from its own runs at the corner.

    The search measures its band at mid window; one more run adds a point on either side.
    """
    low, high = spicerun.window(cor.vdd)
    middle = (low + high) / 2
    searched = {}
    band = mode_ring.band_search(cor, TARGET, searched)
    below, above = mode_ring.tune(cor, band, [middle - TUNE_STEP, middle + TUNE_STEP], "quad_tune")
    vctrl, _ = mode_ring.crossing_gain([middle - TUNE_STEP, middle, middle + TUNE_STEP],
                                       [below, searched[band], above], TARGET)
    return band, vctrl


def simulate(cor, band, vctrl, seed, name, start=None, operating=False, nominal=None, end=None):
    """One run of the quad deck: the held start, or from the .ic lines of start up to end; returns the run.

    With operating set, the run stops at its operating point and writes only operating.txt; with nominal, the
    node voltages of the nominal operating point, that point starts from them. The held start's transient goes on
    to phase 0's first crossing of mid-rail after its planned end (ALIGNED START).
    """
    text, _ = instances(cor.netlist.read_text(), (spicerun.ROOT / "spice" / "mamvo_ring.spice").read_text(), seed,
                        cor.sigvt_1fin)
    folder = cor.folder / "instances" / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "instances.spice"
    path.write_text(text)
    initial = folder / "start.spice"
    if start is not None:
        initial.write_text(start + SOURCE_STEPPING)
    else:
        initial.write_text(HELD + (SOURCE_STEPPING if nominal is None else hints(nominal)))
    skip = SKIP if start is None else WARM_SKIP
    for steps in (2 * STEPS_PER_PERIOD,) if cor.temp < COLD else (STEPS_PER_PERIOD, 2 * STEPS_PER_PERIOD):
        # The run ends on a whole step: a last step that lands just short of the end collapses.
        step = float(f"{1 / (TARGET * steps):.6g}")
        if end is None:
            end = skip + (PERIODS + 1) * SLOW_MARGIN / TARGET
        stop = step * (1 if operating else np.ceil(end / step))
        # Phase 0 crosses mid-rail twice a period, so a period more always holds a crossing.
        tran = stop if start is not None or operating else step * np.ceil((end + SLOW_MARGIN / TARGET) / step)
        params = {"vctrl": f"{vctrl:.6g}", "tenable": f"{ENABLE:.6g}", "tstep": f"{step:.6g}",
                  "tstop": f"{tran:.6g}", "tsave": f"{0 if operating else 0.8 * skip:.6g}",
                  "talign": f"{stop:.6g}", "warm": int(start is not None), "operating": int(operating)}
        params |= {f"band{bit}": (band >> bit) & 1 for bit in range(mode_ring.BITS)}
        before = spicerun.cpu_seconds()
        try:
            run = spicerun.simulate(cor, "quad", name, params, extra=[path, initial],
                                    stop=None if operating else stop)
        except BenchError as error:
            if "timestep too small" not in str(error).lower():
                raise
            print(f"{name}: the step collapsed with {steps} steps a period after "
                  f"{spicerun.cpu_seconds() - before:.1f} CPU s; run again with twice the steps", file=sys.stderr)
            failure = error
            continue
        if operating:
            print(f"{name}: operating point in {run.cpu_seconds:.1f} CPU s", file=sys.stderr)
        else:
            last = run.table()[-1, 0] if start is None else stop
            print(f"{name}: {last * 1e9:.4g} ns in {run.cpu_seconds:.1f} CPU s", file=sys.stderr)
        return run
    raise failure


def operating_point(cor, band, vctrl, seed, name, nominal=None):
    """Node voltages at the held start's operating point, with the seed's offsets or none; from nominal when given."""
    run = simulate(cor, band, vctrl, seed, name, operating=True, nominal=nominal)
    return node_voltages(read_text(run.folder / "operating.txt"))


def read_text(path):
    """A file that a run must have written."""
    if not path.exists():
        raise BenchError(f"{path} is missing")
    return path.read_text()


# MODE
def run():
    cor = spicerun.corner()
    band, vctrl = lock_point(cor)
    print(f"lock point: band {band}, VCTRL {vctrl:.4f} V after {spicerun.cpu_seconds():.1f} CPU s", file=sys.stderr)

    # Mismatch off
    nominal_run = simulate(cor, band, vctrl, None, "nominal")
    table = nominal_run.table()
    nominal = edge_errors(table, cor.vdd, SKIP)
    edges = spicerun.crossings(table[:, 0], table[:, 1], cor.vdd / 2)
    edges = edges[edges >= SKIP][:PERIODS + 1]
    figure("frequency_ghz", PERIODS / (edges[-1] - edges[0]) / 1e9, 5)
    for name, *_ in EDGES:
        figure(f"spacing_nominal_{name}_ps", nominal[name] * 1e12, 4)
    worst = max((nominal[name] for name, *_ in EDGES), key=abs)
    figure("spacing_nominal_ps", worst * 1e12, 4)
    if abs(worst) >= NOMINAL_LIMIT:
        print(f"spacing error with mismatch off is {worst * 1e12:.3g} ps, over the plan's "
              f"{NOMINAL_LIMIT * 1e12:.3g} ps", file=sys.stderr)
    last = node_voltages(read_text(nominal_run.folder / "last.txt"))
    end = warm_stop(table, cor.vdd)
    held = operating_point(cor, band, vctrl, None, "nominal_operating")

    # Seeds
    errors = {name: [] for name in nominal}
    for seed in SEEDS:
        start = warm_start(last, held, operating_point(cor, band, vctrl, seed, f"seed{seed}_operating", held))
        found = edge_errors(simulate(cor, band, vctrl, seed, f"seed{seed}", start, end=end).table(), cor.vdd, WARM_SKIP)
        for name, error in found.items():
            errors[name].append(error)
        print(f"seed {seed}: " + " ".join(f"{name} {error * 1e12:+.3f}" for name, error in found.items()) + " ps",
              file=sys.stderr)

    # Figure
    # Each output edge pair gets its own statistic and the worst is the figure, so no edge is averaged away.
    spreads = {name: statistic(errors[name]) for name, *_ in EDGES}
    for name, (spread, _, _) in spreads.items():
        figure(f"spacing_3sigma_{name}_ps", spread * 1e12, 4)
    name = max(spreads, key=lambda key: spreads[key][0])
    spread, mean, sigma = spreads[name]
    print(f"the {name} edges set the figure", file=sys.stderr)
    figure("spacing_3sigma_ps", spread * 1e12, 4)
    figure("spacing_mean_ps", mean * 1e12, 4)
    figure("spacing_sigma_ps", sigma * 1e12, 4)

    # Shares of the ring and of the output paths
    # The path's share is the output's error less the ring's at the same edge: the I path against the Q path.
    ring = max(statistic(errors[edge])[2] for edge in ("ring_rise", "ring_fall"))
    paths = max(statistic(np.subtract(errors[name], errors[RING_EDGE[name]]))[2] for name, *_ in EDGES)
    figure("spacing_ring_sigma_ps", ring * 1e12, 4)
    figure("spacing_paths_sigma_ps", paths * 1e12, 4)
    figure("cpu_s", spicerun.cpu_seconds(), 4)
