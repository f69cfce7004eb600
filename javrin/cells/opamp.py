import re
from dataclasses import dataclass, field

import klayout.db as kdb

from javrin import netlist, opamp, tech
from javrin.composites.matched import Group, PatternError
from javrin.composites.mirror import mirror
from javrin.composites.pair import pair
from javrin.composites.rings import TAP_WIDTH, nwell_ring, outline, ptap_ring
from javrin.devices import capacitor, contacts
from javrin.devices.mos import MosParams, SizeError, mos, mos_row, on_grid
from javrin.devices.resistor import is_resistor, segment, segment_of
from javrin.layout import Box, Drawing, Port, new_drawing

FINGER = re.compile(r"^X(M\w*?)_(\d+)$", re.IGNORECASE)
# the zero resistor runs from the capacitors' met4 plate to y1, on the substrate
ZERO_ENDS = (opamp.ZERO_NODE, "y1")
SUBSTRATE = "VSS"
OUTPUT = "OUT"
BIAS_ROW = ("MT", "MB1", "MB2", "MB3", "MB4")

# side of a via stack and of a trunk, strap or met4 track
SIDE = contacts.stack_footprint("met1", "met3")
PITCH = round(SIDE + tech.SPACE["met3"], 4)
ROW_GAP = 1.2
BLOCK_GAP = 1.0
TRUNK_GAP = 1.0
# the p-tap ring, the n-tap ring and its well, and room between them
GROUP_GAP = 2.5
# drain columns a row of the pair and of the two long mirrors
PAIR_ROW = 4
MIRROR_ROW = 2


@dataclass(frozen=True)
class Device:
    name: str
    params: MosParams
    nets: dict


@dataclass
class Block:
    """A drawn part of the cell, its ports' nets, and where it was placed."""

    drawing: Drawing
    nets: dict
    ports: dict = field(default_factory=dict)
    frame: Box | None = None
    origin: tuple[float, float] = (0.0, 0.0)

    @property
    def size(self) -> Box:
        return self.drawing.bbox()

    def place(self, top: Drawing, x: float, y: float):
        """Put the block's lower left corner at (x, y)."""
        box = self.size
        dx, dy = round(x - box.x0, 4), round(y - box.y0, 4)
        self.ports = top.place(self.drawing, dx, dy)
        self.frame = box.moved(dx, dy)
        self.origin = (dx, dy)

    def port(self, name: str) -> Port:
        return self.ports[name][0]


def devices(subcircuit: netlist.Subcircuit) -> dict[str, Device]:
    """The op-amp's transistors, each joined from its one-finger instances and checked
    against the topology."""
    if subcircuit.name not in opamp.INPUTS:
        raise netlist.NetlistError(f"{subcircuit.name} is none of {' '.join(opamp.CELLS)}")
    groups = {}
    for instance in subcircuit.instances:
        match = FINGER.match(instance.name)
        if match:
            groups.setdefault(match.group(1).upper(), []).append(instance)
    if sorted(groups) != sorted(opamp.TOPOLOGY):
        raise netlist.NetlistError(f"{subcircuit.name}: devices {sorted(groups)}, "
                                   f"expected {sorted(opamp.TOPOLOGY)}")
    found = {}
    for name, fingers in groups.items():
        model = opamp.TOPOLOGY[name][0]
        expected = opamp.nets(subcircuit.name, name)
        first = fingers[0]
        for finger in fingers:
            netlist.check_finger(finger, model)
            if finger.model != netlist.KIT_PREFIX + model:
                raise netlist.NetlistError(f"{finger.name}: {finger.model}, not {model}")
            if dict(zip("DGSB", finger.nets)) != expected:
                raise netlist.NetlistError(f"{finger.name}: nets {' '.join(finger.nets)}, "
                                           f"expected {' '.join(expected.values())}")
            if (finger.number("w"), finger.number("l")) != (first.number("w"), first.number("l")):
                raise netlist.NetlistError(f"{finger.name}: fingers of {name} differ in W or L")
        params = MosParams(model, first.number("w"), first.number("l"), len(fingers), 1)
        found[name] = Device(name, params, expected)
    return found


def passives(subcircuit: netlist.Subcircuit):
    """The zero resistor's segment, and the Miller capacitors' W, L and count."""
    rest = [instance for instance in subcircuit.instances if not FINGER.match(instance.name)]
    resistors = [instance for instance in rest if is_resistor(instance)]
    capacitors = [instance for instance in rest
                  if instance.model == netlist.KIT_PREFIX + capacitor.MODEL]
    for instance in rest:
        if instance not in resistors and instance not in capacitors:
            raise netlist.NetlistError(f"{instance.name}: {instance.model} is no part of "
                                       f"{subcircuit.name}")
    if len(resistors) != 1:
        raise netlist.NetlistError(f"{subcircuit.name}: {len(resistors)} zero resistors, "
                                   f"expected one")
    zero = resistors[0]
    size = segment_of(zero)
    if set(zero.nets[:2]) != set(ZERO_ENDS) or zero.nets[2] != SUBSTRATE:
        raise netlist.NetlistError(f"{zero.name}: nets {' '.join(zero.nets)}, expected "
                                   f"{' '.join(ZERO_ENDS)} on {SUBSTRATE}")
    if not capacitors:
        raise netlist.NetlistError(f"{subcircuit.name}: no {capacitor.MODEL}")
    sizes = set()
    for instance in capacitors:
        if instance.nets != [opamp.ZERO_NODE, OUTPUT]:
            raise netlist.NetlistError(f"{instance.name}: plates on {' '.join(instance.nets)}, "
                                       f"expected {opamp.ZERO_NODE} (top) and {OUTPUT}")
        for key in ("m", "mult", "mf"):
            if key in instance.params and instance.number(key) != 1:
                raise netlist.NetlistError(f"{instance.name}: {key} must be 1; repeat the instance")
        sizes.add((instance.number("w"), instance.number("l")))
    if len(sizes) != 1:
        raise netlist.NetlistError(f"{subcircuit.name}: the Miller capacitors differ in size")
    w, l = sizes.pop()
    try:
        capacitor.check(w, l)
    except SizeError as error:
        raise netlist.NetlistError(f"{subcircuit.name}: {error}") from None
    return size, (w, l, len(capacitors))


# blocks

def pattern(columns: int, per_row: int) -> str:
    """Two groups of `columns` drain columns each, `per_row` to a row, on a common centre."""
    total = 2 * columns
    if per_row % 2 or total % per_row or (total // per_row) % 2:
        raise PatternError(f"{columns} drain columns a group fill no common-centroid rows of "
                           f"{per_row}")
    rows = total // per_row
    return "/".join((("ABBA" if index % 2 == 0 else "BAAB") * per_row)[:per_row]
                    for index in range(rows))


def columns_of(device: Device) -> int:
    if device.params.nf % 2:
        raise netlist.NetlistError(f"{device.name}: {device.params.nf} fingers; a row takes "
                                   f"them in pairs about a drain")
    return device.params.nf // 2


def shared_row(devices: list[Device], what: str) -> MosParams:
    """The finger of devices drawn on one island: one model, W, L, gate, source and body."""
    first = devices[0]
    for device in devices[1:]:
        if (device.params.model, device.params.w, device.params.l) != \
                (first.params.model, first.params.w, first.params.l):
            raise netlist.NetlistError(f"{device.name} and {first.name} differ in size, so "
                                       f"the {what} is no one row")
        if [device.nets[key] for key in "GSB"] != [first.nets[key] for key in "GSB"]:
            raise netlist.NetlistError(f"{device.name} and {first.name} differ in gate, source "
                                       f"or body, so the {what} is no one row")
    nf = sum(2 * columns_of(device) for device in devices)
    return MosParams(first.params.model, first.params.w, first.params.l, nf, 1)


def group(device: Device) -> Group:
    return Group(device.params.model, device.params.w, device.params.l, device.params.nf)


def bias_row(layout, name: str, parts: dict) -> Block:
    """The nfet bias row: the tail's columns, then the diode, then one column a bias line."""
    members = [parts[device] for device in BIAS_ROW]
    params = shared_row(members, "bias row")
    columns = []
    for device in members:
        columns += [("G", device.nets["D"])] * columns_of(device)
    diode = parts["MB1"]
    drawing = mos_row(layout, name, params, columns, diode=(diode.nets["D"],))
    nets = {"G": diode.nets["G"], "S": diode.nets["S"], "B": diode.nets["B"]}
    nets.update({device.nets["D"]: device.nets["D"] for device in members[2:]})
    nets[members[0].nets["D"]] = members[0].nets["D"]
    return Block(drawing, nets)


def output_row(layout, name: str, parts: dict) -> Block:
    """MP5 and M6 on one island, MP5 the diode."""
    diode, output = parts["MP5"], parts["M6"]
    params = shared_row([diode, output], "output stage")
    columns = ([("G", diode.nets["D"])] * columns_of(diode)
               + [("G", output.nets["D"])] * columns_of(output))
    drawing = mos_row(layout, name, params, columns, diode=(diode.nets["D"],))
    return Block(drawing, {"G": diode.nets["G"], output.nets["D"]: output.nets["D"],
                           "S": output.nets["S"], "B": output.nets["B"]})


def matched(layout, name: str, parts: dict, first: str, second: str, per_row: int,
            diode: bool = False) -> Block:
    """Two devices on a common centroid: a pair, a mirror with `first` the diode, or a
    mirror of two outputs. Group A is `first`."""
    one, other = parts[first], parts[second]
    if columns_of(one) != columns_of(other):
        raise netlist.NetlistError(f"{first} and {second} differ in fingers")
    groups = {"A": group(one), "B": group(other)}
    shape = pattern(columns_of(one), per_row)
    if one.nets["G"] != other.nets["G"]:
        drawing = pair(layout, name, groups, shape)
        nets = {"GA": one.nets["G"], "GB": other.nets["G"]}
    else:
        drawing = mirror(layout, name, groups, shape, diode="A" if diode else None)
        nets = {"G": one.nets["G"]}
    nets.update({"DA": one.nets["D"], "DB": other.nets["D"], "S": one.nets["S"],
                 "B": one.nets["B"]})
    return Block(drawing, {port: net for port, net in nets.items() if port in drawing.ports})


def single(layout, name: str, device: Device) -> Block:
    return Block(mos(layout, name, device.params), dict(device.nets))


def blocks(layout, name: str, parts: dict, zero) -> dict[str, Block]:
    drawn = {}
    makers = {
        "bias": lambda: bias_row(layout, f"{name}_bias", parts),
        "pair": lambda: matched(layout, f"{name}_pair", parts, "M1", "M2", PAIR_ROW),
        "nmirror": lambda: matched(layout, f"{name}_nmirror", parts, "MN2", "MN1", MIRROR_ROW,
                                   diode=True),
        "pmirror": lambda: matched(layout, f"{name}_pmirror", parts, "MP1", "MP2", MIRROR_ROW),
        "output": lambda: output_row(layout, f"{name}_output", parts),
    }
    for device in ("M5", "MP3", "MP4", "MC1", "MC2"):
        makers[device] = lambda device=device: single(layout, f"{name}_{device.lower()}",
                                                      parts[device])
    for key, make in makers.items():
        try:
            drawn[key] = make()
        except (SizeError, PatternError) as error:
            raise ValueError(f"{name} {key}: {error}") from None
    drawn["zero"] = Block(segment(layout, f"{name}_rz", zero), dict(zip("MP", ZERO_ENDS)))
    return drawn


# routing

def square(cx: float, cy: float) -> Box:
    x0, y0 = on_grid(cx - SIDE / 2), on_grid(cy - SIDE / 2)
    return Box(x0, y0, round(x0 + SIDE, 4), round(y0 + SIDE, 4))


def at(x0: float, y0: float) -> Box:
    return Box(x0, y0, round(x0 + SIDE, 4), round(y0 + SIDE, 4))


@dataclass
class Link:
    """One connection to a trunk.

    kind is run (the port's layer out to the trunk), hop (a met3 strap over
    met4), lift (a met1 or met2 bar up to met4 at x), plate (over met4 into a
    met4 plate) or join (a ring's bottom side). low and high bound the lower
    edge of the met4 track of a hop, lift or plate.
    """

    kind: str
    side: str
    net: str
    port: Port
    low: float = 0.0
    high: float = 0.0
    x: float = 0.0

    @property
    def span(self) -> tuple[float, float]:
        """The heights the trunk may need to reach for this link."""
        if self.kind in ("hop", "lift", "plate"):
            return self.low, round(self.high + SIDE, 4)
        centre = self.port.box.center[1]
        return round(centre - SIDE / 2, 4), round(centre + SIDE / 2, 4)


class Router:
    """Trunks in a channel each side of the rows, and met4 tracks that keep apart."""

    def __init__(self, top: Drawing):
        self.top = top
        self.met4 = []
        self.stacks = {}
        self.columns = {}

    def reserve(self, box: Box, net: str):
        self.met4.append((box, net))

    def free(self, x0: float, x1: float, low: float, high: float, prefer: float,
             net: str) -> float:
        """Lower edge of a met4 track from x0 to x1, between low and high, nearest prefer."""
        space = tech.SPACE["met4"]
        blocked = [(box.y0 - space - SIDE, box.y1 + space) for box, other in self.met4
                   if other != net and box.x1 + space > x0 and box.x0 - space < x1]
        candidates = {on_grid(prefer), tech.snap(low), on_grid(high)}
        for below, above in blocked:
            candidates |= {on_grid(below), tech.snap(above)}
        allowed = [y for y in candidates if low - 1e-6 <= y <= high + 1e-6 and
                   all(y <= below + 1e-6 or y >= above - 1e-6 for below, above in blocked)]
        if not allowed:
            raise ValueError(f"no room for a met4 track of {net} between y {low:g} and {high:g}")
        return min(allowed, key=lambda y: (abs(y - prefer), y))

    def plan(self, links: list[Link], left: float, right: float) -> tuple[int, int]:
        """A column for each trunk; trunks that never meet in height share one."""
        spans = {}
        for link in links:
            low, high = link.span
            other_low, other_high = spans.get((link.side, link.net), (low, high))
            spans[(link.side, link.net)] = (min(low, other_low), max(high, other_high))
        taken = {"L": [], "R": []}
        for (side, net), (low, high) in spans.items():
            space = tech.SPACE["met3"]
            for index, column in enumerate(taken[side]):
                if all(high + space < other_low or low - space > other_high
                       for other_low, other_high in column):
                    column.append((low, high))
                    break
            else:
                index = len(taken[side])
                taken[side].append([(low, high)])
            if side == "R":
                self.columns[(side, net)] = round(right + index * PITCH, 4)
            else:
                self.columns[(side, net)] = round(left - SIDE - index * PITCH, 4)
        return len(taken["L"]), len(taken["R"])

    def column(self, link: Link) -> float:
        return self.columns[(link.side, link.net)]

    def land(self, link: Link, start: Box):
        """A met4 track from start to the link's trunk, and the stack down onto it."""
        end = at(self.column(link), start.y0)
        contacts.via_stack(self.top, "met3", "met4", end)
        line = self.top.rect("met4", min(start.x0, end.x0), start.y0, max(start.x1, end.x1),
                             start.y1)
        self.reserve(line, link.net)
        self.stacks.setdefault((link.side, link.net), []).append(end)

    def run(self, link: Link):
        port, x = link.port, self.column(link)
        box = port.box
        middle = round(x + SIDE / 2, 4)
        if middle > box.x1:
            self.top.rect(port.layer, round(box.x1 - 0.01, 4), box.y0, middle, box.y1)
        else:
            self.top.rect(port.layer, middle, box.y0, round(box.x0 + 0.01, 4), box.y1)
        stack = square(middle, box.center[1])
        contacts.via_stack(self.top, port.layer, "met3", stack)
        self.stacks.setdefault((link.side, link.net), []).append(stack)

    def hop(self, link: Link):
        strap, x = link.port.box, self.column(link)
        y0 = self.free(min(strap.x0, x), max(strap.x1, x + SIDE), link.low, link.high,
                       (link.low + link.high) / 2, link.net)
        start = at(strap.x0, y0)
        contacts.via_stack(self.top, "met3", "met4", start)
        self.land(link, start)

    def lift(self, link: Link):
        port, x = link.port, self.column(link)
        bar = port.box
        base = square(link.x, bar.center[1])
        reach = (min(base.x0, x), max(base.x1, x + SIDE))
        y0 = self.free(*reach, link.low, link.high, base.y0, link.net)
        start = Box(base.x0, y0, base.x1, round(y0 + SIDE, 4))
        if bar.height >= SIDE - 1e-6 and bar.y0 - 1e-6 <= y0 and start.y1 <= bar.y1 + 1e-6:
            contacts.via_stack(self.top, port.layer, "met4", start)
        elif abs(y0 - base.y0) < 1e-6:
            contacts.via_stack(self.top, port.layer, "met4", start)
        else:
            # a met3 riser where the track lies off the bar
            contacts.via_stack(self.top, port.layer, "met3", base)
            self.top.rect("met3", base.x0, min(base.y0, y0), base.x1, max(base.y1, start.y1))
            contacts.via_stack(self.top, "met3", "met4", start)
        self.land(link, start)

    def plate(self, link: Link):
        """A trunk over met4 into a capacitor's met4 plate."""
        plate, x = link.port.box, self.column(link)
        reach = (min(plate.x1 - SIDE, x), max(plate.x1, x + SIDE))
        y0 = self.free(*reach, link.low, link.high, (link.low + link.high) / 2, link.net)
        self.land(link, Box(round(plate.x1 - SIDE, 4), y0, plate.x1, round(y0 + SIDE, 4)))

    def join(self, link: Link):
        stack = square(self.column(link) + SIDE / 2, link.port.box.center[1])
        contacts.via_stack(self.top, "met1", "met3", stack)
        self.stacks.setdefault((link.side, link.net), []).append(stack)

    def draw(self, link: Link):
        getattr(self, link.kind)(link)

    def trunks(self) -> dict:
        drawn = {}
        for (side, net), boxes in self.stacks.items():
            x = self.columns[(side, net)]
            trunk = Box(x, min(box.y0 for box in boxes), round(x + SIDE, 4),
                        max(box.y1 for box in boxes))
            drawn[(side, net)] = self.top.box("met3", trunk)
        return drawn


# the cell

def union(boxes) -> Box:
    boxes = list(boxes)
    found = boxes[0]
    for box in boxes[1:]:
        found = found.union(box)
    return found


def place_rows(top: Drawing, drawn: dict) -> float:
    """Bands from the bottom: the pair beside the bias row and M5, the nfet mirror, then in
    the well the pfet mirror, MC2 beside the output row, MC1 beside MP3, and MP4 alone.
    Returns the width of the rows."""
    width = {key: block.size.width for key, block in drawn.items()}
    inner = tech.snap(max(width["pair"] + BLOCK_GAP + max(width["bias"], width["M5"]),
                          width["nmirror"], width["pmirror"], width["MP4"],
                          width["MC2"] + BLOCK_GAP + width["output"],
                          width["MC1"] + BLOCK_GAP + width["MP3"]))

    def right(key: str, y: float):
        drawn[key].place(top, round(inner - width[key], 4), y)

    drawn["pair"].place(top, 0.0, 0.0)
    right("bias", 0.0)
    right("M5", round(drawn["bias"].frame.y1 + ROW_GAP, 4))
    low_band = max(drawn["pair"].frame.y1, drawn["M5"].frame.y1)
    drawn["nmirror"].place(top, 0.0, round(low_band + ROW_GAP, 4))
    drawn["pmirror"].place(top, 0.0, round(drawn["nmirror"].frame.y1 + GROUP_GAP, 4))
    y = drawn["pmirror"].frame.y1
    for left_key, right_key in (("MC2", "output"), ("MC1", "MP3"), ("MP4", None)):
        y = round(y + ROW_GAP, 4)
        drawn[left_key].place(top, 0.0, y)
        band = [drawn[left_key]]
        if right_key:
            right(right_key, y)
            band.append(drawn[right_key])
        y = max(block.frame.y1 for block in band)
    return inner


def place_capacitors(layout, top: Drawing, name: str, drawn: dict, inner: float, w: float,
                     l: float, count: int) -> tuple[list[Box], Box]:
    """The capacitors in a row over the upper pfet bands, whose ports all run out sideways.

    The row dips into the pfet mirror where it fits between the mirror's straps, leaving
    room below for a met4 track across the mirror, and else stands clear above them.
    Their bottom plates are drawn as one met3 plate. Returns each met4 plate and the met3
    plate.
    """
    clear = tech.RULES["capm.11"]
    space = tech.RULES["capm.2a"]
    rim = tech.RULES["capm.3"]
    strip = round(capacitor.PORT_WIDTH + rim, 4)
    row = round(count * w + (count - 1) * space, 4)
    low_x, high_x = -TRUNK_GAP + clear, inner + TRUNK_GAP - clear
    if row > high_x - low_x:
        raise ValueError(f"{name}: {count} capacitors of {w} um take {row} um, and the rows "
                         f"leave {high_x - low_x:.2f} um between the channels")
    mirror_block = drawn["pmirror"]
    centre = mirror_block.frame.center[0]
    straps = [port.box for placed in mirror_block.ports.values() for port in placed]
    between = (max(box.x1 for box in straps if box.center[0] < centre) + clear,
               min(box.x0 for box in straps if box.center[0] >= centre) - clear)
    top_y = max(drawn[key].frame.y1 for key in ("MC2", "output", "MC1", "MP3", "MP4"))
    if row <= between[1] - between[0]:
        x0 = on_grid(min(between[1], high_x) - row)
        lowest = mirror_block.port("DA").box.y0 + SIDE + tech.SPACE["met4"] + rim
    else:
        x0 = on_grid(high_x - row)
        lowest = mirror_block.frame.y1 + clear
    y0 = tech.snap(max(lowest, top_y - rim - l))
    unit = capacitor.cap_mim_m3_1(layout, f"{name}_cc", w, l, top=opamp.ZERO_NODE,
                                  bottom=OUTPUT)
    plates = [top.place(unit, round(x0 + index * (w + space), 4), y0)[opamp.ZERO_NODE][0].box
              for index in range(count)]
    bottom = top.rect("met3", round(x0 - strip, 4), round(y0 - rim, 4), round(x0 + row + rim, 4),
                      round(y0 + l + rim, 4))
    # the met4 plates are joined over their whole height, since a narrow join between two
    # of them breaks Magic's met4.5a
    for left, right in zip(plates, plates[1:]):
        top.rect("met4", left.x1, left.y0, right.x0, left.y1)
    return plates, bottom


def opamp_cell(layout, name: str) -> Drawing:
    subcircuit = netlist.read_cell(name)
    parts = devices(subcircuit)
    zero, (cap_w, cap_l, cap_count) = passives(subcircuit)
    drawn = blocks(layout, name, parts, zero)
    top = new_drawing(layout, name)
    inner = place_rows(top, drawn)
    plates, bottom_plate = place_capacitors(layout, top, name, drawn, inner, cap_w, cap_l,
                                            cap_count)
    router = Router(top)
    router.reserve(bottom_plate, opamp.ZERO_NODE)

    # the upper pfets run out sideways under the capacitors: MC1 and MC2 to the left, the
    # output row and MP3 to the right, and MP4, alone in its band, both ways
    links = []
    for key, side in (("MC2", "L"), ("output", "R"), ("MC1", "L"), ("MP3", "R"), ("MP4", "L")):
        block = drawn[key]
        for port_name, net in block.nets.items():
            links.append(Link("run", side, net, block.port(port_name)))
    links.append(Link("run", "R", drawn["MP4"].nets["G"], drawn["MP4"].port("G")))
    for key, port_name in (("bias", "G"), ("bias", "S"), ("bias", "B"), ("M5", "G"),
                           ("M5", "D"), ("M5", "S"), ("M5", "B")):
        block = drawn[key]
        links.append(Link("run", "R", block.nets[port_name], block.port(port_name)))

    # each strap hops to every channel that carries its net, a supply to its own side's
    needs = {"L": set(), "R": set(ZERO_ENDS)}
    for link in links:
        needs[link.side].add(link.net)
    straps = []
    for key in ("nmirror", "pmirror", "pair"):
        block = drawn[key]
        for port_name, net in block.nets.items():
            if key == "pair" and port_name == "S":
                continue
            port = block.port(port_name)
            own = "L" if port.box.center[0] < block.frame.center[0] else "R"
            sides = [side for side in ("L", "R") if net in needs[side]]
            if net in ("VSS", "VDD") or not sides:
                sides = [own]
            for side in sides:
                straps.append(Link("hop", side, net, port, port.box.y0,
                                   round(port.box.y1 - SIDE, 4)))

    # the bias row's bias lines rise inside the row onto tracks out to the right
    bias = drawn["bias"]
    tail = parts["MT"].nets["D"]
    lines = [net for net in bias.nets if net != tail and bias.port(net).layer == "met2"]
    ceiling = max(bias.port(net).box.y1 for net in lines)
    for net in lines:
        bus = bias.port(net).box
        straps.append(Link("lift", "R", net, bias.port(net), round(bias.origin[1] + 0.5, 4),
                           round(ceiling - SIDE, 4), bus.center[0]))

    # the resistor stands at the bottom right, beyond the right channel
    nmos = [drawn[key] for key in ("pair", "bias", "M5", "nmirror")]
    pmos = [drawn[key] for key in ("pmirror", "MC2", "output", "MC1", "MP3", "MP4")]
    nmos_box, pmos_box = union(block.frame for block in nmos), union(block.frame for block in pmos)
    resistor = drawn["zero"]
    rise = round(nmos_box.y0 - resistor.size.y0, 4)
    ends = []
    for end, net in resistor.nets.items():
        head = resistor.drawing.ports[end][0].box.moved(0.0, rise)
        ends.append(Link("lift", "R", net, Port(end, "met1", head), head.y0,
                         round(head.y1 - SIDE, 4)))
    plate = plates[-1]
    ends.append(Link("plate", "R", opamp.ZERO_NODE, Port("TOP", "met4", plate), plate.y0,
                     round(plate.y1 - SIDE, 4)))
    for net, box in (("VSS", nmos_box), ("VDD", pmos_box)):
        outer, _ = outline(box)
        y = round(outer.y0 + TAP_WIDTH / 2, 4)
        for side in ("L", "R"):
            links.append(Link("join", side, net, Port(net, "met1", Box(0.0, y, 0.0, y))))

    # channels, then the resistor beyond the right one, and the boxes the rings close around
    every = ends + straps + links
    left_count, right_count = router.plan(every, -TRUNK_GAP, round(inner + TRUNK_GAP, 4))
    start = round(-TRUNK_GAP - left_count * PITCH + tech.SPACE["met3"], 4)
    end = round(inner + TRUNK_GAP + right_count * PITCH - tech.SPACE["met3"], 4)
    resistor.place(top, round(end + TRUNK_GAP, 4), round(nmos_box.y0, 4))
    for link in ends[:2]:
        link.port = resistor.port(link.port.name)
        link.x = link.port.box.center[0]
    nmos_box = Box(start, nmos_box.y0, max(end, resistor.frame.x1),
                   max(nmos_box.y1, resistor.frame.y1))
    pmos_box = Box(start, pmos_box.y0, max(end, pmos_box.x1), pmos_box.y1)
    for link in every:
        router.draw(link)

    # the tail from the bias row to the pair's source strap
    strap = drawn["pair"].port("S").box
    bus = bias.port(tail).box
    top.rect("met2", round(strap.x0 + SIDE / 2, 4), bus.y0, round(bus.x0 + 0.01, 4), bus.y1)
    stack = square(strap.x0 + SIDE / 2, bus.center[1])
    contacts.via_stack(top, "met2", "met3", stack)
    top.rect("met3", strap.x0, min(strap.y0, stack.y0), strap.x1, max(strap.y1, stack.y1))

    # the output row's drain bus up into the bottom plate, between two capacitors, as a via2
    # must keep off capm
    bus = drawn["output"].port(OUTPUT).box
    gaps = [(left.x1 + right.x0) / 2 for left, right in zip(plates, plates[1:])]
    if not gaps:
        raise ValueError(f"{name}: one capacitor leaves no gap to reach its bottom plate")
    middle = min(gaps, key=lambda x: abs(x - bus.center[0]))
    stack = square(middle, bus.center[1])
    if not (bottom_plate.y0 <= stack.y0 and stack.y1 <= bottom_plate.y1):
        raise ValueError(f"{name}: the output row lies outside the capacitors")
    top.rect("met2", min(stack.x0, bus.x0), bus.y0, max(stack.x1, bus.x1), bus.y1)
    contacts.via_stack(top, "met2", "met3", stack)

    # rings, trunks, and the ports on the trunks
    top.place(ptap_ring(layout, f"{name}_pring", nmos_box, "VSS"), 0.0, 0.0)
    top.place(nwell_ring(layout, f"{name}_nring", pmos_box, "VDD"), 0.0, 0.0)
    trunks = router.trunks()
    # the resistor's ends are named, so that reslength can pair its body with the netlist
    for end_name, net in resistor.nets.items():
        x, y = resistor.port(end_name).box.center
        top.cell.shapes(top.layer_index("met1", "label")).insert(kdb.DText(net, x, y))
    top.ports = {}
    for port, _ in opamp.PORTS[name]:
        found = trunks.get(("R", port)) or trunks.get(("L", port))
        if found is None:
            raise ValueError(f"{name}: port {port} has no trunk")
        top.port(port, "met3", found)
    top.label_ports()
    return top
