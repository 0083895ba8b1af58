import json

import numpy as np
import pytest
from scipy import signal
from scipy.integrate import solve_ivp

from model import loop as core, mash, spur
from model.loopfilter import LoopFilter
from model.pump import PumpFit, fit_pump, read_pump, write_pump
from model.ring import FitError, RingFit, fit_ring, read_ring, write_ring

PLAN_FILTER = LoopFilter(6.4e3, 28e-12, 1.2e-12)
REFERENCE = 250e6
VDD = 0.7


# LINEAR LOOP

def test_plan_arithmetic():
    bandwidth, margin = core.crossover(28e-6, 3e9, 16, PLAN_FILTER)
    assert bandwidth == pytest.approx(5.07e6, abs=0.01e6)
    assert margin == pytest.approx(63.2, abs=0.1)


def test_gain_moves_crossover_and_margin():
    low, low_margin = core.crossover(14e-6, 3e9, 16, PLAN_FILTER)
    high, high_margin = core.crossover(28e-6, 3e9, 8, PLAN_FILTER)
    assert low < 0.6 * 5.07e6 and high > 1.5 * 5.07e6
    # The sampling delay costs margin at the higher crossover
    delayless = core.crossover(28e-6, 3e9, 8, PLAN_FILTER, reference=1e15)[1]
    assert high_margin < delayless - 3


def test_loop_without_gain_fails():
    with pytest.raises(ValueError):
        core.crossover(0.0, 3e9, 16, PLAN_FILTER)


# FILTER

def filter_settings(loop_filter):
    ring = core.TuningCurve(VDD, [0, VDD], [3e9, 5e9])
    return core.make_settings(ring, PumpFit.plain(VDD, 1e-6, 1e-6), loop_filter, VDD, 1.0)


def test_filter_step_against_charge_response():
    settings = filter_settings(PLAN_FILTER)
    state = core.initial_state(0.30, 25.0)
    state[core.NODE] = 0.32
    current, duration = 20e-6, 3e-9
    mean = core._filter(state, settings, current, False, 0.0, duration)

    r1, c1, c2 = PLAN_FILTER.r1, PLAN_FILTER.c1, PLAN_FILTER.c2

    def slope(_, voltages):
        flow = (voltages[0] - voltages[1]) / r1
        return [(current - flow) / c2, flow / c1, voltages[0]]

    exact = solve_ivp(slope, (0, duration), [0.30, 0.32, 0.0], rtol=1e-11, atol=1e-15).y[:, -1]
    assert state[core.VCTRL] == pytest.approx(exact[0], abs=1e-9)
    assert state[core.NODE] == pytest.approx(exact[1], abs=1e-9)
    assert mean == pytest.approx(exact[2] / duration, abs=1e-9)
    # Charge conservation
    assert c2 * state[core.VCTRL] + c1 * state[core.NODE] == pytest.approx(c2 * 0.30 + c1 * 0.32 + current * duration)


def test_filter_charge_shares_out():
    settings = filter_settings(PLAN_FILTER)
    state = core.initial_state(0.30, 25.0)
    state[core.VCTRL] += 12e-15 / PLAN_FILTER.c2
    core._filter(state, settings, 0.0, False, 0.0, 1e-6)
    shared = 0.30 + 12e-15 / (PLAN_FILTER.c1 + PLAN_FILTER.c2)
    assert state[core.VCTRL] == pytest.approx(shared, abs=1e-9)
    assert state[core.NODE] == pytest.approx(shared, abs=1e-9)


# CLOSED LOOP

def linear_error(step, cycles, current, gain, ratio, loop_filter):
    """Phase error of the continuous loop after a reference step, with the half-cycle delay as a Pade pair."""
    period = 1 / REFERENCE
    r1, c1, c2 = loop_filter.r1, loop_filter.c1, loop_filter.c2
    numerator = np.polymul([current * gain * r1 * c1, current * gain], [-period / 4, 1])
    denominator = np.polymul([ratio * r1 * c1 * c2, ratio * (c1 + c2), 0, 0], [period / 4, 1])
    system = signal.TransferFunction(denominator, np.polyadd(denominator, numerator))
    return -step * signal.step(system, T=np.arange(cycles) * period)[1]


def test_closed_loop_settles_a_known_step():
    current, gain, step = 28e-6, 3e9, 100e-12
    curve = core.TuningCurve(VDD, [0, VDD], [4e9 - 0.35 * gain, 4e9 + 0.35 * gain])
    response = core.step_response(curve, 0.35, PumpFit.plain(VDD, current, current), 1, PLAN_FILTER,
                                  np.full(260, 16), 16, step, 250)
    expected = linear_error(step, 250, current, gain, 16, PLAN_FILTER)
    assert response.errors[0] == pytest.approx(-step, rel=1e-6)
    assert np.max(np.abs(response.errors[20:] - expected[20:])) < 0.03 * step
    assert np.max(np.abs(response.errors[200:])) < 0.01 * step
    # Overshoot of the type-II loop, positive
    assert 0.05 * step < response.errors.max() < 0.2 * step


def test_step_response_scales_the_curve_to_the_preset():
    curve = core.TuningCurve(VDD, [0, VDD], [2.95e9, 5.05e9])
    response = core.step_response(curve, 0.35, PumpFit.plain(VDD, 1e-6, 1e-6), 0, PLAN_FILTER, np.full(40, 16), 16,
                                  100e-12, 30, frequency=4.004e9)
    # Pump off: the edges walk off at 0.1% of the ring's frequency
    drift = np.diff(response.feedback)
    assert drift.mean() == pytest.approx(16 / 4.004e9, rel=1e-9)


# SPURS

def model_phase(ratios, mismatch, cycles, unit=0.5e-6):
    gain = 5e9
    curve = core.TuningCurve(VDD, [0, VDD], [4e9 - 0.35 * gain, 4e9 + 0.35 * gain])
    pump = fit_pump(VDD, [0.15, 0.55], np.full((6, 2), unit), np.full((6, 2), unit), [-10e-12, 10e-12],
                    [-0.22e-15, 0.06e-15], 50e-12)
    loop = core.Loop(curve, pump, PLAN_FILTER, VDD, 1.0, mismatch)
    loop.controls[[core.CODE, core.CPEN, core.ENABLE]] = 28, 1, 1
    loop.state[[core.VCTRL, core.NODE, core.COUNT]] = 0.35, 0.35, ratios[0]
    loop.settings[core.REF_OFFSET] = 1e-12
    loop.run_ratios(ratios[1:], 2000)
    phases = np.zeros(cycles)
    loop.settings[core.RECORD_FROM] = loop.state[core.REF_INDEX]
    loop.run_ratios(ratios[2000:], cycles, phases=phases)
    return 2 * np.pi * phases


def test_integer_word_without_mismatch_gives_no_spur():
    # Only the rounding of the edge times is left
    level, _ = spur.spur_dbc(model_phase(np.full(60000, 16), 0.0, 50000), REFERENCE)
    assert level < -150


def test_divider_tone_reads_the_linear_transfer():
    period = 250
    ratios = np.full(60000, 16)
    ratios[::period] += 1
    ratios[period // 2::period] -= 1
    level, when = spur.spur_dbc(model_phase(ratios, 0.08, 50000), REFERENCE)
    # The divider's phase is a square wave of one VCO period; its fundamental is 4/pi cycles peak
    gain = core.open_loop(REFERENCE / period, 28 * 0.5e-6, 5e9, 16, PLAN_FILTER)
    assert when is not None
    assert level == pytest.approx(spur.tone_dbc(4 * abs(gain / (1 + gain))), abs=1.0)


def median_floor(phase):
    """Median over the windows of each bin's floor, in dBc, and the bins' frequencies."""
    spec = spur.spectrogram(phase, spur.WINDOW, spur.WINDOW // 2, REFERENCE, detrend=2)
    return np.median([spur.floors(row) for row in spur.bin_levels(spec)], axis=0), spec.frequencies


def plain_floors(level):
    """The floors as the plain median of each bin's neighbours, the running median's reference."""
    reach = spur.LOBE_BINS + spur.FLOOR_BINS
    padded = np.pad(level, reach, mode="reflect")
    around = np.lib.stride_tricks.sliding_window_view(padded, 2 * reach + 1)
    return np.median(np.concatenate([around[:, :spur.FLOOR_BINS], around[:, -spur.FLOOR_BINS:]], axis=1), axis=1)


def test_floor_of_a_straight_line_is_the_line():
    # The neighbours sit evenly on both sides of every bin that the reflection leaves alone
    level = np.arange(300.0)
    reach = spur.LOBE_BINS + spur.FLOOR_BINS
    assert np.array_equal(spur.floors(level)[reach:-reach], level[reach:-reach])


@pytest.mark.parametrize("size", [3, 50, 2501])
def test_running_floor_matches_the_plain_median(size):
    # Ties too: whole numbers and levels rounded to a tenth
    rng = np.random.default_rng(11)
    rows = np.stack([rng.normal(-60, 10, size), np.round(rng.normal(size=size), 1), rng.integers(0, 3, size).astype(float)])
    table = spur.floors(rows)
    assert np.array_equal(table, [plain_floors(row) for row in rows])
    assert np.array_equal(spur.floors(rows[1]), plain_floors(rows[1]))


def test_floor_of_a_row_that_is_not_finite_takes_the_plain_median():
    level = np.random.default_rng(12).normal(size=400)
    level[200] = np.nan
    np.testing.assert_array_equal(spur.floors(level), plain_floors(level))


@pytest.mark.parametrize("level", [np.zeros((2, 2, 100)), np.zeros(1), np.zeros((3, 1))])
def test_floor_refuses_garbled_levels(level):
    with pytest.raises(spur.WaveformError):
        spur.floors(level)


def test_floor_reads_white_noise():
    # A bin of white phase noise of variance s^2 holds 1.5 s^2 / WINDOW through the Hann taper; the median of
    # the bins' exponential power is ln 2 of their mean
    phase = 1e-3 * np.random.default_rng(3).normal(size=1 << 18)
    floor, _ = median_floor(phase)
    assert np.median(floor) == pytest.approx(10 * np.log10(1.5e-6 / spur.WINDOW * np.log(2)), abs=0.3)


@pytest.mark.parametrize("modified, mismatch", [(True, 0.0), (True, 0.08), (False, 0.0)])
def test_floor_follows_the_modulator_through_the_loop(modified, mismatch):
    # Quantization reaches the output phase as (2 pi)^2 / (12 fref) |NTF / (1 - z^-1)|^2 rad^2/Hz times the
    # closed loop. With the modified third stage the pump's mismatch folds noise down only below a few MHz and
    # leaves 8 to 25 MHz alone; the standard MASH's floor there is 9 dB lower, and the fold shows in it.
    cycles = 1 << 17
    y = mash.mash111((1 << 18) + 1, cycles + 3000, modified=modified, dither=True, s1=1)
    phase = model_phase(16 + y, mismatch, cycles, unit=5e-6)
    floor, frequency = median_floor(phase)
    band = (frequency >= 8e6) & (frequency <= 25e6)
    z = np.exp(-2j * np.pi * frequency[band] / REFERENCE)
    shaping = (1 - z) * (1 - z - z ** 2) if modified else (1 - z) ** 2
    gain = core.open_loop(frequency[band], 15e-6, 5e9, 16 + 0.25, PLAN_FILTER)
    density = (2 * np.pi) ** 2 / (12 * REFERENCE) * np.abs(shaping) ** 2 * np.abs(gain / (1 + gain)) ** 2
    expected = 10 * np.log10(density * 1.5 * REFERENCE / spur.WINDOW * np.log(2))
    assert np.mean(floor[band] - expected) == pytest.approx(0.0, abs=0.75)


@pytest.mark.parametrize("frequency", [3.1234e6, 25.0e6, 25.025e6, 62.5e6 + 238])
def test_phase_tone_reads_its_amplitude(frequency):
    index = np.arange(1 << 16)
    carrier = 1e-3 * index + 2e-9 * index ** 2
    tone = 1e-3 * np.sin(2 * np.pi * frequency * index / REFERENCE + 0.3)
    noise = 1e-6 * np.random.default_rng(1).normal(size=index.size)
    level, when = spur.spur_dbc(carrier + tone + noise, REFERENCE)
    assert when is not None
    assert level == pytest.approx(20 * np.log10(1e-3 / 2), abs=0.5)


def test_largest_of_two_tones_in_either_order():
    index = np.arange(1 << 16)
    for first, second in ((3e-3, 1e-3), (1e-3, 3e-3)):
        phase = first * np.sin(2 * np.pi * 5e6 * index / REFERENCE) + second * np.sin(2 * np.pi * 40e6 * index / REFERENCE)
        assert spur.spur_dbc(phase, REFERENCE)[0] == pytest.approx(spur.tone_dbc(3e-3), abs=0.5)


@pytest.mark.parametrize("amplitude, found", [(1e-5, False), (0.1, True)])
def test_peak_under_another_bins_bound_reads_the_bound(amplitude, found):
    # Noise 70 dB above the rest between 30 and 40 MHz sets the bound; a tone at 5 MHz stands on the low floor
    index = np.arange(1 << 16)
    rng = np.random.default_rng(5)
    band = signal.sosfilt(signal.butter(6, [30e6, 40e6], "bandpass", fs=REFERENCE, output="sos"), rng.normal(size=index.size))
    phase = 1e-6 * rng.normal(size=index.size) + 3e-3 * band + amplitude * np.sin(2 * np.pi * 5e6 * index / REFERENCE)
    level, when = spur.spur_dbc(phase, REFERENCE)
    floor, frequency = median_floor(phase)
    bound = floor[(frequency > 32e6) & (frequency < 38e6)].max() + spur.THRESHOLD_DB
    if found:
        assert when is not None and level == pytest.approx(spur.tone_dbc(amplitude), abs=0.5)
    else:
        assert when is None and bound - 0.5 < level < bound + 3


# FIT FILES

def ring_period(band, vctrl):
    """A ring whose period is additive in the bank bits, as the fit takes it: 4 GHz at band 21 and 0.35 V."""
    bits = (band >> np.arange(6)) & 1
    shares = np.array([1, 2, 4.1, 7.9, 16, 32]) / 63
    return 1 / (6.5e9 + 3e9 * (vctrl - 0.35)) + bits @ shares * 2.6e-10 * (1 - 0.8 * (vctrl - 0.35))


def synthetic_ring():
    def frequency(band, vctrl):
        return 1 / ring_period(band, vctrl)
    points = [0.15, 0.287, 0.35, 0.413, 0.55]
    middle = [frequency(0, 0.35), frequency(63, 0.35)]
    bands = (7, 8, 16, 32)
    return fit_ring(VDD, 25.0, points, [frequency(0, v) for v in points], [frequency(63, v) for v in points], 0.35,
                    bands, [frequency(band, 0.35) for band in bands], [1.04 * f for f in middle],
                    [0.96 * f for f in middle], -40.0, 125.0), frequency


def test_ring_fit_passes_through_its_runs():
    ring, frequency = synthetic_ring()
    for vctrl in (0.15, 0.287, 0.35, 0.55):
        assert ring.frequency(0, vctrl) == pytest.approx(frequency(0, vctrl), rel=1e-9)
        assert ring.frequency(63, vctrl) == pytest.approx(frequency(63, vctrl), rel=1e-9)
    for band in (7, 8, 16, 32, 56):
        assert ring.frequency(band, 0.35) == pytest.approx(frequency(band, 0.35), rel=1e-9)
    # The low bits are split by their binary weights
    for band in (1, 21, 42):
        assert ring.frequency(band, 0.35) == pytest.approx(frequency(band, 0.35), rel=1e-3)
    # Between the points the polynomial holds the curve
    assert ring.frequency(21, 0.2) == pytest.approx(frequency(21, 0.2), rel=1e-3)
    # Cold is fast and hot is slow
    assert ring.frequency(0, 0.35, -40.0) > frequency(0, 0.35) > ring.frequency(0, 0.35, 125.0)
    assert ring.frequency(63, 0.35, 125.0) == pytest.approx(0.96 * frequency(63, 0.35), rel=0.002)
    assert ring.gain(0, 0.35) == pytest.approx(3e9, rel=0.01)


def test_pump_fit_passes_through_its_charges():
    up = np.outer(2.0 ** np.arange(6), [1.0e-6, 0.9e-6])
    down = np.outer(2.0 ** np.arange(6), [0.95e-6, 1.0e-6])
    pump = fit_pump(VDD, [0.15, 0.55], up, down, [10e-12, -10e-12], [0.25e-15, -0.31e-15], 50e-12)
    assert pump.charge(28, 0.35, 10e-12) == pytest.approx(0.25e-15, rel=1e-9)
    assert pump.charge(28, 0.35, -10e-12) == pytest.approx(-0.31e-15, rel=1e-9)
    up28, down28 = pump.currents(28, 0.35)
    assert (up28, down28) == pytest.approx((28 * 0.95e-6, 28 * 0.975e-6))
    # Far from zero only the DC current acts, on its own side
    assert pump.charge(28, 0.35, 1e-9) - pump.charge(28, 0.35, 0.5e-9) == pytest.approx(0.5e-9 * up28)


def test_fit_files_read_back(tmp_path):
    ring, _ = synthetic_ring()
    write_ring(ring, tmp_path / "ring.json")
    again = read_ring(tmp_path / "ring.json")
    assert again.frequency(21, 0.3, 80.0) == pytest.approx(ring.frequency(21, 0.3, 80.0), rel=1e-12)
    pump = PumpFit.plain(VDD, 1e-6, 2e-6)
    write_pump(pump, tmp_path / "pump.json")
    assert read_pump(tmp_path / "pump.json").currents(1, 0.3) == pytest.approx((1e-6, 2e-6))


@pytest.mark.parametrize("change", ["missing", "truncated", "text", "field", "nan", "kind", "shape", "sign"])
def test_broken_fit_files_fail(tmp_path, change):
    ring, _ = synthetic_ring()
    path = tmp_path / "ring.json"
    write_ring(ring, path)
    record = json.loads(path.read_text())
    if change == "missing":
        path.unlink()
    elif change == "truncated":
        path.write_text(path.read_text()[:200])
    elif change == "text":
        path.write_text("ring fit\n")
    else:
        if change == "field":
            del record["weights"]
        elif change == "nan":
            record["fixed"][2] = float("nan")
        elif change == "kind":
            record["kind"] = "pump"
        elif change == "shape":
            record["weights"] = record["weights"][:5]
        elif change == "sign":
            record["bank"] = [-value for value in record["bank"]]
        path.write_text(json.dumps(record))
    with pytest.raises(FitError):
        read_ring(path)


@pytest.mark.parametrize("change", ["missing", "garbled", "swapped"])
def test_broken_pump_files_fail(tmp_path, change):
    path = tmp_path / "pump.json"
    write_pump(PumpFit.plain(VDD, 1e-6, 1e-6), path)
    if change == "missing":
        path.unlink()
    elif change == "garbled":
        path.write_text(path.read_text().replace("[", "(", 1))
    else:
        record = json.loads(path.read_text())
        record["up"][0] = [-value for value in record["up"][0]]
        path.write_text(json.dumps(record))
    with pytest.raises(FitError):
        read_pump(path)


def test_ring_fit_refuses_a_falling_curve():
    ring, _ = synthetic_ring()
    with pytest.raises(FitError):
        RingFit(ring.vdd, ring.temperature, ring.controls, ring.fixed[::-1], ring.bank, ring.weights, 0.0, 0.0)


# SPREAD CARRIER

@pytest.mark.parametrize("start", [0, 2999, 5003])
def test_spread_phase_finds_the_profile(start):
    from model import mash
    depth, half, x = 83886, 4000, 1 << 19
    words = x - spur.spread_offsets(16000, depth, half, start)
    ratios = 16 + mash.modified(words, dither=True, s1=1)
    phase = spur.spread_phase(ratios, 16, x, depth, half)
    counted = np.concatenate([[0.0], np.cumsum(ratios - 16)])
    gap = counted - phase
    # What is left is the modulator's quantization, a few cycles
    assert np.ptp(gap) < 8
    # The wrong place in the period drifts off by far more
    wrong = np.concatenate([[0.0], np.cumsum((x - spur.spread_offsets(16000, depth, half, start + 400)) / 2 ** 20)])
    assert np.ptp(counted - wrong) > 20


def test_spread_phase_refuses_a_short_record():
    with pytest.raises(spur.WaveformError):
        spur.spread_phase(np.full(100, 16), 16, 0, 83886, 4000)
