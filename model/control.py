import ctypes
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import loop as core

LIBRARY = Path(__file__).resolve().parent.parent / "build" / "model" / "libmamvo_ctrl.so"
MODULUS = 1 << 20

# REGISTERS
CTRL, NINT, FRAC, SPREAD, OVERRIDE, TRIM, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
COUNT_MID, COUNT_LOW, COUNT_HIGH = 0x1C, 0x20, 0x24
START, SPREADING, DITHER, SEED, HOLD, CLEAR = (1 << bit for bit in range(6))
ICP_OVERRIDE = 1 << 13

# RUN LENGTHS
# Band search (seven counts), trim (two), the settling waits and 16 lock windows take about 12,000 REF
# cycles; the sequencer's own time-outs end a calibration that fails well inside this.
CALIBRATION_CYCLES = 40000
SETTLE_AFTER_LOCK = 3000


class LogicError(RuntimeError):
    """The control library is missing or misbehaves."""


class CalibrationError(LogicError):
    """The loop did not calibrate and lock: the logic's error state, or no lock declared."""


_library = None


def library():
    """The Verilated mamvo_ctrl, loaded once, with the C interface's argument and result types."""
    global _library
    if _library is None:
        if not LIBRARY.is_file():
            raise LogicError(f"{LIBRARY} is missing; run make model-lib")
        lib = ctypes.CDLL(str(LIBRARY))
        lib.ctrl_init.argtypes, lib.ctrl_init.restype = [], None
        lib.ctrl_reset.argtypes, lib.ctrl_reset.restype = [ctypes.c_int], None
        for name in ("ctrl_ref_edge", "ctrl_ref_rise", "ctrl_div_edge", "ctrl_outputs"):
            getattr(lib, name).argtypes, getattr(lib, name).restype = [], ctypes.c_int
        lib.ctrl_ref_fall.argtypes, lib.ctrl_ref_fall.restype = [], None
        lib.ctrl_div_run.argtypes, lib.ctrl_div_run.restype = [ctypes.c_int, ctypes.c_void_p], ctypes.c_int
        lib.ctrl_apb_write.argtypes, lib.ctrl_apb_write.restype = [ctypes.c_int, ctypes.c_uint], None
        lib.ctrl_apb_read.argtypes, lib.ctrl_apb_read.restype = [ctypes.c_int], ctypes.c_uint
        _library = lib
    return _library


def fields(outputs):
    outputs = int(outputs)
    return {"band": outputs & 63, "icp": outputs >> 6 & 63, "cpen": outputs >> 12 & 1, "force": outputs >> 13 & 1,
            "fsel": outputs >> 14 & 3, "en": outputs >> 16 & 1, "locked": outputs >> 17 & 1, "lol": outputs >> 18 & 1,
            "error": outputs >> 19 & 1}


def split(ratio):
    """Nint and X of a ratio, X rounded to the nearest LSB."""
    nint = int(np.floor(ratio))
    x = int(round((ratio - nint) * MODULUS))
    if x == MODULUS:
        nint, x = nint + 1, 0
    return nint, x


@dataclass
class Lock:
    ratio: float
    band: int
    code: int
    vctrl: float           # mean of C1's voltage over the last cycles in lock
    temperature: float
    cycles: int            # REF cycles from start to lock


class Run:
    """One loop at one corner driven by the logic: reset, registers, then REF and DIVCLK edges in time order."""

    def __init__(self, loop):
        self.loop = loop
        self.lib = library()

    def start(self, ratio, temperature, spreading=False, seed=1, x=None):
        lib, loop = self.lib, self.loop
        lib.ctrl_init()
        nint, fraction = split(ratio) if x is None else (int(ratio), int(x))
        lib.ctrl_apb_write(NINT, nint)
        lib.ctrl_apb_write(FRAC, fraction)
        self.spread_word = lib.ctrl_apb_read(SPREAD)
        lib.ctrl_apb_write(CTRL, START | DITHER | (SEED if seed else 0) | (SPREADING if spreading else 0))
        loop.state[:] = core.initial_state(0.0, temperature)
        loop.state[core.COUNT] = 16
        loop.summary[:] = core.new_summary()
        loop.settings[[core.RAMP_LOW, core.RAMP_HIGH, core.RAMP_RATE]] = temperature, temperature, 0.0
        loop.settings[core.NOMINAL_RATIO] = nint + fraction / MODULUS
        self.apply(lib.ctrl_outputs())

    def apply(self, outputs):
        out, controls = fields(outputs), self.loop.controls
        controls[[core.BAND, core.CODE, core.CPEN, core.FORCE, core.TAP, core.ENABLE]] = (
            out["band"], out["icp"], out["cpen"], out["force"], out["fsel"], out["en"])
        return out

    def edges(self, cycles, after_lock=-1, records=core.NOTHING, phases=core.NOTHING):
        """REF cycles with the logic at every edge; returns the cycles done."""
        lib = self.lib
        return core.run_logic(int(cycles), *self.loop.arrays(), self.loop.summary, records, phases, core.NOTHING,
                              int(after_lock), lib.ctrl_ref_rise, lib.ctrl_ref_fall, lib.ctrl_div_edge)

    def lock(self, ratio, temperature, spreading=False, x=None, settle=SETTLE_AFTER_LOCK):
        """Cold start through the logic to lock; returns the Lock, with VCTRL taken as C1's mean voltage over the
        second half of the settle cycles, which leaves out the pump's ripple."""
        self.start(ratio, temperature, spreading, x=x)
        self.edges(CALIBRATION_CYCLES, after_lock=0)
        self.check(f"cold start at N = {ratio:.5g}")
        if self.loop.summary[core.FIRST_LOCK] < 0:
            raise CalibrationError(f"no lock within {CALIBRATION_CYCLES} REF cycles at N = {ratio:.5g}; "
                             f"status {self.lib.ctrl_apb_read(STATUS):#x}")
        cycles = int(self.loop.state[core.REF_INDEX])
        records = np.zeros(settle)
        self.loop.settings[core.RECORD_FROM] = self.loop.state[core.REF_INDEX]
        self.edges(settle, records=records)
        self.check(f"lock at N = {ratio:.5g}")
        out = fields(self.lib.ctrl_outputs())
        if not out["locked"] or out["lol"]:
            raise CalibrationError(f"lock not held for {settle} cycles at N = {ratio:.5g}")
        half = records[settle // 2:]
        return Lock(self.loop.settings[core.NOMINAL_RATIO], out["band"], out["icp"], float(half.mean()),
                    float(self.loop.state[core.TEMPERATURE]), cycles)

    def check(self, what):
        if self.loop.summary[core.ERROR]:
            status = self.lib.ctrl_apb_read(STATUS)
            raise CalibrationError(f"{what}: the logic entered its error state, code {status >> 4 & 15}, state {status & 15}")

    def override_code(self, code):
        """Force the pump code through OVERRIDE; returns the code the logic drives after one REF edge."""
        lib = self.lib
        value = lib.ctrl_apb_read(OVERRIDE) & ~(63 << 6 | ICP_OVERRIDE)
        lib.ctrl_apb_write(OVERRIDE, value | (int(code) & 63) << 6 | ICP_OVERRIDE)
        return self.apply(lib.ctrl_ref_edge())["icp"]

    def spread(self):
        """Spread depth in LSB of X and half period in DIVCLK cycles, from the SPREAD register."""
        value = self.spread_word
        return value & (MODULUS - 1), 4 * (value >> 20)

    def ratios(self, count):
        """DIVCLK counts of the logic with no REF edge between them, for runs where the loop does not feed it back."""
        buffer = np.zeros(int(count), np.int32)
        self.lib.ctrl_div_run(int(count), buffer.ctypes.data)
        if np.any(buffer < 4) or np.any(buffer > 31):
            raise LogicError("the logic gave a ratio outside 4 to 31")
        return buffer.astype(np.int64)
