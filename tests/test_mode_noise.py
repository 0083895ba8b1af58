from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

import mode_noise
from model import loop as core
from model.loopfilter import LoopFilter
from spicerun import BenchError

CASES = Path(__file__).resolve().parent / "cases"
FILTER = LoopFilter(6.4e3, 28e-12, 1.2e-12)
KT = 1.380649e-23 * 300.15


@dataclass
class StandInRing:
    """A ring of the contract's form: S_tau = (white + flicker / f) / (2 pi f)^2."""
    white: float
    flicker: float = 0.0
    frequency: float = 4.0e9

    def timing_psd(self, offset, group=None):
        offset = np.asarray(offset, float)
        return (self.white + self.flicker / offset) / (2 * np.pi * offset) ** 2


def quiet(offset):
    return np.zeros_like(np.asarray(offset, float))


def inputs(ring=None, pump=quiet, resistor=0.0, reference_edges=quiet, output_edges=quiet, icp=28e-6, kvco=5.3e9):
    return mode_noise.Inputs(ring=ring or StandInRing(0.0), pump=pump, resistor=resistor, loop_filter=FILTER, icp=icp,
                             kvco=kvco, reference_edges=reference_edges, output_edges=output_edges)


def first_order(offset, crossover=5e6):
    return crossover / (1j * np.asarray(offset, float))


def arctangent_band(crossover, low=mode_noise.LOW, high=mode_noise.HIGH):
    return np.arctan(high / crossover) - np.arctan(low / crossover)


# LOOP TRANSFER

def test_white_reference_noise_through_a_first_order_loop():
    # |G/(1+G)|^2 = fc^2 / (f^2 + fc^2), so a flat S0 gives S0 fc (atan(f2/fc) - atan(f1/fc)).
    density, crossover = 3e-27, 5e6
    offset = mode_noise.grid()
    source = lambda f: density * np.ones_like(f)
    psd = mode_noise.output_psd(offset, inputs(reference_edges=source), first_order(offset, crossover))
    expected = np.sqrt(density * crossover * arctangent_band(crossover))
    _, rms, _ = mode_noise.jitter(offset, psd)
    assert rms["pfd_div"] == pytest.approx(expected, rel=2e-3)
    assert rms["ring"] == 0 and rms["pump"] == 0


def test_ring_through_a_first_order_loop():
    # The free-running ring's white / (2 pi f)^2 through |1/(1+G)|^2 = f^2 / (f^2 + fc^2)
    white, crossover = 5e-16, 5e6
    offset = mode_noise.grid()
    psd = mode_noise.output_psd(offset, inputs(ring=StandInRing(white)), first_order(offset, crossover))
    expected = np.sqrt(white / (2 * np.pi) ** 2 / crossover * arctangent_band(crossover))
    total, rms, _ = mode_noise.jitter(offset, psd)
    assert rms["ring"] == pytest.approx(expected, rel=2e-3)
    assert total == pytest.approx(expected, rel=2e-3)
    # Half the density is a factor of sqrt(2) in jitter, which the tolerance catches
    assert not np.isclose(total, expected / np.sqrt(2), rtol=0.05, atol=0)


def test_pump_current_is_referred_to_the_reference_by_icp_fref():
    density, crossover, icp = 1e-24, 5e6, 20e-6
    offset = mode_noise.grid()
    source = lambda f: density * np.ones_like(f)
    psd = mode_noise.output_psd(offset, inputs(pump=source, icp=icp), first_order(offset, crossover))
    referred = density / (icp * mode_noise.REFERENCE) ** 2
    _, rms, _ = mode_noise.jitter(offset, psd)
    assert rms["pump"] == pytest.approx(np.sqrt(referred * crossover * arctangent_band(crossover)), rel=2e-3)


def test_output_edges_pass_unfiltered():
    density = 2e-28
    offset = mode_noise.grid()
    psd = mode_noise.output_psd(offset, inputs(output_edges=lambda f: density * np.ones_like(f)), first_order(offset))
    _, rms, _ = mode_noise.jitter(offset, psd)
    assert rms["buffer"] == pytest.approx(np.sqrt(density * (mode_noise.HIGH - mode_noise.LOW)), rel=1e-6)


def test_resistor_reaches_vctrl_through_the_capacitor_divider():
    c1, c2, r1 = FILTER.c1, FILTER.c2, FILTER.r1
    assert abs(mode_noise.resistor_to_vctrl(1.0, FILTER)) == pytest.approx(c1 / (c1 + c2), rel=1e-6)
    pole = (c1 + c2) / (2 * np.pi * r1 * c1 * c2)
    assert abs(mode_noise.resistor_to_vctrl(pole, FILTER)) == pytest.approx(c1 / (c1 + c2) / np.sqrt(2), rel=1e-6)
    assert mode_noise.resistor_psd(FILTER, 27.0) == pytest.approx(4 * KT * r1, rel=1e-6)


def test_resistor_timing_in_open_loop_follows_kvco_over_s_f0():
    # With no loop gain, VCTRL noise v gives timing Kvco v / (2 pi f f0) at offsets well below R1's pole.
    offset = np.array([1e5, 1e6])
    psd = mode_noise.output_psd(offset, inputs(resistor=1e-16, kvco=5e9), np.zeros(2))["filter"]
    share = FILTER.c1 / (FILTER.c1 + FILTER.c2)
    expected = 1e-16 * share ** 2 * (5e9 / (2 * np.pi * offset * 4e9)) ** 2
    assert psd == pytest.approx(expected, rel=1e-3)


# SHARES AND BAND

def test_shares_add_to_the_total_in_quadrature():
    offset = mode_noise.grid()
    psd = mode_noise.output_psd(offset, inputs(ring=StandInRing(5e-16, 1e-10), pump=lambda f: 1e-24 + 0 * f,
                                               resistor=1e-16, reference_edges=lambda f: 1e-27 + 0 * f,
                                               output_edges=lambda f: 1e-28 + 0 * f))
    total, rms, shares = mode_noise.jitter(offset, psd)
    assert sum(value ** 2 for value in rms.values()) == pytest.approx(total ** 2, rel=1e-9)
    assert sum(shares.values()) == pytest.approx(100, rel=1e-9)
    assert all(shares[name] > 0 for name in mode_noise.SOURCES)


def test_doubling_the_grid_moves_the_figure_by_under_one_percent():
    def figure(points):
        offset = mode_noise.grid(points=points)
        source = inputs(ring=StandInRing(5e-16, 2e-9), pump=lambda f: 1e-24 * (1 + 1e4 / f), resistor=1e-16,
                        reference_edges=lambda f: 1e-27 + 0 * f, output_edges=lambda f: 1e-28 + 0 * f, icp=17e-6)
        return mode_noise.jitter(offset, mode_noise.output_psd(offset, source))[0]

    coarse, fine = figure(mode_noise.GRID_POINTS), figure(2 * mode_noise.GRID_POINTS)
    assert abs(coarse / fine - 1) < 0.01


def test_a_source_outside_the_band_contributes_nothing():
    offset = np.geomspace(1e2, 1e10, 2000)
    outside = np.where((offset < mode_noise.LOW) | (offset > mode_noise.HIGH), 1e-20, 0.0)
    assert mode_noise.band_power(offset, outside) == 0
    inside = np.where(outside > 0, 0.0, 1e-26)
    assert mode_noise.band_power(offset, inside) == pytest.approx(1e-26 * (mode_noise.HIGH - mode_noise.LOW), rel=0.02)


def test_band_power_refuses_a_negative_or_missing_psd():
    offset = mode_noise.grid()
    with pytest.raises(BenchError):
        mode_noise.band_power(offset, -np.ones_like(offset))
    with pytest.raises(BenchError):
        mode_noise.band_power(offset, np.full_like(offset, np.nan))
    with pytest.raises(BenchError):
        mode_noise.band_power(offset, np.ones(3))


# PUMP WINDOW

def test_white_pump_noise_is_scaled_by_the_duty_cycle():
    frequency = np.geomspace(1e3, 1e12, 181)
    width = 50e-12
    gated = mode_noise.overlap_psd(np.array([1e4, 1e6, 1e8]), frequency, np.full(frequency.size, 1e-22), width)
    assert gated == pytest.approx(1e-22 * width * mode_noise.REFERENCE, rel=1e-6)


def test_slow_pump_noise_is_scaled_by_the_square_of_the_duty_cycle():
    frequency = np.geomspace(1e3, 1e12, 181)
    width, flicker = 50e-12, 1e-16
    duty = width * mode_noise.REFERENCE
    gated = mode_noise.overlap_psd(np.array([1e4, 1e5]), frequency, flicker / frequency, width)
    assert gated == pytest.approx(duty ** 2 * flicker / np.array([1e4, 1e5]), rel=0.01)


def test_an_overlap_longer_than_the_period_fails():
    frequency = np.geomspace(1e3, 1e12, 10)
    with pytest.raises(BenchError):
        mode_noise.overlap_psd([1e6], frequency, np.ones(10), 5e-9)
    with pytest.raises(BenchError):
        mode_noise.overlap_psd([1e6], frequency, np.ones(10), 0.0)


# EDGES

def test_slopes_of_the_nodes_that_cross_in_the_window():
    time = np.linspace(0, 100e-12, 1001)
    rising = np.clip((time - 40e-12) * 50e9, 0, 0.7)
    falling = 0.7 - np.clip((time - 50e-12) * 20e9, 0, 0.7)
    still = np.full_like(time, 0.7)
    table = np.column_stack([time, rising, falling, still])
    header = ["time", "a", "b", "c"]
    found = mode_noise.slopes(header, table, ["a", "b", "c"], 30e-12, 90e-12, 0.35)
    assert set(found) == {"a", "b"}
    assert found["a"] == pytest.approx(50e9, rel=1e-3)
    assert found["b"] == pytest.approx(-20e9, rel=1e-3)
    # b falls after the window closes
    assert set(mode_noise.slopes(header, table, ["a", "b"], 30e-12, 60e-12, 0.35)) == {"a"}
    with pytest.raises(BenchError):
        mode_noise.slopes(header, table, ["d"], 30e-12, 90e-12, 0.35)
    with pytest.raises(BenchError):
        mode_noise.slopes(header, table, ["c"], 30e-12, 90e-12, 0.35)


def test_timing_source_moves_a_rising_edge_early_and_a_falling_edge_late():
    line = mode_noise.timing_source("up", {"a": 5e10, "xpfd.b": -2e10})
    assert line == "bup timing_up 0 v = - v(a) / 5.000000e+10 + v(xpfd.b) / 2.000000e+10"


def test_edge_jitter_of_a_white_path():
    frequency = np.geomspace(1e4, 1e12, 25)
    density = 1e-40
    assert mode_noise.edge_jitter(frequency, np.full(25, density)) == pytest.approx(np.sqrt(density * (1e12 - 1e4)), rel=1e-3)
    # A Lorentzian of corner fc holds pi/2 S0 fc
    lorentzian = 1e-36 / (1 + (frequency / 1e8) ** 2)
    assert mode_noise.edge_jitter(frequency, lorentzian) == pytest.approx(np.sqrt(1e-36 * 1e8 * np.pi / 2), rel=0.01)


def test_white_timing_psd_integrates_to_the_variance():
    sigma, rate = 100e-15, 250e6
    assert mode_noise.white_timing_psd(sigma, rate) * rate / 2 == pytest.approx(sigma ** 2)


# NOISE FILES

def test_rc_spectrum_integrates_to_kt_over_c():
    # ngspice's .noise of 1 kohm into 1 pF at 27 C, 1 kHz to 10 THz
    frequency, density = mode_noise.read_spectrum(CASES / "noise_rc_1k_1p.txt")
    assert density[0] == pytest.approx(4 * KT * 1e3, rel=1e-3)
    assert mode_noise.band_power(frequency, density, frequency[0], frequency[-1]) == pytest.approx(KT / 1e-12, rel=0.01)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_empty.txt", "missing.txt"])
def test_missing_or_garbled_noise_output_fails(name):
    with pytest.raises(BenchError):
        mode_noise.read_spectrum(CASES / name)


def test_noise_output_of_wrong_shape_or_sign_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency onoise_spectrum other\n 1e3 1e-9 1\n 1e4 1e-9 1\n")
    with pytest.raises(BenchError):
        mode_noise.read_spectrum(path)
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-9\n 1e4 0\n")
    with pytest.raises(BenchError):
        mode_noise.read_spectrum(path)
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-9\n 1e4 nan\n")
    with pytest.raises(BenchError):
        mode_noise.read_spectrum(path)


def test_phase_noise_table_round_trip(tmp_path):
    offset = mode_noise.grid(points=20)
    psd = {"ring": np.full(20, 1e-30), "pump": np.full(20, 1e-32)}
    table = mode_noise.phase_noise(offset, psd, 4e9)
    # S_phi / 2 of 1e-30 s^2/Hz at 4 GHz
    assert table["ring"][0] == pytest.approx(10 * np.log10((2 * np.pi * 4e9) ** 2 * 1e-30 / 2))
    path = mode_noise.write_table(tmp_path / "phase_noise.txt", offset, table)
    read_offset, read = mode_noise.read_phase_noise(path)
    assert read_offset == pytest.approx(offset, rel=1e-6)
    assert read["total"] == pytest.approx(table["total"], abs=1e-4)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(BenchError):
        mode_noise.read_phase_noise(path)
    path.write_text("\n".join(lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:]))
    with pytest.raises(BenchError):
        mode_noise.read_phase_noise(path)


# BENCH

def test_the_bench_fails_without_the_ring_noise(monkeypatch, tmp_path):
    for name in ["CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "CWIRE", "SIGVT_1FIN", "HEADER", "NETLIST"]:
        monkeypatch.setenv(f"SIGNOFF_{name}", "1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(__import__("sys").modules, "ringnoise", None)
    with pytest.raises(BenchError, match="ringnoise"):
        mode_noise.run()


# PLOT

def test_plot_reads_back_the_jitter_of_its_table(tmp_path):
    import plot_phase_noise

    offset = mode_noise.grid()
    psd = {"ring": np.full(offset.size, 1e-29), "pump": np.full(offset.size, 1e-29)}
    mode_noise.write_table(tmp_path / mode_noise.TABLE, offset, mode_noise.phase_noise(offset, psd, mode_noise.TARGET))
    expected = np.sqrt(2e-29 * (mode_noise.HIGH - mode_noise.LOW)) * 1e12
    read_offset, table = mode_noise.read_phase_noise(tmp_path / mode_noise.TABLE)
    assert plot_phase_noise.jitter_ps(read_offset, table["total"]) == pytest.approx(expected, rel=1e-3)
    plot_phase_noise.main(tmp_path, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 1000


# OUTPUT RUN


def test_the_short_output_run_stops_before_the_whole_count():
    short, whole = mode_noise.output_stops(0.25e-9)
    assert short == pytest.approx(0.15e-9 + 0.5e-9 + 12.5 * 0.25e-9)
    assert whole == pytest.approx(0.15e-9 + 0.5e-9 + 16 * 0.25e-9)


def test_the_counted_edge_is_the_last_after_the_first_periods():
    phases = 0.164e-9 + 0.25e-9 * np.arange(15)
    assert mode_noise.counted_edge(phases, np.array([0.492e-9, 3.493e-9])) == pytest.approx(3.493e-9)


def test_a_run_that_ends_before_the_counted_edge_gives_none():
    phases = 0.164e-9 + 0.25e-9 * np.arange(15)
    assert mode_noise.counted_edge(phases, np.array([0.492e-9])) is None
    assert mode_noise.counted_edge(phases[:4], np.array([0.492e-9, 3.493e-9])) is None
    assert mode_noise.counted_edge(phases, np.array([])) is None
