from javrin import netlist
from javrin.composites.matched import read_groups
from javrin.composites.mirror import mirror
from javrin.composites.pair import pair
from javrin.layout import Drawing

MODEL = "nfet_01v8_lvt"

MIRROR_PATTERN = "BAB"
PAIR_PATTERN = "ABBA/BAAB"


def dummies_per_end(name: str, count: int, pattern: str) -> int:
    ends = 2 * len(pattern.split("/"))
    if count % ends:
        raise netlist.NetlistError(f"{name}: {count} dummies do not fill the {ends} row ends "
                                   f"of pattern {pattern}")
    return count // ends


def nmirror_cell(layout, name: str) -> Drawing:
    """An nfet mirror: group A is the diode on IN, group B the output OUT."""
    subcircuit = netlist.read_cell(name)
    groups, dummies = read_groups(subcircuit, MODEL, {"A": ("IN", "IN", "S", "B"),
                                                      "B": ("OUT", "IN", "S", "B")})
    drawing = mirror(layout, name, groups, MIRROR_PATTERN,
                     dummies_per_end(name, dummies, MIRROR_PATTERN), diode="A")
    drawing.ports["IN"] = drawing.ports.pop("G")
    drawing.ports["OUT"] = drawing.ports.pop("DB")
    drawing.label_ports()
    return drawing


def ncc_pair_cell(layout, name: str) -> Drawing:
    subcircuit = netlist.read_cell(name)
    groups, dummies = read_groups(subcircuit, MODEL, {"A": ("DA", "GA", "S", "B"),
                                                      "B": ("DB", "GB", "S", "B")})
    drawing = pair(layout, name, groups, PAIR_PATTERN,
                   dummies_per_end(name, dummies, PAIR_PATTERN))
    drawing.label_ports()
    return drawing


# primitive test cells of the mirror and the common-centroid pair, by cell name
CELLS = {
    "prim_nmirror_1to2": lambda layout: nmirror_cell(layout, "prim_nmirror_1to2"),
    "prim_ncc_pair": lambda layout: ncc_pair_cell(layout, "prim_ncc_pair"),
}
