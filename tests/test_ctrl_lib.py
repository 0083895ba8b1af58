import ctypes
import subprocess

import numpy as np
import pytest

from conftest import ROOT

LIBRARY = ROOT / "build" / "model" / "libmamvo_ctrl.so"
M = 1 << 20

CTRL, NINT, FRAC, SPREAD, OVERRIDE, TRIM, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
COUNT_MID, COUNT_LOW, COUNT_HIGH = 0x1C, 0x20, 0x24
DITHER, SEED, HOLD = 1 << 2, 1 << 3, 1 << 4


@pytest.fixture(scope="module")
def lib():
    done = subprocess.run(["make", "-s", "model-lib"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-500:]
    library = ctypes.CDLL(str(LIBRARY))
    for name in ("ctrl_init",):
        getattr(library, name).argtypes, getattr(library, name).restype = [], None
    library.ctrl_reset.argtypes, library.ctrl_reset.restype = [ctypes.c_int], None
    for name in ("ctrl_ref_edge", "ctrl_div_edge", "ctrl_outputs"):
        getattr(library, name).argtypes, getattr(library, name).restype = [], ctypes.c_int
    library.ctrl_div_run.argtypes = [ctypes.c_int, ctypes.POINTER(ctypes.c_int)]
    library.ctrl_div_run.restype = ctypes.c_int
    library.ctrl_apb_write.argtypes, library.ctrl_apb_write.restype = [ctypes.c_int, ctypes.c_uint], None
    library.ctrl_apb_read.argtypes, library.ctrl_apb_read.restype = [ctypes.c_int], ctypes.c_uint
    return library


def unpack(outputs):
    """The packed outputs by the contract's bit positions."""
    return {"band": outputs & 63, "icp": outputs >> 6 & 63, "cpen": outputs >> 12 & 1, "force": outputs >> 13 & 1,
            "fsel": outputs >> 14 & 3, "en": outputs >> 16 & 1, "locked": outputs >> 17 & 1,
            "lol": outputs >> 18 & 1, "error": outputs >> 19 & 1}


def settle_words(lib, cycles=40):
    """REF and DIVCLK edges in turn, long enough for the words to cross to DIVCLK."""
    for _ in range(cycles):
        lib.ctrl_ref_edge()
        lib.ctrl_div_edge()


def ratios(lib, count):
    buffer = (ctypes.c_int * count)()
    assert lib.ctrl_div_run(count, buffer) == 0
    return np.array(buffer[:])

# REGISTERS


@pytest.mark.parametrize("address, value, mask", [(NINT, 19, 0x1F), (FRAC, 0xABCDE, 0xFFFFF),
                                                  (SPREAD, 0x7D0147AE, 0xFFFFFFFF), (OVERRIDE, 0x5A5A, 0x7FFF),
                                                  (TRIM, 0x2A1234, 0x3FFFFF), (CTRL, 0x1E, 0x1F)])
def test_register_writes_read_back(lib, address, value, mask):
    lib.ctrl_init()
    lib.ctrl_apb_write(address, value | ~mask & 0xFFFFFFFF)
    assert lib.ctrl_apb_read(address) == value


def test_reset_values_read_back(lib):
    lib.ctrl_init()
    assert lib.ctrl_apb_read(NINT) == 16
    assert lib.ctrl_apb_read(FRAC) == 0
    assert lib.ctrl_apb_read(SPREAD) == 1000 << 20 | 83886
    assert lib.ctrl_apb_read(TRIM) == 28 << 16 | 97


def test_reserved_addresses_read_zero(lib):
    lib.ctrl_init()
    for address in range(0x28, 0x40, 4):
        lib.ctrl_apb_write(address, 0xFFFFFFFF)
        assert lib.ctrl_apb_read(address) == 0
    # a write to a reserved address leaves the others alone
    assert lib.ctrl_apb_read(NINT) == 16


def test_status_clear_reads_back_zero(lib):
    lib.ctrl_init()
    lib.ctrl_apb_write(CTRL, 1 << 5 | DITHER)
    assert lib.ctrl_apb_read(CTRL) == DITHER

# OUTPUTS


def test_outputs_after_reset_decode(lib):
    lib.ctrl_init()
    out = unpack(lib.ctrl_outputs())
    assert out == {"band": 32, "icp": 28, "cpen": 0, "force": 1, "fsel": 0, "en": 0, "locked": 0, "lol": 0,
                   "error": 0}


def test_overrides_reach_the_packed_outputs(lib):
    lib.ctrl_init()
    # band 5 and icp 49 with both overrides: unequal, so a swapped field shows
    lib.ctrl_apb_write(OVERRIDE, 5 | 49 << 6 | 1 << 12 | 1 << 13)
    out = unpack(lib.ctrl_ref_edge())
    assert (out["band"], out["icp"]) == (5, 49)
    status = lib.ctrl_apb_read(STATUS)
    assert (status >> 8 & 63, status >> 14 & 63) == (5, 49)


def test_start_raises_en(lib):
    lib.ctrl_init()
    lib.ctrl_apb_write(CTRL, 1 | DITHER | SEED)
    # the sequencer leaves idle on the next edge, and EN is registered after it
    assert unpack(lib.ctrl_ref_edge())["en"] == 0
    out = unpack(lib.ctrl_ref_edge())
    assert out["en"] == 1 and out["cpen"] == 0 and out["force"] == 1
    assert lib.ctrl_apb_read(STATUS) & 15 == 1

# MODULATOR


def test_integer_mode_holds_ratio_at_nint(lib):
    lib.ctrl_init()
    lib.ctrl_apb_write(NINT, 13)
    lib.ctrl_apb_write(FRAC, M // 2)
    lib.ctrl_apb_write(CTRL, HOLD | DITHER | SEED)
    settle_words(lib)
    assert set(ratios(lib, 4096)) == {13}


@pytest.mark.parametrize("nint, x", [(16, M // 4 + 1), (15, 917505), (12, 1)])
def test_fractional_mean_ratio(lib, nint, x):
    lib.ctrl_init()
    lib.ctrl_apb_write(NINT, nint)
    lib.ctrl_apb_write(FRAC, x)
    lib.ctrl_apb_write(CTRL, DITHER | SEED)
    settle_words(lib)
    sequence = ratios(lib, 1 << 16)
    assert abs(sequence.mean() - (nint + x / M)) < 1e-3
    assert sequence.min() >= nint - 5 and sequence.max() <= nint + 6


def test_fractional_word_is_not_integer(lib):
    lib.ctrl_init()
    lib.ctrl_apb_write(FRAC, M // 2)
    settle_words(lib)
    sequence = ratios(lib, 4096)
    assert len(set(sequence)) > 2 and abs(sequence.mean() - 16.5) < 2e-3


def test_spread_lowers_the_mean_by_half_the_depth(lib):
    """Calibration bypassed, so the sequencer reaches spreading once lock is declared."""
    lib.ctrl_init()
    lib.ctrl_apb_write(OVERRIDE, 1 << 14)
    lib.ctrl_apb_write(CTRL, 1 | 1 << 1 | DITHER | SEED)
    # REF and DIVCLK at one rate: the lock detector sees no difference and declares lock after 16 windows
    for _ in range(256 + 17 * 64 + 40):
        out = unpack(lib.ctrl_ref_edge())
        lib.ctrl_div_edge()
    assert out["locked"] == 1 and out["cpen"] == 1 and out["error"] == 0
    assert lib.ctrl_apb_read(STATUS) & 15 == 7
    sequence = ratios(lib, 8000 * 8)
    depth = 83886 / M
    assert abs(sequence.mean() - (16 - depth / 2)) < 1e-3
    # the deepest stretch of the triangle against its shallowest
    means = sequence[: 8000 * 8].reshape(-1, 500).mean(axis=1)
    assert means.max() - means.min() > 0.5 * depth
