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
    with pytest.raises(BenchError):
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
    """Stands in for tune: band 0 at 6.6 GHz, each code 2.6% slower at mid window."""

    def __init__(self, monkeypatch, top=6.6e9):
        self.top = top
        self.calls = []
        monkeypatch.setattr(mode_ring, "tune", self.tune)

    def frequency(self, band):
        return self.top / (1 + 0.026 * band)

    def tune(self, cor, band, vctrls, name):
        self.calls.append(band)
        return [self.frequency(band)]


class Corner:
    vdd = VDD


@pytest.mark.parametrize("target", [4.0e9, 3.2e9, 4.8e9, 2.3e9, 6.5e9])
def test_band_search_finds_the_nearest_band(monkeypatch, target):
    ring = Ring(monkeypatch)
    nearest = min(range(64), key=lambda band: abs(ring.frequency(band) - target))
    assert mode_ring.band_search(Corner(), target) == nearest
    assert len(set(ring.calls)) <= 8


@pytest.mark.parametrize("fraction", [0.1, 0.9])
def test_band_search_keeps_the_nearer_neighbour(monkeypatch, fraction):
    ring = Ring(monkeypatch)
    target = ring.frequency(20) + fraction * (ring.frequency(21) - ring.frequency(20))
    assert mode_ring.band_search(Corner(), target) == (20 if fraction < 0.5 else 21)


def test_band_search_past_either_end_stops_at_the_end(monkeypatch):
    ring = Ring(monkeypatch)
    assert mode_ring.band_search(Corner(), 9e9) == 0
    assert mode_ring.band_search(Corner(), 1e9) == 63


def test_band_search_hands_back_what_it_measured(monkeypatch):
    ring = Ring(monkeypatch)
    measured = {}
    band = mode_ring.band_search(Corner(), 4.0e9, measured)
    assert band in measured and measured[band] == pytest.approx(ring.frequency(band))
    assert set(measured) == set(ring.calls)
