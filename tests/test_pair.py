from pathlib import Path

import klayout.db as kdb
import pytest

from javrin.composites import matched_cells
from javrin.composites.matched import Group, PatternError
from javrin.composites.pair import pair
from javrin.devices.mos import SizeError
from javrin.layout import new_layout

from drawn_devices import fingers, rows

ROOT = Path(__file__).resolve().parents[1]
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
NETS = {"A": ("GA", "DA"), "B": ("GB", "DB")}


def groups(a: int = 8, b: int = 8, w: float = 1.0, l: float = 1.0, model: str = NFET):
    return {"A": Group(model, w, l, a), "B": Group(model, w, l, b)}


def expected(pattern: str, dummies: int, nets=NETS) -> list[list]:
    body = [("B", frozenset({"B"}))] * dummies
    return [body + [(nets[letter][0], frozenset({nets[letter][1], "S"}))
                    for letter in row for _ in range(2)] + body
            for row in pattern.split("/")]


def drawn(drawing) -> list[list]:
    return [[(finger.gate, finger.ends) for finger in row] for row in rows(fingers(drawing))]


@pytest.mark.parametrize("pattern, a, b", [
    ("ABBA", 4, 4),
    ("ABBA/BAAB", 8, 8),
    ("BAAB/ABBA", 8, 8),
    ("AB/BA", 4, 4),
    ("ABBA/ABBA", 8, 8),
    ("BAB", 2, 4),
])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_fingers_follow_the_pattern(pattern, a, b, dummies):
    drawing = pair(new_layout(), "pair", groups(a, b), pattern, dummies)
    assert set(drawing.ports) == {"GA", "GB", "DA", "DB", "S", "B"}
    assert drawn(drawing) == expected(pattern, dummies)


def test_pfet_pair():
    drawing = pair(new_layout(), "pair", groups(model=PFET, l=0.35), "ABBA/BAAB")
    assert drawn(drawing) == expected("ABBA/BAAB", 1)


def test_stacked_rows_share_one_well():
    drawing = pair(new_layout(), "pair", groups(model=PFET, l=0.35), "ABBA/BAAB")
    wells = kdb.Region(drawing.cell.begin_shapes_rec(drawing.layer_index("nwell")))
    assert wells.merged().count() == 1


@pytest.mark.parametrize("pattern", ["AABB", "ABAB", "BBAA", "ABBA/ABAB", "AB/AB", "BAAB/AABB",
                                     "ABBA/BBAA"])
def test_pattern_off_the_centroid_is_refused(pattern):
    counts = {letter: 2 * pattern.count(letter) for letter in "AB"}
    layout = new_layout()
    with pytest.raises(PatternError, match="not common-centroid"):
        pair(layout, "pair", groups(counts["A"], counts["B"]), pattern)
    assert layout.cells() == 0


@pytest.mark.parametrize("pattern, reason", [
    ("", "empty pattern"),
    ("ABBA//BAAB", "empty row"),
    ("ABCA", "names C"),
    ("AAAA", "no column"),
    ("ABBA/BA", "differ in length"),
    ("ABBA", "group A has 8 fingers"),
])
def test_bad_pattern_is_refused(pattern, reason):
    with pytest.raises(PatternError, match=reason):
        pair(new_layout(), "pair", groups(), pattern)


@pytest.mark.parametrize("named", [["A"], ["A", "C"], ["A", "B", "C"]])
def test_pair_has_groups_a_and_b(named):
    found = {letter: Group(NFET, 1.0, 1.0, 4) for letter in named}
    with pytest.raises(PatternError, match="groups A and B"):
        pair(new_layout(), "pair", found, "ABBA")


@pytest.mark.parametrize("b", [Group(NFET, 2.0, 1.0, 4), Group(NFET, 1.0, 0.5, 4)], ids=["w", "l"])
def test_halves_that_do_not_track_are_refused(b):
    with pytest.raises(SizeError, match="share finger W and L"):
        pair(new_layout(), "pair", {"A": Group(NFET, 1.0, 1.0, 4), "B": b}, "ABBA")


def test_test_cell_from_its_schematic(monkeypatch):
    monkeypatch.chdir(ROOT)
    drawing = matched_cells.CELLS["prim_ncc_pair"](new_layout())
    assert set(drawing.ports) == {"GA", "GB", "DA", "DB", "S", "B"}
    assert all(port.layer == "met3" for ports in drawing.ports.values() for port in ports)
    assert drawn(drawing) == expected(matched_cells.PAIR_PATTERN, 1)
