import numpy as np

import mode_pfdcp
import mode_ring
import modulator
import spicerun
from spicerun import BenchError, figure

# FREQUENCY PLAN
# N = 15.875 asks the divider for 12 to 19, so counts cross 16 in both directions.
REFERENCE = 250e6
NINT = 15
FRACTION = 917505
RATIO = NINT + FRACTION / modulator.MODULUS

# LOOP DESIGN
# Icp0 is the pump current for the plan's nominal gain at N = 16; the trim scales it by N/Kvco.
ICP_NOMINAL = 28e-6
KVCO_NOMINAL = 3.0e9
ICP_BITS = 6

# CURVE
# The band search measures its band at mid window; one run adds a point TUNE_STEP either side, the spacing of
# the ring bench's nine lock points at 0.7 V. The search's band runs within half a band step of the target at
# mid window, about 5 mV at tt, so the three points hold the crossing.
TUNE_STEP = 0.05

# PRESET
# The plan starts the loop with VCTRL within 2 mV of lock.
PRESET_TOLERANCE = 2e-3
PRESET_STEPS = 4


def quadratic(controls, curve):
    """Coefficients of the quadratic through three rising VCTRL points of the ring's curve, highest first."""
    controls, curve = np.asarray(controls, float), np.asarray(curve, float)
    if controls.shape != (3,) or curve.shape != (3,) or not np.all(np.isfinite(curve)):
        raise BenchError("the lock point's curve needs three VCTRL points, each with one finite frequency")
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(curve) <= 0):
        raise BenchError("frequency does not rise with VCTRL over the lock point's three points")
    return np.polyfit(controls, curve, 2)


def tangent(coefficients, vctrl):
    """Gain in Hz/V of the fitted curve at one VCTRL."""
    return float(np.polyval(np.polyder(coefficients), vctrl))


def settle_preset(ring, vctrl, gain, target, tolerance=PRESET_TOLERANCE, steps=PRESET_STEPS):
    """VCTRL at which the ring itself runs within tolerance times gain of the target.

    ring(vctrl, step) runs the ring at one VCTRL and returns its frequency. The first step's slope is the fitted
    curve's gain, each later one the secant through the last two runs. Returns every VCTRL run and its frequency.
    """
    controls, found = [], []
    for step in range(steps):
        frequency = ring(vctrl, step)
        if not np.isfinite(frequency) or frequency <= 0:
            raise BenchError(f"the ring gave no frequency at {vctrl:.4f} V")
        controls.append(vctrl)
        found.append(frequency)
        if abs(target - frequency) < tolerance * gain:
            return np.array(controls), np.array(found)
        if step:
            slope = (found[-1] - found[-2]) / (controls[-1] - controls[-2])
            if not slope > 0:
                raise BenchError(f"the ring's frequency does not rise from {controls[-2]:.4f} to {controls[-1]:.4f} V")
        else:
            slope = gain
        vctrl += (target - frequency) / slope
    raise BenchError(f"VCTRL not within {tolerance * 1e3:g} mV of lock after {steps} runs of the ring: "
                     f"{(target - found[-1]) / gain * 1e3:.2f} mV left at {controls[-1]:.4f} V")


def lock_band(cor, target):
    """Band, tuning curve, preset VCTRL and gain at lock, from short open-loop runs of the ring.

    The curve holds the band's mid-window point from the search, the points TUNE_STEP either side and the
    preset's runs, in rising VCTRL. The gain is the tangent of the quadratic through the first three at the preset.
    """
    low, high = spicerun.window(cor.vdd)
    middle = (low + high) / 2
    searched = {}
    band = mode_ring.band_search(cor, target, searched)

    # CURVE
    below, above = mode_ring.tune(cor, band, [middle - TUNE_STEP, middle + TUNE_STEP], "lock_band")
    controls = np.array([middle - TUNE_STEP, middle, middle + TUNE_STEP])
    curve = np.array([below, searched[band], above])
    coefficients = quadratic(controls, curve)
    vctrl, gain = mode_ring.crossing_gain(controls, curve, target)

    # PRESET
    # Where the fitted curve crosses the target, then steps on the ring while the frequency left exceeds the
    # tolerance times the gain.
    presets, found = settle_preset(lambda v, step: mode_ring.tune(cor, band, [v], f"preset_{step}")[0],
                                   vctrl, gain, target)
    vctrl, gain = float(presets[-1]), tangent(coefficients, presets[-1])
    controls, curve = np.append(controls, presets), np.append(curve, found)
    order = np.argsort(controls)
    if np.any(np.diff(controls[order]) <= 0):
        raise BenchError(f"a preset run repeats a VCTRL point of the curve at {vctrl:.4f} V")
    return band, controls[order], curve[order], vctrl, gain


def pump_code(cor, gain, ratio=RATIO):
    """ICP code for the nominal loop gain at this ratio and measured oscillator gain."""
    up, down = mode_pfdcp.pump_current(cor, 1)
    unit = (up + down) / 2
    return code_for(unit, gain, ratio), unit


def code_for(unit, gain, ratio):
    """The ICP code nearest the nominal loop gain, from the unit current in A and the oscillator's gain in Hz/V."""
    if not unit > 0 or not gain > 0:
        raise BenchError(f"a pump code needs a positive unit current and gain, not {unit:.3g} A and {gain:.3g} Hz/V")
    wanted = ICP_NOMINAL * ratio * KVCO_NOMINAL / (16 * gain)
    code = int(round(wanted / unit))
    if not 1 <= code < 2 ** ICP_BITS:
        raise BenchError(f"pump code {code} for {wanted * 1e6:.3g} uA at a {unit * 1e6:.3g} uA unit is outside the ICP range")
    return code


def prepare(cor):
    """Lock band, curve, preset and pump code of the loop's frequency plan at this corner, printed as found."""
    before = spicerun.cpu_seconds()
    band, controls, curve, vctrl, gain = lock_band(cor, RATIO * REFERENCE)
    code, unit = pump_code(cor, gain)
    figure("band", band)
    figure("kvco_ghz_per_v", gain / 1e9)
    figure("vctrl_preset_v", vctrl)
    figure("icp_unit_ua", unit * 1e6)
    figure("icp_code", code)
    figure("lock_cpu_s", spicerun.cpu_seconds() - before)
    return band, controls, curve, vctrl, code, unit
