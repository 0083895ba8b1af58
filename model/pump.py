import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.ring import FitError, TABLE_POINTS, read_record

BITS = 6
# The code that the charge curve is measured at: Icp0 of the loop design
NOMINAL_CODE = 28


@dataclass
class PumpFit:
    """Charge pump as a current per code bit over VCTRL and the charge that the PFD adds at each reset.

    up and down hold the current of each code bit (A, both positive) at the VCTRL points. The charge of one reset
    is the measured charge against REF-to-FB offset at the nominal code less the straight-line part that up and
    down give (offset times the current on its side); it carries the reset overlap, the dead zone and the
    switching charge, and is scaled with the code's current. reset is the width of the overlapping UP and DN
    pulses.
    """
    vdd: float
    controls: np.ndarray
    up: np.ndarray
    down: np.ndarray
    offsets: np.ndarray
    residual: np.ndarray
    reset: float

    def __post_init__(self):
        self.controls = np.asarray(self.controls, float)
        self.up = np.asarray(self.up, float).reshape(BITS, -1)
        self.down = np.asarray(self.down, float).reshape(BITS, -1)
        self.offsets = np.asarray(self.offsets, float)
        self.residual = np.asarray(self.residual, float)
        check_pump(self)

    def currents(self, code, vctrl):
        """Up and down currents in A at one code and VCTRL."""
        chosen = (int(code) >> np.arange(BITS)) & 1
        up = np.array([np.interp(vctrl, self.controls, row) for row in self.up])
        down = np.array([np.interp(vctrl, self.controls, row) for row in self.down])
        return float(chosen @ up), float(chosen @ down)

    def current(self, code, vctrl):
        """Mean of up and down, the pump's gain in A per cycle of phase error."""
        return sum(self.currents(code, vctrl)) / 2

    def charge(self, code, vctrl, offset):
        """Net charge of one reference cycle in C for a REF-to-FB offset in s (positive with FB late)."""
        up, down = self.currents(code, vctrl)
        nominal = self.current(NOMINAL_CODE, vctrl)
        linear = up * max(offset, 0.0) + down * min(offset, 0.0)
        return linear + np.interp(offset, self.offsets, self.residual) * self.current(code, vctrl) / nominal

    def tables(self):
        """Up and down of each bit on the core's uniform grid over 0 to VDD, held beyond the measured points."""
        grid = np.linspace(0, self.vdd, TABLE_POINTS)
        up = np.array([np.interp(grid, self.controls, row) for row in self.up])
        down = np.array([np.interp(grid, self.controls, row) for row in self.down])
        return grid, up, down

    @classmethod
    def plain(cls, vdd, up, down):
        """A pump of one up and one down current at every code's bit 0, with no reset charge (for analysis)."""
        currents = np.zeros((BITS, 2))
        ups, downs = currents.copy(), currents.copy()
        ups[0], downs[0] = up, down
        return cls(vdd, [0.0, vdd], ups, downs, [-1e-9, 1e-9], [0.0, 0.0], 0.0)


def check_pump(fit):
    count = fit.controls.size
    if count < 2 or fit.up.shape != (BITS, count) or fit.down.shape != (BITS, count):
        raise FitError("a pump fit needs two or more VCTRL points and an up and a down current of each bit at each")
    if fit.offsets.size < 2 or fit.residual.shape != fit.offsets.shape:
        raise FitError("a pump fit needs a reset charge at two or more offsets")
    values = np.concatenate([fit.controls, fit.up.ravel(), fit.down.ravel(), fit.offsets, fit.residual, [fit.vdd, fit.reset]])
    if not np.all(np.isfinite(values)):
        raise FitError("the pump fit holds a value that is not finite")
    if np.any(np.diff(fit.controls) <= 0) or np.any(np.diff(fit.offsets) <= 0):
        raise FitError("the pump fit's VCTRL points or offsets do not rise")
    if np.any(fit.up < 0) or np.any(fit.down < 0) or fit.reset < 0:
        raise FitError("a pump current or the reset width is negative: up and down are swapped")
    if not np.any(fit.up > 0) or not np.any(fit.down > 0):
        raise FitError("the pump fit holds no current")


# FIT

def fit_pump(vdd, controls, up, down, offsets, charges, reset):
    """PumpFit from the DC currents of each single-bit code (rows of up and down, positive, A) over VCTRL, and the
    charge per cycle (C) against REF-to-FB offset (s) at the nominal code, with VCTRL at the middle of the points.
    """
    controls = np.asarray(controls, float)
    up, down = np.asarray(up, float), np.asarray(down, float)
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    plain = PumpFit(vdd, controls, up, down, [offsets[0] - 1e-9, offsets[-1] + 1e-9], [0.0, 0.0], reset)
    middle = (controls[0] + controls[-1]) / 2
    linear = np.array([plain.charge(NOMINAL_CODE, middle, offset) for offset in offsets])
    return PumpFit(vdd, controls, up, down, offsets, charges - linear, reset)


# FILES

def write_pump(fit, path):
    record = {"kind": "pump", "vdd": fit.vdd, "controls": fit.controls.tolist(), "up": fit.up.tolist(),
              "down": fit.down.tolist(), "offsets": fit.offsets.tolist(), "residual": fit.residual.tolist(),
              "reset": fit.reset}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_pump(path):
    fields = ["vdd", "controls", "up", "down", "offsets", "residual", "reset"]
    values = read_record(path, "pump", fields)
    try:
        return PumpFit(**values)
    except (TypeError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
