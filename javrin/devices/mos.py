import math
import numbers
from dataclasses import dataclass

from javrin import tech
from javrin.devices import contacts
from javrin.layout import Box, Drawing, new_drawing, new_layout


@dataclass(frozen=True)
class Flavour:
    """What makes one MOS model: its implants, well and legal sizes."""

    model: str
    channel: str
    l_min: float
    l_max: float
    w_min: float
    w_max: float
    markers: tuple[str, ...]
    thick_oxide: bool = False


# legal ranges are those of the model bins in the kit's combined models_fet.spice
FLAVOURS = {
    "nfet_01v8_lvt": Flavour("nfet_01v8_lvt", "n", 0.15, 20.0, 0.42, 100.0, ("lvtn",)),
    "pfet_01v8_lvt": Flavour("pfet_01v8_lvt", "p", 0.35, 20.0, 0.42, 100.0, ("lvtn",)),
    # Magic reads diff and poly under nsdm, lvtn, hvi and lvid as nnfet
    "nfet_03v3_nvt": Flavour("nfet_03v3_nvt", "n", 0.5, 0.9, 0.42, 100.0,
                             ("lvtn", "lvid", "hvntm"), thick_oxide=True),
}

# each marker over the islands, by the rule that sets its enclosure
MARKER_RULES = {"lvtn": "lvtn.4b", "lvid": "lvid.enclosure", "hvntm": "hvntm.enclosure"}

# S/D region between gates: one licon with licon.11 to each gate, rounded up
SD_WIDTH = 0.29
# poly strap above the diffusion, holding one licon row (licon.8a each side)
STRAP_GAP = 0.25
STRAP_HEIGHT = 0.33
# straps of another gate net sit one level higher (poly.2 between the straps)
LEVEL_PITCH = 0.55
# dummy gate contact pad below the diffusion
PAD_GAP = 0.25
# source rail below the diffusion
RAIL_TOP = -0.20
RAIL_HEIGHT = 0.30
# body tie below the device
TIE_WIDTH = 0.29
TIE_GAP = 0.30
ISLAND_GAP = 0.30
# a finger's far edge must stay within 15 um of the tie (Magic's LU.2 and LU.3)
FINGER_MAX = 10.0
NF_MAX = 400
MIN_RUN = 0.40


@dataclass(frozen=True)
class MosParams:
    model: str
    w: float
    l: float
    nf: int = 1
    dummies: int = 1

    @property
    def flavour(self) -> Flavour:
        return FLAVOURS[self.model]

    @property
    def total_width(self) -> float:
        return round(self.w * self.nf, 4)


class SizeError(ValueError):
    pass


def check(params: MosParams) -> MosParams:
    """Refuse a request that has no model bin or makes no sense."""
    if not isinstance(params.model, str) or params.model not in FLAVOURS:
        raise SizeError(f"unknown MOS model {params.model!r}; "
                        f"known: {', '.join(sorted(FLAVOURS))}")
    flavour = params.flavour
    for name, value in (("w", params.w), ("l", params.l)):
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or math.isnan(value):
            raise SizeError(f"{params.model}: {name} must be a number, got {value!r}")
    if not isinstance(params.nf, numbers.Integral) or isinstance(params.nf, bool) or params.nf < 1:
        raise SizeError(f"{params.model}: nf must be a whole number of at least 1, got {params.nf!r}")
    if params.nf > NF_MAX:
        raise SizeError(f"{params.model}: nf = {params.nf} is more than {NF_MAX} fingers")
    if (not isinstance(params.dummies, numbers.Integral) or isinstance(params.dummies, bool)
            or params.dummies < 0):
        raise SizeError(f"{params.model}: dummies must be a whole number of at least 0, "
                        f"got {params.dummies!r}")
    if params.l < flavour.l_min - 1e-9 or params.l > flavour.l_max + 1e-9:
        raise SizeError(f"{params.model}: L = {params.l} um has no model bin "
                        f"({flavour.l_min} to {flavour.l_max} um)")
    if params.w < flavour.w_min - 1e-9 or params.w > flavour.w_max + 1e-9:
        raise SizeError(f"{params.model}: W = {params.w} um a finger has no model bin "
                        f"({flavour.w_min} to {flavour.w_max} um)")
    if params.w > FINGER_MAX + 1e-9:
        raise SizeError(f"{params.model}: W = {params.w} um a finger is wider than {FINGER_MAX} um, "
                        f"which would put the diffusion too far from its tap; use more fingers")
    for name, value in (("w", params.w), ("l", params.l)):
        if abs(value / tech.GRID - round(value / tech.GRID)) > 1e-6:
            raise SizeError(f"{params.model}: {name} = {value} um is off the {tech.GRID} um grid")
    return params


def stretch(box: Box, length: float, vertical: bool) -> Box:
    """Lengthen a wire about its centre to at least `length`."""
    if vertical and box.height < length:
        grow = tech.snap((length - box.height) / 2)
        return box.grow(0.0, grow)
    if not vertical and box.width < length:
        grow = tech.snap((length - box.width) / 2)
        return box.grow(grow, 0.0)
    return box


def on_grid(value: float) -> float:
    """Round down to the manufacturing grid."""
    return round(math.floor(value / tech.GRID + 1e-6) * tech.GRID, 4)


def sd_regions(params: MosParams, x0: float) -> list[Box]:
    pitch = params.l + SD_WIDTH
    return [Box(x0 + index * pitch, 0.0, x0 + index * pitch + SD_WIDTH, params.w)
            for index in range(params.nf + 1)]


def gates(params: MosParams, x0: float) -> list[tuple[float, float]]:
    pitch = params.l + SD_WIDTH
    return [(x0 + SD_WIDTH + index * pitch, x0 + SD_WIDTH + index * pitch + params.l)
            for index in range(params.nf)]


def island_width(params: MosParams, nf: int) -> float:
    return round(nf * (params.l + SD_WIDTH) + SD_WIDTH, 4)


def sd_contact(drawing: Drawing, region: Box) -> tuple[Box, Box]:
    """licon column, li1 stripe, mcon column and met1 stripe on one S/D region."""
    enclosure = tech.RULES["licon.5c"]
    cuts = contacts.diff_contact(drawing, region.grow(-enclosure))
    extent = contacts.cut_extent(cuts)
    li = stretch(extent.grow(0.0, tech.CUT_RULES["licon"].above_end), MIN_RUN, True)
    drawing.box("li1", li)
    met1 = contacts.li_to_met1(drawing, li, vertical=True)
    # widen to hold a via (via.4a) and lengthen to meet m1.6
    via = tech.CUT_RULES["via"]
    wide = via.size + 2 * via.below
    if met1.width < wide:
        met1 = met1.grow(tech.snap((wide - met1.width) / 2), 0.0)
    met1 = stretch(met1, MIN_RUN, True)
    drawing.box("met1", met1)
    return li, met1


def poly_contact_row(drawing: Drawing, centres: list[float], y0: float, x_min: float,
                     x_max: float) -> tuple[Box, Box]:
    """Poly strap at y0 with a licon over each x centre; returns poly and li1 boxes."""
    licon = tech.CUT_RULES["licon"]
    cut_y0 = y0 + tech.RULES["licon.8a"]
    cut_y1 = cut_y0 + licon.size
    cuts = []
    for centre in centres:
        x = on_grid(centre - licon.size / 2)
        cuts.append(drawing.rect("licon", x, cut_y0, x + licon.size, cut_y1))
    extent = contacts.cut_extent(cuts)
    poly = Box(min(x_min, extent.x0 - tech.RULES["licon.8"]), y0,
               max(x_max, extent.x1 + tech.RULES["licon.8"]), y0 + STRAP_HEIGHT)
    drawing.box("poly", poly)
    npc = extent.grow(tech.RULES["npc.enclosure"])
    drawing.box("npc", npc)
    li = stretch(extent.grow(licon.above_end, 0.0), MIN_RUN, False)
    drawing.box("li1", li)
    return poly, li


def draw_island(drawing: Drawing, params: MosParams, x0: float, nf: int,
                gate_top: float) -> tuple[list[Box], list[tuple[float, float]]]:
    """Diffusion and gates of one island; gates run from below the diff to gate_top."""
    sub = MosParams(params.model, params.w, params.l, nf, 0)
    width = island_width(params, nf)
    drawing.rect("diff", x0, 0.0, x0 + width, params.w)
    gate_list = gates(sub, x0)
    for left, right in gate_list:
        drawing.rect("poly", left, -tech.RULES["poly.8"], right, gate_top)
    return sd_regions(sub, x0), gate_list


def mos(layout, name: str, params: MosParams) -> Drawing:
    """One MOS device with shared-diffusion fingers, end dummies and a body tie.

    Ports: D (met2), G (met1), S (met1) and B (met1 over the tap below).
    """
    check(params)
    drawing = new_drawing(layout, name)

    # active island
    regions, gate_list = draw_island(drawing, params, 0.0, params.nf,
                                     params.w + STRAP_GAP + STRAP_HEIGHT)
    strap_y0 = params.w + STRAP_GAP
    centres = [(left + right) / 2 for left, right in gate_list]
    _, gate_li = poly_contact_row(drawing, centres, strap_y0, gate_list[0][0],
                                     gate_list[-1][1])
    gate_met1 = contacts.li_to_met1(drawing, gate_li, vertical=False)
    gate_met1 = drawing.box("met1", stretch(gate_met1, MIN_RUN, False))
    drawing.port("G", "met1", gate_met1)

    # sources down to the rail, drains up through via to the met2 bus
    rail_y0, rail_y1 = RAIL_TOP - RAIL_HEIGHT, RAIL_TOP
    via = tech.CUT_RULES["via"]
    drain_cuts = []
    source_x = []
    for index, region in enumerate(regions):
        li, met1 = sd_contact(drawing, region)
        if index % 2 == 0:
            drawing.rect("met1", met1.x0, rail_y1 - 0.01, met1.x1, met1.y0 + 0.01)
            source_x.append((met1.x0, met1.x1))
        else:
            cx, cy = met1.center
            x0 = on_grid(cx - via.size / 2)
            y0 = on_grid(min(cy, met1.y1 - via.below_end - via.size / 2) - via.size / 2)
            y0 = max(y0, met1.y0 + via.below_end)
            drain_cuts.append(drawing.rect("via", x0, y0, x0 + via.size, y0 + via.size))
    rail = Box(source_x[0][0], rail_y0, source_x[-1][1], rail_y1)
    drawing.box("met1", rail)
    drawing.port("S", "met1", rail)
    drain_extent = contacts.cut_extent(drain_cuts)
    drain_bus = drain_extent.grow(via.above_end, via.above)
    drain_bus = drawing.box("met2", stretch(drain_bus, MIN_RUN, False))
    drawing.port("D", "met2", drain_bus)

    # dummies and body
    dummy_x, dummy_li = draw_dummies(drawing, params, 0.0, regions[-1].x1)
    x_min = min([0.0] + [x0 for x0, _ in dummy_x])
    x_max = max([regions[-1].x1] + [x1 for _, x1 in dummy_x])
    y_bottom = min(rail.y0, -PAD_GAP - STRAP_HEIGHT - tech.RULES["npc.enclosure"])
    draw_body(drawing, params, x_min, x_max, y_bottom, params.w + STRAP_GAP + STRAP_HEIGHT,
              dummy_li)
    return drawing


def mos_row(layout, name: str, params: MosParams, columns: list[tuple[str, str]],
            diode: tuple[str, ...] = ()) -> Drawing:
    """A row of drain columns on one island, sharing one source, with end dummies and a body tie.

    A column is the two fingers either side of one drain region, given as
    (gate port, drain port); params.nf must be twice the number of columns.
    Each gate net gets its own level of poly straps above the island and a
    met1 bus there, so columns of different gates can alternate. Each drain
    net gets its own met2 track across the drain stripes. The drains named in
    diode are joined in met1 to their columns' gate, which must be on the
    first level, and get no track and no port of their own.

    Ports: each gate (met1), each other drain (met2), S (met1) and B (met1).
    """
    gate_names, drain_names, tracks = row_plan(name, params, columns, diode)
    level = {gate: index for index, gate in enumerate(gate_names)}

    drawing = new_drawing(layout, name)
    strap_y0 = [round(params.w + STRAP_GAP + index * LEVEL_PITCH, 4)
                for index in range(len(gate_names))]
    top = strap_y0[-1] + STRAP_HEIGHT

    # active island, each gate up to its own level
    drawing.rect("diff", 0.0, 0.0, island_width(params, params.nf), params.w)
    regions = sd_regions(params, 0.0)
    gate_list = gates(params, 0.0)
    for index, (left, right) in enumerate(gate_list):
        gate = columns[index // 2][0]
        drawing.rect("poly", left, -tech.RULES["poly.8"], right,
                     strap_y0[level[gate]] + STRAP_HEIGHT)

    # one strap over each run of columns with the same gate, one met1 bus per gate
    gate_li = {}
    start = 0
    while start < len(columns):
        stop = start
        while stop + 1 < len(columns) and columns[stop + 1][0] == columns[start][0]:
            stop += 1
        gate = columns[start][0]
        fingers = gate_list[2 * start:2 * stop + 2]
        centres = [(left + right) / 2 for left, right in fingers]
        _, li = poly_contact_row(drawing, centres, strap_y0[level[gate]], fingers[0][0],
                                 fingers[-1][1])
        gate_li.setdefault(gate, []).append(li)
        start = stop + 1
    gate_bus = {}
    for gate, boxes in gate_li.items():
        bus = contacts.cut_extent([contacts.li_to_met1(drawing, li, vertical=False)
                                   for li in boxes])
        gate_bus[gate] = drawing.box("met1", stretch(bus, MIN_RUN, False))
        drawing.port(gate, "met1", gate_bus[gate])
    # separate npc openings of two levels would sit closer than npc.2
    if len(gate_names) > 1:
        every_li = contacts.cut_extent([li for boxes in gate_li.values() for li in boxes])
        drawing.box("npc", every_li.grow(tech.RULES["npc.enclosure"]))

    # sources down to the rail
    rail_y0, rail_y1 = RAIL_TOP - RAIL_HEIGHT, RAIL_TOP
    source_x = []
    stripes = {}
    for index, region in enumerate(regions):
        _, met1 = sd_contact(drawing, region)
        if index % 2 == 0:
            drawing.rect("met1", met1.x0, rail_y1 - 0.01, met1.x1, met1.y0 + 0.01)
            source_x.append((met1.x0, met1.x1))
        else:
            stripes.setdefault(columns[index // 2][1], []).append(met1)
    rail = drawing.rect("met1", source_x[0][0], rail_y0, source_x[-1][1], rail_y1)
    drawing.port("S", "met1", rail)

    # drains: one met2 track each, the first at the top
    via = tech.CUT_RULES["via"]
    for drain, y0 in zip(drain_names, tracks):
        cuts = []
        for met1 in stripes[drain]:
            x0 = on_grid(met1.center[0] - via.size / 2)
            cuts.append(drawing.rect("via", x0, y0, x0 + via.size, y0 + via.size))
        bus = contacts.cut_extent(cuts).grow(via.above_end, via.above)
        drawing.port(drain, "met2", drawing.box("met2", stretch(bus, MIN_RUN, False)))

    # diode drains run up in met1 into the first gate bus
    for drain in diode:
        gate = next(gate for gate, other in columns if other == drain)
        for met1 in stripes[drain]:
            drawing.rect("met1", met1.x0, met1.y1 - 0.01, met1.x1, gate_bus[gate].y0 + 0.01)

    # dummies and body
    dummy_x, dummy_li = draw_dummies(drawing, params, 0.0, regions[-1].x1)
    x_min = min([0.0] + [x0 for x0, _ in dummy_x])
    x_max = max([regions[-1].x1] + [x1 for _, x1 in dummy_x])
    y_bottom = min(rail.y0, -PAD_GAP - STRAP_HEIGHT - tech.RULES["npc.enclosure"])
    draw_body(drawing, params, x_min, x_max, y_bottom, top, dummy_li)
    return drawing


def row_plan(name: str, params: MosParams, columns: list[tuple[str, str]],
             diode: tuple[str, ...] = ()) -> tuple[list[str], list[str], list[float]]:
    """Check a row for mos_row without drawing it.

    Returns the gate names by level, the drain names by track and the lower
    edges of the tracks' vias.
    """
    check(params)
    if not columns:
        raise SizeError(f"{name}: a row needs at least one drain column")
    if params.nf != 2 * len(columns):
        raise SizeError(f"{name}: {len(columns)} drain columns hold {2 * len(columns)} fingers, "
                        f"not nf = {params.nf}")
    gate_names = list(dict.fromkeys(gate for gate, _ in columns))
    drain_names = list(dict.fromkeys(drain for _, drain in columns if drain not in diode))
    names = gate_names + drain_names + list(diode) + ["S", "B"]
    if len(set(names)) != len(names):
        raise SizeError(f"{name}: gate and drain ports must differ from each other and from S "
                        f"and B: {' '.join(names)}")
    level = {gate: index for index, gate in enumerate(gate_names)}
    for drain in diode:
        tied = {gate for gate, other in columns if other == drain}
        if not tied:
            raise SizeError(f"{name}: diode drain {drain} has no column")
        if len(tied) > 1 or level[tied.pop()] != 0:
            raise SizeError(f"{name}: diode drain {drain} must sit under the first gate only")
    return gate_names, drain_names, drain_tracks(params, len(drain_names), name)


def drain_tracks(params: MosParams, count: int, name: str) -> list[float]:
    """Lower edges of the vias of count drain tracks, the first at the top of the stripes.

    The drain stripe is worked out on a scratch layout, so that a refusal
    leaves the caller's layout untouched.
    """
    scratch = new_drawing(new_layout(), "scratch")
    _, stripe = sd_contact(scratch, Box(0.0, 0.0, SD_WIDTH, params.w))
    via = tech.CUT_RULES["via"]
    if count <= 1:
        y0 = on_grid(min(stripe.center[1], stripe.y1 - via.below_end - via.size / 2)
                     - via.size / 2)
        return [max(y0, stripe.y0 + via.below_end)]
    pitch = via.size + 2 * via.above + tech.SPACE["met2"]
    first = on_grid(stripe.y1 - via.below_end - via.size)
    room = int((first - stripe.y0 - via.below_end) / pitch + 1e-6) + 1
    if count > room:
        raise SizeError(f"{name}: W = {params.w} um leaves room for {room} drain buses, "
                        f"not {count}; use wider fingers")
    return [round(first - index * pitch, 4) for index in range(count)]


def draw_dummies(drawing: Drawing, params: MosParams, left: float,
                 right: float) -> tuple[list[tuple[float, float]], list[Box]]:
    """params.dummies one-finger islands beyond each end of the island from left to right.

    Returns the x extent of each dummy island and its li1 stripes, which the
    body tie later runs down to, so every terminal sits on the body.
    """
    dummy_width = island_width(params, 1)
    dummy_li = []
    dummy_x = []
    for side in range(params.dummies):
        left_x = left - (side + 1) * (dummy_width + ISLAND_GAP)
        right_x = right + ISLAND_GAP + side * (dummy_width + ISLAND_GAP)
        for x0 in (left_x, right_x):
            dummy_x.append((x0, x0 + dummy_width))
            sub_regions, sub_gates = draw_island(drawing, params, x0, 1,
                                                 params.w + tech.RULES["poly.8"])
            gate_left, gate_right = sub_gates[0]
            pad_y1 = -PAD_GAP
            pad_y0 = pad_y1 - STRAP_HEIGHT
            drawing.rect("poly", gate_left, pad_y0, gate_right, 0.0)
            _, pad_li = poly_contact_row(drawing, [(gate_left + gate_right) / 2], pad_y0,
                                         gate_left, gate_right)
            stripes = []
            for region in sub_regions:
                cuts = contacts.diff_contact(drawing, region.grow(-tech.RULES["licon.5c"]))
                stripes.append(contacts.cut_extent(cuts))
            bar = Box(stripes[0].x0, pad_li.y0, stripes[-1].x1, pad_li.y1)
            drawing.box("li1", bar)
            dummy_li.extend(stripes)
    return dummy_x, dummy_li


def draw_body(drawing: Drawing, params: MosParams, x_min: float, x_max: float, y_bottom: float,
              top: float, dummy_li: list[Box]):
    """Implants over the islands, the body tie below y_bottom and, for a pfet, the n-well up to top."""
    flavour = params.flavour

    # implant and threshold markers over the islands
    implant = "nsdm" if flavour.channel == "n" else "psdm"
    islands = Box(x_min, 0.0, x_max, params.w)
    drawing.box(implant, islands.grow(tech.RULES["nsdm.enclosure"]))
    for marker in flavour.markers:
        drawing.box(marker, islands.grow(tech.RULES[MARKER_RULES[marker]]))

    # body tie under the device, with the dummies' li1 run down to it
    tie_top = y_bottom - TIE_GAP
    tie = Box(x_min, tie_top - TIE_WIDTH, x_max, tie_top)
    tie_li = tap_strip(drawing, tie, "p" if flavour.channel == "n" else "n")
    for stripe in dummy_li:
        drawing.rect("li1", stripe.x0, tie_li.y0, stripe.x1, stripe.y1)
    # the tie goes under the thick-oxide marker too, so that its edge crosses no diffusion
    if flavour.thick_oxide:
        drawing.box("hvi", Box(x_min, tie.y0, x_max, params.w).grow(tech.RULES["hvi.enclosure"]))
    if flavour.channel == "p":
        well = Box(x_min, tie.y0, x_max, top)
        drawing.box("nwell", well.grow(max(tech.RULES["difftap.8"], tech.RULES["difftap.10"])))


def tap_strip(drawing: Drawing, tap: Box, tap_type: str, name: str = "B") -> Box:
    """Horizontal tap with a licon row, li1, an mcon row and met1; returns the li1 box.

    tap_type "p" draws a p-tap (psdm), "n" an n-tap (nsdm); the caller draws
    the n-well. The met1 is the port `name`.
    """
    drawing.box("tap", tap)
    implant = "psdm" if tap_type == "p" else "nsdm"
    drawing.box(implant, tap.grow(tech.RULES["nsdm.enclosure"]))
    licon = tech.CUT_RULES["licon"]
    margin_y = (tap.height - licon.size) / 2
    cuts = contacts.cut_array(drawing, "licon", Box(tap.x0 + tech.RULES["licon.7"], tap.y0 + margin_y,
                                                    tap.x1 - tech.RULES["licon.7"], tap.y1 - margin_y))
    extent = contacts.cut_extent(cuts)
    li = drawing.box("li1", Box(tap.x0, extent.y0, tap.x1, extent.y1))
    met1 = contacts.li_to_met1(drawing, li, vertical=False)
    drawing.port(name, "met1", met1)
    return li
