import math

import klayout.db as kdb
import pytest

from javrin import netlist, reslength, tech
from javrin.devices import resistor
from javrin.devices.resistor import HEAD, Segment, SizeError, chain, check, resistance, segment
from javrin.layout import new_layout, read_cell, write_gds
from javrin.spice import run

WIDTHS = sorted(resistor.WIDTHS)


def region(drawing, name: str) -> kdb.Region:
    info = tech.LAYERS[name]
    index = drawing.layout.find_layer(info.gds, info.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(drawing.cell.begin_shapes_rec(index)).merged()


def um(value: int) -> float:
    return round(value * tech.DBU, 4)


# refusals, each before anything is drawn

@pytest.mark.parametrize("w, l", [
    (0.34, 3.5), (0.345, 3.5), (0.355, 3.5), (0.7, 3.5), (5.74, 3.5), (0.0, 3.5), (-0.35, 3.5),
    (0.35, 0.655), (0.35, 0.0), (0.35, -3.5), (0.35, 3.501),
    (math.nan, 3.5), (0.35, math.nan), (0.35, math.inf), (True, 3.5), ("0.35", 3.5), (0.35, None),
])
def test_illegal_segment_is_refused_before_drawing(w, l):
    layout = new_layout()
    with pytest.raises(SizeError):
        segment(layout, "cell", Segment(w, l))
    with pytest.raises(SizeError):
        chain(layout, "chain", Segment(w, l), 2)
    assert layout.cells() == 0


@pytest.mark.parametrize("w", WIDTHS)
def test_every_kit_width_at_the_shortest_length_is_accepted(w):
    assert check(Segment(w, resistor.L_MIN)) == Segment(w, resistor.L_MIN)


def test_width_error_names_the_legal_widths():
    with pytest.raises(SizeError, match="0.35, 0.69, 1.41, 2.85, 5.73"):
        check(Segment(0.5, 3.5))


@pytest.mark.parametrize("count, join, space", [
    (0, "li1", 0.21), (-1, "li1", 0.21), (2.0, "li1", 0.21), (True, "li1", 0.21),
    (2, "met2", 0.21), (2, "poly", 0.21), (2, "li1", 0.205), (2, "li1", 0.212),
])
def test_bad_chain_is_refused_before_drawing(count, join, space):
    layout = new_layout()
    with pytest.raises(SizeError):
        chain(layout, "chain", Segment(0.35, 3.5), count, join, space)
    assert layout.cells() == 0


# what a segment draws

@pytest.mark.parametrize("w, slots", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_segment_layers(w, slots):
    drawing = segment(new_layout(), "cell", Segment(w, 3.5))
    body = region(drawing, "polyres")
    assert body.count() == 1
    box = body.bbox()
    assert (um(box.width()), um(box.height())) == (w, 3.5)

    # heads run HEAD beyond the marker, with licon slots from its edges to INSET short of the end
    poly = region(drawing, "poly").bbox()
    assert (um(poly.bottom), um(poly.top)) == (-HEAD, 3.5 + HEAD)
    licon = region(drawing, "licon")
    assert licon.count() == 2 * slots
    for cut in licon.each():
        cut_box = cut.bbox()
        assert um(cut_box.width()) == resistor.SLOT
        assert um(cut_box.height()) == resistor.SLOT_LENGTH
        assert um(cut_box.bottom) in (-resistor.SLOT_LENGTH, 3.5)
        assert um(cut_box.left) >= resistor.INSET
        assert um(cut_box.right) <= round(w - resistor.INSET, 4)
    assert (licon - region(drawing, "li1")).is_empty()

    # implants: urpm 0.2 um round the poly and at least 1.27 um wide, npc and psdm
    urpm = region(drawing, "urpm").bbox()
    assert um(urpm.width()) == round(max(1.27, w + 0.4), 4)
    assert um(urpm.height()) == round(3.5 + 2 * HEAD + 0.4, 4)
    for name, enclosure in (("npc", 0.095), ("psdm", 0.11)):
        grown = region(drawing, name).bbox()
        assert um(grown.left) == -enclosure and um(grown.top) == round(3.5 + HEAD + enclosure, 4)

    assert sorted(drawing.ports) == ["M", "P"]
    assert all(port.layer == "met1" for ports in drawing.ports.values() for port in ports)


def write_labelled(drawing, path):
    drawing.label_ports()
    write_gds(drawing, str(path))
    return path


def bodies_and_names(drawing, tmp_path):
    path = write_labelled(drawing, tmp_path / "cell.gds")
    layout, cell = read_cell(path, drawing.cell.name)
    found = reslength.drawn(layout, cell)
    return found.bodies, found.names


@pytest.mark.parametrize("join", ["li1", "met1"])
@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_chain_runs_in_series_from_p_to_m(tmp_path, join, count):
    drawing = chain(new_layout(), "cell", Segment(0.69, 2.0), count, join)
    bodies, names = bodies_and_names(drawing, tmp_path)
    assert len(bodies) == count
    by_name = {name: net for net, name in names.items()}
    assert set(by_name) == {"P", "M"}
    net, seen = by_name["P"], 0
    left = sorted(bodies, key=lambda body: body.box.left)
    for body in left:
        assert net in body.ends and body.ends[0] != body.ends[1]
        net = body.ends[1] if body.ends[0] == net else body.ends[0]
        seen += 1
    assert net == by_name["M"] and seen == count


# the netlist's view of a segment

def instance(line: str) -> netlist.Instance:
    return netlist.parse(f".subckt cell P M B\n{line}\n.ends\n")["cell"].instances[0]


@pytest.mark.parametrize("line, expected", [
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p35 L=3.5 mult=1 m=1", Segment(0.35, 3.5)),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_5p73 L=0.66", Segment(5.73, 0.66)),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po W=1.41 L=20", Segment(1.41, 20.0)),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_2p85 W=2.85 L=4", Segment(2.85, 4.0)),
])
def test_segment_of_instance(line, expected):
    assert resistor.segment_of(instance(line)) == expected


@pytest.mark.parametrize("line, message", [
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p35 L=3.5 m=2", "m must be 1"),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p35 L=3.5 m=0.5", "m must be 1"),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p35 L=3.5 m=0", "m must be 1"),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p35 L=3.5 mult=3", "mult must be 1"),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p35 L=3.5 mult=0.5", "mult must be 1"),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p35 L=3.5 mult=0", "mult must be 1"),
    ("XR1 M P sky130_fd_pr__res_xhigh_po_0p35 L=3.5", "2 nets"),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p35 W=0.69 L=3.5", "0.35 um wide"),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p69 W=0.35 L=3.5", "0.69 um wide"),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po W=0.5 L=3.5", "no width of the kit"),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p35 L=0.6", "shorter than"),
    ("XR1 M P B sky130_fd_pr__res_xhigh_po_0p35", "no l"),
    ("XR1 M P B sky130_fd_pr__res_high_po_0p35 L=3.5", "is no res_xhigh_po"),
])
def test_segment_of_bad_instance(line, message):
    with pytest.raises(netlist.NetlistError, match=message):
        resistor.segment_of(instance(line))


@pytest.mark.parametrize("model, expected", [
    ("sky130_fd_pr__res_xhigh_po_0p35", True),
    ("sky130_fd_pr__res_xhigh_po", True),
    ("res_xhigh_po_0p35", False),
    ("res_xhigh_po", False),
    ("sky130_fd_pr__res_high_po_0p35", False),
])
def test_only_the_kit_model_is_a_resistor(model, expected):
    assert resistor.is_resistor(instance(f"XR1 M P B {model} W=0.35 L=3.5")) is expected


# the hand calculation against ngspice, at the ends of the legal range

def test_hand_resistance_matches_the_kit_at_the_ends_of_the_range(tmp_path):
    sizes = [Segment(w, l) for w in (0.35, 0.69, 5.73) for l in (resistor.L_MIN, 100.0)]
    lines = [".options reltol=1e-9 abstol=1e-18"]
    for index, size in enumerate(sizes):
        lines += [f"V{index} p{index} 0 1m",
                  f"XR{index} p{index} 0 0 sky130_fd_pr__{size.model} L={size.l}"]
    prints = [f"let r{index} = 1m / (-i(V{index}))\nprint r{index}" for index in range(len(sizes))]
    result = run("\n".join(lines + [".control", "op", *prints, ".endc"]), folder=tmp_path)
    for index, size in enumerate(sizes):
        assert result.values[f"r{index}"] == pytest.approx(resistance(size), rel=1e-6), size
