import pytest

from model.loopfilter import FilterError, read_filter

NETLIST = """.subckt mamvo_lf VCTRL FORCE FSEL0 FSEL1 VDD VSS
R1 VCTRL vc1 {6.4k*rscale} m=1
C1 vc1 VSS {28p*cscale} m=1
C2 VCTRL VSS {1.2p*cscale} m=1
RL1 VDD tap59 {2.46k*rscale} m=1
.ends
"""


def test_values_and_scaling(tmp_path):
    path = tmp_path / "mamvo_lf.spice"
    path.write_text(NETLIST)
    loop_filter = read_filter(path)
    assert (loop_filter.r1, loop_filter.c1, loop_filter.c2) == pytest.approx((6400.0, 28e-12, 1.2e-12))
    scaled = loop_filter.at(1.2, 0.8)
    assert (scaled.r1, scaled.c1, scaled.c2) == pytest.approx((7680.0, 22.4e-12, 0.96e-12))


def test_capacitors_swapped_fail(tmp_path):
    path = tmp_path / "mamvo_lf.spice"
    path.write_text(NETLIST.replace("C1 vc1 VSS", "C1 VCTRL VSS").replace("C2 VCTRL VSS", "C2 vc1 VSS"))
    with pytest.raises(FilterError):
        read_filter(path)


def test_missing_and_garbled_fail(tmp_path):
    with pytest.raises(FilterError):
        read_filter(tmp_path / "absent.spice")
    path = tmp_path / "mamvo_lf.spice"
    path.write_text(NETLIST.replace("{28p*cscale}", "28p"))
    with pytest.raises(FilterError):
        read_filter(path)
