import re
import sys
from dataclasses import dataclass

import numpy as np

import lockpoint
import mode_loop
import mode_pfdcp
import spicerun
from model import loop as core, loopfilter
from spicerun import BenchError, figure

# OPERATING POINT
# Integer mode at 4.0 GHz with the modulator held
REFERENCE = 250e6
RATIO = 16
TARGET = RATIO * REFERENCE

# INTEGRATION
# Output timing PSD from 10 kHz to 125 MHz on a log grid; twice the points move rj_ps by far less than 1%.
LOW = 10e3
HIGH = 125e6
GRID_POINTS = 400
# The phase-noise table in the run folder, which plot_phase_noise.py draws
TABLE = "phase_noise.txt"
BOLTZMANN = 1.380649e-23

# NOISE ANALYSES
# Node sweeps run from 10 kHz to 1 THz, past the node bandwidths of the kit's gates, at 3 points a decade: each
# point costs a solve and a noise evaluation of the whole deck, and 20 a decade move a node's integral by under
# 0.1%. The pump's sweep (one output) runs from 1 kHz at 20 a decade.
SWEEP = "dec 3 1e4 1e12"
# The pump's current noise is summed over this many reference harmonics for each unit of the overlap's duty
# cycle; the rest of the window's power takes the spectrum at its top.
HARMONICS_PER_DUTY = 4

# FRONT END RUN
# FB follows REF by FB_LAG, so that each path's nodes switch apart from the other's, and DN's pulse is the reset
# overlap, both sources on. The second edge is measured, after a cycle from the reset state.
FIRST_EDGE = 1e-9
FB_LAG = 100e-12
FRONT_STEP = 0.5e-12
FRONT_MAX_STEP = 5e-12
FRONT_TAIL = 0.5e-9

# OUTPUT AND DIVIDER RUN
# Ideal phases through kit inverters at 4.0 GHz. The divider's last DIVCLK edge in the run is measured, the one
# that ends its first count after power-up: that count is short (12 periods at tt, 11.5 from a glitch during the
# supply ramp at ss), but the edge takes the same path as every other, and a count of 16 after it would double
# the run. It must come at least FIRST_COUNT periods after the phases start.
RAMP = 100e-12
PHASE_DELAY = 150e-12
PHASE_EDGE = 10e-12
# Steps as in the divider bench, which found 4 ps to move DIVCLK's edges by under 2 ps.
OUTPUT_STEP = 1e-12
OUTPUT_MAX_STEP = 4e-12
FIRST_COUNT = 4
# The first DIVCLK edge comes within this time of the phases' start (0.34 ns at tt).
FIRST_DIVCLK = 0.5e-9
# The run first stops this many periods after FIRST_DIVCLK, past the measured edge at tt and ff (12 periods after
# the first), and runs again to RATIO periods only if that edge is not in it. Up to the shorter stop both runs
# take the same steps, so the measured edge and its state are the same.
SHORT_COUNT = 12.5
# The state for the node noise is taken this long before the input edge that starts the measured path.
STATE_LEAD = 20e-12


def describe(text):
    # Descriptions go to stderr, so that signoff reads no number from them.
    print(f"noise: {text}", file=sys.stderr, flush=True)


# SPECTRA
def grid(low=LOW, high=HIGH, points=GRID_POINTS):
    return np.geomspace(low, high, points)


def band_power(offset, psd, low=LOW, high=HIGH):
    """Integral of a one-sided PSD over low to high, trapezoidal in log frequency; points outside count nothing."""
    offset, psd = np.asarray(offset, float), np.asarray(psd, float)
    if offset.shape != psd.shape or offset.size < 2 or np.any(np.diff(offset) <= 0):
        raise BenchError("a band integral needs rising offsets and one PSD value at each")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise BenchError("a PSD holds a negative or non-finite value")
    inside = (offset >= low * (1 - 1e-12)) & (offset <= high * (1 + 1e-12))
    if np.count_nonzero(inside) < 2:
        return 0.0
    frequency, density = offset[inside], psd[inside]
    integrand = density * frequency
    return float(np.sum((integrand[1:] + integrand[:-1]) * np.diff(np.log(frequency))) / 2)


def spectrum_at(frequency, density, offset):
    """A measured one-sided spectrum at other frequencies, log-log between points and held beyond its ends."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise BenchError("a noise spectrum needs rising frequencies and positive densities")
    return np.exp(np.interp(np.log(np.asarray(offset, float)), np.log(frequency), np.log(density)))


def read_spectrum(path):
    """Frequency and one-sided density from a .noise wrdata file: V^2/Hz, A^2/Hz through the 1-ohm sense, or s^2/Hz
    from a timing source."""
    table = spicerun.read_table(path)
    if table.shape[1] != 2:
        raise BenchError(f"{path} holds {table.shape[1]} columns, not frequency and onoise_spectrum")
    frequency, density = table[:, 0], table[:, 1] ** 2
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise BenchError(f"{path} holds a frequency or a density that is not positive")
    return frequency, density


# PUMP
def overlap_psd(offset, frequency, density, width, reference=REFERENCE):
    """Current noise that the pump puts into the filter when it conducts only in the reset overlap.

    The noise of both sources is gated by a pulse of the overlap's width once a reference cycle. A rectangular
    window of duty d = width * fref has Fourier coefficients c_k = d sinc(k d), so the gated PSD at f is the sum of
    |c_k|^2 S(|f + k fref|). A slow (flicker) part is scaled by d^2 and a white part by the sum of all |c_k|^2, d.
    The bias's noise reaches VCTRL only through the pump's on time, so it is scaled the same way.
    """
    duty = width * reference
    if not 0 < duty < 1:
        raise BenchError(f"a reset overlap of {width * 1e12:.3g} ps is no pulse within the reference period")
    count = int(np.ceil(HARMONICS_PER_DUTY / duty))
    harmonics = np.arange(-count, count + 1)
    weights = (duty * np.sinc(harmonics * duty)) ** 2
    offset = np.asarray(offset, float)
    shifted = np.abs(offset[:, None] + harmonics[None, :] * reference)
    gated = spectrum_at(frequency, density, shifted) @ weights
    rest = duty - weights.sum()
    return gated + rest * density[-1]


# FILTER
def resistor_psd(loop_filter, temperature):
    """R1's thermal voltage noise, one-sided, in V^2/Hz."""
    return 4 * BOLTZMANN * (temperature + 273.15) * loop_filter.r1


def resistor_to_vctrl(offset, loop_filter):
    """VCTRL per volt of noise in series with R1, the pump open: C1/(C1 + C2) through R1 and C1 in series with C2."""
    s = 2j * np.pi * np.asarray(offset, float)
    r1, c1, c2 = loop_filter.r1, loop_filter.c1, loop_filter.c2
    return c1 / (c1 + c2) / (1 + s * r1 * c1 * c2 / (c1 + c2))


# EDGES
def slopes(header, table, wanted, start, stop, level):
    """Slope in V/s, signed, of each wanted column at its last crossing of level from start to stop, either way.

    Columns that do not cross in that span are left out: they are not on the edge's path.
    """
    if len(header) != table.shape[1] or header[0] != "time":
        raise BenchError(f"{len(header)} names against {table.shape[1]} columns")
    time = table[:, 0]
    found = {}
    for name in wanted:
        if name not in header:
            raise BenchError(f"no column {name} in the run")
        wave = table[:, header.index(name)]
        crossing = np.concatenate([spicerun.crossings(time, wave, level, rising) for rising in (True, False)])
        crossing = crossing[(crossing >= start) & (crossing <= stop)]
        if crossing.size == 0:
            continue
        at = crossing.max()
        slope = float(np.interp(at, time, np.gradient(wave, time)))
        if not np.isfinite(slope) or slope == 0:
            raise BenchError(f"{name} crosses at {at:.4g} s with no slope")
        found[name] = slope
    if not found:
        raise BenchError(f"no node crosses from {start:.4g} s to {stop:.4g} s")
    return found


def timing_source(name, slopes):
    """A behavioural source whose voltage is the edge's timing error in s: the sum of -v / slope over the path.

    A node's noise v moves its crossing by -v / slope. The source loads no node and adds no noise, and one .noise
    of its output gives the path's timing PSD with the nodes' correlations in it.
    """
    terms = " ".join(f"{'-' if slope > 0 else '+'} v({node}) / {abs(slope):.6e}" for node, slope in slopes.items())
    return f"b{name} timing_{name} 0 v = {terms}"


def edge_jitter(frequency, density):
    """rms timing of one edge in s from its path's timing PSD (s^2/Hz) over the whole sweep.

    The node noise is taken at a held state, where a node that the circuit refreshes every cycle (a keeper's
    inner node, a latch held by leakage) gathers its kT/C at low frequency. So the whole integral counts as
    the edge's own variance, and the edges are taken as independent from one to the next.
    """
    return float(np.sqrt(band_power(frequency, density, frequency[0], frequency[-1])))


def white_timing_psd(sigma, rate):
    """One-sided PSD of independent edge timings of rms sigma sampled at rate, flat below rate/2."""
    return 2 * sigma ** 2 / rate


# LOOP
@dataclass
class Inputs:
    """What the output timing PSD is made of, at one corner and lock point."""
    ring: object                  # timing_psd(offset) of the free-running ring, s^2/Hz
    pump: object                  # current noise into the filter, A^2/Hz, as a function of offset
    resistor: float               # R1's thermal noise, V^2/Hz
    loop_filter: object
    icp: float                    # A, mean of up and down at the code and VCTRL
    kvco: float                   # Hz/V at lock
    reference_edges: object       # timing PSD of the PFD and divider edges, s^2/Hz, as a function of offset
    output_edges: object          # timing PSD of the d2s and output buffer edges, s^2/Hz, as a function of offset
    ratio: float = RATIO
    reference: float = REFERENCE

    @property
    def carrier(self):
        return self.ratio * self.reference


SOURCES = ("ring", "pump", "filter", "pfd_div", "buffer")


def output_psd(offset, inputs, gain=None):
    """Output timing PSD of each source in s^2/Hz, one-sided; gain is the open loop, the model's by default.

    In timing units the divider is unity: reference-side edges reach the output through G/(1+G), the pump's
    current through G/(Icp fref (1+G)), VCTRL noise through Kvco/(s f0) and 1/(1+G), the ring through 1/(1+G),
    and the output path adds its own edges unfiltered.
    """
    offset = np.asarray(offset, float)
    if gain is None:
        gain = core.open_loop(offset, inputs.icp, inputs.kvco, inputs.ratio, inputs.loop_filter, inputs.reference)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    to_timing = (inputs.kvco / (2 * np.pi * offset * inputs.carrier)) ** 2
    psd = {"ring": inputs.ring.timing_psd(offset) * high_pass,
           "pump": inputs.pump(offset) * low_pass / (inputs.icp * inputs.reference) ** 2,
           "filter": inputs.resistor * np.abs(resistor_to_vctrl(offset, inputs.loop_filter)) ** 2 * to_timing * high_pass,
           "pfd_div": inputs.reference_edges(offset) * low_pass,
           "buffer": inputs.output_edges(offset) * np.ones_like(offset)}
    for name, values in psd.items():
        if values.shape != offset.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise BenchError(f"the {name} source gives no finite PSD at every offset")
    return psd


def jitter(offset, psd):
    """rms jitter in s of each source and of their sum over the band, and each source's share of the variance in %."""
    power = {name: band_power(offset, values) for name, values in psd.items()}
    total = sum(power.values())
    if not total > 0:
        raise BenchError("the sources give no jitter in the band")
    rms = {name: float(np.sqrt(value)) for name, value in power.items()}
    shares = {name: 100 * value / total for name, value in power.items()}
    return float(np.sqrt(total)), rms, shares


def phase_noise(offset, psd, carrier):
    """L(f) in dBc/Hz of each source and the total: S_phi / 2 with S_phi = (2 pi f0)^2 S_tau."""
    table = {name: 10 * np.log10((2 * np.pi * carrier) ** 2 * values / 2) for name, values in psd.items()}
    table["total"] = 10 * np.log10((2 * np.pi * carrier) ** 2 * sum(psd.values()) / 2)
    return table


def write_table(path, offset, table):
    names = list(table)
    rows = np.column_stack([offset] + [table[name] for name in names])
    header = "offset_hz " + " ".join(f"{name}_dbc_hz" for name in names)
    np.savetxt(path, rows, fmt="%.6e", header=header, comments="")
    return path


def read_phase_noise(path):
    """Offsets and the L(f) columns of a table that write_table wrote."""
    path = spicerun.Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 3 or names[0] != "offset_hz":
        raise BenchError(f"{path} has no header of offsets and sources")
    try:
        rows = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} is empty, truncated or not finite")
    return rows[:, 0], {name.removesuffix("_dbc_hz"): rows[:, column] for column, name in enumerate(names[1:], 1)}


# SIMULATIONS
def sources(cor, name):
    folder = cor.folder / "sources" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def bias_file(cor, vctrl, name, card):
    """The DC sweep's idle bias and pump nodes at this VCTRL, as .ic or .nodeset cards."""
    path = sources(cor, name) / "bias.spice"
    path.write_text(mode_pfdcp.bias_hints(cor, vctrl).replace(".ic ", f"{card} "))
    return path


def probe_file(cor, name, paths, check=()):
    """Timing sources of each path and a .control block with one noise analysis each, path P's spectrum in P.txt.

    The nodes in check, if any, are printed from an operating point first.
    """
    lines = [timing_source(path, found) for path, found in paths.items()]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if check:
        lines += ["op", "print " + " ".join(f"v({node})" for node in check)]
    for path in paths:
        lines += [f"noise v(timing_{path}) vdd {SWEEP}", "setplot previous", f"wrdata {path}.txt onoise_spectrum"]
    file = sources(cor, name) / "probes.spice"
    file.write_text("\n".join(lines + [".endc"]) + "\n")
    return file


def path_spectra(run, paths):
    return {path: read_spectrum(run.folder / f"{path}.txt") for path in paths}


def transient(cor, deck, name, params, extra, stop, data):
    run = spicerun.simulate(cor, deck, name, params, extra=extra)
    header, table = mode_loop.read_state(run.folder / data)
    header = [node[2:-1] if node.startswith("v(") and node.endswith(")") else node for node in header]
    if table[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {table[-1, 0]:.4g} s of {stop:.4g} s; see {run.folder / 'run.log'}")
    return run, header, table


def first_after(time, wave, level, after, rising):
    found = spicerun.crossings(time, wave, level, rising)
    found = found[found > after]
    if found.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing after {after:.4g} s")
    return float(found[0])


def pump_noise(cor, vctrl, code):
    """Current noise of bias and pump into VCTRL with both sources on: frequency and A^2/Hz."""
    params = {"vlock": f"{vctrl:.6g}", **mode_pfdcp.code_bits(code)}
    run = spicerun.simulate(cor, "noise_pump", "noise_pump", params, extra=[bias_file(cor, vctrl, "noise_pump", ".nodeset")])
    return run, read_spectrum(run.folder / "pump.txt")


def front_edges(cor, vctrl, code):
    """Reset overlap width and the edge timing PSD of the PFD's UP and DN paths at lock.

    The up source follows UPB and the down source DN, so each path runs from its input pin to that output.
    """
    params = {"vlock": f"{vctrl:.6g}", "fref": REFERENCE, "first_edge": FIRST_EDGE, "fb_lag": FB_LAG,
              **mode_pfdcp.code_bits(code)}
    edge = FIRST_EDGE + 1 / REFERENCE
    stop = edge + FRONT_TAIL
    tran = params | {"tstep": FRONT_STEP, "tstop": f"{stop:.6g}", "tmax": FRONT_MAX_STEP}
    run, header, table = transient(cor, "noise_front_tran", "noise_front_tran", tran,
                                   [bias_file(cor, vctrl, "noise_front_tran", ".ic")], stop, "front.txt")
    time, level = table[:, 0], cor.vdd / 2
    column = lambda name: table[:, header.index(name)]

    # RESET OVERLAP
    widths = [mode_pfdcp.pulse_widths(time, column(name), level, edge - 0.1e-9, stop) for name in ("up", "dn")]
    if any(width.size != 1 for width in widths):
        raise BenchError("expected one UP and one DN pulse after the measured edge")
    if not widths[0][0] > widths[1][0]:
        raise BenchError("the UP pulse is not the longer one with FB late: up and down are swapped")
    width = float(widths[1][0])

    # PATHS
    paths = {}
    for side, pin, output, rising in (("u", "ref", "upb", False), ("d", "fb", "dn", True)):
        start = first_after(time, column(pin), level, edge - 0.1e-9, True)
        end = first_after(time, column(output), level, start, rising)
        nodes = [name for name in header if name.startswith(f"xpfd.{side}")] + [output]
        paths[side] = slopes(header, table, nodes, start, end, level)
        describe(f"PFD {pin} to {output}: {(end - start) * 1e12:.1f} ps through {len(paths[side])} nodes")

    # NODE NOISE
    # The pump's net charge follows UP's start less DN's, so the PFD's timing is UP's path less DN's, each node's
    # slope turned over on DN's side.
    difference = {"pfd": paths["u"] | {node: -slope for node, slope in paths["d"].items()}}
    noise = pfd_noise(cor, difference)
    return width, path_spectra(noise[-1], difference)["pfd"], paths, [run] + noise


# PFD OPERATING POINT
# Both latches set and the reset pending: the state that the deck's hold gives at every corner
HELD_NODES = {"xpfd.u_q": 1, "xpfd.d_q": 1, "upb": 0, "dnb": 0}


def pfd_noise(cor, difference):
    """The PFD's timing noise at its held state, which the run's printed operating point must show."""
    probes = probe_file(cor, "noise_pfd_op", difference, check=HELD_NODES)
    run = spicerun.simulate(cor, "noise_pfd_op", "noise_pfd_op", extra=[probes])
    held = node_levels(run.log, HELD_NODES)
    wrong = [node for node, high in HELD_NODES.items()
             if node not in held or abs(held[node] - high * cor.vdd) > 0.1 * cor.vdd]
    if wrong:
        raise BenchError(f"the PFD's noise operating point has {', '.join(wrong)} off its rail; see {run.folder / 'run.log'}")
    return [run]


def node_levels(log, nodes):
    """Node voltages that a print of v(node) wrote to the log."""
    found = {}
    for node in nodes:
        match = re.search(rf"^\s*v\({re.escape(node)}\)\s*=\s*([-+\d.eE]+)", log, re.M)
        if match:
            found[node] = float(match[1])
    return found


def state_file(cor, name, header, table, at):
    """.nodeset of every node voltage of a transient at one time."""
    lines = []
    for column, node in enumerate(header):
        if node == "time" or "#" in node or "(" in node:
            continue
        lines.append(f".nodeset v({node})={np.interp(at, table[:, 0], table[:, column]):.6g}")
    path = sources(cor, name) / "state.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def output_edges(cor):
    """Edge timing PSDs of the output path (d2s and buffer to CLK_IP) and of the divider (its d2s to DIVCLK).

    Both paths start at the same rising edge of phase_p, the one that ends the measured count.
    """
    period = 1 / TARGET
    runs = []
    for stop in output_stops(period):
        params = {"fout": TARGET, "tramp": RAMP, "tdelay": PHASE_DELAY, "tedge": PHASE_EDGE, "tstep": OUTPUT_STEP,
                  "tstop": f"{stop:.6g}", "tmax": OUTPUT_MAX_STEP}
        run, header, table = transient(cor, "noise_output_tran", "noise_output_tran", params, [], stop, "output.txt")
        runs.append(run)
        time, level = table[:, 0], cor.vdd / 2
        column = lambda name: table[:, header.index(name)]

        # EDGES
        phases = spicerun.crossings(time, column("phase_p"), level)
        divclk = spicerun.crossings(time, column("divclk"), level)
        edge = counted_edge(phases, divclk)
        if edge is not None:
            break
    else:
        raise BenchError(f"no DIVCLK edge {FIRST_COUNT} periods after the phases start: the divider does not count")

    # PATHS
    start = float(phases[phases < edge][-1])
    output = first_after(time, column("clk_ip"), level, start, True)
    output_nodes = [name for name in header if name.startswith(("xd2s_ip.", "xobuf_ip."))] + ["ip", "clk_ip"]
    divider_nodes = [name for name in header if name.startswith(("xd2s_div.", "xdiv."))] + ["divin", "divclk"]
    paths = {"output": slopes(header, table, output_nodes, start, output, level),
             "divider": slopes(header, table, divider_nodes, start, edge, level)}
    describe(f"phase to CLK_IP: {(output - start) * 1e12:.1f} ps through {len(paths['output'])} nodes; phase to DIVCLK: "
             f"{(edge - start) * 1e12:.1f} ps through {len(paths['divider'])} nodes")

    # NODE NOISE
    # The state just before the phase edge, with the ideal phases held at their levels then
    before = start - STATE_LEAD
    levels = {"level_p": f"{np.interp(before, time, column('clock_p')):.6g}",
              "level_n": f"{np.interp(before, time, column('clock_n')):.6g}"}
    files = [state_file(cor, "noise_output_op", header, table, before), probe_file(cor, "noise_output_op", paths)]
    noise = spicerun.simulate(cor, "noise_output_op", "noise_output_op", levels, extra=files)
    return path_spectra(noise, paths), paths, runs + [noise]


def output_stops(period):
    """Stops of the output run: the shorter one first, then the whole count."""
    return (PHASE_DELAY + FIRST_DIVCLK + SHORT_COUNT * period, PHASE_DELAY + FIRST_DIVCLK + RATIO * period)


def counted_edge(phases, divclk):
    """The last DIVCLK edge of a run if it comes FIRST_COUNT periods or more after the phases start, else None."""
    if phases.size <= FIRST_COUNT or not np.any(divclk > phases[FIRST_COUNT]):
        return None
    return float(divclk[-1])


# MODE
def run():
    cor = spicerun.corner()
    describe("random jitter and phase noise are estimates from simulated sensitivities and device noise: ngspice has "
             "no periodic noise analysis and its devices are silent in transient")
    try:
        import ringnoise
    except ImportError as error:
        raise BenchError(f"the ring's noise (bench/ringnoise.py) is missing: {error}") from None
    try:
        loop_filter = loopfilter.read_filter().at(cor.rscale, cor.cscale)
    except loopfilter.FilterError as error:
        raise BenchError(str(error)) from None
    cpu = {}

    # LOCK POINT
    before = spicerun.cpu_seconds()
    band, controls, curve, vctrl, gain = lockpoint.lock_band(cor, TARGET)
    code, unit = lockpoint.pump_code(cor, gain, RATIO)
    icp = mode_loop.pump_fit(cor).current(code, vctrl)
    cpu["lock"] = spicerun.cpu_seconds() - before
    figure("band", band)
    figure("kvco_ghz_per_v", gain / 1e9)
    figure("vctrl_lock_v", vctrl)
    figure("icp_code", code)
    figure("icp_ua", icp * 1e6)
    bandwidth, margin = core.crossover(icp, gain, RATIO, loop_filter, REFERENCE)
    describe(f"lock point: band {band} from {controls.size} curve points, VCTRL {vctrl:.4f} V, {gain / 1e9:.3f} GHz/V, "
             f"code {code} of a {unit * 1e6:.3f} uA unit; the model's loop crosses over at {bandwidth / 1e6:.2f} MHz "
             f"with {margin:.1f} degrees")

    # RING
    before = spicerun.cpu_seconds()
    ring = ringnoise.ring_noise(cor, band, vctrl)
    cpu["ring"] = spicerun.cpu_seconds() - before
    describe(f"ring noise measured at {ring.frequency / 1e9:.4f} GHz")

    # PUMP, BIAS AND FILTER
    pump_run, (frequency, density) = pump_noise(cor, vctrl, code)
    width, pfd, pfd_paths, front_runs = front_edges(cor, vctrl, code)
    cpu["pump"] = pump_run.cpu_seconds
    describe(f"pump and bias: {np.sqrt(spectrum_at(frequency, density, 1e6)[()]) * 1e12:.3g} pA/rtHz at 1 MHz with both "
             f"sources on, gated by a {width * 1e12:.1f} ps overlap ({width * REFERENCE * 100:.2f}% duty)")
    figure("reset_ps", width * 1e12)

    # EDGES
    output, output_paths, output_runs = output_edges(cor)
    cpu["pfd"] = sum(run.cpu_seconds for run in front_runs)
    cpu["output_divider"] = sum(run.cpu_seconds for run in output_runs)

    sigma = {path: edge_jitter(*spectrum) for path, spectrum in (output | {"pfd": pfd}).items()}

    def edges(paths, rate):
        return lambda offset: sum(white_timing_psd(sigma[path], rate) for path in paths) * np.ones_like(offset)

    inputs = Inputs(ring=ring, pump=lambda offset: overlap_psd(offset, frequency, density, width),
                    resistor=resistor_psd(loop_filter, cor.temp), loop_filter=loop_filter, icp=icp, kvco=gain,
                    reference_edges=edges(["pfd", "divider"], REFERENCE), output_edges=edges(["output"], TARGET))
    for side, label in (("pfd", "PFD, UPB less DN"), ("divider", "phase to DIVCLK"), ("output", "phase to CLK_IP")):
        describe(f"{label}: {sigma[side] * 1e15:.1f} fs rms an edge")

    # JITTER
    offset = grid()
    psd = output_psd(offset, inputs)
    total, rms, shares = jitter(offset, psd)
    figure("rj_ps", total * 1e12)
    for name in SOURCES:
        figure(f"share_{name}_pct", shares[name])
        figure(f"rj_{name}_ps", rms[name] * 1e12)
    figure("edge_pfd_fs", sigma["pfd"] * 1e15)
    figure("edge_divider_fs", sigma["divider"] * 1e15)
    figure("edge_output_fs", sigma["output"] * 1e15)
    table = write_table(cor.folder / TABLE, offset, phase_noise(offset, psd, TARGET))
    describe(f"phase-noise table in {table}")

    # RING CROSS-CHECK
    # It binds no row, so a ring noise without it gives no check figures rather than failing the bench.
    missing = [key for key in ("estimate_ps", "transient_ps", "periods") if key not in ring.check]
    if missing:
        describe(f"the ring's trrandom cross-check did not run here (its record lacks {', '.join(missing)}); "
                 "make noise-check-tt runs it")
    else:
        figure("check_estimate_ps", ring.check["estimate_ps"])
        figure("check_transient_ps", ring.check["transient_ps"])
        describe(f"the ring's trrandom cross-check over {ring.check['periods']} periods binds no row")

    # CPU
    for name, seconds in cpu.items():
        figure(f"{name}_cpu_s", seconds)
    figure("cpu_s", spicerun.cpu_seconds())
