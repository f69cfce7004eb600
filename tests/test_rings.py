from pathlib import Path

import klayout.db as kdb
import pytest

from javrin import primitives, ringcheck, tech
from javrin.composites import ring_cells
from javrin.composites.rings import LI_WIDTH, MET1_WIDTH, SPACE, TAP_WIDTH, guard_ring
from javrin.layout import Box, new_layout, to_dbox

ROOT = Path(__file__).resolve().parents[1]

LICON = tech.CUT_RULES["licon"]
MCON = tech.CUT_RULES["mcon"]
IMPLANT = {"p": "psdm", "n": "nsdm"}
OTHER = {"p": "nsdm", "n": "psdm"}

# on the grid and off it, wide, tall and one a mere point
BOXES = [Box(0.0, 0.0, 4.0, 3.0), Box(-1.2345, 0.1, 2.0, 0.5), Box(0.0, 0.0, 0.3, 7.9),
         Box(1.0, 1.0, 1.0, 1.0)]


def dbu(value: float) -> int:
    return int(round(value / tech.DBU))


def region(drawing, name: str) -> kdb.Region:
    layer = tech.LAYERS[name]
    index = drawing.layout.find_layer(layer.gds, layer.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(drawing.cell.begin_shapes_rec(index)).merged()


def box_region(box: Box) -> kdb.Region:
    return kdb.Region(to_dbox(box).to_itype(tech.DBU))


def one_loop(shapes: kdb.Region) -> bool:
    polygons = list(shapes.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


def cut_sizes(cuts: kdb.Region) -> set[tuple[int, int]]:
    return {(polygon.bbox().width(), polygon.bbox().height()) for polygon in cuts.each()}


@pytest.fixture(params=[(tap_type, box) for tap_type in "pn" for box in BOXES],
                ids=lambda case: f"{case[0]}-{case[1].width}x{case[1].height}")
def ring(request):
    tap_type, box = request.param
    return tap_type, box, guard_ring(new_layout(), "ring", box, tap_type, "VSS")


def test_widths_hold_the_rules():
    # sums of rule values carry rounding error of about 1e-17
    slack = 1e-9
    assert TAP_WIDTH >= max(tech.WIDTH["tap"], LICON.size + 2 * tech.RULES["licon.7"]) - slack
    assert LI_WIDTH >= max(tech.WIDTH["li1"], LICON.size + 2 * LICON.above_end) - slack
    assert MET1_WIDTH >= max(tech.WIDTH["met1"], MCON.size + 2 * MCON.above_end) - slack
    assert MET1_WIDTH <= LI_WIDTH <= TAP_WIDTH
    assert SPACE >= tech.RULES["nsdm.enclosure"] + tech.SPACE["psdm"] - slack
    assert SPACE >= max(tech.RULES["difftap.11"], tech.SPACE["tap"])


def test_tap_li_and_met1_are_closed_loops(ring):
    _, box, drawing = ring
    for name, width in (("tap", TAP_WIDTH), ("li1", LI_WIDTH), ("met1", MET1_WIDTH)):
        shapes = region(drawing, name)
        assert one_loop(shapes), name
        assert shapes.width_check(dbu(width)).is_empty(), name
        assert shapes.width_check(dbu(tech.WIDTH[name]) + 1).is_empty(), name
    assert (box_region(box) - ringcheck.holes(region(drawing, "tap"))).is_empty()


def test_contacts_run_all_round(ring):
    _, _, drawing = ring
    tap, li, met1 = (region(drawing, name) for name in ("tap", "li1", "met1"))
    licon, mcon = region(drawing, "licon"), region(drawing, "mcon")
    assert cut_sizes(licon) == {(dbu(LICON.size), dbu(LICON.size))}
    assert cut_sizes(mcon) == {(dbu(MCON.size), dbu(MCON.size))}
    assert licon.space_check(dbu(LICON.space)).is_empty()
    assert mcon.space_check(dbu(MCON.space)).is_empty()
    # licon.7 and li.5 on every side, ct.4, and m1.5 on every side
    assert (licon - tap).is_empty()
    assert tap.enclosing_check(licon, dbu(tech.RULES["licon.7"])).is_empty()
    assert li.enclosing_check(licon, dbu(LICON.above_end)).is_empty()
    assert (mcon - li).is_empty()
    assert met1.enclosing_check(mcon, dbu(MCON.above_end)).is_empty()
    # no stretch of the tap's middle longer than two cut pitches lacks a cut
    middle = tap.sized(-(dbu(TAP_WIDTH) // 2 - 1))
    assert one_loop(middle)
    for cuts, rule in ((licon, LICON), (mcon, MCON)):
        assert (middle - cuts.sized(dbu(rule.size + rule.space))).is_empty()


def test_implant_and_well(ring):
    tap_type, box, drawing = ring
    tap = region(drawing, "tap")
    implant = region(drawing, IMPLANT[tap_type])
    assert implant.enclosing_check(tap, dbu(tech.RULES["nsdm.enclosure"])).is_empty()
    assert implant.width_check(dbu(tech.WIDTH[IMPLANT[tap_type]])).is_empty()
    assert region(drawing, OTHER[tap_type]).is_empty()
    well = region(drawing, "nwell")
    if tap_type == "n":
        assert well.enclosing_check(tap, dbu(tech.RULES["difftap.10"])).is_empty()
        assert (tap - well).is_empty()
        assert (box_region(box) - well).is_empty()
    else:
        assert well.is_empty()


def test_ring_keeps_clear_of_the_box(ring):
    tap_type, box, drawing = ring
    inside = box_region(box)
    tap = region(drawing, "tap")
    implant = region(drawing, IMPLANT[tap_type])
    assert (tap & box_region(box.grow(SPACE - tech.DBU))).is_empty()
    # an implant of either kind drawn over the whole box
    assert (implant & inside).is_empty()
    assert implant.separation_check(inside, dbu(tech.SPACE[IMPLANT[tap_type]])).is_empty()
    # a well over the whole box
    if tap_type == "p":
        assert tap.separation_check(inside, dbu(tech.RULES["difftap.11"])).is_empty()


def test_port_is_the_net_on_met1(ring):
    _, _, drawing = ring
    port, = drawing.ports["VSS"]
    assert port.layer == "met1"
    assert (box_region(port.box) - region(drawing, "met1")).is_empty()


def test_on_grid(ring):
    _, _, drawing = ring
    step = dbu(tech.GRID)
    for index in drawing.layout.layer_indexes():
        for shape in drawing.cell.shapes(index).each():
            box = shape.bbox()
            assert not any(value % step for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("tap_type", ["", "x", "P", None])
def test_unknown_tap_type_is_refused(tap_type):
    with pytest.raises(ValueError, match="tap type"):
        guard_ring(new_layout(), "ring", BOXES[0], tap_type)


# the test cells

@pytest.mark.parametrize("name, kind", [("prim_nfet_ptap_ring", "ptap"),
                                        ("prim_pfet_nwell_ring", "ntap")])
def test_ring_cell_passes_ringcheck(name, kind, tmp_path, monkeypatch, capsys):
    assert name in ring_cells.CELLS
    monkeypatch.chdir(ROOT)
    path = primitives.build(name, tmp_path)
    assert ringcheck.main([str(path), name]) == 0
    assert capsys.readouterr().out == f"ring 1 ({kind}) closed\n"

    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    tap = kdb.Region(top.begin_shapes_rec(layout.layer(65, 44))).merged()
    met1 = kdb.Region(top.begin_shapes_rec(layout.layer(68, 20))).merged()
    ring_tap = [polygon for polygon in tap.each() if polygon.holes()]
    tie = tap - kdb.Region(ring_tap[0])
    assert len(ring_tap) == 1 and not tie.is_empty()
    # the device's own tie is strapped to the ring on met1
    ring_met1 = [polygon for polygon in met1.each() if polygon.holes()]
    assert len(ring_met1) == 1
    assert not kdb.Region(ring_met1[0]).interacting(tie).is_empty()
    if kind == "ntap":
        well = kdb.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged()
        assert len(list(well.each())) == 1
        assert (tap - well).is_empty()
