import re
from dataclasses import dataclass, field

import klayout.db as kdb

from javrin import netlist, tech, trimref
from javrin.cells.refdriver import refdriver_cell
from javrin.composites.resistor_array import tracks
from javrin.composites.resistor_cells import series
from javrin.composites.rings import TAP_WIDTH, nwell_ring, outline, ptap_ring
from javrin.devices import contacts
from javrin.devices.mos import SD_WIDTH, MosParams, SizeError, check, on_grid
from javrin.devices.resistor import HEAD, SPACE, Segment, draw_segment, implants, is_resistor, \
    segment_of
from javrin.layout import Box, Drawing, Port, new_drawing, new_layout

SWITCH = re.compile(r"^X(M\w*?)_(\d+)$")
PIECE = re.compile(r"^XR([A-Z]+)(\d*)_(\d+)$")
LEVEL = re.compile(r"^MSW(\d+)_(\d+)$")
DRIVER = "D"
SUBSTRATE = "VSS"
SUPPLY = "VDD"
CENTRE = "VCM"
OUTPUT = "VBREF"
# the driver's ports, by the nets that the trim reference gives them
DRIVER_NETS = {"IN": trimref.SELECTED, "OUT": OUTPUT, "IB": "IB", "VDD": SUPPLY,
               "VSS": SUBSTRATE}

LICON = tech.CUT_RULES["licon"]
MCON = tech.CUT_RULES["mcon"]
# a via stack from li1 to met2, the met2 lines it lands on, and the met1 tracks
PAD = contacts.stack_footprint("li1", "met2")
PITCH = round(PAD + tech.SPACE["met2"], 4)
TRACK_PITCH = round(PAD + tech.SPACE["met1"], 4)
# a via stack from met1 to met4, which also sizes the pins
SIDE = contacts.stack_footprint("met1", "met4")
POLY_X = tech.RULES["licon.8"]
POLY_Y = tech.RULES["licon.8a"]
LI_END = LICON.above_end
NPC = tech.RULES["npc.enclosure"]
# between the resistors' implants, the mux's well, the inverters' nfets and the driver
BLOCK_GAP = 0.5
URPM = tech.RULES["urpm.enclosure"]
# from the resistors' implants to the mux's well, whose n-tap keeps xpc.ndiff from their poly
WELL_GAP = tech.snap(tech.RULES["xpc.ndiff"] - URPM - tech.RULES["difftap.10"])


class LayoutError(ValueError):
    pass


# the netlist

@dataclass(frozen=True)
class Piece:
    """A run of equal segments in series, and the nets along it from its first end."""

    name: str
    segment: Segment
    nodes: list


@dataclass(frozen=True)
class String:
    bottom: Piece
    middle: Piece
    units: list
    top: Piece

    @property
    def taps(self) -> list[str]:
        return [self.middle.nodes[-1]] + [unit.nodes[-1] for unit in self.units]


@dataclass(frozen=True)
class Level:
    """One bit of the tree: the gates of each island's lower and upper switch, and each
    island's lower child, upper child and parent."""

    bit: int
    low_gate: str
    high_gate: str
    islands: list


@dataclass(frozen=True)
class Mux:
    switch: MosParams
    levels: list
    pfets: dict
    nfets: dict


def piece(name: str, instances: list, first: str) -> Piece:
    counts = {}
    for instance in instances:
        if instance.nets[2] != SUBSTRATE:
            raise netlist.NetlistError(f"{instance.name}: body on {instance.nets[2]}, not "
                                       f"{SUBSTRATE}")
        for net in instance.nets[:2]:
            counts[net] = counts.get(net, 0) + 1
    ends = [net for net, count in counts.items() if count == 1]
    if first not in ends or len(ends) != 2:
        raise netlist.NetlistError(f"{name}: its segments make no chain from {first}")
    second = ends[1] if ends[0] == first else ends[0]
    order = series(instances, first, second)
    if len(order) != len(instances):
        raise netlist.NetlistError(f"{name}: a segment lies off the chain from {first}")
    sizes = {segment_of(instance) for instance in order}
    if len(sizes) != 1:
        raise netlist.NetlistError(f"{name}: its segments differ in size")
    nodes = [first]
    for instance in order:
        ends_of = list(instance.nets[:2])
        ends_of.remove(nodes[-1])
        nodes.append(ends_of[0])
    return Piece(name, sizes.pop(), nodes)


def string(subcircuit: netlist.Subcircuit) -> String:
    """The resistor string from VSS through VCM and the taps to VDD."""
    groups = {}
    for instance in subcircuit.instances:
        if not is_resistor(instance) or instance.name.startswith("X" + DRIVER):
            continue
        match = PIECE.match(instance.name)
        if not match:
            raise netlist.NetlistError(f"{instance.name}: no piece of the string")
        groups.setdefault(match.group(1) + match.group(2), []).append(instance)
    units = sorted((int(name[1:]), name) for name in groups if re.fullmatch(r"U\d+", name))
    if set(groups) != {"BOT", "MID", "TOP"} | {name for _, name in units}:
        raise netlist.NetlistError(f"{subcircuit.name}: string pieces "
                                   f"{' '.join(sorted(groups))}, expected BOT, MID, U0 and up, "
                                   f"and TOP")
    if [index for index, _ in units] != list(range(len(units))):
        raise netlist.NetlistError(f"{subcircuit.name}: trim units are not numbered from 0")
    bottom = piece("RBOT", groups["BOT"], SUBSTRATE)
    if bottom.nodes[-1] != CENTRE:
        raise netlist.NetlistError(f"RBOT ends on {bottom.nodes[-1]}, not {CENTRE}")
    middle = piece("RMID", groups["MID"], CENTRE)
    chain = []
    for _, name in units:
        if len(groups[name]) != 1:
            raise netlist.NetlistError(f"R{name}: a trim unit is one segment")
        chain.append(piece(f"R{name}", groups[name], (chain[-1] if chain else middle).nodes[-1]))
    if len({unit.segment for unit in chain}) != 1:
        raise netlist.NetlistError(f"{subcircuit.name}: the trim units differ in size")
    top = piece("RTOP", groups["TOP"], chain[-1].nodes[-1])
    if top.nodes[-1] != SUPPLY:
        raise netlist.NetlistError(f"RTOP ends on {top.nodes[-1]}, not {SUPPLY}")
    return String(bottom, middle, chain, top)


def transistors(subcircuit: netlist.Subcircuit) -> dict[str, list]:
    """The mux's devices, each its list of one-finger instances."""
    groups = {}
    for instance in subcircuit.instances:
        if is_resistor(instance) or instance.name.startswith("X" + DRIVER):
            continue
        match = SWITCH.match(instance.name)
        if not match:
            raise netlist.NetlistError(f"{instance.name}: not a finger of a named device")
        groups.setdefault(match.group(1).upper(), []).append(instance)
    return groups


def one_device(name: str, fingers: list, model: str) -> tuple[MosParams, dict]:
    first = fingers[0]
    for finger in fingers:
        netlist.check_finger(finger, model)
        if finger.model != netlist.KIT_PREFIX + model:
            raise netlist.NetlistError(f"{finger.name}: {finger.model}, not {model}")
        if (finger.nets, finger.number("w"), finger.number("l")) != \
                (first.nets, first.number("w"), first.number("l")):
            raise netlist.NetlistError(f"{finger.name}: fingers of {name} differ")
    params = MosParams(model, first.number("w"), first.number("l"), len(fingers), 0)
    try:
        check(params)
    except SizeError as error:
        raise netlist.NetlistError(f"{name}: {error}") from None
    return params, dict(zip("DGSB", first.nets))


def mux(subcircuit: netlist.Subcircuit, taps: list[str]) -> Mux:
    """The tree of switches over the taps, bit 0 next to them, and the bits' inverters."""
    groups = transistors(subcircuit)
    switches = {}
    for name in groups:
        match = LEVEL.match(name)
        if match:
            switches.setdefault(int(match.group(1)), {})[int(match.group(2))] = name
    bits = sorted(switches)
    if not bits or bits != list(range(len(bits))) or 2 ** len(bits) != len(taps):
        raise netlist.NetlistError(f"{subcircuit.name}: switch levels {bits} over "
                                   f"{len(taps)} taps")
    expected = {name for bit in bits for name in switches[bit].values()}
    expected |= {f"M{kind}{bit}" for bit in bits for kind in ("IP", "IN")}
    if set(groups) != expected:
        odd = " ".join(sorted(set(groups) ^ expected))
        raise netlist.NetlistError(f"{subcircuit.name}: devices {odd} are missing or no part "
                                   f"of the mux")
    sizes = set()
    levels = []
    pfets, nfets = {}, {}
    children = list(taps)
    for bit in bits:
        names = switches[bit]
        if sorted(names) != list(range(len(children))):
            raise netlist.NetlistError(f"bit {bit}: switches {sorted(names)} over "
                                       f"{len(children)} children")
        devices = []
        for index in range(len(children)):
            params, nets = one_device(names[index], groups[names[index]], trimref.PFET)
            if params.nf != 1:
                raise netlist.NetlistError(f"{names[index]}: a switch is drawn as one finger")
            if nets["S"] != children[index] or nets["B"] != SUPPLY:
                raise netlist.NetlistError(f"{names[index]}: source {nets['S']} and body "
                                           f"{nets['B']}, expected {children[index]} and {SUPPLY}")
            sizes.add((params.w, params.l))
            devices.append(nets)
        low_gate, high_gate = devices[0]["G"], devices[1]["G"]
        islands = []
        for index in range(0, len(devices), 2):
            low, high = devices[index], devices[index + 1]
            if (low["G"], high["G"]) != (low_gate, high_gate) or low["D"] != high["D"]:
                raise netlist.NetlistError(f"bit {bit}: switches {index} and {index + 1} share "
                                           f"no parent or swap gates")
            islands.append((low["S"], high["S"], low["D"]))
        levels.append(Level(bit, low_gate, high_gate, islands))
        children = [parent for _, _, parent in islands]
        pfet, pnets = one_device(f"MIP{bit}", groups[f"MIP{bit}"], trimref.PFET)
        nfet, nnets = one_device(f"MIN{bit}", groups[f"MIN{bit}"], trimref.NFET)
        if [pnets[key] for key in "GDSB"] != [low_gate, high_gate, SUPPLY, SUPPLY] or \
                [nnets[key] for key in "GDSB"] != [low_gate, high_gate, SUBSTRATE, SUBSTRATE]:
            raise netlist.NetlistError(f"bit {bit}: MIP{bit} and MIN{bit} are no inverter from "
                                       f"{low_gate} to {high_gate}")
        if pfet.nf != 1 or nfet.nf != 1:
            raise netlist.NetlistError(f"bit {bit}: the inverter is drawn with one finger each")
        pfets[bit], nfets[bit] = pfet, nfet
    if children != [trimref.SELECTED]:
        raise netlist.NetlistError(f"{subcircuit.name}: the tree ends on {' '.join(children)}, "
                                   f"not {trimref.SELECTED}")
    if len(sizes) != 1:
        raise netlist.NetlistError(f"{subcircuit.name}: the switches differ in size")
    w, l = sizes.pop()
    return Mux(MosParams(trimref.PFET, w, l, 1, 0), levels, pfets, nfets)


def driver(subcircuit: netlist.Subcircuit, reference: netlist.Subcircuit):
    """The driver's instances must be the reference's devices, renamed and renetted."""
    prefix = "X" + DRIVER

    def renamed(net: str) -> str:
        return DRIVER_NETS.get(net, DRIVER + net)

    found = {instance.name: instance for instance in subcircuit.instances
             if instance.name.startswith(prefix)}
    wanted = {prefix + instance.name[1:]: instance for instance in reference.instances}
    if set(found) != set(wanted):
        odd = " ".join(sorted(set(found) ^ set(wanted)))
        raise netlist.NetlistError(f"{subcircuit.name}: driver instances {odd} are not those "
                                   f"of {reference.name}")
    for name, instance in wanted.items():
        ours = found[name]
        if ([renamed(net) for net in instance.nets], instance.model, instance.params) != \
                (ours.nets, ours.model, ours.params):
            raise netlist.NetlistError(f"{name}: differs from {reference.name}'s "
                                       f"{instance.name}")


# the string

@dataclass
class Placed:
    """A drawn segment: its body's lower left corner, the nets of its bottom and top heads,
    the keys of their channels, and the heads' li1."""

    segment: Segment
    x: float
    y: float
    bottom: str
    top: str
    channels: tuple = ()
    heads: tuple = ()

    @property
    def centre(self) -> float:
        return round(self.x + self.segment.w / 2, 4)

    @property
    def right(self) -> float:
        return round(self.x + self.segment.w, 4)


def chained(item: Piece, x: float, channels: tuple, flip: bool = False,
            order: int = 1) -> list[Placed]:
    """A piece's segments side by side from x, its first end on a bottom head (on a top head
    when flipped); order -1 lays them out from right to left."""
    pitch = round(item.segment.w + SPACE, 4)
    count = len(item.nodes) - 1
    placed = []
    for index in range(count):
        low, high = item.nodes[index], item.nodes[index + 1]
        bottom, top = (low, high) if (index % 2 == 0) != flip else (high, low)
        slot = index if order == 1 else count - 1 - index
        placed.append(Placed(item.segment, round(x + slot * pitch, 4), 0.0, bottom, top,
                             channels))
    return placed


def width_of(item: Piece) -> float:
    count = len(item.nodes) - 1
    return round(count * item.segment.w + (count - 1) * SPACE, 4)


def unit_grid(units: list[Piece], x: float, columns: int) -> list[Placed]:
    """The trim units in rows from the bottom, back and forth, each row entered on a bottom
    head and joined top and bottom in turn."""
    pitch = round(units[0].segment.w + SPACE, 4)
    placed = []
    for index, unit in enumerate(units):
        row, step = divmod(index, columns)
        column = step if row % 2 == 0 else columns - 1 - step
        low, high = unit.nodes
        bottom, top = (low, high) if step % 2 == 0 else (high, low)
        placed.append(Placed(unit.segment, round(x + column * pitch, 4), 0.0, bottom, top,
                             (("row", row, 0), ("row", row, 1))))
    return placed


@dataclass
class Channel:
    """The heads on one side of a row of bodies, side 0 below them and 1 above, and a met1
    track for each net that leaves it."""

    side: int
    edge: float = 0.0
    heads: list = field(default_factory=list)
    spans: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)

    def depth(self) -> float:
        count = 1 + max(self.rows.values(), default=-1)
        return max(HEAD, count * TRACK_PITCH - tech.SPACE["met1"])

    def track(self, net: str) -> Box:
        index = self.rows[net]
        if self.side == 1:
            y0 = self.edge + index * TRACK_PITCH
        else:
            y0 = self.edge - index * TRACK_PITCH - PAD
        x0, x1 = self.spans[net]
        return Box(x0, round(y0, 4), x1, round(y0 + PAD, 4))

    def nets(self) -> dict[str, list[list[Placed]]]:
        found = {}
        for placed, net in self.heads:
            found.setdefault(net, []).append(placed)
        return {net: runs(heads) for net, heads in found.items()}


def runs(heads: list[Placed]) -> list[list[Placed]]:
    """Heads of one net in one channel, grouped where neighbours join head to head."""
    groups = []
    for placed in sorted(heads, key=lambda item: item.x):
        last = groups[-1][-1] if groups else None
        if last is not None and abs(last.right + SPACE - placed.x) < 1e-6:
            groups[-1].append(placed)
        else:
            groups.append([placed])
    return groups


def plan_channels(segments: list[Placed], lines: dict[str, float]) -> dict:
    """The channels of the segments by their keys, with a track in each for every net that
    has a line, from its heads to the line."""
    channels = {}
    for placed in segments:
        for side, net in ((0, placed.bottom), (1, placed.top)):
            channel = channels.setdefault(placed.channels[side], Channel(side))
            channel.heads.append((placed, net))
    for key, channel in channels.items():
        for net, groups in channel.nets().items():
            if net not in lines:
                if len(groups) > 1:
                    raise LayoutError(f"net {net} has heads apart in channel {key}")
                continue
            xs = [group[0].centre for group in groups] + [lines[net]]
            channel.spans[net] = (round(min(xs) - PAD / 2, 4), round(max(xs) + PAD / 2, 4))
        channel.rows = tracks(channel.spans)
    return channels


def draw_channels(top: Drawing, channels: dict, lines: dict[str, float]) -> dict[str, list[Box]]:
    """li1 joins between neighbouring heads of a net, the tracks, an mcon where a track meets
    its heads and a via where it meets its line. Returns each net's tracks."""
    drawn = {}
    for channel in channels.values():
        side = channel.side
        for net, groups in channel.nets().items():
            for group in groups:
                for left, right in zip(group, group[1:]):
                    head = left.heads[side]
                    top.rect("li1", head.x0, head.y0, right.heads[side].x1, head.y1)
                if net not in channel.spans:
                    continue
                track = channel.track(net)
                head = group[0].heads[side]
                x0 = round(group[0].centre - MCON.size / 2, 4)
                y0 = round(track.y0 + (PAD - MCON.size) / 2, 4)
                top.rect("mcon", x0, y0, round(x0 + MCON.size, 4), round(y0 + MCON.size, 4))
                # a track past the head's end takes a stub of the head's li1
                if y0 < head.y0:
                    top.rect("li1", head.x0, y0, head.x1, head.y0)
                if y0 + MCON.size > head.y1:
                    top.rect("li1", head.x0, head.y1, head.x1, round(y0 + MCON.size, 4))
        for net in channel.spans:
            track = top.box("met1", channel.track(net))
            drawn.setdefault(net, []).append(track)
            x0 = round(lines[net] - PAD / 2, 4)
            contacts.via_stack(top, "met1", "met2", Box(x0, track.y0, round(x0 + PAD, 4), track.y1))
    return drawn


# the mux

@dataclass
class MuxPlan:
    """x of the switch islands, the inverter and the line contacts, with the first island's
    centre at 0, and the row pitch."""

    switch: MosParams
    pitch: float
    offset: float
    inverter: float
    left: float
    right: float
    row: float

    @property
    def height(self) -> float:
        return round(3 * SD_WIDTH + 2 * self.switch.l, 4)

    def centre(self, region: int) -> float:
        """Region 0 the lower source, 1 the lower gate, 2 the drain, 3 the upper gate and 4
        the upper source."""
        l = self.switch.l
        return on_grid([SD_WIDTH / 2, SD_WIDTH + l / 2, SD_WIDTH + l + SD_WIDTH / 2,
                        2 * SD_WIDTH + 1.5 * l, 2.5 * SD_WIDTH + 2 * l][region])


def plan_mux(item: Mux, islands: int) -> MuxPlan:
    switch = item.switch
    wide = max(pfet.w for pfet in item.pfets.values())
    half = max(switch.w, PAD) / 2
    contact = LICON.size / 2
    # an upper source's line one pitch right of the drain's, and the next island beyond it
    offset = PITCH
    pitch = tech.snap(max(offset + PAD + tech.SPACE["met1"], switch.w + tech.SPACE["diff"],
                          2 * half + tech.SPACE["li1"]))
    # the upper line's contact left of the first island, and the inverter left of that
    left = -tech.snap(max(half + tech.SPACE["li1"] + LI_END + contact,
                          switch.w / 2 + tech.RULES["licon.14"] + contact))
    inverter = -tech.snap(-left + contact + tech.RULES["licon.14"] + wide / 2)
    right = tech.snap((islands - 1) * pitch
                      + max(offset + PAD + tech.SPACE["met1"],
                            half + tech.SPACE["li1"] + LI_END + contact,
                            switch.w / 2 + tech.RULES["licon.14"] + contact))
    # rows apart by a met1 jog, clear of both rows' pads
    height = 3 * SD_WIDTH + 2 * switch.l
    row = tech.snap(height + PAD - SD_WIDTH + 2 * tech.SPACE["met1"] + PAD)
    return MuxPlan(switch, pitch, offset, inverter, left, right, row)


def square(cx: float, cy: float, side: float = PAD) -> Box:
    x0, y0 = on_grid(cx - side / 2), on_grid(cy - side / 2)
    return Box(x0, y0, round(x0 + side, 4), round(y0 + side, 4))


def diffusion_contact(drawing: Drawing, cx: float, y0: float, w: float,
                      height: float = PAD) -> Box:
    """licons across one source or drain region of a vertical island, and an li1 pad."""
    region = Box(round(cx - w / 2, 4), y0, round(cx + w / 2, 4), round(y0 + SD_WIDTH, 4))
    contacts.cut_array(drawing, "licon", region.grow(-tech.RULES["licon.5c"]))
    half = max(w, PAD) / 2
    low = on_grid(y0 + SD_WIDTH / 2 - height / 2)
    return drawing.rect("li1", round(cx - half, 4), low, round(cx + half, 4),
                        round(low + height, 4))


def poly_contact(drawing: Drawing, cx: float, cy: float) -> Box:
    """A licon on a gate line, the poly and li1 around it; returns the licon."""
    cut = square(cx, cy, LICON.size)
    drawing.box("licon", cut)
    drawing.box("poly", cut.grow(POLY_X, POLY_Y))
    low = on_grid(cy - PAD / 2)
    drawing.rect("li1", round(cut.x0 - LI_END, 4), low, round(cut.x1 + LI_END, 4),
                 round(low + PAD, 4))
    return cut


def box_of(region: kdb.Region) -> Box:
    found = region.bbox()
    return Box(round(found.left * tech.DBU, 4), round(found.bottom * tech.DBU, 4),
               round(found.right * tech.DBU, 4), round(found.top * tech.DBU, 4))


def layer_box(drawing: Drawing, layer: str) -> Box:
    return box_of(kdb.Region(drawing.cell.begin_shapes_rec(drawing.layer_index(layer))))


def mux_cell(layout, name: str, item: Mux) -> tuple[Drawing, MuxPlan]:
    """The tree in rows, bit 0 at the bottom, each island a vertical diffusion holding a
    switch pair about their common drain under two gate lines, one per polarity of the
    bit, that run the length of the row. The bit's inverter pfet sits at the left end of
    its row under the lower line, and an n-well ring closes round it all.

    Ports: each tap (met2, where its line comes up), sel (met2), each bit and its
    complement (met2, at the right end of the row) and VDD (the ring's met1)."""
    drawing = new_drawing(layout, name)
    plan = plan_mux(item, len(item.levels[0].islands))
    w, l = plan.switch.w, plan.switch.l
    supplies = []
    for level in item.levels:
        base = round(level.bit * plan.row, 4)
        spread = 2 ** level.bit
        for index, (low, high, parent) in enumerate(level.islands):
            cx = round(index * spread * plan.pitch, 4)
            drawing.rect("diff", round(cx - w / 2, 4), base, round(cx + w / 2, 4),
                         round(base + plan.height, 4))
            for y0 in (0.0, SD_WIDTH + l, 2 * SD_WIDTH + 2 * l):
                diffusion_contact(drawing, cx, round(base + y0, 4), w)
            source = contacts.via_stack(drawing, "li1", "met2",
                                        square(cx, base + plan.centre(0)))["met2"]
            drain = contacts.via_stack(drawing, "li1", "met2",
                                       square(cx, base + plan.centre(2)))["met2"]
            # the upper source runs out in met1 to its own line
            cy = base + plan.centre(4)
            pad = square(cx, cy)
            contacts.via_stack(drawing, "li1", "met1", pad)
            line = square(cx + plan.offset, cy)
            drawing.rect("met1", pad.x0, pad.y0, line.x1, pad.y1)
            contacts.via_stack(drawing, "met1", "met2", line)
            if level.bit == 0:
                drawing.port(low, "met2", source)
                drawing.port(high, "met2", line)
            else:
                # the lower child's drain lies straight below, the upper child's to the
                # right, reached by a met1 jog between the rows
                below = round(base - plan.row, 4)
                drawing.rect("met2", source.x0, round(below + plan.centre(2), 4), source.x1,
                             source.y1)
                jog = tech.snap(below + plan.centre(4) + PAD / 2 + tech.SPACE["met1"])
                child = round(cx + spread // 2 * plan.pitch, 4)
                start = Box(line.x0, jog, line.x1, round(jog + PAD, 4))
                end = Box(round(child - PAD / 2, 4), jog, round(child + PAD / 2, 4),
                          round(jog + PAD, 4))
                contacts.via_stack(drawing, "met1", "met2", start)
                contacts.via_stack(drawing, "met1", "met2", end)
                drawing.rect("met1", start.x0, start.y0, end.x1, end.y1)
                drawing.rect("met2", line.x0, start.y0, line.x1, line.y1)
                drawing.rect("met2", end.x0, round(below + plan.centre(2), 4), end.x1, end.y1)
            if level.bit == len(item.levels) - 1:
                # the output leaves sideways, where a via stack clears the source's line
                outlet = square(plan.left, drain.center[1])
                drawing.rect("met2", outlet.x0, drain.y0, drain.x1, drain.y1)
                drawing.port(parent, "met2", outlet)

        # the inverter's pfet under the lower line, its drain joined in li1 to the upper line
        pfet = item.pfets[level.bit]
        cx = plan.inverter
        half = pfet.w / 2
        drawing.rect("diff", round(cx - half, 4), base, round(cx + half, 4),
                     round(base + 2 * SD_WIDTH + pfet.l, 4))
        source = diffusion_contact(drawing, cx, base, pfet.w)
        drain = diffusion_contact(drawing, cx, round(base + SD_WIDTH + pfet.l, 4), pfet.w)
        supplies.append(contacts.via_stack(drawing, "li1", "met1", source)["met1"])
        upper = poly_contact(drawing, plan.left, base + plan.centre(3))
        reach = round(upper.x1 + LI_END, 4)
        drawing.rect("li1", drain.x0, drain.y0, reach, drain.y1)
        drawing.rect("li1", round(upper.x0 - LI_END, 4), drain.y0, reach,
                     round(on_grid(base + plan.centre(3) - PAD / 2) + PAD, 4))
        drawing.box("npc", upper.grow(NPC))

        # the gate lines, the lower one widening beside the inverter to the switches' L
        end = round(plan.right + LICON.size / 2 + POLY_X, 4)
        outside = round(cx - half - tech.RULES["poly.8"], 4)
        drawing.rect("poly", outside, round(base + SD_WIDTH, 4),
                     round(cx + half + tech.RULES["poly.8"], 4),
                     round(base + SD_WIDTH + pfet.l, 4))
        start = round(cx + half + tech.RULES["poly.4"], 4) if l > pfet.l else outside
        drawing.rect("poly", start, round(base + SD_WIDTH, 4), end, round(base + SD_WIDTH + l, 4))
        drawing.rect("poly", round(upper.x0 - POLY_X, 4), round(base + 2 * SD_WIDTH + l, 4), end,
                     round(base + 2 * SD_WIDTH + 2 * l, 4))
        cuts = []
        for region, net in ((1, level.low_gate), (3, level.high_gate)):
            cy = base + plan.centre(region)
            cuts.append(poly_contact(drawing, plan.right, cy))
            drawing.port(net, "met2", contacts.via_stack(drawing, "li1", "met2",
                                                         square(plan.right, cy))["met2"])
        drawing.box("npc", contacts.cut_extent(cuts).grow(NPC))

    # implants over the islands, and the ring with the inverters' sources out to its left side
    active = layer_box(drawing, "diff")
    drawing.box("psdm", active.grow(tech.RULES["nsdm.enclosure"]))
    for marker in plan.switch.flavour.markers:
        drawing.box(marker, active.grow(tech.RULES["lvtn.4b"]))
    box = drawing.bbox()
    placed = drawing.place(nwell_ring(layout, f"{name}_ring", box, SUPPLY), 0.0, 0.0)
    outer, _ = outline(box)
    x = round(outer.x0 + TAP_WIDTH / 2, 4)
    for pad in supplies:
        drawing.rect("met1", x, pad.y0, pad.x1, pad.y1)
    drawing.ports[SUPPLY] = placed[SUPPLY]
    return drawing, plan


def inverter_nfet(top: Drawing, nfet: MosParams, x_gate: float, gate_y: float,
                  upper_y: float) -> dict[str, Box]:
    """An nfet as a vertical island left of its gate contact at (x_gate, gate_y), its drain
    raised in met1 to upper_y. Returns the gate's and drain's met2 and the source's met1."""
    x1 = -tech.snap(-(x_gate - LICON.size / 2 - LI_END - tech.SPACE["li1"]))
    x0 = round(x1 - nfet.w, 4)
    cx = round((x0 + x1) / 2, 4)
    low = on_grid(gate_y - nfet.l / 2)
    high = round(low + nfet.l, 4)
    top.rect("diff", x0, round(low - SD_WIDTH, 4), x1, round(high + SD_WIDTH, 4))
    top.rect("poly", round(x0 - tech.RULES["poly.8"], 4), low,
             round(x_gate + LICON.size / 2 + POLY_X, 4), high)
    cut = poly_contact(top, x_gate, gate_y)
    top.box("npc", cut.grow(NPC))
    found = {"G": contacts.via_stack(top, "li1", "met2", square(x_gate, gate_y))["met2"]}
    half = max(nfet.w, MCON.size + 2 * MCON.above_end) / 2
    for terminal, y0 in (("S", round(low - SD_WIDTH, 4)), ("D", high)):
        li = diffusion_contact(top, cx, y0, nfet.w, LICON.size)
        cut = square(cx, li.center[1], MCON.size)
        top.box("mcon", cut)
        found[terminal] = top.rect("met1", round(cx - half, 4), round(cut.y0 - MCON.above, 4),
                                   round(cx + half, 4), round(cut.y1 + MCON.above, 4))
    drain = found["D"]
    landing = square(cx, upper_y)
    top.rect("met1", landing.x0, drain.y0, landing.x1, landing.y1)
    found["D"] = contacts.via_stack(top, "met1", "met2", landing)["met2"]
    return found


def placed_with(top: Drawing, other: Drawing, trans: kdb.DTrans) -> dict[str, list[Port]]:
    """Place other under trans; its ports are copied, moved the same way."""
    top.cell.insert(kdb.DCellInstArray(other.cell.cell_index(), trans))
    placed = {}
    for net, ports in other.ports.items():
        for port in ports:
            box = trans * kdb.DBox(port.box.x0, port.box.y0, port.box.x1, port.box.y1)
            moved = Box(round(box.left, 4), round(box.bottom, 4), round(box.right, 4),
                        round(box.top, 4))
            placed.setdefault(net, []).append(Port(net, port.layer, moved))
    return placed


# the block of string, mux and inverters

def string_block(layout, name: str, item: String, tree: Mux, columns: int) -> Drawing:
    """The string's segments in one row, all upright: RBOT, RMID, RTOP, then the trim units
    in a grid of `columns`, with the mux above the units, turned so that its output end
    lies right, and each tap's met2 line running down from it onto met1 tracks over the
    heads. Left of the mux stand the inverters' nfets, a p-tap tie beside them under their
    VSS strap, and the bits' pins, and a p-tap ring closes round everything.

    Ports: VSS (the ring), VDD (met3 on the mux's ring), VCM and each bit (met3 on their
    via stacks), sel (met2)."""
    top = new_drawing(layout, name)
    block, plan = mux_cell(layout, f"{name}_mux", tree)
    frame = block.bbox()
    rows = -(-len(item.units) // columns)
    nfet = max(tree.nfets.values(), key=lambda params: params.w)

    # segments left to right, RTOP turned so that its last tap meets the top row
    segments = chained(item.bottom, 0.0, (("row", 0, 0), ("top", "bottom")))
    x = round(width_of(item.bottom) + SPACE, 4)
    middle_x = x
    segments += chained(item.middle, x, (("row", 0, 0), ("top", "middle")))
    x = round(x + width_of(item.middle) + SPACE, 4)
    top_x = x
    uppers = chained(item.top, x, (("bottom", "top"), ("row", rows - 1, 1)), flip=True,
                     order=-1)
    segments += uppers
    x = round(x + width_of(item.top) + SPACE, 4)
    units = unit_grid(item.units, x, columns)
    segments += units
    grid_right = max(placed.right for placed in units)

    # left of the mux: the nfets' gate contacts, their islands and implants; all of it right
    # of RBOT, the mux's right edge as far as the grid's
    gates = SIDE / 2 + BLOCK_GAP
    islands = round(gates + LICON.size / 2 + LI_END + tech.SPACE["li1"] + nfet.w
                    + tech.RULES["lvtn.4b"], 4)
    bound = round(width_of(item.bottom) + URPM + BLOCK_GAP, 4)
    right = max(grid_right, tech.snap(bound + islands + frame.width))
    dx = round(right + frame.x0, 4)
    mux_left = round(dx - frame.x1, 4)
    left = round(mux_left - islands - BLOCK_GAP, 4)
    lines = {tap: round(dx - block.ports[tap][0].box.center[0], 4) for tap in item.taps}

    # rows upwards, each body above the last row's top channel
    channels = plan_channels(segments, lines)
    unit = item.units[0].segment
    body = [0.0]
    for row in range(1, rows):
        below, above = channels[("row", row - 1, 1)], channels[("row", row, 0)]
        body.append(tech.snap(body[-1] + unit.l + below.depth() + SPACE + above.depth()))
    grid_top = round(body[-1] + unit.l, 4)
    top_y = round(grid_top - item.top.segment.l, 4)
    if top_y < 0:
        raise LayoutError(f"{columns} columns of trim units stand lower than RTOP")
    for placed in units:
        placed.y = body[placed.channels[0][1]]
    for placed in uppers:
        placed.y = top_y
    edges = {("top", "bottom"): item.bottom.segment.l, ("top", "middle"): item.middle.segment.l,
             ("bottom", "top"): top_y}
    edges.update({("row", row, 0): body[row] for row in range(rows)})
    edges.update({("row", row, 1): round(body[row] + unit.l, 4) for row in range(rows)})
    for key, channel in channels.items():
        channel.edge = edges[key]
    for placed in segments:
        placed.heads = draw_segment(top, placed.segment, placed.x, placed.y)
    implants(top, Box(0.0, -HEAD, middle_x, round(item.bottom.segment.l + HEAD, 4)))
    implants(top, Box(middle_x, -HEAD, top_x, round(item.middle.segment.l + HEAD, 4)))
    implants(top, Box(top_x, -HEAD, grid_right, round(grid_top + HEAD, 4)))
    drawn = draw_channels(top, channels, lines)

    # the mux over whatever lies under it, the nfets and the pins, and the lines down from it
    ceiling = max(placed.y + placed.segment.l + HEAD + URPM for placed in segments
                  if placed.right + URPM > left)
    ceiling = max([ceiling] + [channel.track(net).y1 for channel in channels.values()
                               for net in channel.spans if channel.spans[net][1] > left])
    rise = tech.snap(ceiling + WELL_GAP - frame.y0)
    ports = placed_with(top, block, kdb.DTrans(kdb.DTrans.M90, dx, rise))
    for tap in item.taps:
        port = ports[tap][0].box
        low = min(track.y0 for track in drawn[tap])
        top.rect("met2", port.x0, low, port.x1, port.y1)

    # the nfets, each by its row's contacts, then their tie and the pins
    x_gate = on_grid(mux_left - gates)
    found = {}
    for level in tree.levels:
        gate = ports[level.low_gate][0].box
        upper = ports[level.high_gate][0].box
        found[level.bit] = inverter_nfet(top, tree.nfets[level.bit], x_gate, gate.center[1],
                                         upper.center[1])
        top.rect("met2", found[level.bit]["D"].x0, upper.y0, upper.x1, upper.y1)
    active = box_of(kdb.Region(top.cell.shapes(top.layer_index("diff"))))
    top.box("nsdm", active.grow(tech.RULES["nsdm.enclosure"]))
    for marker in nfet.flavour.markers:
        top.box(marker, active.grow(tech.RULES["lvtn.4b"]))
    sources = [found[level.bit]["S"] for level in tree.levels]
    # the ring lies too far for latch-up, so a tie stands beside the islands, its implant
    # clear of theirs
    clear = max(tech.SPACE["tap"], 2 * tech.RULES["nsdm.enclosure"], tech.RULES["lvtn.4b"])
    tie = Box(round(on_grid(active.x0 - clear) - TAP_WIDTH, 4), active.y0,
              on_grid(active.x0 - clear), active.y1)
    top.box("tap", tie)
    top.box("psdm", tie.grow(tech.RULES["nsdm.enclosure"]))
    inset = tech.RULES["licon.7"]
    cuts = contacts.cut_array(top, "licon", tie.grow(-inset))
    top.box("li1", contacts.cut_extent(cuts).grow(0.0, LICON.above_end))
    strap = contacts.li_to_met1(top, contacts.cut_extent(cuts).grow(0.0, LICON.above_end))
    strap = top.rect("met1", strap.x0, min(strap.y0, min(source.y0 for source in sources)),
                     strap.x1, strap.y1)
    for source in sources:
        top.rect("met1", strap.x0, source.y0, source.x1, source.y1)
    for level in tree.levels:
        gate = ports[level.low_gate][0].box
        stack = square(strap.x0 - tech.SPACE["met1"] - SIDE / 2, gate.center[1], SIDE)
        top.rect("met2", stack.x0, gate.y0, gate.x1, gate.y1)
        contacts.via_stack(top, "met2", "met3", stack)
        top.port(level.low_gate, "met3", stack)

    # the string's ends: VSS to the ring, VCM up to a pin, VDD over to the mux's ring
    ground = contacts.li_to_met1(top, segments[0].heads[0], vertical=True)
    join = [placed for placed in segments if placed.bottom == CENTRE]
    centre = square((join[0].right + join[1].x) / 2, join[0].heads[0].center[1], SIDE)
    contacts.via_stack(top, "li1", "met3", centre)
    supply = next(placed for placed in uppers if placed.top == SUPPLY)
    head = square(supply.centre, supply.heads[1].center[1], SIDE)
    contacts.via_stack(top, "li1", "met3", head)
    well = ports[SUPPLY][0].box
    landing = square(min(max(head.center[0], well.x0 + SIDE / 2), well.x1 - SIDE / 2),
                     well.center[1], SIDE)
    contacts.via_stack(top, "met1", "met3", landing)
    top.rect("met3", head.x0, head.y0, head.x1, landing.y1)
    top.rect("met3", min(head.x0, landing.x0), landing.y0, max(head.x1, landing.x1), landing.y1)

    # the ring
    box = top.bbox()
    ring = top.place(ptap_ring(layout, f"{name}_ring", box, SUBSTRATE), 0.0, 0.0)
    outer, _ = outline(box)
    top.rect("met1", round(outer.x0 + TAP_WIDTH / 2, 4), ground.y0, ground.x1,
             round(ground.y0 + SIDE, 4))
    top.rect("met1", strap.x0, strap.y0, strap.x1, round(outer.y1 - TAP_WIDTH / 2, 4))
    top.port(CENTRE, "met3", centre)
    top.ports[SUBSTRATE] = ring[SUBSTRATE]
    top.port(SUPPLY, "met3", landing)
    top.ports[trimref.SELECTED] = ports[trimref.SELECTED]
    return top


# the cell

def best_columns(item: String, tree: Mux, frame: Box) -> int:
    """The number of grid columns that gives the least bounding box beside the driver."""
    found = []
    for columns in range(1, len(item.units) + 1):
        try:
            block = string_block(new_layout(), "scratch", item, tree, columns)
        except LayoutError:
            continue
        box = block.bbox()
        found.append(((frame.width + BLOCK_GAP + box.width) * max(box.height, frame.height),
                      columns))
    if not found:
        raise LayoutError("no grid of trim units fits")
    return min(found)[1]


def trimref_cell(layout, name: str) -> Drawing:
    subcircuit = netlist.read_cell(name)
    item = string(subcircuit)
    tree = mux(subcircuit, item.taps)
    driver(subcircuit, netlist.read_cell("tsens_refdriver"))
    top = new_drawing(layout, name)

    # the driver, and right of it the block turned round, its output level with IN where
    # the driver's height allows
    reference = refdriver_cell(layout, "tsens_refdriver")
    inner = top.place(reference, 0.0, 0.0)
    frame = reference.bbox()
    block = string_block(layout, f"{name}_string", item, tree, best_columns(item, tree, frame))
    box = block.bbox()
    target = inner["IN"][0].box
    selected = block.ports[trimref.SELECTED][0].box
    bottom = target.center[1] - box.y1 + selected.center[1]
    bottom = tech.snap(min(max(bottom, frame.y0), max(frame.y0, frame.y1 - box.height)))
    ports = placed_with(top, block, kdb.DTrans(kdb.DTrans.R180, round(frame.x1 + BLOCK_GAP
                                                                      + box.x1, 4),
                                               round(bottom + box.y1, 4)))

    # sel up or down over met4 and across onto IN
    selected = ports[trimref.SELECTED][0].box
    start = square(selected.center[0], selected.center[1], SIDE)
    contacts.via_stack(top, "met2", "met4", start)
    level = Box(target.x0, target.y0, start.x1, target.y1)
    top.box("met4", level)
    top.rect("met4", start.x0, min(start.y0, level.y0), start.x1, max(start.y1, level.y1))
    contacts.via_stack(top, "met3", "met4", target)

    # VDD across in met3 from the driver's pad to the block's
    target = inner[SUPPLY][0].box
    landing = ports[SUPPLY][0].box
    top.rect("met3", target.x0, target.y0, landing.x1, target.y1)
    top.rect("met3", landing.x0, min(target.y0, landing.y0), landing.x1,
             max(target.y1, landing.y1))

    # VSS across in met2 from the driver's pad onto the block's ring
    target = inner[SUBSTRATE][0].box
    side = min(ports[SUBSTRATE], key=lambda port: port.box.x0).box
    low, high = bottom + TAP_WIDTH, bottom + box.height - TAP_WIDTH
    if not (low <= target.y0 and target.y1 <= high):
        raise LayoutError(f"{name}: the driver's VSS lies beside no side of the block's ring")
    ring = Box(side.x0, target.y0, round(side.x0 + SIDE, 4), round(target.y0 + SIDE, 4))
    contacts.via_stack(top, "met1", "met2", ring)
    top.rect("met2", target.x0, target.y0, ring.x1, target.y1)

    # the driver names its zero resistor's ends for reslength, and so must the cell
    nets = {net for instance in subcircuit.instances if instance.name.startswith("X" + DRIVER)
            for net in instance.nets}
    label = reference.layer_index("met1", "label")
    for shape in reference.cell.shapes(label).each(kdb.Shapes.STexts):
        text = shape.dtext
        if DRIVER + text.string in nets:
            top.cell.shapes(top.layer_index("met1", "label")).insert(
                kdb.DText(DRIVER + text.string, text.x, text.y))

    top.ports = {}
    for net, port in DRIVER_NETS.items():
        if net != "IN":
            top.port(port, inner[net][0].layer, inner[net][0].box)
    for level in tree.levels:
        top.port(level.low_gate, "met3", ports[level.low_gate][0].box)
    top.port(CENTRE, "met3", ports[CENTRE][0].box)
    missing = {port for port, _ in trimref.PORTS[name]} ^ set(top.ports)
    if missing:
        raise LayoutError(f"{name}: ports {' '.join(sorted(missing))} are not drawn as expected")
    top.label_ports()
    return top
