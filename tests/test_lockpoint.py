import numpy as np
import pytest

import lockpoint
import mode_pfdcp
import mode_ring
from spicerun import BenchError

VDD = 0.7
MIDDLE = 0.35


class Corner:
    vdd = VDD


class Ring:
    """Stands in for tune: each code 2.6% slower, and a curve that bends upward with VCTRL about mid window."""

    def __init__(self, monkeypatch, top=6.6e9, slope=1.5, bend=2.0, spacing=0.026):
        self.top, self.slope, self.bend, self.spacing = top, slope, bend, spacing
        self.runs = []
        monkeypatch.setattr(mode_ring, "tune", self.tune)
        # The start run's low end 1.16 times slower than mid window
        monkeypatch.setattr(mode_ring, "ends", lambda cor: (1.16 / top, 1.16 * (1 + spacing * mode_ring.SLOWEST) / top))

    def frequency(self, band, vctrl):
        offset = vctrl - MIDDLE
        return self.top / (1 + self.spacing * band) * (1 + self.slope * offset + self.bend * offset ** 2)

    def gain(self, band, vctrl):
        return self.top / (1 + self.spacing * band) * (self.slope + 2 * self.bend * (vctrl - MIDDLE))

    def lock(self, band, target):
        """VCTRL at which the band runs at target, from the quadratic's root."""
        scale = target * (1 + self.spacing * band) / self.top
        offset = (-self.slope + np.sqrt(self.slope ** 2 - 4 * self.bend * (1 - scale))) / (2 * self.bend)
        return MIDDLE + offset

    def tune(self, cor, band, vctrls, name):
        self.runs.append((name, band, list(vctrls)))
        return [self.frequency(band, vctrl) for vctrl in vctrls]


# CURVE


def test_tangent_of_a_quadratic():
    controls = np.array([0.30, 0.35, 0.40])
    coefficients = lockpoint.quadratic(controls, 3e9 + 4e9 * controls + 5e9 * controls ** 2)
    assert lockpoint.tangent(coefficients, 0.34) == pytest.approx(4e9 + 2 * 5e9 * 0.34, rel=1e-9)
    assert lockpoint.tangent(coefficients, 0.30) < lockpoint.tangent(coefficients, 0.40)


def test_a_curve_that_falls_or_is_short_fails():
    with pytest.raises(BenchError):
        lockpoint.quadratic([0.30, 0.35, 0.40], [4.2e9, 4.0e9, 3.8e9])
    with pytest.raises(BenchError):
        lockpoint.quadratic([0.30, 0.40], [3.8e9, 4.2e9])
    with pytest.raises(BenchError):
        lockpoint.quadratic([0.40, 0.35, 0.30], [3.8e9, 4.0e9, 4.2e9])
    with pytest.raises(BenchError):
        lockpoint.quadratic([0.30, 0.35, 0.40], [3.8e9, np.nan, 4.2e9])


# PRESET


def test_a_preset_within_tolerance_takes_one_run():
    runs = []
    ring = lambda vctrl, step: runs.append(vctrl) or 3e9 + 6e9 * (vctrl - 0.1)
    controls, found = lockpoint.settle_preset(ring, 0.2663, 6e9, 4e9)
    assert runs == [0.2663] and controls.tolist() == [0.2663] and found[0] == pytest.approx(3.9978e9)


def test_a_preset_off_lock_steps_to_it():
    # The fitted gain is 1.5 times the ring's, so the first step falls short and the secant finishes.
    ring = lambda vctrl, step: 3e9 + 4e9 * (vctrl - 0.1)
    controls, found = lockpoint.settle_preset(ring, 0.30, 6e9, 4e9)
    assert 2 <= controls.size <= 3
    assert abs(controls[-1] - 0.35) < lockpoint.PRESET_TOLERANCE
    assert found.tolist() == [ring(vctrl, 0) for vctrl in controls]


@pytest.mark.parametrize("offset", [-0.02, 0.02])
def test_steps_go_toward_lock_from_either_side(offset):
    ring = lambda vctrl, step: 3e9 + 6e9 * (vctrl - 0.1)
    lock = 0.1 + 1 / 6
    controls, _ = lockpoint.settle_preset(ring, lock + offset, 6e9, 4e9)
    assert controls.size == 2 and controls[-1] == pytest.approx(lock, abs=1e-9)


def test_a_ring_that_does_not_follow_fails():
    with pytest.raises(BenchError, match="not within"):
        lockpoint.settle_preset(lambda vctrl, step: 3.9e9 + 1e6 * step, 0.35, 6e9, 4e9)
    with pytest.raises(BenchError, match="does not rise"):
        lockpoint.settle_preset(lambda vctrl, step: 4.6e9 - 2e9 * vctrl, 0.35, 6e9, 4e9)


def test_a_ring_with_no_frequency_fails():
    with pytest.raises(BenchError, match="no frequency"):
        lockpoint.settle_preset(lambda vctrl, step: np.nan, 0.35, 6e9, 4e9)


# LOCK BAND


@pytest.mark.parametrize("target", [3.96875e9, 4.0e9, 3.2e9, 4.8e9])
def test_lock_band_finds_the_band_preset_and_tangent(monkeypatch, target):
    ring = Ring(monkeypatch)
    band, controls, curve, vctrl, gain = lockpoint.lock_band(Corner(), target)
    assert band == min(range(64), key=lambda code: abs(ring.frequency(code, MIDDLE) - target))
    assert abs(vctrl - ring.lock(band, target)) < lockpoint.PRESET_TOLERANCE
    assert gain == pytest.approx(ring.gain(band, vctrl), rel=1e-6)
    assert np.all(np.diff(controls) > 0)
    assert curve.tolist() == [ring.frequency(band, point) for point in controls]
    for point in (MIDDLE - lockpoint.TUNE_STEP, MIDDLE, MIDDLE + lockpoint.TUNE_STEP):
        assert np.any(np.isclose(controls, point, rtol=0, atol=1e-12))


def test_lock_band_runs_the_curve_once_and_the_preset_once(monkeypatch):
    ring = Ring(monkeypatch)
    lockpoint.lock_band(Corner(), 4.0e9)
    curve = [run for run in ring.runs if not run[0].startswith("search")]
    assert [(name, len(vctrls)) for name, _, vctrls in curve] == [("lock_band", 2), ("preset_0", 1)]


def test_a_band_too_coarse_for_the_three_points_fails(monkeypatch):
    Ring(monkeypatch, spacing=0.5)
    with pytest.raises(BenchError):
        lockpoint.lock_band(Corner(), 4.0e9)


# PUMP CODE


def test_code_for_the_nominal_loop_gain():
    assert lockpoint.code_for(1e-6, 5.5e9, 15.875) == 15
    assert lockpoint.code_for(1e-6, 11e9, 15.875) == 8
    assert lockpoint.code_for(2e-6, 5.5e9, 15.875) == 8


@pytest.mark.parametrize("unit, gain", [(0.1e-6, 5.5e9), (40e-6, 5.5e9), (1e-6, 0.0), (-1e-6, 5.5e9), (np.nan, 5.5e9)])
def test_a_code_outside_the_range_or_from_no_current_fails(unit, gain):
    with pytest.raises(BenchError):
        lockpoint.code_for(unit, gain, 15.875)


def test_pump_code_takes_the_mean_of_up_and_down(monkeypatch):
    monkeypatch.setattr(mode_pfdcp, "pump_current", lambda cor, code: (1.1e-6, 0.9e-6))
    code, unit = lockpoint.pump_code(Corner(), 5.5e9)
    assert unit == pytest.approx(1e-6) and code == 15
