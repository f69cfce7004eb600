import math
import os
import re
from pathlib import Path

import pytest

from javrin import netlist, spice
from javrin.composites import matched_cells
from javrin.composites.matched import Group, PatternError, read_groups
from javrin.composites.mirror import mirror
from javrin.devices.mos import MosParams, SizeError, mos_row
from javrin.layout import new_layout
from javrin.netlist import NetlistError

from drawn_devices import fingers, rows

ROOT = Path(__file__).resolve().parents[1]
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
KIT = "sky130_fd_pr__nfet_01v8_lvt"


def groups(a: int = 2, b: int = 4, w: float = 2.0, l: float = 1.0, **other) -> dict[str, Group]:
    found = {"A": Group(NFET, w, l, a), "B": Group(NFET, w, l, b)}
    found.update(other)
    return found


def expected(pattern: str, gate: str, drains: dict[str, str], dummies: int) -> list[list]:
    """Gate and drain-source nets of each finger, row by row, dummies included."""
    body = [("B", frozenset({"B"}))] * dummies
    return [body + [(gate, frozenset({drains[letter], "S"})) for letter in row for _ in range(2)]
            + body for row in pattern.split("/")]


def drawn(drawing) -> list[list]:
    return [[(finger.gate, finger.ends) for finger in row] for row in rows(fingers(drawing))]


# drawn fingers against the pattern

@pytest.mark.parametrize("pattern, a, b", [
    ("BAB", 2, 4),
    ("ABAB", 4, 4),
    ("AABB", 4, 4),
    ("AB/BA", 4, 4),
    ("BAB/ABA", 6, 6),
])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_fingers_follow_the_pattern(pattern, a, b, dummies):
    drawing = mirror(new_layout(), "mirror", groups(a, b), pattern, dummies)
    assert set(drawing.ports) == {"G", "S", "B", "DA", "DB"}
    assert drawn(drawing) == expected(pattern, "G", {"A": "DA", "B": "DB"}, dummies)


@pytest.mark.parametrize("pattern, a, b", [("BAB", 2, 4), ("AB/BA", 4, 4)])
def test_diode_drain_is_the_gate(pattern, a, b):
    drawing = mirror(new_layout(), "mirror", groups(a, b), pattern, diode="A")
    assert set(drawing.ports) == {"G", "S", "B", "DB"}
    assert drawn(drawing) == expected(pattern, "G", {"A": "G", "B": "DB"}, 1)


def test_three_groups_in_one_row():
    drawing = mirror(new_layout(), "mirror", groups(C=Group(NFET, 2.0, 1.0, 2)), "BACB")
    assert drawn(drawing) == expected("BACB", "G", {"A": "DA", "B": "DB", "C": "DC"}, 1)


# refusals

@pytest.mark.parametrize("other, reason", [
    (Group(NFET, 1.0, 1.0, 4), "share finger W and L"),
    (Group(NFET, 2.0, 0.5, 4), "share finger W and L"),
    (Group(PFET, 2.0, 1.0, 4), "one flavour"),
], ids=["w", "l", "flavour"])
def test_groups_that_do_not_track_are_refused(other, reason):
    layout = new_layout()
    with pytest.raises(SizeError, match=reason):
        mirror(layout, "mirror", groups(B=other), "BAB")
    with pytest.raises(SizeError, match=reason):
        mirror(layout, "mirror", {"B": other, "A": Group(NFET, 2.0, 1.0, 2)}, "BAB")
    assert layout.cells() == 0


@pytest.mark.parametrize("pattern, reason", [
    ("", "empty pattern"),
    ("/", "empty pattern"),
    ("BA//AB", "empty row"),
    ("BAC", "names C"),
    ("BBB", "no column"),
    ("BA/BAB", "differ in length"),
    ("BAAB", "group A has 2 fingers"),
    ("BA", "group B has 4 fingers"),
])
def test_bad_pattern_is_refused(pattern, reason):
    layout = new_layout()
    with pytest.raises(PatternError, match=reason):
        mirror(layout, "mirror", groups(), pattern)
    assert layout.cells() == 0


def test_odd_finger_count_is_refused():
    with pytest.raises(PatternError, match="3 fingers"):
        mirror(new_layout(), "mirror", groups(a=3), "BAB")


def test_unknown_diode_is_refused():
    with pytest.raises(PatternError, match="diode group C"):
        mirror(new_layout(), "mirror", groups(), "BAB", diode="C")


@pytest.mark.parametrize("pattern", ["BAB", "AB/BA", "AA/BA"])
def test_narrow_fingers_hold_one_drain_bus(pattern):
    layout = new_layout()
    counts = {letter: 2 * pattern.count(letter) for letter in "AB"}
    with pytest.raises(SizeError, match="room for 1 drain buses, not 2"):
        mirror(layout, "mirror", groups(counts["A"], counts["B"], w=0.96, l=0.15), pattern)
    assert layout.cells() == 0
    mirror(layout, "mirror", groups(counts["A"], counts["B"], w=0.97, l=0.15), pattern)
    mirror(new_layout(), "mirror", groups(counts["A"], counts["B"], w=0.42, l=0.15), pattern,
           diode="A")


def test_stacked_rows_join_at_most_two_drains():
    three = {**groups(4, 4), "C": Group(NFET, 2.0, 1.0, 4)}
    with pytest.raises(SizeError, match="at most two drains"):
        mirror(new_layout(), "mirror", three, "ABC/CBA")
    mirror(new_layout(), "mirror", three, "ABC/CBA", diode="A")


@pytest.mark.parametrize("columns, diode, reason", [
    ([("G", "D")], (), "nf = 4"),
    ([("G", "S"), ("G", "S")], (), "must differ"),
    ([("G", "D"), ("G", "G")], (), "must differ"),
    ([("GA", "DA"), ("GB", "DB")], ("DB",), "first gate"),
    ([("GA", "DA"), ("GB", "DA")], ("DA",), "first gate"),
], ids=["nf", "drain named S", "drain named as gate", "diode on second level", "diode on two gates"])
def test_row_refusals(columns, diode, reason):
    with pytest.raises(SizeError, match=reason):
        mos_row(new_layout(), "row", MosParams(NFET, 1.0, 0.15, 4), columns, diode)


# schematic groups

def schematic(*lines: str) -> netlist.Subcircuit:
    text = "\n".join([".subckt cell IN OUT S B", *lines, ".ends", ""])
    return netlist.parse(text)["cell"]


def finger(name: str, nets: str, w: str = "2", l: str = "1") -> str:
    return f"{name} {nets} {KIT} L={l} W={w} nf=1 m=1"


MIRROR_NETS = {"A": ("IN", "IN", "S", "B"), "B": ("OUT", "IN", "S", "B")}


def test_groups_from_the_schematic():
    found, dummies = read_groups(schematic(
        finger("XM1", "IN IN S B"), finger("XM2", "OUT IN S B"), finger("XM3", "S IN OUT B"),
        finger("XM4", "B B B B"), finger("XM5", "B B B B")), NFET, MIRROR_NETS)
    assert found == {"A": Group(NFET, 2.0, 1.0, 1), "B": Group(NFET, 2.0, 1.0, 2)}
    assert dummies == 2


@pytest.mark.parametrize("lines, reason", [
    ([finger("XM1", "IN IN S B"), finger("XM2", "OUT IN S B"),
      finger("XM3", "OUT IN S B", w="1")], "XM3: W 1.0 x L 1.0 um, but XM2 of group B"),
    ([finger("XM1", "IN IN S B"), finger("XM2", "OUT IN S B"),
      finger("XM3", "OUT IN S B", l="0.5")], "XM3: W 2.0 x L 0.5 um, but XM2 of group B"),
    ([finger("XM1", "IN IN S B", w="1"), finger("XM2", "OUT IN S B")], "share finger W and L"),
    ([finger("XM1", "IN IN S B"), finger("XM2", "OUT IN S B"), finger("XM3", "B B B B", w="1")],
     "a dummy is W 2.0"),
    ([finger("XM1", "IN IN S B"), finger("XM2", "OUT OUT S B")], "XM2: nets OUT OUT S B"),
    ([finger("XM1", "IN IN S B")], "group B has no finger"),
    ([finger("XM1", "IN IN S B"), finger("XM2", "OUT IN S B").replace("m=1", "m=2")], "m must be 1"),
], ids=["output finger narrower", "output finger longer", "groups differ", "dummy narrower",
        "unknown nets", "empty group", "m"])
def test_schematic_groups_are_refused(lines, reason):
    with pytest.raises(NetlistError, match=re.escape(reason)):
        read_groups(schematic(*lines), NFET, MIRROR_NETS)


# the kit's constant and the test cell

@pytest.mark.parametrize("model", sorted(spice.VTH_MISMATCH))
def test_mismatch_constant_is_the_kit(model):
    path = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/continuous/models_global.spice")
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model} = (\S+)", path.read_text())
    assert float(found.group(1)) == spice.VTH_MISMATCH[model]


def test_group_threshold_sigma():
    assert Group(NFET, 2.0, 1.0, 2).vth_sigma == pytest.approx(5.456e-3 / 2)
    assert Group(NFET, 1.0, 1.0, 8).vth_sigma * math.sqrt(2) == pytest.approx(2.728e-3, rel=1e-3)


def test_test_cell_from_its_schematic(monkeypatch):
    monkeypatch.chdir(ROOT)
    drawing = matched_cells.CELLS["prim_nmirror_1to2"](new_layout())
    assert set(drawing.ports) == {"IN", "OUT", "S", "B"}
    assert drawn(drawing) == expected(matched_cells.MIRROR_PATTERN, "IN",
                                      {"A": "IN", "B": "OUT"}, 1)
