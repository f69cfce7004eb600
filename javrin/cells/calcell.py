import re
from dataclasses import dataclass, replace

from javrin import netlist, tech
from javrin.composites.matched import Group
from javrin.composites.mirror import mirror
from javrin.composites.rings import nwell_ring, ptap_ring
from javrin.devices import contacts
from javrin.devices.mos import TIE_GAP, MosParams, mos
from javrin.layout import Box, Drawing, new_drawing, new_layout

PORTS = ("VCM", "VDD", "VSS", "OUT")
# trunk order, left to right
NETS = ("VSS", "VDD", "VCM", "n1", "OUT", "n2")
PFETS = ("MP3", "MP4")
NFETS = ("MN3", "MN5", "MN4")
ROW_GAP = 1.2
# rows of one series stack: the tie above keeps as far from the straps below as from its own row
STACK_GAP = round(TIE_GAP - tech.RULES["nsdm.enclosure"], 4)
# a device whose row would be wider is folded into rows of equal fingers
ROW_WIDTH = 75.0
# room for the p-tap ring, the n-well ring and its well between the groups
GROUP_GAP = 4.5
TRUNK_GAP = 1.0
FINGER = re.compile(r"^X(M[NP]\d+(?:S\d+)?)_\d+$", re.IGNORECASE)
# a series level: MN3S1 sits between MN3 and the source, MN3S2 below MN3S1
LEVEL = re.compile(r"^(M[NP]\d+)S(\d+)$")


@dataclass(frozen=True)
class Device:
    name: str
    params: MosParams
    nets: dict


def devices(subcircuit: netlist.Subcircuit) -> dict[str, Device]:
    """The cell's devices, each joined from its one-finger instances, and their series levels."""
    groups = {}
    for instance in subcircuit.instances:
        match = FINGER.match(instance.name)
        if not match:
            raise netlist.NetlistError(f"{instance.name}: not a finger of a named device")
        groups.setdefault(match.group(1).upper(), []).append(instance)
    found = {}
    for name, fingers in groups.items():
        first = fingers[0]
        model = first.model.removeprefix(netlist.KIT_PREFIX)
        for finger in fingers:
            netlist.check_finger(finger, model)
            if (finger.model, finger.number("w"), finger.number("l"), finger.nets) != \
                    (first.model, first.number("w"), first.number("l"), first.nets):
                raise netlist.NetlistError(f"{finger.name}: fingers of {name} differ")
        params = MosParams(model, first.number("w"), first.number("l"), len(fingers), 1)
        found[name] = Device(name, params, dict(zip("DGSB", first.nets)))

    levels = sorted(name for name in found if LEVEL.match(name))
    expected = sorted(PFETS + NFETS + tuple(levels))
    unknown = set(found) - set(expected)
    missing = set(PFETS + NFETS) - set(found)
    if unknown or missing:
        raise netlist.NetlistError(f"{subcircuit.name}: devices {sorted(found)}, "
                                   f"expected {sorted(PFETS + NFETS)} and series levels of nfets")

    # each level hangs from the source of the one above and repeats its fingers
    for name in levels:
        base, depth = LEVEL.match(name).groups()
        above = base if int(depth) == 1 else f"{base}S{int(depth) - 1}"
        if base not in NFETS:
            raise netlist.NetlistError(f"{name}: a series level of {base}, which is no nfet "
                                       f"of the cell {sorted(NFETS)}")
        if above not in found:
            raise netlist.NetlistError(f"{name}: a series level with no {above} above it")
        level, upper = found[name], found[above]
        if level.nets["D"] != upper.nets["S"]:
            raise netlist.NetlistError(f"{name}: drain {level.nets['D']} is not the source "
                                       f"{upper.nets['S']} of {above}")
        if level.params != upper.params:
            raise netlist.NetlistError(f"{name}: fingers differ from those of {above}")
    return found


def stacked(parts: dict, name: str) -> list[str]:
    """A device and its series levels from the bottom, the deepest level first."""
    depth = 1
    while f"{name}S{depth}" in parts:
        depth += 1
    return [f"{name}S{level}" for level in range(depth - 1, 0, -1)] + [name]


def rows(layout, name: str, device: Device) -> list[Drawing]:
    """A device in the fewest rows of equal fingers that are no wider than ROW_WIDTH."""
    params = device.params
    for count in range(1, params.nf + 1):
        if params.nf % count:
            continue
        row = replace(params, nf=params.nf // count)
        if count == params.nf or mos(new_layout(), "row", row).bbox().width <= ROW_WIDTH:
            break
    return [mos(layout, f"{name}_{device.name.lower()}", row)] * count


def mirror_unit(layout, name: str, parts: dict) -> tuple[Drawing, Device]:
    """MP3 and MP4 as one row of shared-diffusion fingers, MP3 the diode."""
    mp3, mp4 = parts["MP3"], parts["MP4"]
    for device in (mp3, mp4):
        if device.params.nf % 2:
            raise netlist.NetlistError(f"{device.name}: the mirror takes fingers in pairs")
    groups = {letter: Group(device.params.model, device.params.w, device.params.l,
                            device.params.nf) for letter, device in (("A", mp3), ("B", mp4))}
    if mp3.params.nf != mp4.params.nf:
        raise netlist.NetlistError(f"{name}: the mirror's pattern is drawn for a ratio of 1")
    # two rows about a common centre halve the row's length
    columns = mp3.params.nf // 2
    if columns == 1:
        pattern = "AB"
    elif columns % 2 == 0:
        half = "AB" * (columns // 2)
        pattern = f"{half}/{half[::-1]}"
    else:
        raise netlist.NetlistError(f"{name}: MP3 of {mp3.params.nf} fingers fits no pattern")
    drawing = mirror(layout, f"{name}_mirror", groups, pattern, 1, diode="A")
    drawing.ports = {"D": drawing.ports.pop("DB"), "G": drawing.ports.pop("G"),
                     "S": drawing.ports.pop("S"), "B": drawing.ports.pop("B")}
    nets = {"D": mp4.nets["D"], "G": mp3.nets["G"], "S": mp4.nets["S"], "B": mp4.nets["B"]}
    if mp3.nets["D"] != mp3.nets["G"] or mp3.nets["G"] != mp4.nets["G"]:
        raise netlist.NetlistError(f"{name}: MP3 and MP4 are not a mirror")
    return drawing, Device("MP3+MP4", mp4.params, nets)


def calcell(layout, name: str) -> Drawing:
    subcircuit = netlist.read_cell(name)
    parts = devices(subcircuit)
    top = new_drawing(layout, name)

    # rows from the bottom: the nfets, each under its series levels, then the mirror above them
    units = []
    for device_name in reversed(NFETS):
        for part in stacked(parts, device_name):
            units += [(drawing, parts[part], device_name)
                      for drawing in rows(layout, name, parts[part])]
    units.append((*mirror_unit(layout, name, parts), None))
    placed = []
    y = 0.0
    for index, (drawing, device, group) in enumerate(units):
        if device.name.startswith("MP"):
            y += GROUP_GAP - ROW_GAP
        elif index and group == units[index - 1][2]:
            y += STACK_GAP - ROW_GAP
        frame = drawing.bbox()
        ports = top.place(drawing, -frame.x0, y - frame.y0)
        placed.append((device, ports, frame.moved(-frame.x0, y - frame.y0)))
        y += frame.height + ROW_GAP

    # a met3 trunk for each net right of the rows, those between series levels nearest their rows
    side = contacts.stack_footprint("met1", "met3")
    pitch = side + tech.SPACE["met3"] + 0.2
    middle = list(dict.fromkeys(device.nets["D"] for device in parts.values()
                                if LEVEL.match(device.name) and device.nets["D"] not in NETS))
    trunks = {}
    if middle:
        reached = [frame for device, _, frame in placed if set(device.nets.values()) & set(middle)]
        low, high = min(frame.y0 for frame in reached), max(frame.y1 for frame in reached)
        start = max(frame.x1 for _, _, frame in placed
                    if frame.y1 > low and frame.y0 < high) + TRUNK_GAP
        trunks = {net: start + index * pitch for index, net in enumerate(middle)}
    right = max(frame.x1 for _, _, frame in placed) + TRUNK_GAP
    if trunks:
        right = max(right, max(trunks.values()) + pitch)
    trunks.update({net: right + index * pitch for index, net in enumerate(NETS)})
    edge = trunks[NETS[-1]] + side

    # a p-tap ring around the nfets and an n-well ring around the pfets, trunks inside
    groups = {}
    for kind in ("n", "p"):
        frames = [frame for device, _, frame in placed if device.name[1] == kind.upper()]
        box = frames[0]
        for frame in frames[1:]:
            box = box.union(frame)
        groups[kind] = Box(box.x0, box.y0, edge, box.y1)
    rings = {}
    for kind, make, net in (("n", ptap_ring, "VSS"), ("p", nwell_ring, "VDD")):
        guard = make(layout, f"{name}_{kind}ring", groups[kind], net)
        rings[net] = top.place(guard, 0.0, 0.0)[net][0]

    reach = {net: [] for net in trunks}
    high = contacts.stack_footprint("met3", "met4")
    for device, ports, _ in placed:
        # met4 tracks, one a strap, each inside its strap and a pitch above the last
        tracks = {}
        last = -float("inf")
        straps = sorted((ports[terminal][0].box.y1, terminal) for terminal in device.nets
                        if ports[terminal][0].layer == "met3")
        for _, terminal in straps:
            box = ports[terminal][0].box
            cy = tech.snap(max(box.y0 + high / 2, last + high + tech.SPACE["met4"]))
            if cy + high / 2 > box.y1:
                raise ValueError(f"{device.name}: no met4 track fits strap {terminal}")
            tracks[terminal] = last = cy
        for terminal, net in device.nets.items():
            if net not in trunks:
                raise netlist.NetlistError(f"{device.name}: net {net} has no trunk")
            port = ports[terminal][0]
            x = trunks[net]
            if port.layer == "met3":
                # a strap beside stacked rows: over the other straps on met4, a track a net
                cy = tracks[terminal]
                start = Box(port.box.x0, tech.snap(cy - high / 2), port.box.x0 + high,
                            tech.snap(cy - high / 2) + high)
                contacts.via_stack(top, "met3", "met4", start)
                top.rect("met4", start.x0, start.y0, x + side, start.y1)
                stack = Box(x, start.y0, x + side, start.y1)
                contacts.via_stack(top, "met3", "met4", stack)
            else:
                cy = tech.snap(port.box.center[1])
                top.rect(port.layer, port.box.x1 - 0.01, port.box.y0, x + side / 2, port.box.y1)
                stack = Box(x, tech.snap(cy - side / 2), x + side, tech.snap(cy - side / 2) + side)
                contacts.via_stack(top, port.layer, "met3", stack)
            reach[net].append(stack)

    # each ring joins its net's trunk where the trunk crosses the ring's bottom side
    for net, port in rings.items():
        x = trunks[net]
        cy = tech.snap(port.box.center[1])
        stack = Box(x, tech.snap(cy - side / 2), x + side, tech.snap(cy - side / 2) + side)
        contacts.via_stack(top, "met1", "met3", stack)
        reach[net].append(stack)

    for net, stacks in reach.items():
        if not stacks:
            continue
        trunk = Box(trunks[net], min(box.y0 for box in stacks), trunks[net] + side,
                    max(box.y1 for box in stacks))
        top.box("met3", trunk)
        if net in PORTS:
            top.port(net, "met3", trunk)
    top.label_ports()
    return top
