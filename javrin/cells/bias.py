import re
from dataclasses import replace

import klayout.db as kdb

from javrin import netlist, tech, trimref
from javrin.cells.fingers import join
from javrin.cells.opamp import GROUP_GAP, SIDE, union
from javrin.composites.resistor_cells import one_size, series
from javrin.composites.rings import MET1_WIDTH, TAP_WIDTH, nwell_ring, outline, ptap_ring
from javrin.devices import contacts
from javrin.devices.mos import MosParams, mos, on_grid, sd_regions
from javrin.devices.resistor import chain, is_resistor
from javrin.layout import Box, Drawing, new_drawing

SUPPLIES = ("VDD", "VSS")
OUTPUT = re.compile(r"^IB(\d+)$")
# device: model, drain, gate, source, body; MO<k> drives IB<k>
TOPOLOGY = {
    "MN1": (trimref.NFET, "na", "na", "VSS", "VSS"),
    "MN2": (trimref.NFET, "nb", "na", "rs", "VSS"),
    "MP1": (trimref.PFET, "nb", "nb", "VDD", "VDD"),
    "MP2": (trimref.PFET, "na", "nb", "VDD", "VDD"),
    "MSP": (trimref.PFET, "su", "VSS", "VDD", "VDD"),
    "MSN": (trimref.NFET, "su", "na", "VSS", "VSS"),
    "MSK": (trimref.NFET, "nb", "su", "VSS", "VSS"),
}
# the resistor runs from MN2's source to VSS
RESISTOR_ENDS = ("rs", "VSS")

DEVICE_GAP = 0.5
RESISTOR_GAP = 1.0
ROW_GAP = 0.3
INSET = round((TAP_WIDTH - MET1_WIDTH) / 2, 4)
# a diode's met1 from its drain stripe up to its gate, the stripe's own width
DIODE = round(tech.CUT_RULES["via"].size + 2 * tech.CUT_RULES["via"].below_end, 4)


def topology(subcircuit: netlist.Subcircuit) -> dict:
    found = dict(TOPOLOGY)
    for port in subcircuit.ports:
        if port in SUPPLIES:
            continue
        match = OUTPUT.match(port)
        if not match:
            raise netlist.NetlistError(f"{subcircuit.name}: port {port} is neither a supply "
                                       f"nor an output IB<n>")
        found[f"MO{match.group(1)}"] = (trimref.PFET, port, "nb", "VDD", "VDD")
    return found


def resistor_chain(subcircuit: netlist.Subcircuit, instances: list[netlist.Instance]):
    """The resistor's segments, in order from rs to VSS, and their one size."""
    if not instances:
        raise netlist.NetlistError(f"{subcircuit.name}: no res_xhigh_po from "
                                   f"{RESISTOR_ENDS[0]} to {RESISTOR_ENDS[1]}")
    order = series(instances, *RESISTOR_ENDS)
    if len(order) != len(instances):
        raise netlist.NetlistError(f"{subcircuit.name}: {len(instances) - len(order)} "
                                   f"segments lie outside the chain from {RESISTOR_ENDS[0]} "
                                   f"to {RESISTOR_ENDS[1]}")
    for instance in instances:
        if instance.nets[2] != "VSS":
            raise netlist.NetlistError(f"{instance.name}: body on {instance.nets[2]}, not VSS")
    return order, one_size(instances)


def output_devices(parts: dict) -> list[str]:
    return sorted((name for name in parts if name.startswith("MO")), key=lambda name: int(name[2:]))


def landing(x: float, bar: Box) -> Box:
    """A via stack standing on a met1 bar at x, its foot level with the bar's, so that it
    reaches no nearer the diffusion below than the bar does."""
    x0 = on_grid(x - SIDE / 2)
    return Box(x0, bar.y0, round(x0 + SIDE, 4), round(bar.y0 + SIDE, 4))


def centred(x: float, bar: Box) -> Box:
    x0, y0 = on_grid(x - SIDE / 2), on_grid(bar.center[1] - SIDE / 2)
    return Box(x0, y0, round(x0 + SIDE, 4), round(y0 + SIDE, 4))


def bias_cell(layout, name: str) -> Drawing:
    subcircuit = netlist.read_cell(name)
    resistors = [instance for instance in subcircuit.instances if is_resistor(instance)]
    others = [instance for instance in subcircuit.instances if not is_resistor(instance)]
    order, segment = resistor_chain(subcircuit, resistors)
    parts = join(name, others, topology(subcircuit))
    outputs = output_devices(parts)

    # the pfets go without end dummies, each of which would be one more gate 10 or 20 um long;
    # every pfet has the same diffusion at its ends, so the mirror still tracks
    drawn = {}
    for device, part in parts.items():
        params = part.params
        if params.model == trimref.PFET:
            params = replace(params, dummies=0)
        drawn[device] = mos(layout, f"{name}_{device.lower()}", params)
    drawn["R"] = chain(layout, f"{name}_r", segment, len(order))
    top = new_drawing(layout, name)
    placed, frames, shifts = {}, {}, {}

    def place(device: str, x0: float, y0: float, right: bool = False):
        """The device's frame with its lower left, or lower right, corner at (x0, y0)."""
        frame = drawn[device].bbox()
        dx = round((x0 - frame.x1) if right else (x0 - frame.x0), 4)
        dy = round(y0 - frame.y0, 4)
        placed[device] = top.place(drawn[device], dx, dy)
        frames[device] = frame.moved(dx, dy)
        shifts[device] = dx

    def port(device: str, terminal: str) -> Box:
        return placed[device][terminal][0].box

    # nfets in one row beside the resistor, whose bottom heads are level with MN2's source
    # rail; MSK above the row's right end
    rail_offset = drawn["MN2"].ports["S"][0].box.center[1] - drawn["MN2"].bbox().y0
    head = drawn["R"].ports["P"][0].box
    place("R", 0.0, round(rail_offset - (head.center[1] - drawn["R"].bbox().y0), 4))
    x = round(frames["R"].x1 + RESISTOR_GAP, 4)
    for device in ("MN2", "MN1", "MSN"):
        place(device, x, 0.0)
        x = round(frames[device].x1 + DEVICE_GAP, 4)
    right = frames["MSN"].x1
    line = port("MN2", "G")
    for device in ("MN1", "MSN"):
        if abs(port(device, "G").y0 - line.y0) > 1e-6:
            raise ValueError(f"{name}: the gates of MN2 and {device} lie at different heights")
    place("MSK", right, round(line.y0 + SIDE + DEVICE_GAP, 4), right=True)

    # the pfets in two rows over the nfets, right-aligned with them: MP1, MP2 and MSP, then
    # the outputs
    floor = round(union(frames.values()).y1 + GROUP_GAP, 4)
    x = right
    for device in ("MSP", "MP2", "MP1"):
        place(device, x, floor, right=True)
        x = round(frames[device].x0 - DEVICE_GAP, 4)
    floor = round(max(frames[device].y1 for device in ("MSP", "MP2", "MP1")) + ROW_GAP, 4)
    x = right
    for device in reversed(outputs):
        place(device, x, floor, right=True)
        x = round(frames[device].x0 - DEVICE_GAP, 4)

    # columns: na from MP2's drain, su from MSP's drain, VSS to MSP's gate, and nb where MN2's
    # drain meets the first row's gates
    columns = {"na": port("MP2", "D").center[0], "su": port("MSP", "D").center[0],
               "VSS": port("MSP", "G").center[0]}
    upper = (port("MP1", "G"), port("MP2", "G"))
    start = max(port("MN2", "D").x0, upper[0].x0) + SIDE / 2
    stop = min(port("MN2", "D").x1, upper[1].x1) - SIDE / 2
    if start > stop:
        raise ValueError(f"{name}: MN2's drain lies beyond the first row's gates")
    columns["nb"] = (start + stop) / 2
    stacks = {net: [] for net in columns}

    # na: the nfets' gates on one met1 line, MN1's drain up to it, and MP2's drain down to it
    x0 = min(line.x0, columns["na"] - SIDE / 2)
    x1 = max(port("MSN", "G").x1, columns["na"] + SIDE / 2)
    top.rect("met1", on_grid(x0), line.y0, tech.snap(x1), line.y1)
    diode(top, parts["MN1"].params, shifts["MN1"], port("MN1", "D"), line)
    stacks["na"] += [("met1", landing(columns["na"], line)),
                     ("met2", centred(columns["na"], port("MP2", "D")))]

    # nb: MN2's and MSK's drains, MP1 as the diode, and both rows' gates
    for row in ((port("MP1", "G"), port("MP2", "G")),
                tuple(port(device, "G") for device in outputs)):
        bar = Box(min(row[0].x0, on_grid(columns["nb"] - SIDE / 2)), row[0].y0,
                  max(row[-1].x1, tech.snap(columns["nb"] + SIDE / 2)), row[0].y1)
        top.box("met1", bar)
        stacks["nb"].append(("met1", landing(columns["nb"], bar)))
    diode(top, parts["MP1"].params, shifts["MP1"], port("MP1", "D"), port("MP1", "G"))
    drain = port("MSK", "D")
    top.rect("met2", on_grid(columns["nb"] - SIDE / 2), drain.y0, drain.x1, drain.y1)
    stacks["nb"] += [("met2", centred(columns["nb"], port("MN2", "D"))),
                     ("met2", centred(columns["nb"], drain))]

    # su: MSP's drain, MSN's drain and MSK's gate
    edge = tech.snap(columns["su"] + SIDE / 2)
    drain, gate = port("MSN", "D"), port("MSK", "G")
    top.rect("met2", drain.x0, drain.y0, edge, drain.y1)
    top.rect("met1", gate.x0, gate.y0, edge, gate.y1)
    stacks["su"] += [("met2", centred(columns["su"], drain)),
                     ("met1", landing(columns["su"], gate)),
                     ("met2", centred(columns["su"], port("MSP", "D")))]

    # the rings, each round its devices and the stacks that stand above them
    nfets = union([frames[device] for device in ("R", "MN2", "MN1", "MSN", "MSK")]
                  + [stacks["na"][0][1], stacks["su"][1][1]])
    pfets = union([frames[device] for device in ["MP1", "MP2", "MSP"] + outputs]
                  + [stacks["nb"][0][1], stacks["nb"][1][1]])
    ground = top.place(ptap_ring(layout, f"{name}_pring", nfets, "VSS"), 0.0, 0.0)["VSS"][0]
    supply = top.place(nwell_ring(layout, f"{name}_nring", pfets, "VDD"), 0.0, 0.0)["VDD"][0]
    low, _ = outline(nfets)
    high, _ = outline(pfets)

    # VSS comes down from MSP's gate onto the p-tap ring's top side
    ceiling = Box(low.x0, round(low.y1 - INSET - MET1_WIDTH, 4), low.x1, round(low.y1 - INSET, 4))
    stacks["VSS"] += [("met1", landing(columns["VSS"], port("MSP", "G"))),
                      ("met1", landing(columns["VSS"], ceiling))]
    for found in stacks.values():
        for layer, box in found:
            contacts.via_stack(top, layer, "met3", box)
        boxes = [box for _, box in found]
        top.rect("met3", boxes[0].x0, min(box.y0 for box in boxes), boxes[0].x1,
                 max(box.y1 for box in boxes))

    # supplies: sources onto ties, the nfets' ties and the resistor's VSS end down to the
    # ring, MSK's tie and each pfet row's ties across to the rings' sides
    for device in ("MN1", "MSN", "MSK", "MP1", "MP2", "MSP", *outputs):
        rail, tie = port(device, "S"), port(device, "B")
        top.rect("met1", rail.x0, tie.y0, rail.x1, rail.y1)
    for device in ("MN2", "MN1", "MSN"):
        tie = port(device, "B")
        for x in (tie.x0, round(tie.x1 - MET1_WIDTH, 4)):
            top.rect("met1", x, ground.box.y0, round(x + MET1_WIDTH, 4), tie.y1)
    end = port("R", "P")
    top.rect("met1", end.x0, ground.box.y0, end.x1, end.y0 + 0.01)
    tie = port("MSK", "B")
    top.rect("met1", tie.x0, tie.y0, round(low.x1 - INSET, 4), tie.y1)
    for row in (["MP1", "MP2", "MSP"], outputs):
        tie = port(row[0], "B")
        top.rect("met1", round(high.x0 + INSET, 4), tie.y0, round(high.x1 - INSET, 4), tie.y1)

    # MN2's source rail out to the resistor's rs head, which an odd chain has at its top
    rail, head = port("MN2", "S"), port("R", "M")
    if head.y0 > rail.y1:
        x0 = on_grid((frames["R"].x1 + frames["MN2"].x0 - SIDE) / 2)
        riser = [centred(x0 + SIDE / 2, bar) for bar in (rail, head)]
        for box in riser:
            contacts.via_stack(top, "met1", "met2", box)
        top.rect("met2", x0, riser[0].y0, riser[0].x1, riser[1].y1)
        top.rect("met1", head.x0, head.y0, riser[1].x1, head.y1)
        top.rect("met1", x0, rail.y0, rail.x1, rail.y1)
    else:
        top.rect("met1", head.x0, rail.y0, rail.x1, rail.y1)
    top.cell.shapes(top.layer_index("met1", "label")).insert(
        kdb.DText(RESISTOR_ENDS[0], *head.center))

    # ports: each output's drain up through the ring's top side, and each supply on its ring's
    # lower left corner
    ports = {}
    for device in outputs:
        box = centred(port(device, "D").center[0], port(device, "D"))
        contacts.via_stack(top, "met2", "met3", box)
        ports[parts[device].nets["D"]] = top.rect("met3", box.x0, box.y0, box.x1, high.y1)
    x0 = round(high.x0 + INSET, 4)
    ports["VDD"] = Box(x0, on_grid(supply.box.center[1] - SIDE / 2), round(x0 + SIDE, 4),
                       round(on_grid(supply.box.center[1] - SIDE / 2) + SIDE, 4))
    x0 = round(low.x0 + INSET, 4)
    ports["VSS"] = Box(x0, on_grid(ground.box.center[1] - SIDE / 2), round(x0 + SIDE, 4),
                       round(on_grid(ground.box.center[1] - SIDE / 2) + SIDE, 4))
    for net in SUPPLIES:
        contacts.via_stack(top, "met1", "met3", ports[net])
    top.ports = {}
    for port_name in subcircuit.ports:
        top.port(port_name, "met3", ports[port_name])
    top.label_ports()
    return top


def diode(top: Drawing, params: MosParams, x: float, drain: Box, gate: Box):
    """The drain stripes of a device drawn at x joined in met1 up to a gate bar over them."""
    for region in sd_regions(params, x)[1::2]:
        x0 = on_grid(region.center[0] - DIODE / 2)
        top.rect("met1", x0, drain.y0, round(x0 + DIODE, 4), round(gate.y0 + 0.01, 4))
