import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "mamvo_lf.spice"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
ELEMENT = re.compile(r"^(?P<name>[RC]\w*)\s+(?P<plus>\S+)\s+(?P<minus>\S+)\s+\{(?P<value>[\d.]+)(?P<suffix>meg|[fpnumkg])?"
                     r"\s*\*\s*(?P<scale>rscale|cscale)\}", re.I | re.M)


class FilterError(Exception):
    """The loop filter's netlist is missing or does not hold R1, C1 and C2 as expected."""


@dataclass
class LoopFilter:
    r1: float
    c1: float
    c2: float

    def at(self, rscale, cscale):
        return LoopFilter(self.r1 * rscale, self.c1 * cscale, self.c2 * cscale)


def read_filter(netlist=NETLIST):
    """R1, C1 and C2 of mamvo_lf at unit scale, from the netlist that make builds from its schematic."""
    path = Path(netlist)
    if not path.is_file():
        raise FilterError(f"{path}: no netlist of mamvo_lf; run make netlists")
    values = {}
    for match in ELEMENT.finditer(path.read_text()):
        values[match["name"].upper()] = (match["plus"].upper(), match["minus"].upper(),
                                         float(match["value"]) * SUFFIX.get((match["suffix"] or "").lower(), 1.0))
    missing = [name for name in ("R1", "C1", "C2") if name not in values]
    if missing:
        raise FilterError(f"{path}: {', '.join(missing)} not found as scaled elements")

    # Topology: R1 from VCTRL to C1's node, C1 to ground, C2 across VCTRL
    r1, c1, c2 = values["R1"], values["C1"], values["C2"]
    if r1[0] != "VCTRL" or c1[0] != r1[1] or c2[0] != "VCTRL" or c1[1] != "VSS" or c2[1] != "VSS":
        raise FilterError(f"{path}: R1, C1 and C2 are not the series R1-C1 and shunt C2 of the loop filter")
    return LoopFilter(r1[2], c1[2], c2[2])
