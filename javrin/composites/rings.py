from javrin import tech
from javrin.devices import contacts
from javrin.layout import Box, Drawing, new_drawing

LICON = tech.CUT_RULES["licon"]
MCON = tech.CUT_RULES["mcon"]

# widths across the ring, each holding its row of cuts with the enclosure every side needs
TAP_WIDTH = round(LICON.size + 2 * tech.RULES["licon.7"], 4)
LI_WIDTH = round(LICON.size + 2 * LICON.above_end, 4)
MET1_WIDTH = round(MCON.size + 2 * MCON.above_end, 4)

# The tap's inner edge keeps this far from the enclosed box, so the ring's implant
# clears an implant of the same kind at the box's edge (psdm.1, nsdm.1) and the
# tap clears a well or diffusion there (difftap.11, difftap.3).
SPACE = tech.snap(max(tech.RULES["nsdm.enclosure"] + tech.SPACE["psdm"],
                      tech.RULES["difftap.11"], tech.SPACE["tap"]))

IMPLANTS = {"p": "psdm", "n": "nsdm"}


def floor_grid(value: float) -> float:
    return -tech.snap(-value)


def outline(box: Box) -> tuple[Box, Box]:
    """Outer and inner edge of the tap of a ring closed around box."""
    inner = Box(floor_grid(box.x0 - SPACE), floor_grid(box.y0 - SPACE),
                tech.snap(box.x1 + SPACE), tech.snap(box.y1 + SPACE))
    return inner.grow(TAP_WIDTH), inner


def loop(drawing: Drawing, layer: str, outer: Box, width: float) -> list[Box]:
    """A closed band of one width inside outer: bottom, top, left and right sides."""
    sides = [
        Box(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Box(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Box(outer.x0, outer.y0, outer.x0 + width, outer.y1),
        Box(outer.x1 - width, outer.y0, outer.x1, outer.y1),
    ]
    return [drawing.box(layer, side) for side in sides]


def cut_loop(drawing: Drawing, cut: str, outer: Box) -> list[Box]:
    """One row of cuts along each side of outer, whose band is one cut wide.

    The bottom and top rows run into the corners; the side rows stop one
    spacing short of them.
    """
    rule = tech.CUT_RULES[cut]
    size, space = rule.size, rule.space
    rows = [
        Box(outer.x0, outer.y0, outer.x1, outer.y0 + size),
        Box(outer.x0, outer.y1 - size, outer.x1, outer.y1),
        Box(outer.x0, outer.y0 + size + space, outer.x0 + size, outer.y1 - size - space),
        Box(outer.x1 - size, outer.y0 + size + space, outer.x1, outer.y1 - size - space),
    ]
    cuts = []
    for row in rows:
        cuts += contacts.cut_array(drawing, cut, row)
    return cuts


def guard_ring(layout, name: str, box: Box, tap_type: str, net: str = "B") -> Drawing:
    """A tap ring closed around box, with licon, li1, mcon and met1 all the way round.

    tap_type "p" draws a p-tap in psdm, "n" an n-tap in nsdm over an n-well
    that also covers everything inside the ring. The bottom side's met1 is
    the port `net`.
    """
    if tap_type not in IMPLANTS:
        raise ValueError(f"tap type {tap_type!r}: a ring is a p-tap (\"p\") or an n-tap (\"n\")")
    drawing = new_drawing(layout, name)
    outer, _ = outline(box)

    # tap and its implant
    loop(drawing, "tap", outer, TAP_WIDTH)
    enclosure = tech.RULES["nsdm.enclosure"]
    loop(drawing, IMPLANTS[tap_type], outer.grow(enclosure), TAP_WIDTH + 2 * enclosure)
    if tap_type == "n":
        drawing.box("nwell", outer.grow(tech.RULES["difftap.10"]))

    # contacts and metals, centred on the tap
    cut_loop(drawing, "licon", outer.grow(-(TAP_WIDTH - LICON.size) / 2))
    loop(drawing, "li1", outer.grow(-(TAP_WIDTH - LI_WIDTH) / 2), LI_WIDTH)
    cut_loop(drawing, "mcon", outer.grow(-(TAP_WIDTH - MCON.size) / 2))
    met1 = loop(drawing, "met1", outer.grow(-(TAP_WIDTH - MET1_WIDTH) / 2), MET1_WIDTH)
    drawing.port(net, "met1", met1[0])
    return drawing


def ptap_ring(layout, name: str, box: Box, net: str = "B") -> Drawing:
    return guard_ring(layout, name, box, "p", net)


def nwell_ring(layout, name: str, box: Box, net: str = "B") -> Drawing:
    return guard_ring(layout, name, box, "n", net)
