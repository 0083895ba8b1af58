import re

import pytest

import mode_loop
from spicerun import BenchError

LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
ref_ideal                                    0
xcp.vbp                               0.434599
vctrl                                 0.349445
xlf.vc1                               0.349445
up                                    0.699991
dn                                    0.699991
xpfd.rst                              0.350166
xpfd.u_mq                             0.397981
xbias.vref                            0.383665
ibias                                 0.255948
fb                                           0
ref                                          0
xref.mid                                   0.7
n.xcp.nnd2#t                                 0
vsupply#branch                    -1.23456e-05
"""


def test_operating_point_gives_one_card_a_node():
    cards = mode_loop.operating_point(LOG, ".ic", re.compile(r"^(vctrl|xlf\.vc1)$")).split("\n")
    assert ".ic v(vdd)=0.7" in cards and ".ic v(xcp.vbp)=0.434599" in cards
    assert not any("vctrl" in card or "vc1" in card or "#" in card for card in cards)
    assert len([card for card in cards if card]) == 12


def test_operating_point_skips_driven_nodes_for_nodeset():
    cards = mode_loop.operating_point(LOG.replace("xcp.vbp", "xcore.xcp.vbp"), ".nodeset", mode_loop.CORE_SKIPPED)
    assert "v(vdd)" not in cards and "v(ref_ideal)" not in cards and "xcore.xcp.vbp" not in cards


def test_a_log_with_no_solution_fails():
    with pytest.raises(BenchError):
        mode_loop.operating_point("Circuit: x\nno analysis\n", ".ic", mode_loop.SETTLE_SKIPPED)
