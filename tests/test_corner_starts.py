import os
import tomllib

import numpy as np
import pytest

import mode_div
import mode_loop
import mode_pfdcp
import spicerun

# The first simulation of each bench whose deck holds latches, at every corner of the limits file. At -40 C
# Newton's operating point of such a deck can end in NaN on every node, and a bench that cannot start gives no
# figure at that corner. The ring and core benches start in their own runs at every corner in sign-off; they cost
# too much to start here again.
LIMITS = spicerun.ROOT / "signoff" / "mamvo.limits.toml"
CORNERS = [entry["name"] for entry in tomllib.loads(LIMITS.read_text())["corner"]]
# An input near the ring's top at tt, so that the anchor run holds a few counts of the reset ratio
DIVIDER_INPUT = 6e9


@pytest.fixture(scope="module", params=CORNERS)
def corner(request, tmp_path_factory):
    saved = dict(os.environ)
    spicerun.standalone(request.param, tmp_path_factory.mktemp(request.param))
    yield spicerun.corner()
    os.environ.clear()
    os.environ.update(saved)


def test_corners_cover_both_temperature_ends():
    temperatures = {entry["temp"] for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    assert min(temperatures) == -40 and max(temperatures) == 125


def test_divider_starts_and_counts(corner):
    period = 1 / DIVIDER_INPUT
    run = mode_div.simulate(corner, "anchor", DIVIDER_INPUT, mode_div.START + 3 * mode_div.ANCHOR_PERIODS * period, [])
    edges = mode_div.divclk_edges(run.table(), corner.vdd)
    assert edges.size >= 2
    assert mode_div.cycle_counts(edges[-2:], period) == [mode_div.RESET_RATIO]


def test_pump_starts(corner):
    bits, nodes, names = mode_pfdcp.pump_sweep(corner)
    assert np.all(np.isfinite(nodes)) and len(names) == nodes.shape[1] - 1
    low, high = spicerun.window(corner.vdd)
    table, offsets = mode_pfdcp.front_end(corner, (low + high) / 2, [0.0])
    assert np.all(np.isfinite(table)) and offsets == [0.0]


def test_loop_front_end_starts(corner):
    low, high = spicerun.window(corner.vdd)
    state = mode_loop.front_state(corner, (low + high) / 2, 14, "front")
    assert state and all(np.isfinite(value) for value in state.values())
