import math

from javrin import tech
from javrin.layout import Box, Drawing

EPSILON = 1e-6


def cut_positions(start: float, stop: float, size: float, space: float) -> list[float]:
    """Lower edges of as many cuts as fit between start and stop, centred on the grid."""
    start = math.ceil(start / tech.GRID - EPSILON) * tech.GRID
    stop = math.floor(stop / tech.GRID + EPSILON) * tech.GRID
    span = stop - start
    if span < size - EPSILON:
        return []
    count = int(math.floor((span - size) / (size + space) + EPSILON)) + 1
    used = count * size + (count - 1) * space
    first = start + math.floor((span - used) / 2 / tech.GRID + EPSILON) * tech.GRID
    return [round(first + index * (size + space), 4) for index in range(count)]


def cut_boxes(cut: str, box: Box) -> list[Box]:
    """The cuts of one kind that fill box, undrawn; an empty box is an error."""
    rule = tech.CUT_RULES[cut]
    xs = cut_positions(box.x0, box.x1, rule.size, rule.space)
    ys = cut_positions(box.y0, box.y1, rule.size, rule.space)
    if not xs or not ys:
        raise ValueError(f"no {cut} fits in {box.width} x {box.height} um")
    return [Box(x, y, x + rule.size, y + rule.size) for x in xs for y in ys]


def cut_array(drawing: Drawing, cut: str, box: Box) -> list[Box]:
    """Fill box with cuts of one kind and return them; an empty box is an error."""
    return [drawing.box(cut, cut_box) for cut_box in cut_boxes(cut, box)]


def cut_extent(cuts: list[Box]) -> Box:
    extent = cuts[0]
    for cut in cuts[1:]:
        extent = extent.union(cut)
    return extent


def min_side(layer: str) -> float:
    """Side of the smallest square of a metal that meets width and area."""
    side = tech.WIDTH[layer]
    if layer in tech.AREA:
        side = max(side, math.sqrt(tech.AREA[layer]))
    return tech.snap(side)


def via_stack(drawing: Drawing, bottom: str, top: str, box: Box) -> dict[str, Box]:
    """Join metal `bottom` to metal `top` over box, with every layer between.

    Each cut array is inset by the larger of its two one-direction
    enclosures on all sides, so either orientation is legal. Every metal
    is drawn over the whole box, grown where needed to meet its area.
    Nothing is drawn unless every cut fits.
    """
    low = tech.METALS.index(bottom)
    high = tech.METALS.index(top)
    if low >= high:
        raise ValueError(f"a via stack runs upwards, not from {bottom} to {top}")

    # metals
    shapes = {}
    for metal in tech.METALS[low:high + 1]:
        shape = box
        side = min_side(metal)
        if shape.width < side or shape.height < side:
            grow_x = max(0.0, (side - shape.width) / 2)
            grow_y = max(0.0, (side - shape.height) / 2)
            shape = shape.grow(tech.snap(grow_x), tech.snap(grow_y))
        shapes[metal] = shape

    # cuts
    cuts = []
    for lower, upper in zip(tech.METALS[low:high], tech.METALS[low + 1:high + 1]):
        cut = tech.CUTS[(lower, upper)]
        rule = tech.CUT_RULES[cut]
        inset = max(rule.below_end, rule.above_end)
        below, above = shapes[lower], shapes[upper]
        inner = Box(max(below.x0, above.x0), max(below.y0, above.y0),
                    min(below.x1, above.x1), min(below.y1, above.y1))
        if min(inner.width, inner.height) < rule.size + 2 * inset - EPSILON:
            raise ValueError(f"no {cut} fits in {inner.width} x {inner.height} um "
                             f"of {lower} and {upper}")
        cuts += [(cut, cut_box) for cut_box in cut_boxes(cut, inner.grow(-inset))]

    for metal, shape in shapes.items():
        drawing.box(metal, shape)
    for cut, cut_box in cuts:
        drawing.box(cut, cut_box)
    return shapes


def stack_footprint(bottom: str, top: str) -> float:
    """Side of the smallest square in which via_stack draws nothing outside the box."""
    low = tech.METALS.index(bottom)
    high = tech.METALS.index(top)
    side = 0.0
    for lower, upper in zip(tech.METALS[low:high], tech.METALS[low + 1:high + 1]):
        rule = tech.CUT_RULES[tech.CUTS[(lower, upper)]]
        side = max(side, rule.size + 2 * max(rule.below_end, rule.above_end))
    for metal in tech.METALS[low:high + 1]:
        side = max(side, min_side(metal))
    return tech.snap(side)


def diff_contact(drawing: Drawing, box: Box, tap: bool = False) -> list[Box]:
    """licon row on diffusion or tap, inside box, with li1 over it.

    box is the region the contacts may occupy; the caller keeps it inside the
    diffusion by the kit's enclosure (licon.5a/5c, licon.7 for taps).
    """
    rule = tech.CUT_RULES["licon"]
    cuts = cut_array(drawing, "licon", box)
    extent = cut_extent(cuts)
    if extent.height >= extent.width:
        li = extent.grow(0.0, rule.above_end)
    else:
        li = extent.grow(rule.above_end, 0.0)
    drawing.box("li1", li)
    return cuts


def li_to_met1(drawing: Drawing, li_box: Box, vertical: bool = True) -> Box:
    """mcon row inside an li1 box, with met1 over it; returns the met1 box."""
    rule = tech.CUT_RULES["mcon"]
    cuts = cut_array(drawing, "mcon", li_box)
    extent = cut_extent(cuts)
    if vertical:
        met1 = extent.grow(rule.above, rule.above_end)
    else:
        met1 = extent.grow(rule.above_end, rule.above)
    return drawing.box("met1", met1)
