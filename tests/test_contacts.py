import klayout.db as kdb
import pytest

from javrin import tech
from javrin.devices import contacts
from javrin.layout import Box, new_drawing, new_layout

METALS = ("li1", "met1", "met2", "met3", "met4")
CUTS = ("mcon", "via", "via2", "via3")


def blank():
    return new_drawing(new_layout(), "contacts")


def shapes(drawing, layer: str) -> list[kdb.Box]:
    info = tech.LAYERS[layer]
    index = drawing.layout.find_layer(info.gds, info.datatype)
    if index is None:
        return []
    return [shape.box for shape in drawing.cell.shapes(index).each()]


def nm(value: float) -> int:
    return round(value * 1000)


def enclosure(outer: kdb.Box, inner: kdb.Box) -> tuple[int, int, int, int]:
    return (inner.left - outer.left, inner.bottom - outer.bottom,
            outer.right - inner.right, outer.top - inner.top)


# cut arrays

@pytest.mark.parametrize("cut", sorted(tech.CUT_RULES))
def test_box_just_big_enough_for_one_cut(cut):
    size = tech.CUT_RULES[cut].size
    drawing = blank()
    cuts = contacts.cut_array(drawing, cut, Box(1.0, 2.0, 1.0 + size, 2.0 + size))
    assert cuts == [Box(1.0, 2.0, 1.0 + size, 2.0 + size)]
    assert len(shapes(drawing, cut)) == 1


@pytest.mark.parametrize("cut", sorted(tech.CUT_RULES))
@pytest.mark.parametrize("short_x, short_y", [(0.001, 0.0), (0.0, 0.001), (0.001, 0.001)])
def test_box_one_nm_too_small(cut, short_x, short_y):
    size = tech.CUT_RULES[cut].size
    drawing = blank()
    with pytest.raises(ValueError):
        contacts.cut_array(drawing, cut, Box(1.0, 2.0, 1.0 + size - short_x, 2.0 + size - short_y))
    assert shapes(drawing, cut) == []


# via is 0.15 square at 0.17 space: three across need 0.79 um, two up 0.47 um
def test_three_by_two_vias():
    drawing = blank()
    cuts = contacts.cut_array(drawing, "via", Box(1.0, 2.0, 1.79, 2.47))
    assert len(cuts) == 6
    assert sorted({cut.x0 for cut in cuts}) == [1.0, 1.32, 1.64]
    assert sorted({cut.y0 for cut in cuts}) == [2.0, 2.32]
    assert all(cut.width == 0.15 and cut.height == 0.15 for cut in cuts)
    assert len(shapes(drawing, "via")) == 6


def test_one_nm_short_of_three_by_two_vias():
    cuts = contacts.cut_array(blank(), "via", Box(1.0, 2.0, 1.789, 2.469))
    assert len({cut.x0 for cut in cuts}) == 2
    assert len({cut.y0 for cut in cuts}) == 1


def test_cut_positions_centre_the_array():
    assert contacts.cut_positions(0.0, 0.5, 0.15, 0.17) == [0.015, 0.335]
    assert contacts.cut_positions(0.0, 0.149, 0.15, 0.17) == []


# via stacks

def stack_shapes(drawing, drawn: dict, bottom: str, top: str) -> dict[str, kdb.Box]:
    """Each metal's one shape, checked against what via_stack returned."""
    metal = {}
    for name in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        found = shapes(drawing, name)
        assert len(found) == 1, f"{name}: {found}"
        metal[name] = found[0]
        assert metal[name] == kdb.DBox(drawn[name].x0, drawn[name].y0,
                                       drawn[name].x1, drawn[name].y1).to_itype(0.001)
    return metal


def assert_stack_is_legal(drawing, drawn: dict, bottom: str, top: str):
    metal = stack_shapes(drawing, drawn, bottom, top)
    low, high = METALS.index(bottom), METALS.index(top)
    for lower, upper, cut in zip(METALS[low:high], METALS[low + 1:high + 1], CUTS[low:high]):
        rule = tech.CUT_RULES[cut]
        cuts = shapes(drawing, cut)
        assert cuts, f"no {cut}"
        for cut_box in cuts:
            assert cut_box.width() == cut_box.height() == nm(rule.size)
            for name, side, end in ((lower, rule.below, rule.below_end),
                                    (upper, rule.above, rule.above_end)):
                left, bottom_side, right, top_side = enclosure(metal[name], cut_box)
                assert min(left, bottom_side, right, top_side) >= nm(side), \
                    f"{name} over {cut} {cut_box}"
                assert min(left, right) >= nm(end) or min(bottom_side, top_side) >= nm(end), \
                    f"{name} over {cut} {cut_box}: {left}, {bottom_side}, {right}, {top_side} nm"

    for name in metal:
        assert metal[name].area() * 1e-6 >= tech.AREA[name] - 1e-9, name
        assert min(metal[name].width(), metal[name].height()) >= nm(tech.WIDTH[name]), name


@pytest.mark.parametrize("box", [
    Box(0.0, 0.0, 0.49, 0.49),
    Box(0.5, 1.0, 1.7, 1.8),
    Box(-2.0, -1.0, -0.5, -0.5),
], ids=str)
def test_stack_from_li1_to_met4(box):
    drawing = blank()
    drawn = contacts.via_stack(drawing, "li1", "met4", box)
    assert sorted(drawn) == sorted(METALS)
    assert_stack_is_legal(drawing, drawn, "li1", "met4")


# each box holds two cuts a side only if inset by the smaller end
# enclosure (two via3 at 0.065 um in 0.73 um), which the larger one forbids
@pytest.mark.parametrize("cut", CUTS)
def test_stack_keeps_the_larger_end_enclosure(cut):
    rule = tech.CUT_RULES[cut]
    side = tech.snap(2 * rule.size + rule.space + 2 * min(rule.below_end, rule.above_end))
    drawing = blank()
    drawn = contacts.via_stack(drawing, "li1", "met4", Box(1.0, 1.0, 1.0 + side, 1.0 + side))
    assert_stack_is_legal(drawing, drawn, "li1", "met4")


@pytest.mark.parametrize("bottom, top", [("li1", "met1"), ("met1", "met2"), ("met2", "met3"),
                                         ("met3", "met4"), ("li1", "met4")])
def test_stack_on_its_footprint(bottom, top):
    side = contacts.stack_footprint(bottom, top)
    drawing = blank()
    drawn = contacts.via_stack(drawing, bottom, top, Box(0.0, 0.0, side, side))
    assert list(drawn) == list(METALS[METALS.index(bottom):METALS.index(top) + 1])
    assert_stack_is_legal(drawing, drawn, bottom, top)


# one cut and the larger end enclosure each side; met3 and met4 grow to
# 0.49 um for their area, so via3 always fits and via2 sets the full stack
@pytest.mark.parametrize("bottom, top, side", [("li1", "met1", 0.29), ("met1", "met2", 0.32),
                                               ("met2", "met3", 0.37), ("li1", "met4", 0.37)])
def test_smallest_stack(bottom, top, side):
    drawing = blank()
    drawn = contacts.via_stack(drawing, bottom, top, Box(0.0, 0.0, side, side))
    assert_stack_is_legal(drawing, drawn, bottom, top)

    drawing = blank()
    small = round(side - tech.GRID, 4)
    with pytest.raises(ValueError, match="fits"):
        contacts.via_stack(drawing, bottom, top, Box(0.0, 0.0, small, small))
    assert drawing.cell.is_empty()


def test_footprint_of_full_stack():
    assert contacts.stack_footprint("li1", "met4") == 0.49


@pytest.mark.parametrize("bottom, top", [("met2", "met1"), ("met1", "met1"), ("met4", "li1"),
                                         ("li1", "met5"), ("poly", "met1"), ("", "met2")])
def test_bad_stack_is_refused(bottom, top):
    drawing = blank()
    with pytest.raises(ValueError):
        contacts.via_stack(drawing, bottom, top, Box(0.0, 0.0, 1.0, 1.0))
    assert drawing.cell.is_empty()
