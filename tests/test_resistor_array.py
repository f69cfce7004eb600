import pytest

from javrin import reslength
from javrin.composites.resistor_array import Resistor, assign, parse_pattern, resistor_array, tracks
from javrin.devices.resistor import Segment, SizeError
from javrin.layout import new_layout, read_cell, write_gds

UNIT = Segment(0.35, 2.0)
SERIES = [Resistor("A", ("A1", "A2")), Resistor("B", ("B1", "B2"))]
MIXED = [Resistor("A", ("A1", "A2"), parallel=True), Resistor("B", ("B1", "B2"))]


def nets(pattern: str, resistors, dummies: int = 1, dummy_net: str = "D"):
    by_letter = {resistor.name: resistor for resistor in resistors}
    grid = assign(parse_pattern(pattern, by_letter), by_letter, dummies, dummy_net)
    return [[(unit.resistor, unit.nets) for unit in row] for row in grid]


# which head of which unit goes where

def test_parallel_and_series_heads():
    assert nets("ABBA", MIXED) == [[
        (None, ("D", "D")),
        ("A", ("A1", "A2")),
        ("B", ("B1", "B.1")),
        ("B", ("B2", "B.1")),
        ("A", ("A1", "A2")),
        (None, ("D", "D")),
    ]]


def test_series_alternates_top_and_bottom_across_rows():
    rows = nets("AA/AB/B", SERIES, dummies=2)
    units = [item for row in rows for item in row if item[0] == "A"]
    assert [item[1] for item in units] == [("A1", "A.1"), ("A.2", "A.1"), ("A.2", "A2")]
    assert [item for item in rows[2] if item[0] is None] == [(None, ("D", "D"))] * 4


def test_one_unit_resistor_runs_end_to_end():
    assert nets("AB", SERIES)[0][1:3] == [("A", ("A1", "A2")), ("B", ("B1", "B2"))]


# tracks: spans that come closer than met1 spacing take separate tracks, in either order

@pytest.mark.parametrize("spans, expected", [
    ({"a": (0.0, 1.0), "b": (1.2, 2.0)}, {"a": 0, "b": 0}),
    ({"a": (0.0, 1.0), "b": (1.13, 2.0)}, {"a": 0, "b": 1}),
    ({"b": (1.13, 2.0), "a": (0.0, 1.0)}, {"a": 0, "b": 1}),
    ({"a": (0.0, 3.0), "b": (1.0, 2.0), "c": (2.5, 4.0)}, {"a": 0, "b": 1, "c": 1}),
    ({"c": (2.5, 4.0), "b": (1.0, 2.0), "a": (0.0, 3.0)}, {"a": 0, "b": 1, "c": 1}),
])
def test_tracks(spans, expected):
    assert tracks(spans) == expected


# refusals

@pytest.mark.parametrize("pattern, resistors, dummy_net, dummies, space, message", [
    ("ABXA", MIXED, "D", 1, 0.21, "names no resistor"),
    ("AAAA", MIXED, "D", 1, 0.21, "no unit in pattern"),
    ("AB//BA", MIXED, "D", 1, 0.21, "empty row"),
    ("", MIXED, "D", 1, 0.21, "pattern"),
    ("ABBA", MIXED, "D", 0, 0.21, "at least one dummy"),
    ("ABBA", MIXED, "D", True, 0.21, "at least one dummy"),
    ("ABBA", MIXED, "A1", 1, 0.21, "own net"),
    ("ABBA", [Resistor("A", ("A1", "A1")), SERIES[1]], "D", 1, 0.21, "two different"),
    ("ABBA", [Resistor("A", ("A1", "B1")), SERIES[1]], "D", 1, 0.21, "own net"),
    ("ABBA", [SERIES[0], SERIES[0], SERIES[1]], "D", 1, 0.21, "given twice"),
    ("ABBA", [Resistor("AB", ("A1", "A2"))], "D", 1, 0.21, "one letter"),
    ("ABBA", MIXED, "D", 1, 0.2, "apart"),
])
def test_bad_array_is_refused_before_drawing(pattern, resistors, dummy_net, dummies, space,
                                             message):
    layout = new_layout()
    with pytest.raises(SizeError, match=message):
        resistor_array(layout, "array", UNIT, pattern, resistors, dummy_net, dummies, space)
    assert layout.cells() == 0


def test_illegal_unit_is_refused():
    layout = new_layout()
    with pytest.raises(SizeError):
        resistor_array(layout, "array", Segment(0.4, 2.0), "ABBA", MIXED)
    assert layout.cells() == 0


# the drawn array joins every head as the pattern says

def listed(pattern: str, resistors, dummies: int, dummy_net: str = "D"):
    by_letter = {resistor.name: resistor for resistor in resistors}
    grid = assign(parse_pattern(pattern, by_letter), by_letter, dummies, dummy_net)
    return [reslength.Listed(f"R{unit.row}_{unit.column}", unit.nets, UNIT)
            for row in grid for unit in row]


@pytest.mark.parametrize("pattern, resistors, dummies", [
    ("ABBA", MIXED, 1),
    ("ABAB", SERIES, 1),
    ("AABBA/BBAAB", SERIES, 2),
    ("ABC/CBA/BAC", SERIES + [Resistor("C", ("C1", "C2"), parallel=True)], 1),
    # six nested spans above the row, so the outer tracks lie past the heads
    ("ABCDEEDCBA", [Resistor(letter, (f"{letter}1", f"{letter}2")) for letter in "ABCDE"], 1),
])
def test_drawn_array_matches_its_pattern(tmp_path, pattern, resistors, dummies):
    drawing = resistor_array(new_layout(), "array", UNIT, pattern, resistors, "D", dummies)
    drawing.label_ports()
    path = tmp_path / "array.gds"
    write_gds(drawing, str(path))
    layout, cell = read_cell(path, "array")
    found = reslength.drawn(layout, cell)
    expected = listed(pattern, resistors, dummies)
    pairs = reslength.pair(found.bodies, found.names, expected)
    assert len(pairs) == len(expected)
    assert sorted(found.names.values()) == sorted(
        ["D"] + [net for resistor in resistors for net in resistor.ends])
    for resistor, body in pairs:
        assert (body.w, body.l) == (UNIT.w, UNIT.l), resistor.name


def test_dummy_net_has_its_spine_on_met2():
    drawing = resistor_array(new_layout(), "array", UNIT, "ABBA", MIXED, "VSS")
    layers = sorted(port.layer for port in drawing.ports["VSS"])
    assert layers == ["met1", "met2"]
    spine = [port.box for port in drawing.ports["VSS"] if port.layer == "met2"][0]
    # rightmost of every shape but the implants
    assert spine.x1 >= max(port.box.x1 for name, ports in drawing.ports.items()
                           for port in ports if name != "VSS")
