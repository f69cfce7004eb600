import pytest

from javrin import netlist, primitives, tech
from javrin.devices import contacts
from javrin.devices.mos import NF_MAX, MosParams, SizeError, check
from javrin.layout import Box, new_drawing, new_layout
from javrin.netlist import NetlistError

NFET = "sky130_fd_pr__nfet_01v8_lvt"


def subcircuit(*lines: str) -> str:
    return "\n".join([".subckt cell D G S B", *lines, ".ends", ""])


def device(name: str, nets: str = "D G S B", extra: str = "nf=1 m=1") -> str:
    return f"{name} {nets} {NFET} L=0.15 W=1 {extra}"


def params(text: str):
    return primitives.device_params(netlist.parse(text)["cell"], "nfet_01v8_lvt")


# mos() ties every dummy to the body tie
@pytest.mark.parametrize("first, second", [("D D D D", "D D D D"), ("S S S S", "G G G G"),
                                           ("B B B B", "S S S S")])
def test_dummy_off_the_body_net_is_refused(first, second):
    text = subcircuit(device("XM1"), device("XM2", first), device("XM3", second))
    with pytest.raises(NetlistError):
        params(text)


# only X instances may stand in a subcircuit
@pytest.mark.parametrize("line", ["G1 D S G S 1m", "B1 D S I=V(G)*1m", "J1 D G S jmodel",
                                  "F1 D S VSENSE 2", "H1 D S VSENSE 1k"])
def test_element_that_is_not_an_instance_is_refused(line):
    with pytest.raises(NetlistError):
        params(subcircuit(device("XM1"), line))


# an indented continuation still continues
def test_indented_continuation_is_not_dropped():
    text = subcircuit(device("XM1", extra="nf=1"), "   + m=2")
    with pytest.raises(NetlistError):
        params(text)


def test_absolute_path_after_equals_is_refused():
    text = ".subckt cell D G S B\n.param table=/home/designer/tsens/table.txt\n.ends\n"
    with pytest.raises(NetlistError, match="absolute path"):
        netlist.normalise(text, "xschem/cell.sch")


def test_absolute_source_is_not_written():
    text = ".subckt cell D G S B\n.ends\n"
    try:
        normalised = netlist.normalise(text, "/home/designer/javrin/xschem/cell.sch")
    except NetlistError:
        return
    assert "/home" not in normalised


# an off-grid box
def test_cut_stays_inside_off_grid_box():
    box = Box(0.003, 0.003, 0.153, 0.153)
    try:
        cuts = contacts.cut_array(new_drawing(new_layout(), "cuts"), "via", box)
    except ValueError:
        return
    for cut in cuts:
        assert cut.x0 >= box.x0 and cut.y0 >= box.y0 and cut.x1 <= box.x1 and cut.y1 <= box.y1, cut


def test_off_grid_stack_keeps_via_enclosure():
    box = Box(0.003, 0.003, 0.323, 0.323)
    drawing = new_drawing(new_layout(), "stack")
    try:
        drawn = contacts.via_stack(drawing, "met1", "met2", box)
    except ValueError:
        return
    end = tech.CUT_RULES["via"].below_end
    metal = drawn["met1"]
    layer = drawing.layer_index("via")
    for shape in drawing.cell.shapes(layer).each():
        cut = shape.dbox
        x = min(cut.left - metal.x0, metal.x1 - cut.right)
        y = min(cut.bottom - metal.y0, metal.y1 - cut.top)
        assert max(x, y) >= end - 1e-6, f"via {cut} in met1 {metal}: {x:.3f}, {y:.3f}"


@pytest.mark.parametrize("params", [
    MosParams("nfet_01v8_lvt", 1.0, 0.15, NF_MAX + 1),
    MosParams(["nfet_01v8_lvt"], 1.0, 0.15),
])
def test_malformed_request_is_refused(params):
    with pytest.raises(SizeError):
        check(params)


def test_largest_finger_count_is_legal():
    assert check(MosParams("nfet_01v8_lvt", 1.0, 0.15, NF_MAX)).nf == NF_MAX


def test_mult_other_than_one_is_refused():
    text = subcircuit(device("XM1", extra="nf=1 mult=4"))
    with pytest.raises(NetlistError, match="mult must be 1"):
        params(text)


def test_finger_with_drain_and_source_swapped_is_one_device():
    text = subcircuit(device("XM1"), device("XM2", "S G D B"), device("XM3"))
    assert params(text).nf == 3
