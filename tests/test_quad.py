from pathlib import Path

import numpy as np
import pytest

import mode_quad
import spicerun
from spicerun import BenchError

VDD = 0.7
FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY
CASES = Path(__file__).parent / "cases"
RING = (spicerun.ROOT / "spice" / "mamvo_ring.spice").read_text()


def square(time, delay):
    """A rail-to-rail clock with edges of about 10 ps, rising at delay and every period after."""
    return VDD / 2 + VDD / 2 * np.tanh(6 * np.sin(2 * np.pi * FREQUENCY * (time - delay)))


def outputs(skew=0.0, ring_skew=0.0, stop=3.5e-9, points_per_period=200):
    """The quad deck's wave: the four outputs, Q late by a quarter period plus skew, and phases 0 and 2 of the
    ring 20 ps ahead of them, phase 2 late by a quarter period plus ring_skew."""
    time = np.linspace(0, stop, int(stop * FREQUENCY * points_per_period) + 1)
    quarter, ring = PERIOD / 4 + skew, PERIOD / 4 + ring_skew - 20e-12
    return np.column_stack([time, square(time, 0), square(time, PERIOD / 2),
                            square(time, quarter), square(time, quarter + PERIOD / 2),
                            square(time, -20e-12), square(time, PERIOD / 2 - 20e-12),
                            square(time, ring), square(time, ring + PERIOD / 2)])


# SPACING


@pytest.mark.parametrize("skew", [2e-12, -2e-12, 0.0])
def test_known_skew_reads_back_with_its_sign(skew):
    table = outputs(skew)
    for rising in (True, False):
        found = mode_quad.spacing_error(table[:, 0], table[:, 1], table[:, 3], VDD / 2, 0.5e-9, rising)
        assert found == pytest.approx(skew, abs=0.01e-12)


def test_every_edge_pair_reads_the_skew():
    found = mode_quad.edge_errors(outputs(2e-12, -1e-12), VDD, 0.5e-9)
    assert set(found) == {"rise_p", "fall_p", "rise_n", "fall_n", "ring_rise", "ring_fall"}
    assert all(found[name] == pytest.approx(2e-12, abs=0.01e-12) for name, *_ in mode_quad.EDGES)
    assert found["ring_rise"] == pytest.approx(-1e-12, abs=0.01e-12)
    assert found["ring_fall"] == pytest.approx(-1e-12, abs=0.01e-12)


def test_ring_edges_follow_the_differential_phases():
    table = outputs()
    table[:, 8] = square(table[:, 0], PERIOD * 3 / 4 - 20e-12 + 1.5e-12)
    found = mode_quad.edge_errors(table, VDD, 0.5e-9)
    assert found["ring_rise"] == pytest.approx(0.75e-12, abs=0.02e-12)
    assert found["ring_fall"] == pytest.approx(0.75e-12, abs=0.02e-12)


def test_skew_on_one_output_only():
    table = outputs()
    table[:, 4] = square(table[:, 0], PERIOD * 3 / 4 + 3e-12)
    found = mode_quad.edge_errors(table, VDD, 0.5e-9)
    assert found["rise_n"] == pytest.approx(3e-12, abs=0.01e-12)
    assert found["rise_p"] == pytest.approx(0, abs=0.01e-12)


def test_q_leading_i_fails():
    table = outputs()
    table[:, [1, 3]] = table[:, [3, 1]]
    with pytest.raises(BenchError, match="quadrature"):
        mode_quad.spacing_error(table[:, 0], table[:, 1], table[:, 3], VDD / 2, 0.5e-9)


def test_a_seed_with_no_output_edges_fails():
    table = outputs()
    table[:, 3] = VDD
    with pytest.raises(BenchError, match="clk_qp"):
        mode_quad.edge_errors(table, VDD, 0.5e-9)
    with pytest.raises(BenchError, match="Q edges"):
        mode_quad.spacing_error(table[:, 0], table[:, 1], table[:, 3], VDD / 2, 0.5e-9)


def test_too_short_a_run_fails():
    # One I edge short of the window: the edges after the start fall at 0.75 ns and every period on
    stop = 0.6e-9 + mode_quad.PERIODS * PERIOD
    with pytest.raises(BenchError, match="I edges"):
        mode_quad.edge_errors(outputs(stop=stop), VDD, 0.6e-9)
    mode_quad.edge_errors(outputs(stop=stop + PERIOD), VDD, 0.6e-9)


def test_a_table_without_its_columns_fails():
    with pytest.raises(BenchError, match="columns"):
        mode_quad.edge_errors(outputs()[:, :5], VDD, 0.5e-9)


def test_a_garbled_wave_file_fails():
    with pytest.raises(BenchError, match="garbled"):
        spicerun.read_table(CASES / "quad_wave_garbled.txt")


# STATISTIC


def test_statistic_known_answer():
    worst, mean, sigma = mode_quad.statistic([-1e-12, -2e-12, -3e-12])
    assert mean == pytest.approx(-2e-12)
    assert sigma == pytest.approx(1e-12)
    assert worst == pytest.approx(5e-12)


def test_unequal_seeds_in_both_orders_give_one_statistic():
    errors = [0.3e-12, -0.9e-12, 1.4e-12, 0.1e-12, -0.2e-12]
    assert mode_quad.statistic(errors) == pytest.approx(mode_quad.statistic(errors[::-1]))


def test_statistic_of_a_missing_seed_fails():
    with pytest.raises(BenchError):
        mode_quad.statistic([1e-12, np.nan, 2e-12])
    with pytest.raises(BenchError):
        mode_quad.statistic([1e-12])


# MISMATCH


def test_every_instance_is_its_own_subcircuit():
    text, drawn = mode_quad.instances((CASES / "quad_cells.spice").read_text(), RING, 1009, 0.015)
    names = [line.split()[1] for line in text.split("\n") if line.lower().startswith(".subckt")]
    assert len(names) == len(set(names)) == 4 + len(mode_quad.DECK_LEAVES) + 1
    assert "quad_ring" in names
    ring = mode_quad.subcircuits(text)["quad_ring"]
    assert [line.split()[-1] for line in ring if line.startswith("xstage")] == [f"quad_stage{n}" for n in range(4)]
    devices = [line for line in text.split("\n") if line[:1] == "N"]
    assert len(devices) == 4 * 3 + 8 * 2 + 4 * 1
    assert all("delvtrand=" in line for line in devices)
    assert sorted(drawn) == sorted([f"stage{n}" for n in range(4)] + list(mode_quad.DECK_LEAVES))


def test_no_seed_gives_no_offsets_and_a_seed_repeats():
    cells = (CASES / "quad_cells.spice").read_text()
    _, nominal = mode_quad.instances(cells, RING, None, 0.015)
    assert all(np.all(offsets == 0) for offsets in nominal.values())
    first, drawn = mode_quad.instances(cells, RING, 1009, 0.015)
    again, _ = mode_quad.instances(cells, RING, 1009, 0.015)
    other, _ = mode_quad.instances(cells, RING, 2017, 0.015)
    assert first == again != other
    assert drawn["stage0"][0] != drawn["stage1"][0]


def test_offsets_fall_with_the_root_of_the_fins():
    cells = (CASES / "quad_cells.spice").read_text()
    draws = np.array([mode_quad.instances(cells, RING, seed, 0.015)[1]["stage0"] for seed in range(400)])
    # nfin=64, nfin=1 on a continuation line, and nfin=4 with m=4
    assert np.std(draws, axis=0) == pytest.approx([0.015 / 8, 0.015, 0.015 / 4], rel=0.15)


def test_a_device_without_fins_fails():
    cells = (CASES / "quad_cells.spice").read_text().replace("nfin=6", "w=6")
    with pytest.raises(BenchError, match="nfin"):
        mode_quad.instances(cells, RING, 1009, 0.015)


def test_a_missing_leaf_fails():
    cells = (CASES / "quad_cells.spice").read_text().replace("mamvo_obuf", "other_obuf")
    with pytest.raises(BenchError, match="mamvo_obuf"):
        mode_quad.instances(cells, RING, 1009, 0.015)
