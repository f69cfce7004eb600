from javrin import netlist
from javrin.devices import contacts
from javrin.devices.mos import MosParams, mos
from javrin.layout import Box, Drawing, new_drawing


def one_finger_devices(subcircuit: netlist.Subcircuit, model: str) -> list[netlist.Instance]:
    """The instances of a test cell, each of model with four nets, nf = 1 and no m or mult."""
    devices = subcircuit.devices(model)
    if len(devices) != len(subcircuit.instances):
        raise netlist.NetlistError(f"{subcircuit.name}: holds devices other than {model}")
    for device in devices:
        netlist.check_finger(device, model)
    return devices


def device_params(subcircuit: netlist.Subcircuit, model: str) -> MosParams:
    """The fingers of a test cell's one device and its dummies, as MosParams.

    A schematic draws each finger as its own one-finger instance, because
    the kit scales a corner's threshold shift by the instance's whole W: an
    nf = 4 instance and the four fingers Magic extracts from its layout
    differ by up to 30 % in current at ss and ff.
    """
    devices = one_finger_devices(subcircuit, model)
    fingers = [device for device in devices if not device.shorted]
    dummies = [device for device in devices if device.shorted]
    if not fingers:
        raise netlist.NetlistError(f"{subcircuit.name}: no working {model}")
    first = fingers[0]
    size = (first.number("w"), first.number("l"))
    for device in fingers + dummies:
        if (device.number("w"), device.number("l")) != size:
            raise netlist.NetlistError(f"{device.name}: every finger and dummy is "
                                       f"{size[0]} x {size[1]} um")
    # Magic extracts every second finger with drain and source swapped
    for device in fingers:
        if ({device.nets[0], device.nets[2]}, device.nets[1], device.nets[3]) != \
                ({first.nets[0], first.nets[2]}, first.nets[1], first.nets[3]):
            raise netlist.NetlistError(f"{device.name}: fingers of one device share all four nets")
    body = first.nets[3]
    for device in dummies:
        if device.nets[0] != body:
            raise netlist.NetlistError(f"{device.name}: a dummy sits on the body net {body}, "
                                       f"not on {device.nets[0]}")
    if len(dummies) % 2:
        raise netlist.NetlistError(f"{subcircuit.name}: dummies come in pairs, one each end; "
                                   f"found {len(dummies)}")
    return MosParams(model, size[0], size[1], len(fingers), len(dummies) // 2)


def mos_cell(layout, name: str, model: str) -> Drawing:
    subcircuit = netlist.read_cell(name)
    drawing = mos(layout, name, device_params(subcircuit, model))
    drawing.label_ports()
    return drawing


def via_stack_cell(layout, name: str) -> Drawing:
    """An nfet with every terminal raised from li1 to met4 by a via stack."""
    subcircuit = netlist.read_cell(name)
    params = device_params(subcircuit, "nfet_01v8_lvt")
    device = mos(layout, f"{name}_device", params)
    top = new_drawing(layout, name)
    ports = top.place(device, 0.0, 0.0)
    frame = device.bbox()
    side = contacts.stack_footprint("li1", "met4")
    gap = 0.5

    def stack(port_name: str, x0: float, y0: float) -> Box:
        box = Box(x0, y0, x0 + side, y0 + side)
        drawn = contacts.via_stack(top, "li1", "met4", box)
        top.port(port_name, "met4", drawn["met4"])
        return box

    # gate: met1 from the strap up to a stack above the device
    gate = ports["G"][0].box
    box = stack("G", gate.center[0] - side / 2, frame.y1 + gap)
    top.rect("met1", box.x0, gate.y0, box.x1, box.y0 + side / 2)

    # drain: met2 bus out to the right
    drain = ports["D"][0].box
    box = stack("D", frame.x1 + gap, drain.center[1] - side / 2)
    top.rect("met2", drain.x0, drain.y0, box.x0 + side / 2, drain.y1)

    # source: met1 rail out to the left, over the dummies' li1 only
    source = ports["S"][0].box
    box = stack("S", frame.x0 - gap - side, source.center[1] - side / 2)
    top.rect("met1", box.x1 - side / 2, source.y0, source.x1, source.y1)

    # body: li1 down from the tie into the bottom of its stack
    body = ports["B"][0].box
    box = stack("B", body.center[0] - side / 2, frame.y0 - gap - side)
    top.rect("li1", box.x0, box.y1 - side / 2, box.x1, body.y1)

    top.label_ports()
    return top


MOS_CELLS = {
    "prim_nfet_01v8_lvt": "nfet_01v8_lvt",
    "prim_nfet_01v8_lvt_min": "nfet_01v8_lvt",
    "prim_nfet_01v8_lvt_max": "nfet_01v8_lvt",
    "prim_pfet_01v8_lvt": "pfet_01v8_lvt",
    "prim_pfet_01v8_lvt_min": "pfet_01v8_lvt",
    "prim_pfet_01v8_lvt_max": "pfet_01v8_lvt",
}
