from pathlib import Path

import numpy as np
import pytest

import ringnoise as rn
from spicerun import BenchError

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12
VDD = 0.7


def close(found, expected, rel):
    """Relative agreement, with no absolute tolerance: these values are far below pytest's default of 1e-12."""
    found, expected = np.asarray(found, float), np.asarray(expected, float)
    return found.shape == expected.shape and bool(np.all(np.abs(found - expected) <= rel * np.abs(expected)))


def ring_edges(kicks, periods=40, drift=0.0, noise=0.0, seed=1):
    """Sixteen edge classes of an ideal ring, each edge shifted by every planted step before it.

    kicks: (time, lasting step, tail share, tail time constant in periods); a tail share r leaves r of the step
    still to come, decaying with the time constant. drift adds a slow quadratic background in seconds.
    """
    generator = np.random.default_rng(seed)
    classes = []
    for index in range(16):
        edges = index * PERIOD / 16 + 0.3 * PERIOD + np.arange(periods) * PERIOD
        shift = drift * ((edges - edges[0]) / (periods * PERIOD)) ** 2
        for time, step, share, tail in kicks:
            after = edges > time
            shift += after * step * (1 - share * np.exp(-np.clip(edges - time, 0, None) / (tail * PERIOD)))
        classes.append(edges + shift + noise * generator.standard_normal(periods))
    return classes


def crossing_delay(charge, current, capacitance, threshold):
    """Crossing time of a node charged by a constant current from 0 V, with a charge added at the start."""
    return (threshold - charge / capacitance) * capacitance / current


# STEP FIT


def test_a_kick_on_a_ramp_advances_the_ring_by_its_charge_over_the_current():
    current, capacitance, charge = 50e-6, 20e-15, 0.5e-15
    advance = crossing_delay(charge, current, capacitance, VDD / 2) - crossing_delay(0, current, capacitance, VDD / 2)
    assert close(advance, -charge / current, 1e-9)
    kicks = [rn.Kick("outp", ((8.3 * PERIOD, charge),), rn.FAST), rn.Kick("outp", ((9.1 * PERIOD, -charge),), rn.FAST)]
    classes = ring_edges([(8.3 * PERIOD, advance, 0, 1), (9.1 * PERIOD, -advance, 0, 1)], drift=0.3e-12)
    steps, residual, _, period = rn.step_fit(classes, kicks, PERIOD)
    assert close(steps / np.array([kick.charge for kick in kicks]), [-1 / current, -1 / current], 1e-3)
    assert not close(steps / np.array([kick.charge for kick in kicks]), [1 / current, 1 / current], 0.5)
    assert close(period, PERIOD, 1e-4)
    assert residual < 5e-15


def test_steps_of_both_signs_read_back_under_noise():
    planted = [0.4e-12, -0.25e-12, 0.02e-12, -0.6e-12]
    times = [8.2, 9.0, 9.7, 10.5]
    kicks = [rn.Kick("outp", ((time * PERIOD, 1e-15),), rn.FAST) for time in times]
    classes = ring_edges([(time * PERIOD, step, 0, 1) for time, step in zip(times, planted)], noise=3e-15)
    steps, residual, _, _ = rn.step_fit(classes, kicks, PERIOD)
    assert np.all(np.abs(steps - planted) < 5e-15)
    assert residual < 5e-15


def test_a_slow_kick_reads_its_lasting_step_from_its_tail():
    tail = rn.TAILS[12]
    start = 8.3 * PERIOD
    kicks = [rn.Kick("phead", ((start, 0.1e-15), (start + PERIOD / 4, 0.1e-15)), rn.SLOW),
             rn.Kick("outp", ((13.4 * PERIOD, 0.5e-15),), rn.FAST)]
    classes = ring_edges([(start + PERIOD / 4, 0.7e-12, 0.6, tail), (13.4 * PERIOD, -0.3e-12, 0, 1)])
    steps, _, tails, _ = rn.step_fit(classes, kicks, PERIOD)
    assert tails["phead"] == pytest.approx(tail)
    assert np.all(np.abs(steps - [0.7e-12, -0.3e-12]) < 2e-15)


def test_a_slow_pair_of_opposite_kicks_shares_one_step_under_a_drift():
    tail = rn.TAILS[10]
    first, second = 9.3 * PERIOD, 12.6 * PERIOD
    kicks = [rn.Kick("nfloor", ((first, -0.1e-15), (first + PERIOD / 4, -0.1e-15)), rn.SLOW),
             rn.Kick("nfloor", ((second, 0.1e-15), (second + PERIOD / 4, 0.1e-15)), rn.SLOW)]
    planted = -1.4e-12
    classes = ring_edges([(first + PERIOD / 4, planted, 0.5, tail), (second + PERIOD / 4, -planted, 0.5, tail)],
                         periods=24, drift=0.2e-12)
    steps, _, _, _ = rn.step_fit(classes, kicks, PERIOD)
    assert close(steps, [planted, -planted], 0.01)
    assert close(steps / np.array([kick.charge for kick in kicks]), [7e3, 7e3], 0.01)


def test_a_lost_edge_fails():
    kicks = [rn.Kick("outp", ((8.3 * PERIOD, 0.5e-15),), rn.FAST)]
    classes = ring_edges([(8.3 * PERIOD, 0.1e-12, 0, 1)])
    classes[3] = np.delete(classes[3], 20)
    with pytest.raises(BenchError):
        rn.step_fit(classes, kicks, PERIOD)


def test_a_kick_phase_counts_from_the_last_rising_edge_of_ph0p():
    reference = 0.1e-12 + np.arange(20) * PERIOD
    kick = rn.Kick("outp", ((5.3 * PERIOD, 1e-15),), rn.FAST)
    assert rn.kick_phases([kick], reference)[0] == pytest.approx(0.3 - 0.1e-12 / PERIOD, abs=1e-9)


def test_the_plan_lands_each_kick_at_its_phase_of_the_ring():
    reference = 0.37 * PERIOD
    kicks, stop = rn.kick_plan(0b010111, PERIOD, reference)
    times = [kick.time for kick in kicks]
    assert np.all(np.diff(times) >= rn.FAST_SPACING * PERIOD * (1 - 1e-9))
    assert times[0] >= rn.START_PERIODS * PERIOD and stop > times[-1]
    outp = [((kick.centre - reference) / PERIOD + 0.5) % 1 - 0.5 for kick in kicks if kick.node == "outp"]
    wanted = [(phase + 0.5) % 1 - 0.5 for phase in rn.KICKS["outp"][0]]
    assert sorted(np.round(outp, 9)) == pytest.approx(sorted(wanted), abs=1e-9)
    banks = {kick.node for kick in kicks if kick.node.startswith("bank")}
    assert banks == {"bank0_p", "bank1_p", "bank2_p", "bank4_p"}
    slow = [kick for kick in kicks if kick.kind == rn.SLOW]
    assert [kick.node for kick in slow] == ["phead", "nfloor", "pdiode", "ndiode"]
    assert all(np.diff([kick.time for kick in slow]) >= rn.SLOW_SPACING * PERIOD)


# COEFFICIENTS


def test_white_source_with_constant_sensitivity_gives_its_timing_density():
    h, white, flicker = 800.0, 3e-23, 2e-18
    grid = (np.arange(rn.GRID) + 0.5) / rn.GRID
    phases = np.arange(rn.BIAS_POINTS) / rn.BIAS_POINTS
    device = rn.Device("nfall_p", "inverters", ("outp", "inn", "source_p", "vss"))
    sensitivities = {"outp": np.full_like(grid, h + 100.0), "source_p": np.full_like(grid, 100.0)}
    found = rn.device_coefficients(device, sensitivities, np.full(rn.BIAS_POINTS, white),
                                   np.full(rn.BIAS_POINTS, flicker), grid, phases)
    assert close(found, (h ** 2 * white, h ** 2 * flicker), 1e-9)
    noise = rn.RingNoise(4e9, {"inverters": found})
    offset = np.array([1e5, 1e7])
    expected = (h ** 2 * white + h ** 2 * flicker / offset) / (2 * np.pi * offset) ** 2
    assert close(noise.timing_psd(offset), expected, 1e-9)
    assert close(noise.timing_psd(offset, "inverters"), expected, 1e-9)
    assert not close(noise.timing_psd(offset), 2 * expected, 0.3)
    assert not close(noise.timing_psd(offset), expected / 2, 0.3)


def test_flicker_goes_through_the_cycle_average_of_the_sensitivity():
    # h is +h0 for half the cycle and -h0 for the other: white sees h0^2, flicker cancels
    grid = (np.arange(rn.GRID) + 0.5) / rn.GRID
    phases = np.arange(rn.BIAS_POINTS) / rn.BIAS_POINTS
    device = rn.Device("rtune_p", "resistors", ("degen_p", "vss"))
    sensitivities = {"degen_p": np.where(grid < 0.5, 500.0, -500.0), "vss": np.zeros_like(grid)}
    white, flicker = rn.device_coefficients(device, sensitivities, np.full(rn.BIAS_POINTS, 1e-23),
                                            np.full(rn.BIAS_POINTS, 1e-18), grid, phases)
    assert close(white, 500.0 ** 2 * 1e-23, 1e-9)
    assert abs(flicker) < 1e-12 * 500.0 ** 2 * 1e-18


def test_groups_count_every_stage_and_sum_their_devices():
    phases = np.arange(rn.BIAS_POINTS) / rn.BIAS_POINTS
    devices = [rn.Device("rtune_p", "resistors", ("degen_p", "vss")),
               rn.Device("rtune_n", "resistors", ("degen_n", "vss"))]
    grid = (np.arange(rn.GRID) + 0.5) / rn.GRID
    sensitivities = {"degen_p": np.full_like(grid, 100.0), "degen_n": np.full_like(grid, 200.0), "vss": 0 * grid}
    densities = {name: (np.full(rn.BIAS_POINTS, 1e-23), np.zeros(rn.BIAS_POINTS)) for name in ("rtune_p", "rtune_n")}
    sources = rn.group_coefficients(devices, sensitivities, densities, phases)
    assert close(sources["resistors"][0], rn.STAGES * (100.0 ** 2 + 200.0 ** 2) * 1e-23, 1e-9)


def test_the_n_half_takes_the_p_half_half_a_period_on():
    grid = (np.arange(rn.GRID) + 0.5) / rn.GRID
    phases = np.array([0.1, 0.3, 0.6])
    kinds = {"outp": ((0.1, 0.3, 0.6), 1.0, 1e-15, rn.FAST), "phead": ((0.0,), rn.HALF, 1e-15, rn.SLOW)}
    samples = {"outp": (phases, np.array([1.0, 2.0, 3.0])), "phead": (np.array([0.2]), np.array([7.0]))}
    found = rn.node_sensitivities(samples, kinds, grid)
    at = lambda node, phase: np.interp(phase, grid, found[node])
    assert at("outn", 0.8) == pytest.approx(2.0, abs=3e-3) and at("outn", 0.6) == pytest.approx(1.0, abs=3e-3)
    assert np.all(found["phead"] == 7.0) and np.all(found["vdd"] == 0.0)


def test_accumulated_jitter_of_a_white_rate_is_white_times_span_over_two():
    white, step, count = 2e-15, 1e-12, 2000
    generator = np.random.default_rng(5)
    # A one-sided density W of dtau/dt held over each step has variance W / (2 step)
    rates = generator.standard_normal((4000, count)) * np.sqrt(white / (2 * step))
    growth = np.sum(rates, axis=1) * step
    span = count * step
    assert close(np.std(growth), rn.accumulated_estimate(white, span), 0.05)
    assert not close(np.std(growth), np.sqrt(white * span), 0.1)


def test_lag_variance_reads_a_random_walk():
    diffusion, periods = (40e-15) ** 2, 400
    generator = np.random.default_rng(9)
    walk = np.cumsum(generator.standard_normal(periods)) * np.sqrt(diffusion)
    classes = [np.arange(periods) * PERIOD + index * PERIOD / 16 + walk + 1e-15 * generator.standard_normal(periods)
               for index in range(16)]
    found = rn.lag_variance(classes, 10) / 10
    assert close(found, diffusion, 0.3)
    assert not close(found, 2 * diffusion, 0.3)


def test_held_sources_are_sized_for_their_density():
    density = 7.6e-24
    devices = [rn.Device("rfloor_diode", "resistors", ("nfloor", "ndiode"), resistance=2174.0)]
    densities = {"rfloor_diode": (np.full(rn.BIAS_POINTS, density), np.zeros(rn.BIAS_POINTS))}
    text, count = rn.noise_sources(devices, densities, PERIOD, 0.0, 100.0, 7)
    line = next(line for line in text.split("\n") if line.startswith("bnoise0_0 "))
    expression = line.split("i=v(random0_0)*(", 1)[1][:-1].replace("cos", "np.cos").replace("sin", "np.sin")
    level = eval(expression.replace("time", "3e-11"))
    hold = rn.HOLD_SHARE * PERIOD
    # A held source of variance s^2 held ts has the one-sided density 2 s^2 ts
    assert close(2 * level ** 2 * hold, 100.0 * density, 1e-5)
    assert count == 1 and text.count("trrandom(2 ") == rn.STAGES and ".option seed=7" in text
    assert "bnoise3_0 s3_ndiode s3_nfloor " in text


def test_the_envelope_passes_through_its_levels():
    levels = np.abs(np.sin(np.linspace(0, 2 * np.pi, rn.BIAS_POINTS, endpoint=False))) + 0.2
    expression = rn.envelope(levels, PERIOD, 10e-12).replace("cos", "np.cos").replace("sin", "np.sin")
    times = 10e-12 + np.arange(rn.BIAS_POINTS) * PERIOD / rn.BIAS_POINTS
    found = [eval(expression.replace("time", repr(time))) for time in times]
    assert close(found, levels, 1e-5)


# DEVICE NOISE FILES


def names():
    return {("nfall_p", 0): "n00_nfall_p", ("nfall_p", 1): "n01_nfall_p"}


def test_noise_file_gives_densities_and_their_white_and_flicker_parts():
    frequencies, densities = rn.read_noise(CASES / "ring_noise_sweep.txt", names())
    white, flicker = rn.white_flicker(frequencies, densities["n00_nfall_p"], 2e-22 + 3e-17 / 4e9, 4e9)
    assert close((white, flicker), (2e-22, 3e-17), 1e-3)
    white, flicker = rn.white_flicker(frequencies, densities["n01_nfall_p"], 5e-23 + 1e-18 / 4e9, 4e9)
    assert close((white, flicker), (5e-23, 1e-18), 1e-3)


def test_a_density_that_is_not_white_at_the_ring_fails():
    frequencies, densities = rn.read_noise(CASES / "ring_noise_sweep.txt", names())
    with pytest.raises(BenchError):
        rn.white_flicker(frequencies, densities["n00_nfall_p"], 4e-22, 4e9)


@pytest.mark.parametrize("case", ["ring_noise_sweep_garbled.txt", "ring_noise_sweep_wrong_device.txt",
                                  "ring_noise_sweep_truncated.txt", "ring_noise_sweep_missing.txt"])
def test_missing_or_garbled_noise_output_fails(case):
    with pytest.raises(BenchError):
        rn.read_noise(CASES / case, names())


# NETLIST


class Corner:
    rscale = 1.1


def test_stage_devices_take_groups_values_and_only_the_bits_that_are_on():
    ports, body = rn.subcircuit((CASES / "ring_noise_stage.spice").read_text(), rn.STAGE)
    devices = {device.name: device for device in rn.stage_devices(Corner, body, band=0b000001)}
    assert set(devices) == {"rhead_diode", "nhead", "nrise_p", "nfall_p", "rtune_p", "nband0_p"}
    assert close(devices["rhead_diode"].resistance, 2174 * 1.1, 1e-12)
    assert close(devices["rtune_p"].resistance, 250 * 1.1 / 2, 1e-12)
    assert devices["nfall_p"].group == "inverters" and devices["nfall_p"].nodes == ("outp", "inn", "source_p", "vss")


def test_a_device_in_no_group_fails():
    text = (CASES / "ring_noise_stage.spice").read_text().replace("Nhead SOURCE_UP", "Nextra SOURCE_UP")
    ports, body = rn.subcircuit(text, rn.STAGE)
    with pytest.raises(BenchError):
        rn.stage_devices(Corner, body, band=1)


def test_probed_ring_brings_every_inner_node_out(tmp_path):
    text = (CASES / "ring_noise_stage.spice").read_text()
    ports, body = rn.subcircuit(text, "mamvo_ring")
    path, inner = rn.probed_ring(text, text, tmp_path)
    assert inner == ["phead", "pdiode", "source_up", "source_p", "degen_p", "bank0_p", "bank1_p"]
    lines = path.read_text().split("\n")
    assert lines[0].split()[-len(inner):] == inner
    ring = next(line for line in lines if line.startswith("xring"))
    assert len(ring.split()) == 2 + len(ports) + rn.STAGES * len(inner)
    assert "s3_bank1_p" in ring and any(line.startswith("xstage2 ") and "s2_phead" in line for line in lines)
