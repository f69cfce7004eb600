import klayout.db as kdb
import pytest

from javrin import netlist, spice, tech
from javrin.devices.capacitor import SIDE_MAX, SIDE_MIN, cap_mim_m3_1, check, from_netlist
from javrin.devices.mos import SizeError
from javrin.layout import new_layout

CAP = "sky130_fd_pr__cap_mim_m3_1"
VIA3 = tech.CUT_RULES["via3"]

# sw_cap_mim_ca and sw_cap_mim_dw of the kit's combined parameters_cap_nom.spice
CA = 2e-15
DW = 0.15


def region(drawing, layer: str) -> kdb.Region:
    info = tech.LAYERS[layer]
    index = drawing.layout.find_layer(info.gds, info.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(drawing.cell.begin_shapes_rec(index))


def nm(value: float) -> int:
    return round(value * 1000)


def draw(w, l):
    return cap_mim_m3_1(new_layout(), "cap", w, l)


def cuts_across(side: float) -> int:
    span = side - 2 * tech.RULES["capm.4"]
    return int((span - VIA3.size) / (VIA3.size + VIA3.space) + 1e-6) + 1


# sizes

@pytest.mark.parametrize("w, l", [(SIDE_MIN, SIDE_MIN), (SIDE_MAX, SIDE_MAX), (SIDE_MIN, SIDE_MAX),
                                  (SIDE_MAX, SIDE_MIN), (2.005, 7.135)])
def test_legal_size_is_taken(w, l):
    assert check(w, l) == (w, l)


@pytest.mark.parametrize("w, l, reason", [
    (1.995, 10.0, "W = 1.995 um is outside"),
    (10.0, 1.995, "L = 1.995 um is outside"),
    (30.005, 10.0, "W = 30.005 um is outside"),
    (10.0, 30.005, "L = 30.005 um is outside"),
    (10.002, 10.0, "off the"),
    (10.0, 10.002, "off the"),
    (float("nan"), 10.0, "must be a number"),
    ("10", 10.0, "must be a number"),
    (10.0, True, "must be a number"),
    (None, 10.0, "must be a number"),
])
def test_illegal_size_is_refused_before_drawing(w, l, reason):
    layout = new_layout()
    with pytest.raises(SizeError, match=reason):
        cap_mim_m3_1(layout, "cap", w, l)
    assert layout.cells() == 0


def test_range_holds_the_deck_width():
    assert SIDE_MIN >= tech.RULES["capm.1"]


# drawn shapes against the rules

@pytest.mark.parametrize("w, l", [(2.0, 2.0), (10.0, 15.0), (30.0, 2.0), (2.005, 7.135)])
def test_plates_and_cuts_keep_the_rules(w, l):
    drawing = draw(w, l)
    capm, met3, met4, via3 = (region(drawing, name).merged() for name in
                              ("capm", "met3", "met4", "via3"))

    # capm is exactly W across and L up
    assert capm.count() == 1 and capm.is_box()
    assert capm.bbox() == kdb.Box(0, 0, nm(w), nm(l))

    # capm.3, capm.4 and via3 below and above
    assert (capm - met3.sized(-nm(tech.RULES["capm.3"]))).is_empty()
    assert (via3 - capm.sized(-nm(tech.RULES["capm.4"]))).is_empty()
    assert (via3 - met4.sized(-nm(VIA3.above))).is_empty()
    assert (via3 - met3.sized(-nm(VIA3.below_end))).is_empty()

    # met4 stays on capm, so it overlaps no bare met3
    assert (met4 - capm).is_empty()

    # via3 cuts: size, spacing, and enough of them to cover the plate
    cuts = list(region(drawing, "via3").each())
    for cut in cuts:
        box = cut.bbox()
        assert box.width() == box.height() == nm(VIA3.size)
    assert via3.count() == len(cuts)
    assert via3.space_check(nm(VIA3.space)).count() == 0
    assert len(cuts) == cuts_across(w) * cuts_across(l)

    # every vertex on the grid
    for name in ("capm", "met3", "met4", "via3"):
        for polygon in region(drawing, name).each():
            for point in polygon.each_point_hull():
                assert point.x % nm(tech.GRID) == 0 and point.y % nm(tech.GRID) == 0


def test_ports_sit_on_their_plates():
    drawing = draw(10.0, 15.0)
    (top,), (bottom,) = drawing.ports["TOP"], drawing.ports["BOTTOM"]
    assert (top.layer, bottom.layer) == ("met4", "met3")
    met3 = region(drawing, "met3")
    capm = region(drawing, "capm")
    port = kdb.Region(kdb.DBox(bottom.box.x0, bottom.box.y0, bottom.box.x1,
                               bottom.box.y1).to_itype(tech.DBU))
    assert (port - met3).is_empty()
    assert port.separation_check(capm, nm(tech.RULES["capm.3"])).count() == 0
    assert bottom.box.width >= tech.WIDTH["met3"]


# test cells from a netlist

def cell(*lines: str, ports: str = "TOP BOTTOM") -> netlist.Subcircuit:
    return netlist.parse("\n".join([f".subckt cell {ports}", *lines, ".ends", ""]))["cell"]


def test_cell_takes_its_size_and_plates_from_the_netlist():
    drawing = from_netlist(new_layout(), cell(f"XC1 BOTTOM TOP {CAP} W=2 L=30 m=1"))
    assert region(drawing, "capm").bbox() == kdb.Box(0, 0, 2000, 30000)
    assert drawing.ports["BOTTOM"][0].layer == "met4"
    assert drawing.ports["TOP"][0].layer == "met3"
    texts = {shape.text.string for index in drawing.layout.layer_indexes()
             for shape in drawing.cell.shapes(index).each() if shape.is_text()}
    assert texts == {"TOP", "BOTTOM"}


@pytest.mark.parametrize("lines, ports, reason", [
    ([f"XC1 TOP BOTTOM {CAP} W=10 L=10", f"XC2 TOP BOTTOM {CAP} W=10 L=10"], "TOP BOTTOM",
     "exactly one"),
    ([f"XC1 TOP BOTTOM {CAP} W=10 L=10",
      "XM1 TOP BOTTOM TOP BOTTOM sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1"], "TOP BOTTOM",
     "exactly one"),
    (["XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_2 W=10 L=10"], "TOP BOTTOM", "exactly one"),
    ([], "TOP BOTTOM", "exactly one"),
    ([f"XC1 TOP BOTTOM {CAP} W=10 L=10 m=2"], "TOP BOTTOM", "m must be 1"),
    ([f"XC1 TOP BOTTOM {CAP} W=10 L=10 MF=2"], "TOP BOTTOM", "mf must be 1"),
    ([f"XC1 TOP BOTTOM {CAP} W=10 L=10 mult=2"], "TOP BOTTOM", "mult must be 1"),
    ([f"XC1 TOP TOP {CAP} W=10 L=10"], "TOP BOTTOM", "two plates on two nets"),
    ([f"XC1 TOP BOTTOM BODY {CAP} W=10 L=10"], "TOP BOTTOM BODY", "two plates on two nets"),
    ([f"XC1 TOP MIDDLE {CAP} W=10 L=10"], "TOP BOTTOM", "MIDDLE is not a port"),
    ([f"XC1 TOP BOTTOM {CAP} L=10"], "TOP BOTTOM", "no w"),
    ([f"XC1 TOP BOTTOM {CAP} W=ten L=10"], "TOP BOTTOM", "not a number"),
], ids=["two", "with a fet", "other model", "empty", "m", "mf", "mult", "one net", "three nets",
        "inner net", "no w", "garbled w"])
def test_cell_netlist_is_refused(lines, ports, reason):
    with pytest.raises(netlist.NetlistError, match=reason):
        from_netlist(new_layout(), cell(*lines, ports=ports))


def test_cell_size_outside_the_range_is_refused():
    layout = new_layout()
    with pytest.raises(SizeError, match="L = 30.005 um"):
        from_netlist(layout, cell(f"XC1 TOP BOTTOM {CAP} W=10 L=30.005 m=1"))
    assert layout.cells() == 0


# the kit's model over the range

def test_model_holds_at_the_corners_of_the_range(tmp_path):
    sizes = [(SIDE_MIN, SIDE_MIN), (SIDE_MIN, SIDE_MAX), (SIDE_MAX, SIDE_MIN), (SIDE_MAX, SIDE_MAX)]
    lines = []
    for index, (w, l) in enumerate(sizes):
        lines += [f"Vd{index} d{index} 0 dc 0 ac 1", f"Vs{index} s{index} 0 dc 0",
                  f"XC{index} d{index} s{index} {CAP} W={w} L={l} m=1"]
    lines += [".control", "ac lin 1 1e6 1e6"]
    for index in range(len(sizes)):
        lines += [f"let c{index} = imag(i(Vs{index})) / (2 * pi * 1e6)", f"print c{index}"]
    lines.append(".endc")
    result = spice.run("\n".join(lines), folder=tmp_path / "run")
    for index, (w, l) in enumerate(sizes):
        assert result.values[f"c{index}"] == pytest.approx(CA * (w + DW) * (l + DW), rel=1e-6)
