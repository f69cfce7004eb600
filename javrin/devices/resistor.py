import math
import numbers
from dataclasses import dataclass

from javrin import netlist, tech
from javrin.devices import contacts
from javrin.layout import Box, Drawing, new_drawing

MODEL = "res_xhigh_po"

# the kit's widths, each a subcircuit of the combined models over the generic one
WIDTHS = {
    0.35: "res_xhigh_po_0p35",
    0.69: "res_xhigh_po_0p69",
    1.41: "res_xhigh_po_1p41",
    2.85: "res_xhigh_po_2p85",
    5.73: "res_xhigh_po_5p73",
}
# The kit's Magic PCell draws a body of at least 0.5 um between its heads, which
# Magic extracts as L = body + 0.16 um; below 0.51 um the body breaks P+ poly.1a.
L_MIN = 0.66

# the kit's card (combined models_resistors.spice, nominal): sheet, the width and
# length lost at the edges, the narrow-width loss below 0.69 um, and each head
SHEET = 2000.0
WIDTH_LOSS = 0.056
LENGTH_LOSS = 0.0592
CROWDING = 0.0672
HEAD_OHM_UM = 188.2
HEAD_WIDTH = 1.41
# ngspice applies the card's tc only to the heads, which are fixed resistors
HEAD_TC = (-4.3e-4, -1.3e-5)
TNOM = 25.0
# sw_mm_sky130_fd_pr__res_xhigh_po of the kit's models_global.spice: the body's
# sigma, relative, is this over sqrt(W L) in um
MISMATCH = 0.0464

# Magic grows a head 0.08 um into the polyres marker, so the poly beyond the
# marker is the head length less that; the slot starts at the marker's edge.
INSET = tech.RULES["licon.8a"]
HEAD = round(tech.RULES["xpc.extend"] - INSET, 4)
SLOT = tech.RULES["xpc.slot"]
SLOT_LENGTH = tech.RULES["xpc.slot_length"]
SLOT_SPACE = tech.RULES["xpc.slot_space"]

# segments of one chain or array side by side
SPACE = tech.RULES["xpc.space"]
JOINS = ("li1", "met1")


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Segment:
    """One straight res_xhigh_po body, w across and l between the contacts."""

    w: float
    l: float

    @property
    def model(self) -> str:
        return WIDTHS[self.w]


def check(segment: Segment) -> Segment:
    """Refuse a width the kit has no subcircuit for, or a length below the PCell's."""
    for name, value in (("w", segment.w), ("l", segment.l)):
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or math.isnan(value) \
                or math.isinf(value):
            raise SizeError(f"{MODEL}: {name} must be a number, got {value!r}")
    if segment.w not in WIDTHS:
        legal = ", ".join(f"{width:g}" for width in WIDTHS)
        raise SizeError(f"{MODEL}: W = {segment.w} um is no width of the kit ({legal} um)")
    if segment.l < L_MIN - 1e-9:
        raise SizeError(f"{MODEL}: L = {segment.l} um is shorter than {L_MIN} um")
    if abs(segment.l / tech.GRID - round(segment.l / tech.GRID)) > 1e-6:
        raise SizeError(f"{MODEL}: L = {segment.l} um is off the {tech.GRID} um grid")
    return segment


def resistance(segment: Segment, temp: float = 27.0) -> float:
    """Ohms of one segment at small bias by the card: body squares times the sheet, and two heads."""
    check(segment)
    width = segment.w - WIDTH_LOSS - CROWDING * max(0.69 - segment.w, 0.0)
    body = SHEET * (segment.l - LENGTH_LOSS) / width
    rise = temp - TNOM
    heads = 2 * HEAD_OHM_UM / (width + HEAD_WIDTH)
    return body + heads * (1 + HEAD_TC[0] * rise + HEAD_TC[1] * rise ** 2)


def slot_columns(width: float) -> list[float]:
    """Left edges of the licon slots across a head of this width, centred on the grid."""
    return contacts.cut_positions(INSET, width - INSET, SLOT, SLOT_SPACE)


def draw_segment(drawing: Drawing, segment: Segment, x0: float, y0: float) -> tuple[Box, Box]:
    """Body, heads, licon slots and head li1 of one vertical segment; returns (bottom, top) li1.

    The body's lower left corner sits at (x0, y0). The implants are left to
    the caller, so that a row of segments shares one of each.
    """
    w, l = segment.w, segment.l
    drawing.rect("poly", x0, y0 - HEAD, x0 + w, y0 + l + HEAD)
    drawing.rect("polyres", x0, y0, x0 + w, y0 + l)
    heads = []
    for inner, outer in ((y0, y0 - HEAD), (y0 + l, y0 + l + HEAD)):
        low, high = min(inner, outer), max(inner, outer)
        # the slot spans from the marker's edge to INSET short of the poly's end
        slot_y0 = low + INSET if outer < inner else low
        slot_y1 = slot_y0 + SLOT_LENGTH
        for x in slot_columns(w):
            drawing.rect("licon", x0 + x, slot_y0, x0 + x + SLOT, slot_y1)
        heads.append(drawing.rect("li1", x0, slot_y0 - INSET, x0 + w, slot_y1 + INSET))
    return heads[0], heads[1]


def implants(drawing: Drawing, poly: Box) -> None:
    """urpm, npc and psdm over the resistor poly inside `poly`, as Magic writes them."""
    urpm = poly.grow(tech.RULES["urpm.enclosure"])
    short = tech.RULES["urpm.1a"] - urpm.width
    if short > 0:
        urpm = urpm.grow(tech.snap(short / 2), 0.0)
    short = tech.RULES["urpm.1a"] - urpm.height
    if short > 0:
        urpm = urpm.grow(0.0, tech.snap(short / 2))
    drawing.box("urpm", urpm)
    drawing.box("npc", poly.grow(tech.RULES["xpc.npc"]))
    drawing.box("psdm", poly.grow(tech.RULES["xpc.psdm"]))


def poly_extent(segment: Segment, x0: float, x1: float, y0: float = 0.0) -> Box:
    """The resistor poly of segments between x0 and x1 whose bodies start at y0."""
    return Box(x0, y0 - HEAD, x1, y0 + segment.l + HEAD)


def head_to_met1(drawing: Drawing, head: Box) -> Box:
    """mcon and met1 over a whole head."""
    return contacts.li_to_met1(drawing, head, vertical=True)


def segment(layout, name: str, params: Segment) -> Drawing:
    """One segment with its implants. Ports: P (bottom head), M (top head), both met1."""
    check(params)
    drawing = new_drawing(layout, name)
    bottom, top = draw_segment(drawing, params, 0.0, 0.0)
    implants(drawing, poly_extent(params, 0.0, params.w))
    drawing.port("P", "met1", head_to_met1(drawing, bottom))
    drawing.port("M", "met1", head_to_met1(drawing, top))
    return drawing


def chain(layout, name: str, params: Segment, count: int, join: str = "met1",
          space: float = SPACE) -> Drawing:
    """count segments side by side in series, joined top and bottom in turn.

    Ports: P on the first segment's bottom head and M on the last segment's
    free head, both met1. join is the layer that bridges neighbouring heads.
    """
    check(params)
    if not isinstance(count, numbers.Integral) or isinstance(count, bool) or count < 1:
        raise SizeError(f"{MODEL}: a chain has a whole number of segments, at least 1, "
                        f"got {count!r}")
    if join not in JOINS:
        raise SizeError(f"{MODEL}: segments are joined in {' or '.join(JOINS)}, not {join!r}")
    if not isinstance(space, numbers.Real) or space < SPACE - 1e-9:
        raise SizeError(f"{MODEL}: segments must be at least {SPACE} um apart, got {space!r}")
    if abs(space / tech.GRID - round(space / tech.GRID)) > 1e-6:
        raise SizeError(f"{MODEL}: spacing {space} um is off the {tech.GRID} um grid")
    drawing = new_drawing(layout, name)
    pitch = round(params.w + space, 4)
    heads = [draw_segment(drawing, params, index * pitch, 0.0) for index in range(count)]
    implants(drawing, poly_extent(params, 0.0, (count - 1) * pitch + params.w))

    # joins: tops of 0 and 1, bottoms of 1 and 2, and so on
    for index in range(count - 1):
        end = 1 if index % 2 == 0 else 0
        left, right = heads[index][end], heads[index + 1][end]
        # the whole head's length, so the join adds little to a wide head
        if join == "li1":
            drawing.rect("li1", left.x0, left.y0, right.x1, left.y1)
        else:
            low = head_to_met1(drawing, left)
            high = head_to_met1(drawing, right)
            drawing.rect("met1", low.x0, low.y0, high.x1, low.y1)

    drawing.port("P", "met1", head_to_met1(drawing, heads[0][0]))
    last = heads[-1][1 if count % 2 else 0]
    drawing.port("M", "met1", head_to_met1(drawing, last))
    return drawing


def segment_of(instance: netlist.Instance) -> Segment:
    """The segment of one netlist instance of res_xhigh_po, which must have m = 1."""
    model = instance.model.removeprefix(netlist.KIT_PREFIX)
    if model == MODEL:
        width = instance.number("w")
    else:
        widths = [width for width, name in WIDTHS.items() if name == model]
        if not widths:
            raise netlist.NetlistError(f"{instance.name}: {instance.model} is no {MODEL}")
        width = widths[0]
        if "w" in instance.params and abs(instance.number("w") - width) > 1e-9:
            raise netlist.NetlistError(f"{instance.name}: W = {instance.params['w']} on a "
                                       f"{model}, which is {width} um wide")
    if len(instance.nets) != 3:
        raise netlist.NetlistError(f"{instance.name}: {len(instance.nets)} nets; a {MODEL} "
                                   f"has three, two ends and the substrate")
    for key in ("m", "mult"):
        if key in instance.params and instance.number(key) != 1:
            raise netlist.NetlistError(f"{instance.name}: {key} must be 1; repeat the instance")
    try:
        return check(Segment(width, instance.number("l")))
    except SizeError as error:
        raise netlist.NetlistError(f"{instance.name}: {error}") from None


def is_resistor(instance: netlist.Instance) -> bool:
    model = instance.model.removeprefix(netlist.KIT_PREFIX)
    return instance.model.startswith(netlist.KIT_PREFIX) and (model == MODEL or
                                                             model in WIDTHS.values())
