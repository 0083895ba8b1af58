import numpy as np
import pytest

import loopmeasure as lm
from spicerun import BenchError

PERIOD = 4e-9
REF = np.arange(1, 101) * PERIOD

# PHASE


def test_late_feedback_gives_a_positive_error():
    ref, errors = lm.phase_errors(REF, REF + 30e-12)
    assert ref.size == 100 and np.allclose(errors, 30e-12)


def test_early_feedback_gives_a_negative_error():
    assert lm.lock_phase(REF, REF - 12e-12, 50) == pytest.approx(-12e-12)


def test_lock_phase_takes_only_the_last_cycles():
    fb = REF + np.where(np.arange(100) < 50, 200e-12, 10e-12)
    assert lm.lock_phase(REF, fb, 50) == pytest.approx(10e-12)
    assert lm.lock_phase(REF, fb, 100) == pytest.approx(105e-12)


def test_quantization_is_taken_out_of_the_phase():
    period = 0.25e-9
    counts = np.tile([16, 15, 17, 14, 18, 16], 20)[:99]
    offset = lm.quantization_phase(counts, 16.0)
    fb = REF + 7e-12 + offset * period
    assert abs(lm.lock_phase(REF, fb, 50) - 7e-12) > 1e-12
    assert lm.lock_phase(REF, fb, 50, offset, period) == pytest.approx(7e-12)
    assert lm.lock_phase(REF, REF - 7e-12 + offset * period, 50, offset, period) == pytest.approx(-7e-12)


def test_quantization_phase_of_an_integer_word_is_flat():
    assert np.allclose(lm.quantization_phase([16] * 10, 16.0), 0)
    assert lm.quantization_phase([17, 15], 16.0) == pytest.approx([-1 / 3, 2 / 3, -1 / 3])


def test_quantization_needs_one_offset_an_edge():
    with pytest.raises(BenchError):
        lm.lock_phase(REF, REF, 50, np.zeros(10), 0.25e-9)


def test_a_lost_feedback_edge_is_a_gap_not_a_repeat():
    fb = np.delete(REF + 5e-12, 40)
    ref, errors = lm.phase_errors(REF, fb)
    assert ref.size == 99 and np.allclose(errors, 5e-12)


def test_too_few_cycles_fail():
    with pytest.raises(BenchError):
        lm.lock_phase(REF[:20], REF[:20], 50)
    with pytest.raises(BenchError):
        lm.phase_errors(REF, [])

# FREQUENCY


def divided(ratios, frequency):
    edges = np.concatenate([[0], np.cumsum(ratios)]) / frequency + 1e-9
    return edges, np.asarray(ratios)


def test_frequency_error_of_a_fast_oscillator():
    edges, ratios = divided([16, 15, 17, 16, 16, 14, 18], 4e9 * (1 + 150e-6))
    assert lm.lock_frequency(edges, ratios, 4e9) == pytest.approx(150e-6, rel=1e-6)


def test_frequency_error_of_a_slow_oscillator():
    edges, ratios = divided([16, 15, 17, 16], 4e9 * (1 - 80e-6))
    assert lm.lock_frequency(edges, ratios, 4e9) == pytest.approx(-80e-6, rel=1e-6)


def test_counts_must_match_the_edges():
    edges, ratios = divided([16, 15, 17, 16], 4e9)
    with pytest.raises(BenchError):
        lm.lock_frequency(edges, ratios[:-1], 4e9)
    with pytest.raises(BenchError):
        lm.lock_frequency(edges[::-1], ratios, 4e9)


# COUNTS


def divider(ratios, period=0.25e-9):
    fin = np.arange(sum(ratios) + 3) * period + 0.1e-9
    divclk = fin[np.concatenate([[0], np.cumsum(ratios)])] + 20e-12
    return fin, divclk


def test_counts_follow_the_ratios():
    fin, divclk = divider([16, 15, 16, 8, 31, 4])
    assert list(lm.counts(fin, divclk)) == [16, 15, 16, 8, 31, 4]


def test_a_short_count_is_an_error_in_either_order():
    assert lm.count_errors([16, 15, 8], [16, 15, 16]) == 1
    assert lm.count_errors([16, 8, 16], [16, 15, 16]) == 1
    assert lm.count_errors([16, 15, 16], [16, 15, 16]) == 0


def test_counts_need_spanning_input():
    fin, divclk = divider([16, 16])
    with pytest.raises(BenchError):
        lm.counts(fin[5:], divclk)
    with pytest.raises(BenchError):
        lm.count_errors([16], [16, 16])

# SIGNS


def test_late_feedback_needs_positive_charge():
    assert lm.sign_errors([30e-12, -30e-12], [1e-15, -1e-15], 2e-12) == 0
    assert lm.sign_errors([30e-12, -30e-12], [-1e-15, 1e-15], 2e-12) == 2
    assert lm.sign_errors([30e-12, -30e-12], [1e-15, 1e-15], 2e-12) == 1


def test_errors_inside_the_dead_zone_are_not_judged():
    assert lm.sign_errors([1e-12, -1e-12], [-1e-15, 1e-15], 2e-12) == 0


def test_unequal_lengths_fail():
    with pytest.raises(BenchError):
        lm.sign_errors([1e-12], [], 2e-12)


# MODEL AGREEMENT

STEP = 15.7e-12


def settling(cycles=120):
    """A damped response to a phase step of -STEP."""
    k = np.arange(cycles)
    return -STEP * np.exp(-k / 25) * np.cos(k / 12)


def test_identical_responses_agree_fully():
    assert lm.agreement_pct(settling(), settling(), STEP, 100) == 0.0


def test_an_offset_response_gives_its_share_of_the_step():
    assert lm.agreement_pct(settling() + 0.07 * STEP, settling(), STEP, 100) == pytest.approx(7.0)
    assert lm.agreement_pct(settling(), settling() - 0.07 * STEP, -STEP, 100) == pytest.approx(7.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_gap_is_read_in_either_order(order):
    model = settling()
    model[[10, 60][::order]] += np.array([0.03, -0.12])[::order] * STEP
    assert lm.agreement_pct(model, settling(), STEP, 100) == pytest.approx(12.0)
    assert lm.agreement_pct(settling(), model, STEP, 100) == pytest.approx(12.0)


def test_a_gap_after_the_window_is_left_out():
    model = settling()
    model[99] += 0.05 * STEP
    model[100] += 0.5 * STEP
    assert lm.agreement_pct(model, settling(), STEP, 100) == pytest.approx(5.0)


def test_fewer_cycles_than_the_window_fail():
    with pytest.raises(BenchError):
        lm.agreement_pct(settling(99), settling(), STEP, 100)
    with pytest.raises(BenchError):
        lm.agreement_pct(settling(), settling(99), STEP, 100)


def test_a_response_that_is_not_finite_or_a_zero_step_fails():
    model = settling()
    model[40] = np.nan
    with pytest.raises(BenchError):
        lm.agreement_pct(model, settling(), STEP, 100)
    with pytest.raises(BenchError):
        lm.agreement_pct(settling(), settling(), 0.0, 100)
