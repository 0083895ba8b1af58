from pathlib import Path

import numpy as np
import pytest

import mode_quad
import mode_ring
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


# WARM START

NODES = """* Intermediate Transient Solution
* Recorded at simulation time: 2.145e-09
.ic v(vdd) = 0.7
.ic v(ph0p) = 0.691661
.ic v(xring.xstage0.phead) = 0.404738
.ic v(xring.xstage0.bank0_n) = -2.1022e-05
"""


def stage_nodes(value, other=0.5):
    """Node voltages with every bias node of the four stages at value and one phase at other."""
    nodes = {f"xring.xstage{n}.{bias}": value for n in range(4) for bias in mode_quad.BIAS_NODES}
    return nodes | {"ph0p": other}


def test_node_voltages_known_answer():
    found = mode_quad.node_voltages(NODES)
    assert found == {"vdd": 0.7, "ph0p": 0.691661, "xring.xstage0.phead": 0.404738,
                     "xring.xstage0.bank0_n": -2.1022e-05}


@pytest.mark.parametrize("line", [".ic v(ph0p) = nan", ".ic v(ph0p) = 0.6x", ".ic v(ph0p)", "v(ph0p) = 0.6"])
def test_a_garbled_node_voltage_fails(line):
    with pytest.raises(BenchError, match="node"):
        mode_quad.node_voltages(NODES + line + "\n")


def test_an_empty_node_voltage_file_fails():
    with pytest.raises(BenchError, match="no node"):
        mode_quad.node_voltages("* Intermediate Transient Solution\n")


def test_warm_start_adds_the_seeds_dc_shift_to_the_bias_nodes_alone():
    last, nominal, seed = stage_nodes(0.404, 0.69), stage_nodes(0.400, 0.0), stage_nodes(0.403, 0.3)
    seed["xring.xstage2.phead"] = 0.398
    found = mode_quad.node_voltages(mode_quad.warm_start(last, nominal, seed))
    assert found["ph0p"] == 0.69
    assert found["xring.xstage0.phead"] == pytest.approx(0.407)
    assert found["xring.xstage2.phead"] == pytest.approx(0.402)
    assert found["xring.xstage3.nfloor"] == pytest.approx(0.407)
    assert set(found) == set(last)


def test_warm_start_without_every_bias_node_fails():
    last = stage_nodes(0.404)
    del last["xring.xstage3.ndiode"]
    with pytest.raises(BenchError, match="bias nodes"):
        mode_quad.warm_start(last, stage_nodes(0.4), stage_nodes(0.4))
    seed = stage_nodes(0.4)
    del seed["xring.xstage1.pdiode"]
    with pytest.raises(BenchError, match="xstage1.pdiode"):
        mode_quad.warm_start(stage_nodes(0.404), stage_nodes(0.4), seed)


def test_hints_start_every_node_but_the_held_phases_at_its_nominal_value():
    found = mode_quad.hints({"vdd": 0.7, "ph0p": 0.0, "ph3n": 0.0, "xring.xstage0.phead": 0.404738})
    assert found == ".nodeset v(vdd)=0.7\n.nodeset v(xring.xstage0.phead)=0.404738\n"


def test_hints_without_a_nominal_point_fail():
    with pytest.raises(BenchError, match="nominal operating point"):
        mode_quad.hints({})


def test_warm_stop_covers_the_last_edge_pairs_fifth_period():
    # The nominal run ends 0.8 periods after a P rising edge. From the seeds' start the first edges after the skip
    # come 75 ps on (P falling and N rising), 180 ps (ring rising) and 200 ps (P rising and N falling).
    stop = 2.2e-9
    table = outputs(stop=stop)
    assert table[-1, 0] == pytest.approx(stop)
    expected = (mode_quad.WARM_SKIP + 200e-12 + 5 * PERIOD) * mode_quad.SLOW_MARGIN + mode_quad.ALIGN_GUARD
    assert mode_quad.warm_stop(table, VDD) == pytest.approx(expected, abs=0.05e-12)


def test_warm_stop_takes_an_edge_pair_due_just_after_the_skip_a_period_later():
    # Ending 105 ps before a ring falling edge puts it 5 ps after the skip, within the guard.
    stop = 8 * PERIOD + PERIOD / 2 - 20e-12 - 105e-12
    table = outputs(stop=stop)
    expected = (mode_quad.WARM_SKIP + 5e-12 + 6 * PERIOD) * mode_quad.SLOW_MARGIN + mode_quad.ALIGN_GUARD
    assert mode_quad.warm_stop(table, VDD) == pytest.approx(expected, abs=0.05e-12)


def test_warm_stop_without_edges_fails():
    table = outputs()
    table[:, 1] = 0.0
    with pytest.raises(BenchError, match="no start for the seeds"):
        mode_quad.warm_stop(table, VDD)
    with pytest.raises(BenchError, match="columns"):
        mode_quad.warm_stop(table[:, :5], VDD)


# LOCK POINT


def test_the_lock_point_takes_the_ring_benchs_band_search(monkeypatch):
    # Each code 2.6% slower at mid window, 1.5 times the frequency a volt about it, the low end 1.16 times slower
    middle = lambda band: 6.3e9 / (1 + 0.026 * band)
    runs = []

    def tune(cor, band, vctrls, name):
        runs.append(name)
        return [middle(band) * (1 + 1.5 * (vctrl - 0.35)) for vctrl in vctrls]

    monkeypatch.setattr(mode_ring, "tune", tune)
    monkeypatch.setattr(mode_ring, "ends", lambda cor: (1.16 / middle(0), 1.16 / middle(mode_ring.SLOWEST)))
    band, vctrl = mode_quad.lock_point(type("Corner", (), {"vdd": 0.7})())
    assert band == min(range(64), key=lambda code: abs(middle(code) - 4.0e9))
    assert runs[-1] == "quad_tune" and all(name.startswith("search_band") for name in runs[:-1])
    assert vctrl == pytest.approx(0.35 + (4.0e9 / middle(band) - 1) / 1.5, abs=1e-9)
