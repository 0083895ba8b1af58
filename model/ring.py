import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 6
SLOWEST = 2 ** BITS - 1
# Fraction of VDD at the ladder taps: search at the middle one, trim at the outer two
TAPS = (0.41, 0.50, 0.59)
# Points of the tables that the loop core interpolates, over 0 to VDD
TABLE_POINTS = 281


class FitError(ValueError):
    """A fit file that is missing, garbled or holds values that no working ring or pump gives."""


@dataclass
class RingFit:
    """Period of the ring as 1/f = fixed(V) + sum of bits * weight * bank(V), with a temperature coefficient each.

    fixed is the period of band 0 (every bank bit off) and bank the period that band 63 adds to it, both at the
    VCTRL points; weights are each bank bit's share of bank, from a few bands and band 63 at mid VCTRL. The
    temperature coefficients are relative slopes per degree of the fixed and bank parts about the corner's own
    temperature, with a curvature per degree squared where the corner lies between the runs at -40 and 125 C.
    """
    vdd: float
    temperature: float
    controls: np.ndarray
    fixed: np.ndarray
    bank: np.ndarray
    weights: np.ndarray
    fixed_tempco: float
    bank_tempco: float
    fixed_curvature: float = 0.0
    bank_curvature: float = 0.0

    def __post_init__(self):
        self.controls = np.asarray(self.controls, float)
        self.fixed = np.asarray(self.fixed, float)
        self.bank = np.asarray(self.bank, float)
        self.weights = np.asarray(self.weights, float)
        check_ring(self)

    def period(self, band, vctrl, temperature=None):
        temperature = self.temperature if temperature is None else temperature
        shift = temperature - self.temperature
        weight = np.sum(self.weights * ((int(band) >> np.arange(BITS)) & 1))
        return (smooth(self.controls, self.fixed, vctrl) * (1 + (self.fixed_tempco + self.fixed_curvature * shift) * shift)
                + weight * smooth(self.controls, self.bank, vctrl) * (1 + (self.bank_tempco + self.bank_curvature * shift) * shift))

    def frequency(self, band, vctrl, temperature=None):
        return 1 / self.period(band, vctrl, temperature)

    def gain(self, band, vctrl, temperature=None, step=1e-4):
        """Local Kvco in Hz/V, the tangent of the fitted curve."""
        return (self.frequency(band, vctrl + step, temperature) - self.frequency(band, vctrl - step, temperature)) / (2 * step)

    def tables(self):
        """fixed and bank parts on the core's uniform grid over 0 to VDD."""
        grid = np.linspace(0, self.vdd, TABLE_POINTS)
        return grid, smooth(self.controls, self.fixed, grid), smooth(self.controls, self.bank, grid)


def smooth(controls, values, vctrl):
    """The polynomial through every point inside their span, and its end tangents beyond it."""
    controls, values = np.asarray(controls, float), np.asarray(values, float)
    centre, half = (controls[0] + controls[-1]) / 2, (controls[-1] - controls[0]) / 2
    curve = np.polynomial.Polynomial.fit(controls, values, controls.size - 1, domain=[centre - half, centre + half])
    slope = curve.deriv()
    vctrl = np.asarray(vctrl, float)
    inside = np.clip(vctrl, controls[0], controls[-1])
    return curve(inside) + slope(inside) * (vctrl - inside)


def check_ring(fit):
    count = fit.controls.size
    if count < 3 or fit.fixed.shape != (count,) or fit.bank.shape != (count,) or fit.weights.shape != (BITS,):
        raise FitError("a ring fit needs three or more VCTRL points, a fixed and a bank period at each, and six weights")
    values = np.concatenate([fit.controls, fit.fixed, fit.bank, fit.weights,
                             [fit.vdd, fit.temperature, fit.fixed_tempco, fit.bank_tempco, fit.fixed_curvature,
                              fit.bank_curvature]])
    if not np.all(np.isfinite(values)):
        raise FitError("the ring fit holds a value that is not finite")
    if np.any(np.diff(fit.controls) <= 0) or fit.controls[0] < 0 or fit.controls[-1] > fit.vdd:
        raise FitError("the ring fit's VCTRL points do not rise inside 0 to VDD")
    if np.any(fit.fixed <= 0) or np.any(fit.bank <= 0) or np.any(fit.weights <= 0):
        raise FitError("a ring period part is not positive: band 63 is not slower than band 0, or a bit adds nothing")
    if np.any(np.diff(fit.fixed + fit.bank) >= 0) or np.any(np.diff(fit.fixed) >= 0):
        raise FitError("the ring's period does not fall as VCTRL rises")


# FIT

def fit_ring(vdd, temperature, controls, fastest, slowest, middle, bands, band_frequencies, cold, hot,
             cold_temperature, hot_temperature):
    """RingFit from measured frequencies in Hz.

    fastest and slowest are bands 0 and 63 at the VCTRL points, middle the VCTRL at which the given bands ran
    with band_frequencies, and cold and hot the frequencies of bands 0 and 63 at middle at the two temperatures.
    """
    controls = np.asarray(controls, float)
    fixed = 1 / np.asarray(fastest, float)
    bank = 1 / np.asarray(slowest, float) - fixed
    fixed_middle = smooth(controls, fixed, middle)
    bank_middle = smooth(controls, bank, middle)

    # Bit weights: binary, corrected by the least change that fits the measured bands and band 63
    rows = np.array([[(band >> bit) & 1 for bit in range(BITS)] for band in list(bands) + [SLOWEST]], float)
    shares = np.append((1 / np.asarray(band_frequencies, float) - fixed_middle) / bank_middle, 1.0)
    binary = 2.0 ** np.arange(BITS) / SLOWEST
    weights = binary + np.linalg.lstsq(rows, shares - rows @ binary, rcond=None)[0]

    # Temperature coefficients through the two ends and the corner's own runs
    cold, hot = np.asarray(cold, float), np.asarray(hot, float)
    fixed_ratios = np.array([1 / cold[0], 1 / hot[0]]) / fixed_middle
    bank_ratios = np.array([1 / cold[1] - 1 / cold[0], 1 / hot[1] - 1 / hot[0]]) / bank_middle
    shifts = np.array([cold_temperature, hot_temperature]) - temperature
    fixed_terms = tempco(shifts, fixed_ratios - 1)
    bank_terms = tempco(shifts, bank_ratios - 1)
    return RingFit(vdd, temperature, controls, fixed, bank, weights, fixed_terms[0], bank_terms[0],
                   fixed_terms[1], bank_terms[1])


def tempco(shifts, changes):
    """Slope and curvature of a relative change against temperature shift; a straight line when one shift is 0."""
    inside = shifts != 0
    if np.all(inside):
        slope, curvature = np.linalg.solve(np.column_stack([shifts, shifts ** 2]), changes)
        return float(slope), float(curvature)
    if not np.any(inside):
        raise FitError("the temperature runs sit at the corner's own temperature")
    return float(changes[inside][0] / shifts[inside][0]), 0.0


# FILES

def write_ring(fit, path):
    record = {"kind": "ring", "vdd": fit.vdd, "temperature": fit.temperature, "controls": fit.controls.tolist(),
              "fixed": fit.fixed.tolist(), "bank": fit.bank.tolist(), "weights": fit.weights.tolist(),
              "fixed_tempco": fit.fixed_tempco, "bank_tempco": fit.bank_tempco, "fixed_curvature": fit.fixed_curvature,
              "bank_curvature": fit.bank_curvature}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_record(path, kind, fields):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no {kind} fit file")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise FitError(f"{path}: garbled {kind} fit file ({error})") from None
    if not isinstance(record, dict) or record.get("kind") != kind:
        raise FitError(f"{path}: not a {kind} fit file")
    missing = [name for name in fields if name not in record]
    if missing:
        raise FitError(f"{path}: {', '.join(missing)} missing")
    try:
        return {name: np.asarray(record[name], float) if isinstance(record[name], list) else float(record[name])
                for name in fields}
    except (TypeError, ValueError) as error:
        raise FitError(f"{path}: garbled {kind} fit file ({error})") from None


def read_ring(path):
    fields = ["vdd", "temperature", "controls", "fixed", "bank", "weights", "fixed_tempco", "bank_tempco",
              "fixed_curvature", "bank_curvature"]
    values = read_record(path, "ring", fields)
    try:
        return RingFit(**values)
    except (TypeError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
