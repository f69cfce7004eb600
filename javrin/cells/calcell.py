import re
from dataclasses import dataclass
from pathlib import Path

from javrin import netlist, tech
from javrin.devices import contacts
from javrin.devices.mos import MosParams, mos
from javrin.layout import Box, Drawing, new_drawing

NETLISTS = Path("netlists")
PORTS = ("VCM", "VDD", "VSS", "OUT")
# trunk order, left to right
NETS = ("VSS", "VDD", "VCM", "n1", "OUT", "n2")
PFETS = ("MP3", "MP4")
NFETS = ("MN3", "MN5", "MN4")
ROW_GAP = 1.2
GROUP_GAP = 3.0
TRUNK_GAP = 1.0
FINGER = re.compile(r"^X(M[NP]\d+)_\d+$", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    name: str
    params: MosParams
    nets: dict


def devices(subcircuit: netlist.Subcircuit) -> dict[str, Device]:
    """The cell's devices, each joined from its one-finger instances."""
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
            if finger.number("nf") != 1:
                raise netlist.NetlistError(f"{finger.name}: draw one instance a finger")
            if (finger.model, finger.number("w"), finger.number("l"), finger.nets) != \
                    (first.model, first.number("w"), first.number("l"), first.nets):
                raise netlist.NetlistError(f"{finger.name}: fingers of {name} differ")
        params = MosParams(model, first.number("w"), first.number("l"), len(fingers), 1)
        found[name] = Device(name, params, dict(zip("DGSB", first.nets)))
    missing = set(PFETS + NFETS) - set(found)
    if missing or len(found) != len(PFETS + NFETS):
        raise netlist.NetlistError(f"{subcircuit.name}: devices {sorted(found)}, "
                                   f"expected {sorted(PFETS + NFETS)}")
    return found


def calcell(layout, name: str) -> Drawing:
    subcircuit = netlist.read(NETLISTS / f"{name}.spice", name)
    parts = devices(subcircuit)
    top = new_drawing(layout, name)

    # rows from the bottom: the nfets, then the pfets above them
    placed = []
    y = 0.0
    for device_name in tuple(reversed(NFETS)) + PFETS:
        if device_name == PFETS[0]:
            y += GROUP_GAP - ROW_GAP
        device = parts[device_name]
        drawing = mos(layout, f"{name}_{device_name.lower()}", device.params)
        frame = drawing.bbox()
        ports = top.place(drawing, -frame.x0, y - frame.y0)
        placed.append((device, ports, frame.moved(-frame.x0, y - frame.y0)))
        y += frame.height + ROW_GAP

    # one n-well over both pfets, so their wells merge
    wells = [frame for device, _, frame in placed if device.name in PFETS]
    well = wells[0].union(wells[1])
    top.box("nwell", well)

    # a met3 trunk for each net, right of the rows
    side = contacts.stack_footprint("met1", "met3")
    right = max(frame.x1 for _, _, frame in placed) + TRUNK_GAP
    pitch = side + tech.SPACE["met3"] + 0.2
    trunks = {net: right + index * pitch for index, net in enumerate(NETS)}
    reach = {net: [] for net in NETS}
    for device, ports, _ in placed:
        for terminal, net in device.nets.items():
            if net not in trunks:
                raise netlist.NetlistError(f"{device.name}: net {net} has no trunk")
            port = ports[terminal][0]
            x = trunks[net]
            cy = tech.snap(port.box.center[1])
            top.rect(port.layer, port.box.x1 - 0.01, port.box.y0, x + side / 2, port.box.y1)
            stack = Box(x, tech.snap(cy - side / 2), x + side, tech.snap(cy - side / 2) + side)
            contacts.via_stack(top, port.layer, "met3", stack)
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
