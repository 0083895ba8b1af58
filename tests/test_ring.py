import numpy as np
import pytest

import mode_ring
from spicerun import BenchError

VDD = 0.7


def phases(frequency=4e9, stop=3e-9, points_per_period=200, swings=None):
    """Eight rail-to-rail phases T/8 apart and a ring supply current of -1 mA, as the ring deck writes them."""
    time = np.linspace(0, stop, int(stop * frequency * points_per_period) + 1)
    columns = [time]
    for index in range(8):
        stage, negative = divmod(index, 2)
        delay = stage / (8 * frequency) + negative / (2 * frequency)
        swing = VDD if swings is None else swings[index]
        columns.append(VDD / 2 + swing / 2 * np.tanh(4 * np.sin(2 * np.pi * frequency * (time - delay))))
    columns += [np.full_like(time, -1e-3), np.full_like(time, VDD)]
    return np.column_stack(columns)


# PHASE FREQUENCY


def test_frequency_of_eight_phases():
    assert mode_ring.phase_frequency(phases(4e9), VDD, 0.4e-9, 3e-9) == pytest.approx(4e9, rel=1e-4)
    assert mode_ring.phase_frequency(phases(2e9), VDD, 0.4e-9, 3e-9) == pytest.approx(2e9, rel=1e-4)


def test_frequency_reads_only_its_window():
    table = np.vstack([phases(2e9, stop=1.5e-9), phases(6e9, stop=3e-9)[1:]])
    table[:, 0] = np.concatenate([phases(2e9, stop=1.5e-9)[:, 0], 1.5e-9 + phases(6e9, stop=3e-9)[1:, 0]])
    assert mode_ring.phase_frequency(table, VDD, 0.2e-9, 1.5e-9) == pytest.approx(2e9, rel=2e-3)
    assert mode_ring.phase_frequency(table, VDD, 1.7e-9, 4.5e-9) == pytest.approx(6e9, rel=2e-3)


def test_a_latched_ring_fails():
    table = phases()
    table[:, 1:9] = np.where(np.arange(8) // 2 % 2, VDD, 0.0)
    with pytest.raises(BenchError, match="swing"):
        mode_ring.phase_frequency(table, VDD, 0.4e-9, 3e-9)


def test_one_phase_that_only_wobbles_fails():
    swings = [VDD] * 8
    swings[5] = 0.3
    with pytest.raises(BenchError, match="ph2n"):
        mode_ring.phase_frequency(phases(swings=swings), VDD, 0.4e-9, 3e-9)


def test_too_few_periods_fail():
    with pytest.raises(mode_ring.ShortWindow):
        mode_ring.phase_frequency(phases(2e9), VDD, 0.4e-9, 0.7e-9)


def test_a_table_without_phases_fails():
    with pytest.raises(BenchError):
        mode_ring.phase_frequency(phases()[:, :4], VDD, 0.4e-9, 3e-9)
    with pytest.raises(BenchError):
        mode_ring.phase_frequency(phases(), VDD, 4e-9, 5e-9)


def test_supply_power():
    assert mode_ring.supply_power(phases(), VDD, 0.4e-9, 3e-9) == pytest.approx(0.7e-3)


# BAND OVERLAP


def test_overlap_is_a_share_of_the_wider_band_in_both_orders():
    assert mode_ring.overlap_percent(4.0, 5.0, 3.8, 4.8) == pytest.approx(80)
    assert mode_ring.overlap_percent(4.0, 5.0, 4.2, 4.8) == pytest.approx(60)
    assert mode_ring.overlap_percent(4.2, 4.8, 4.0, 5.0) == pytest.approx(60)


def test_a_gap_between_bands_is_negative():
    assert mode_ring.overlap_percent(4.0, 5.0, 3.0, 3.5) == pytest.approx(-50)


def test_a_band_that_falls_with_vctrl_fails():
    with pytest.raises(BenchError):
        mode_ring.overlap_percent(5.0, 4.0, 3.8, 4.8)


# STEPS, SPANS AND BAND FIGURES


def test_step_is_a_share_of_the_slower_band():
    assert mode_ring.step_percent(4.14e9, 4.0e9) == pytest.approx(3.5)


def test_a_step_the_wrong_way_fails():
    with pytest.raises(BenchError):
        mode_ring.step_percent(4.0e9, 4.14e9)
    with pytest.raises(BenchError):
        mode_ring.step_percent(4.0e9, 0.0)


def test_span_is_a_share_of_the_mean():
    assert mode_ring.span_percent(3.4e9, 4.6e9) == pytest.approx(30)
    with pytest.raises(BenchError):
        mode_ring.span_percent(4.6e9, 3.4e9)


def bank(top=6.6e9, step=0.03, extent=0.09):
    """Tap frequencies of a bank whose codes are each step slower, each band extent wide between its taps."""
    return {band: [top / (1 + step) ** band * (1 + extent * (tap - 0.5) / 0.18) for tap in mode_ring.TAPS]
            for band in {0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63}}


def test_band_figures_of_a_known_bank():
    figures = mode_ring.band_figures(bank())
    assert figures["fmax_ghz"] == pytest.approx(6.6)
    assert figures["fmin_ghz"] == pytest.approx(6.6 / 1.03 ** 63)
    assert figures["step_max_pct"] == pytest.approx(3.0)
    # Bands 9% wide and 3% apart overlap by about two thirds of a band
    lower = {band: values[0] for band, values in bank().items()}
    upper = {band: values[2] for band, values in bank().items()}
    expected = min(100 * (upper[b] - lower[a]) / (upper[a] - lower[a]) for a, b in mode_ring.PAIRS)
    assert figures["overlap_min_pct"] == pytest.approx(expected)
    assert 60 < expected < 70


def test_the_worst_step_is_found_wherever_it_sits():
    taps = bank()
    taps[16] = [value / 1.01 for value in taps[16]]
    assert mode_ring.band_figures(taps)["step_max_pct"] == pytest.approx(100 * (1.03 * 1.01 - 1))
    taps = bank()
    taps[1] = [value / 1.01 for value in taps[1]]
    assert mode_ring.band_figures(taps)["step_max_pct"] == pytest.approx(100 * (1.03 * 1.01 - 1))


def test_band_figures_without_a_band_fail():
    taps = bank()
    del taps[31]
    with pytest.raises(BenchError):
        mode_ring.band_figures(taps)
    taps = bank()
    taps[8] = taps[8][:2]
    with pytest.raises(BenchError):
        mode_ring.band_figures(taps)


# RUN LAYOUT


def test_windows_count_periods_of_each_segment():
    segments = [mode_ring.Segment(63, 0.15, 0.5e-9), mode_ring.Segment(63, 0.3, 0.5e-9), mode_ring.Segment(0, 0.3, 0.2e-9),
                mode_ring.Segment(1, 0.3, 0.2e-9)]
    switches, windows = mode_ring.layout(segments)
    first = mode_ring.ENABLE + mode_ring.FIRST_SETTLE * 0.5e-9
    assert windows[0] == pytest.approx((first, first + mode_ring.MEASURE * 0.5e-9))
    assert switches[1] == pytest.approx(windows[0][1])
    assert windows[1][0] == pytest.approx(switches[1] + mode_ring.SETTLE * 0.5e-9)
    # Bits turning off wait periods of the slowest segment, bits turning on a share of their own
    assert windows[2][0] == pytest.approx(switches[2] + mode_ring.BIT_OFF_SETTLE * 0.5e-9)
    assert windows[3][0] == pytest.approx(switches[3] + mode_ring.SETTLE * 0.2e-9)
    assert windows[2][1] - windows[2][0] == pytest.approx(mode_ring.MEASURE * 0.2e-9)


def test_pwl_holds_each_level_until_its_switch():
    text = mode_ring.pwl([0.1, 0.3, 0.2], [0.0, 1e-9, 2e-9])
    values = [float(value) for value in text[4:-1].split()]
    assert values == pytest.approx([0, 0.1, 1e-9, 0.1, 1.02e-9, 0.3, 2e-9, 0.3, 2.02e-9, 0.2])


class Simulator:
    """Stands in for spicerun.simulate: the ring runs at the given frequency in every segment."""

    def __init__(self, monkeypatch, frequency):
        self.frequency = frequency
        self.stops = []
        monkeypatch.setattr(mode_ring.spicerun, "simulate", self.simulate)

    def simulate(self, cor, deck, name, params, extra=(), stop=None):
        self.stops.append(float(params["tstop"]))
        table = phases(self.frequency, stop=float(params["tstop"]), points_per_period=100)

        class Run:
            cpu_seconds = 1.0

            def table(self):
                return table
        return Run()


class RunCorner:
    vdd = VDD
    temp = 25.0

    def __init__(self, folder):
        self.folder = folder


def test_sweep_reads_each_segment(monkeypatch, tmp_path):
    simulator = Simulator(monkeypatch, 4e9)
    found = mode_ring.sweep(RunCorner(tmp_path), [mode_ring.Segment(5, 0.3, 0.3e-9), mode_ring.Segment(5, 0.4, 0.3e-9)], "run")
    assert [frequency for frequency, _ in found] == pytest.approx([4e9, 4e9], rel=1e-3)
    assert [power for _, power in found] == pytest.approx([0.7e-3, 0.7e-3])
    assert len(simulator.stops) == 1


def test_a_ring_slower_than_its_bound_runs_again_longer(monkeypatch, tmp_path):
    simulator = Simulator(monkeypatch, 2e9)
    found = mode_ring.sweep(RunCorner(tmp_path), [mode_ring.Segment(5, 0.3, 0.4e-9)], "run")
    assert found[0][0] == pytest.approx(2e9, rel=1e-3)
    assert len(simulator.stops) == 2 and simulator.stops[1] > simulator.stops[0]


def test_a_window_far_too_short_doubles_the_bound(monkeypatch, tmp_path):
    simulator = Simulator(monkeypatch, 1e9)
    found = mode_ring.sweep(RunCorner(tmp_path), [mode_ring.Segment(5, 0.3, 0.3e-9)], "run")
    assert found[0][0] == pytest.approx(1e9, rel=1e-3)
    assert len(simulator.stops) >= 2


def test_a_sweep_without_segments_fails(tmp_path):
    with pytest.raises(BenchError):
        mode_ring.sweep(RunCorner(tmp_path), [], "run")


def test_a_band_outside_the_code_fails(monkeypatch, tmp_path):
    Simulator(monkeypatch, 4e9)
    with pytest.raises(BenchError):
        mode_ring.sweep(RunCorner(tmp_path), [mode_ring.Segment(64, 0.3, 0.3e-9)], "run")


# GAIN AT THE TARGET


def test_gain_of_a_straight_line():
    vctrls = np.linspace(0.15, 0.55, 9)
    vctrl, gain = mode_ring.crossing_gain(vctrls, 2.8e9 + 3e9 * vctrls, 4e9)
    assert vctrl == pytest.approx(0.4) and gain == pytest.approx(3e9)


def test_gain_of_a_curve_is_its_local_slope():
    vctrls = np.linspace(0.15, 0.55, 9)
    vctrl, gain = mode_ring.crossing_gain(vctrls, 3e9 + 5e9 * vctrls ** 2, 4e9)
    assert vctrl == pytest.approx(np.sqrt(0.2), rel=1e-6) and gain == pytest.approx(10e9 * np.sqrt(0.2), rel=1e-6)


def test_a_falling_or_short_curve_fails():
    vctrls = np.linspace(0.15, 0.55, 9)
    with pytest.raises(BenchError):
        mode_ring.crossing_gain(vctrls, 5.2e9 - 3e9 * vctrls, 4e9)
    with pytest.raises(BenchError):
        mode_ring.crossing_gain(vctrls[:2], [3.9e9, 4.1e9], 4e9)
    with pytest.raises(BenchError):
        mode_ring.crossing_gain(vctrls, 2.8e9 + 3e9 * vctrls, 5e9)


# BAND SEARCH


class Ring:
    """Stands in for the ring's runs: the period at mid window rises with the code, a little bent, and the start
    run's low end runs ratio times slower. table, when given, maps bands to frequencies that replace the curve's."""

    def __init__(self, monkeypatch, ratio=1.16, bend=0.0, top=6.3e9, bottom=2.5e9, table=None):
        self.ratio, self.bend, self.top, self.bottom = ratio, bend, top, bottom
        self.table = {} if table is None else table
        self.runs = []
        monkeypatch.setattr(mode_ring, "tune", self.tune)
        monkeypatch.setattr(mode_ring, "ends", self.ends)

    def middle(self, band):
        if band in self.table:
            return self.table[band]
        share = band / mode_ring.SLOWEST
        return 1 / (1 / self.top + (1 / self.bottom - 1 / self.top) * (share + self.bend * share * (1 - share)))

    def ends(self, cor):
        return self.ratio / self.middle(0), self.ratio / self.middle(mode_ring.SLOWEST)

    def tune(self, cor, band, vctrls, name):
        assert vctrls == [pytest.approx(VDD / 2)] and name == f"search_band{band}"
        self.runs.append(band)
        return [self.middle(band)]


class Corner:
    vdd = VDD


def binary_search(frequency, target):
    """The six-band binary search that the bracket replaces: the slowest band at or above target, then the nearer
    of it and the next slower band."""
    code = 0
    for bit in reversed(range(mode_ring.BITS)):
        if frequency(code | (1 << bit)) >= target:
            code |= 1 << bit
    candidates = [code] + ([code + 1] if code < mode_ring.SLOWEST else [])
    return min(candidates, key=lambda band: abs(frequency(band) - target))


@pytest.mark.parametrize("ratio, bend", [(1.16, 0.0), (1.16, 0.2), (1.05, 0.1), (1.4, -0.2)])
@pytest.mark.parametrize("target", [2.4e9, 2.9e9, 3.2e9, 3.61e9, 4.0e9, 4.8e9, 5.5e9, 6.4e9])
def test_the_search_finds_the_binary_searchs_band(monkeypatch, ratio, bend, target):
    ring = Ring(monkeypatch, ratio, bend)
    measured = {}
    band = mode_ring.band_search(Corner(), target, measured)
    assert band == binary_search(ring.middle, target)
    assert band == min(range(64), key=lambda code: abs(ring.middle(code) - target))
    assert sorted(measured) == sorted(ring.runs) and len(ring.runs) <= 6
    assert measured[band] == ring.middle(band)


@pytest.mark.parametrize("fraction", [0.1, 0.49, 0.51, 0.9])
def test_the_nearer_neighbour_is_kept_in_either_order(monkeypatch, fraction):
    ring = Ring(monkeypatch)
    target = ring.middle(20) + fraction * (ring.middle(21) - ring.middle(20))
    assert mode_ring.band_search(Corner(), target) == (20 if fraction < 0.5 else 21)
    assert sorted(ring.runs) == [20, 21]


def test_a_tie_keeps_the_faster_band(monkeypatch):
    # 50 MHz a code in whole hertz, so that 5.375 GHz lies exactly halfway between bands 20 and 21
    ring = Ring(monkeypatch, table={band: 6.4e9 - 5e7 * band for band in range(64)})
    assert mode_ring.band_search(Corner(), 5.375e9) == 20 == binary_search(ring.middle, 5.375e9)


def test_a_target_past_either_end_stops_at_the_end(monkeypatch):
    ring = Ring(monkeypatch)
    assert mode_ring.band_search(Corner(), 9e9) == 0 == binary_search(ring.middle, 9e9)
    assert 0 in ring.runs
    ring.runs.clear()
    assert mode_ring.band_search(Corner(), 1e9) == 63 == binary_search(ring.middle, 1e9)
    assert 63 in ring.runs


def test_a_good_guess_runs_the_two_bands_about_the_target(monkeypatch):
    ring = Ring(monkeypatch)
    band = mode_ring.band_search(Corner(), 4.0e9)
    assert sorted(ring.runs) == [band, band + 1] or sorted(ring.runs) == [band - 1, band]


def test_known_bands_bound_the_bracket_and_are_not_run_again(monkeypatch):
    ring = Ring(monkeypatch)
    taps = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)
    for target in (3.2e9, 4.0e9, 4.8e9):
        ring.runs.clear()
        measured = {band: ring.middle(band) for band in taps}
        band = mode_ring.band_search(Corner(), target, measured)
        assert band == binary_search(ring.middle, target)
        assert not set(ring.runs) & set(taps) and len(ring.runs) <= 4
    ring.runs.clear()
    measured = {band: ring.middle(band) for band in (15, 16)}
    assert mode_ring.band_search(Corner(), ring.middle(15) - 1e6, measured) == 15 and ring.runs == []


def test_a_garbled_table_fails(monkeypatch):
    # Bands 16 to 31 rise with the code, as from a bank bit of the wrong sign: the search meets them about 4.0 GHz
    rising = {band: 3.6e9 + 0.04e9 * (band - 16) for band in range(16, 32)}
    Ring(monkeypatch, table=rising)
    with pytest.raises(BenchError, match="does not fall with the band code"):
        mode_ring.band_search(Corner(), 4.0e9)


def test_a_garbled_known_band_fails_before_any_run(monkeypatch):
    ring = Ring(monkeypatch)
    measured = {band: ring.middle(band) for band in (0, 16, 31, 63)} | {31: ring.middle(8)}
    with pytest.raises(BenchError, match="does not fall with the band code"):
        mode_ring.band_search(Corner(), 4.0e9, measured)
    assert ring.runs == []


def test_a_start_run_with_band_63_faster_fails(monkeypatch):
    ring = Ring(monkeypatch)
    monkeypatch.setattr(mode_ring, "ends", lambda cor: (ring.ratio / ring.middle(63), ring.ratio / ring.middle(0)))
    with pytest.raises(BenchError, match="not slower than band 0"):
        mode_ring.band_search(Corner(), 4.0e9)


def test_next_band_known_answers():
    # Bands 0 and 63 at 5.433 and 2.131 GHz at the low end: the crossing at MIDDLE_RATIO lies at 23.68, and at the
    # ratio of band 23 run at 4.0475 GHz at 23.76
    periods = lambda band: 1 / 5.432878e9 + (1 / 2.131356e9 - 1 / 5.432878e9) * band / mode_ring.SLOWEST
    assert mode_ring.next_band({}, 4.0e9, periods, -1, 64) == 23
    assert mode_ring.next_band({23: 4.047506e9}, 4.0e9, periods, 23, 64) == 24
    assert mode_ring.next_band({24: 3.979384e9}, 4.0e9, periods, -1, 24) == 23
    assert mode_ring.next_band({30: 3.8e9}, 4.0e9, periods, 20, 22) == 21
    # Known bands off the bracket lend no ratio
    assert mode_ring.next_band({23: 4.047506e9, 63: 2.5e9}, 4.0e9, periods, 23, 64) == 24
    with pytest.raises(BenchError, match="no band"):
        mode_ring.next_band({23: 4.05e9, 24: 3.98e9}, 4.0e9, periods, 23, 24)


def test_next_band_is_a_python_integer_after_numpy_frequencies():
    # A run's frequency is a numpy float; the band goes into the loop bench's JSON record.
    periods = lambda band: 1 / 5.432878e9 + (1 / 2.131356e9 - 1 / 5.432878e9) * band / mode_ring.SLOWEST
    for measured, faster, slower in [({23: np.float64(4.047506e9)}, 23, 64), ({24: np.float64(3.979384e9)}, -1, 24)]:
        band = mode_ring.next_band(measured, 4.0e9, periods, faster, slower)
        assert type(band) is int and band in (23, 24)


# STEP COLLAPSE

class FakeRun:
    def __init__(self, table):
        self.cpu_seconds, self._table = 0.0, table

    def table(self):
        return self._table


def test_a_collapsed_step_is_run_again_with_twice_the_steps(monkeypatch, tmp_path):
    cor = type("Corner", (), {"folder": tmp_path, "vdd": VDD, "temp": 25.0})()
    steps = []

    def simulate(cor, deck, name, params, extra, stop):
        steps.append(float(params["tstep"]))
        if len(steps) == 1:
            raise BenchError("ring: ngspice doAnalyses: TRAN:  Timestep too small; time = 1.98e-09")
        return FakeRun(phases(4e9, stop))

    monkeypatch.setattr(mode_ring.spicerun, "simulate", simulate)
    (frequency, _), = mode_ring.sweep(cor, [mode_ring.Segment(0, 0.35, 1 / 3.9e9)], "collapse")
    assert frequency == pytest.approx(4e9, rel=1e-3)
    assert steps[1] == pytest.approx(steps[0] / 2)


def test_the_step_is_held_to_a_share_of_band_0_once_the_ends_are_known(monkeypatch, tmp_path):
    cor = type("Corner", (), {"folder": tmp_path, "vdd": VDD, "temp": 25.0})()
    slow = [mode_ring.Segment(40, 0.35, 330e-12)]
    assert mode_ring.time_step(cor, slow) == pytest.approx(330e-12 / 75)
    monkeypatch.setitem(mode_ring._ENDS, str(tmp_path), (180e-12, 470e-12))
    assert mode_ring.time_step(cor, slow) == pytest.approx(1.05 * 180e-12 / 50)
    fast = [mode_ring.Segment(0, 0.35, 150e-12)]
    assert mode_ring.time_step(cor, fast) == pytest.approx(150e-12 / 75)
    assert mode_ring.time_step(cor, fast + slow) == mode_ring.time_step(cor, slow + fast)


def test_other_simulation_failures_are_not_run_again(monkeypatch, tmp_path):
    cor = type("Corner", (), {"folder": tmp_path, "vdd": VDD, "temp": 25.0})()
    calls = []

    def simulate(cor, deck, name, params, extra, stop):
        calls.append(name)
        raise BenchError("ring: ngspice no convergence in the operating point")

    monkeypatch.setattr(mode_ring.spicerun, "simulate", simulate)
    with pytest.raises(BenchError, match="no convergence"):
        mode_ring.sweep(cor, [mode_ring.Segment(0, 0.35, 1 / 3.9e9)], "other")
    assert len(calls) == 1
