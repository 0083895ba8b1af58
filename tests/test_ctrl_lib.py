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
    for name in ("ctrl_ref_edge", "ctrl_ref_rise", "ctrl_div_edge", "ctrl_outputs"):
        getattr(library, name).argtypes, getattr(library, name).restype = [], ctypes.c_int
    library.ctrl_ref_fall.argtypes, library.ctrl_ref_fall.restype = [], None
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

# CALIBRATION
# A behavioural ring: f = F0 0.985^band + K (VCTRL - 0.35 V), VCTRL at the forced tap of a 0.7 V supply, and
# after the pump comes on a loop that holds DIVCLK at the reference rate times (1 + drift).
F0 = 6.5e9
REF = 4e-9
TAPS = {0: 0.50, 1: 0.41, 2: 0.59}


def ring(band, vctrl, gain):
    return F0 * 0.985 ** band + gain * (vctrl - 0.35)


def count_of(band, tap, gain):
    """DIVCLK cycles at N = 16 over 1,024 REF cycles."""
    return 1024 * REF * ring(band, 0.7 * tap, gain) / 16


def calibrate(lib, nint, x, gain=3e9, stopped=False, drift=0.0, cycles=20000, until=None, again=False, stop_at=None):
    """REF and DIVCLK edges in time order; returns the packed outputs and REF cycles at the end.

    again clears the status of the calibration before instead of starting from reset; stop_at stops DIVCLK
    from that REF cycle on.
    """
    if not again:
        lib.ctrl_init()
    lib.ctrl_apb_write(NINT, nint)
    lib.ctrl_apb_write(FRAC, x)
    lib.ctrl_apb_write(CTRL, 1 | DITHER | SEED | (1 << 5 if again else 0))
    ref_time, div_time, ratio, out = 0.0, 0.0, 16, lib.ctrl_outputs()
    for cycle in range(cycles):
        ref_time += REF
        if stop_at is not None and cycle >= stop_at:
            stopped = True
        while not stopped and div_time < ref_time:
            fields = unpack(out)
            if fields["cpen"]:
                div_time += REF / (1 + drift)
            else:
                div_time += ratio / ring(fields["band"], 0.7 * TAPS[fields["fsel"]], gain)
            ratio = lib.ctrl_div_edge()
        out = lib.ctrl_ref_edge()
        if until and until(unpack(out)):
            break
    return unpack(out), cycle


@pytest.mark.parametrize("nint, x", [(16, 0), (12, M // 2), (19, 123457)])
def test_calibration_finds_the_nearest_band_and_trims(lib, nint, x):
    n = nint + x / M
    out, _ = calibrate(lib, nint, x, until=lambda fields: fields["cpen"] or fields["error"])
    assert out["error"] == 0 and out["cpen"] == 1
    target = round(64 * n)
    nearest = min(range(64), key=lambda band: abs(count_of(band, 0.5, 3e9) - target))
    assert out["band"] == nearest
    low, high = lib.ctrl_apb_read(COUNT_LOW), lib.ctrl_apb_read(COUNT_HIGH)
    assert low < target < high and abs(lib.ctrl_apb_read(COUNT_MID) - count_of(nearest, 0.5, 3e9)) <= 1
    assert out["icp"] == round(28 * n / 16 * 97 / (high - low))
    assert abs(out["icp"] - 28 * n / 16 * 96.8 / (count_of(nearest, 0.59, 3e9) - count_of(nearest, 0.41, 3e9))) <= 1


@pytest.mark.parametrize("side", [-1, 1])
def test_neighbour_count_keeps_the_nearer_band(lib, side):
    """Targets 0.1 of a step from band 30 towards band 29 or 31: the search must end on band 30."""
    here, there = count_of(30, 0.5, 3e9), count_of(30 + side, 0.5, 3e9)
    word = round((here + 0.1 * (there - here)) / 64 * M)
    out, _ = calibrate(lib, word >> 20, word & (M - 1), until=lambda fields: fields["cpen"] or fields["error"])
    assert out["error"] == 0 and out["band"] == 30


def error_code(lib):
    return lib.ctrl_apb_read(STATUS) >> 4 & 15


def test_stopped_divclk_is_an_error_within_the_time_out(lib):
    out, cycle = calibrate(lib, 16, 0, stopped=True, until=lambda fields: fields["error"])
    assert out["error"] == 1 and error_code(lib) == 1
    # bias wait, settling wait, 1,100 cycles of time-out and a few of registers
    assert cycle < 256 + 160 + 1100 + 20
    assert out["cpen"] == 0 and out["force"] == 1


@pytest.mark.parametrize("stop_at", [0, 700])
def test_ring_started_again_after_a_stop_calibrates_cleanly(lib, stop_at):
    """DIVCLK stops before or inside the first window and runs again after a status clear.

    No stale count may reach the new search.
    """
    out, cycle = calibrate(lib, 16, 0, stop_at=stop_at, until=lambda fields: fields["error"])
    assert out["error"] == 1 and error_code(lib) == 1
    out, _ = calibrate(lib, 16, 0, again=True, until=lambda fields: fields["cpen"] or fields["error"])
    nearest = min(range(64), key=lambda band: abs(count_of(band, 0.5, 3e9) - 1024))
    assert out["error"] == 0 and out["band"] == nearest
    assert abs(lib.ctrl_apb_read(COUNT_MID) - count_of(nearest, 0.5, 3e9)) <= 1


def test_target_beyond_the_fastest_band_is_a_range_error(lib):
    out, _ = calibrate(lib, 31, 0, until=lambda fields: fields["error"] or fields["cpen"])
    assert out["error"] == 1 and error_code(lib) == 2


def test_low_gain_saturates_the_pump_code(lib):
    out, _ = calibrate(lib, 16, 0, gain=1e9, until=lambda fields: fields["error"] or fields["cpen"])
    assert out["error"] == 1 and error_code(lib) == 3 and out["icp"] == 63


def test_lock_then_loss_of_lock_at_one_percent(lib):
    out, cycle = calibrate(lib, 16, 0, until=lambda fields: fields["locked"])
    assert out["locked"] == 1 and out["lol"] == 0
    locked_at = cycle
    # held at the reference rate no loss of lock follows
    out, _ = calibrate(lib, 16, 0, cycles=locked_at + 5000)
    assert out["locked"] == 1 and out["lol"] == 0
    # 1% fast from the pump on: the windows still count 64 or 65, so lock is declared and then lost
    out, cycle = calibrate(lib, 16, 0, drift=0.01, cycles=locked_at + 5000, until=lambda fields: fields["lol"])
    assert out["lol"] == 1 and out["locked"] == 0 and out["error"] == 0
    assert cycle - locked_at < 2000


def test_lock_not_declared_is_an_error(lib):
    """DIVCLK 5% fast once the pump is on: no window holds 63 to 65 edges."""
    out, _ = calibrate(lib, 16, 0, drift=0.05, cycles=30000, until=lambda fields: fields["error"])
    assert out["error"] == 1 and error_code(lib) == 4

# LOCK DETECTOR
# Calibration bypassed and REF and DIVCLK at one rate, so lock is declared after 16 windows. The detector takes
# DIVCLK's count on REF's falling edge, half a period from where a locked DIVCLK edge lands.


def bypassed_lock(lib):
    lib.ctrl_init()
    lib.ctrl_apb_write(OVERRIDE, 1 << 14)
    lib.ctrl_apb_write(CTRL, 1 | DITHER | SEED)
    for _ in range(256 + 17 * 64 + 40):
        lib.ctrl_ref_rise()
        lib.ctrl_div_edge()
        lib.ctrl_ref_fall()
    out = unpack(lib.ctrl_outputs())
    assert out["locked"] == 1 and out["lol"] == 0


def test_divclk_either_side_of_the_ref_rise_holds_lock(lib):
    """Each DIVCLK edge lands just before or just after REF's rising edge at random, which moves the count taken
    on the rising edge by one either way."""
    bypassed_lock(lib)
    after = np.random.default_rng(7).random(20000) < 0.5
    for late in after:
        if not late:
            lib.ctrl_div_edge()
        lib.ctrl_ref_rise()
        if late:
            lib.ctrl_div_edge()
        lib.ctrl_ref_fall()
    out = unpack(lib.ctrl_outputs())
    assert out["locked"] == 1 and out["lol"] == 0


@pytest.mark.parametrize("extra", [0, 2])
def test_one_slip_flags_loss_of_lock(lib, extra):
    """One REF cycle with no DIVCLK edge or with two, once locked."""
    bypassed_lock(lib)
    for cycle in range(200):
        lib.ctrl_ref_rise()
        for _ in range(extra if cycle == 100 else 1):
            lib.ctrl_div_edge()
        lib.ctrl_ref_fall()
        out = unpack(lib.ctrl_outputs())
        if cycle < 100:
            assert out["lol"] == 0
    assert out["lol"] == 1 and out["locked"] == 0


def test_rising_edges_alone_are_whole_ref_cycles(lib):
    """A rising edge with its fall left pending runs the fall first: 300 rises pass the 256-cycle bias wait."""
    states = []
    for step in (lambda: lib.ctrl_ref_edge(), lambda: lib.ctrl_ref_rise()):
        lib.ctrl_init()
        lib.ctrl_apb_write(CTRL, 1 | DITHER | SEED)
        for _ in range(300):
            step()
        states.append(lib.ctrl_apb_read(STATUS) & 15)
    assert states == [2, 2]

# SIMULATORS AGREE


def test_library_and_icarus_harness_give_one_sequence(lib, tmp_path):
    """The loop bench's Icarus sequence and the model's Verilated library, from a cleared MASH on one word."""
    import modulator
    nint, x = 15, 917505
    icarus = modulator.ratio_sequence(tmp_path, nint, x, 400)
    lib.ctrl_init()
    lib.ctrl_apb_write(NINT, nint)
    lib.ctrl_apb_write(FRAC, x)
    lib.ctrl_apb_write(CTRL, HOLD | DITHER | SEED)
    settle_words(lib)
    lib.ctrl_apb_write(CTRL, DITHER | SEED)
    # REF edges carry the release to DIVCLK, which launches Nint while the MASH starts
    verilated = []
    for _ in range(40):
        lib.ctrl_ref_edge()
        verilated.append(lib.ctrl_div_edge())
    verilated = np.array(verilated + list(ratios(lib, 400)))
    # icarus[4] is the first ratio with a MASH output in it, as is the one after the last held Nint here
    matches = [offset for offset in range(40) if np.array_equal(verilated[offset:offset + 380], icarus[4:384])]
    assert len(matches) == 1 and np.all(verilated[:matches[0]] == nint)
