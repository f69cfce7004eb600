import klayout.db as kdb

from javrin import netlist, tech, trimref
from javrin.cells.fingers import join
from javrin.cells.opamp import OUTPUT, SIDE, ZERO_ENDS, opamp_cell, union
from javrin.composites.rings import MET1_WIDTH, TAP_WIDTH, outline, ptap_ring
from javrin.composites.rings import SPACE as RING_SPACE
from javrin.devices import contacts
from javrin.devices.mos import mos, on_grid
from javrin.layout import Box, Drawing, new_drawing

AMPLIFIER = "tsens_opamp"
# the op-amp's instances keep their names with an A after the X
MARK = "XA"
PORTS = ("IN", "IB", "VDD", "VSS", "OUT")
# the op-amp's ports as the driver's nets; its inner nets take trimref.PREFIX
RENAME = {"INP": "IN", "INN": "OUT", "OUT": trimref.GATE, "IB": "IB", "VDD": "VDD", "VSS": "VSS"}
# device: model, drain, gate, source, body
TOPOLOGY = {
    "MF": (trimref.NATIVE, "VDD", trimref.GATE, "OUT", "VSS"),
    "MS": (trimref.NFET, "OUT", "IB", "VSS", "VSS"),
}

# from the op-amp's implant to the tap of the driver's ring, so the two psdm keep psdm.1
RING_GAP = round(tech.SPACE["psdm"] + tech.RULES["nsdm.enclosure"], 4)
DEVICE_GAP = 1.0
HIGH = contacts.stack_footprint("met1", "met4")
INSET = round((TAP_WIDTH - MET1_WIDTH) / 2, 4)


def renamed(net: str) -> str:
    return RENAME.get(net, trimref.PREFIX + net)


def parameters(instance: netlist.Instance) -> dict:
    found = {}
    for key, value in instance.params.items():
        try:
            found[key] = float(value)
        except ValueError:
            found[key] = value
    return found


def amplifier_instances(driver: netlist.Subcircuit,
                        amplifier: netlist.Subcircuit) -> list[netlist.Instance]:
    """Check the driver's op-amp instances against the op-amp's own netlist, and return the
    driver's other instances."""
    own = {instance.name.upper(): instance for instance in driver.instances
           if instance.name.upper().startswith(MARK)}
    expected = {MARK + instance.name[1:].upper(): instance for instance in amplifier.instances}
    missing, extra = sorted(set(expected) - set(own)), sorted(set(own) - set(expected))
    if missing or extra:
        raise netlist.NetlistError(f"{driver.name}: op-amp instances missing "
                                   f"{' '.join(missing) or 'none'}, extra "
                                   f"{' '.join(extra) or 'none'}")
    for key, source in expected.items():
        found = own[key]
        nets = [renamed(net) for net in source.nets]
        if found.model != source.model:
            raise netlist.NetlistError(f"{found.name}: {found.model}, not {source.model} as "
                                       f"{source.name} of {amplifier.name}")
        if found.nets != nets:
            raise netlist.NetlistError(f"{found.name}: nets {' '.join(found.nets)}, expected "
                                       f"{' '.join(nets)}")
        if parameters(found) != parameters(source):
            raise netlist.NetlistError(f"{found.name}: sizes differ from {source.name} of "
                                       f"{amplifier.name}")
    return [instance for instance in driver.instances if instance.name.upper() not in own]


def tap_box(layout, name: str) -> Box:
    """The outer edge of a ring cell's tap."""
    index = layout.find_layer(tech.LAYERS["tap"].gds, tech.LAYERS["tap"].datatype)
    found = layout.cell(name).dbbox_per_layer(index)
    return Box(found.left, found.bottom, found.right, found.top)


def metal_right(drawing: Drawing, layer: str) -> float:
    index = drawing.layer_index(layer)
    return drawing.cell.dbbox_per_layer(index).right


def refdriver_cell(layout, name: str) -> Drawing:
    driver = netlist.read_cell(name)
    if sorted(driver.ports) != sorted(PORTS):
        raise netlist.NetlistError(f"{name}: ports {' '.join(driver.ports)}, expected "
                                   f"{' '.join(PORTS)}")
    rest = amplifier_instances(driver, netlist.read_cell(AMPLIFIER))
    parts = join(name, rest, TOPOLOGY)

    amplifier = opamp_cell(layout, AMPLIFIER)
    top = new_drawing(layout, name)
    inner = top.place(amplifier, 0.0, 0.0)
    core = amplifier.bbox()
    follower = mos(layout, f"{name}_mf", parts["MF"].params)
    sink = mos(layout, f"{name}_ms", parts["MS"].params)
    well = tap_box(layout, f"{AMPLIFIER}_nring")
    guard = tap_box(layout, f"{AMPLIFIER}_pring")
    # the met1 of the n-well ring's bottom side, where VDD is taken
    supply = Box(round(well.x1 - INSET - MET1_WIDTH, 4), round(well.y0 + INSET, 4),
                 round(well.x1 - INSET, 4), round(well.y0 + INSET + MET1_WIDTH, 4))

    # a column right of the op-amp: the sink with its gate level with the IB trunk, the
    # follower higher, its drain level with the n-well ring's bottom side
    bias = inner["IB"][0].box
    left = round(core.x1 + RING_GAP + TAP_WIDTH + RING_SPACE, 4)
    sink_box, follower_box = sink.bbox(), follower.bbox()
    sink_y = on_grid(bias.center[1] - sink.ports["G"][0].box.center[1])
    follower_y = on_grid(supply.center[1] - follower.ports["D"][0].box.center[1])
    follower_y = max(follower_y, tech.snap(sink_y + sink_box.y1 + DEVICE_GAP - follower_box.y0))
    placed = {"MS": top.place(sink, round(left - sink_box.x0, 4), sink_y),
              "MF": top.place(follower, round(left - follower_box.x0, 4), follower_y)}
    frames = [sink_box.moved(left - sink_box.x0, sink_y),
              follower_box.moved(left - follower_box.x0, follower_y)]

    def port(device: str, terminal: str) -> Box:
        return placed[device][terminal][0].box

    # OUT rises in a met3 column right of both devices
    x0 = on_grid(max(frame.x1 for frame in frames) + tech.SPACE["met3"])
    rail, bus = port("MF", "S"), port("MS", "D")
    low, high = on_grid(core.y0), on_grid(rail.center[1] - SIDE / 2)
    output = Box(x0, low, round(x0 + SIDE, 4), round(high + SIDE, 4))

    # the native gate from the op-amp's output trunk, a short met3 jog onto the gate's left end
    trunk = inner[OUTPUT][0].box
    gate = port("MF", "G")
    landing = Box(gate.x0, gate.y0, round(gate.x0 + SIDE, 4), round(gate.y0 + SIDE, 4))
    if not (trunk.y0 <= landing.y0 and landing.y1 <= trunk.y1):
        raise ValueError(f"{name}: the follower's gate lies beyond the op-amp's output trunk")
    contacts.via_stack(top, "met1", "met3", landing)
    top.rect("met3", trunk.x0, landing.y0, landing.x1, landing.y1)

    # the ring, and a column of ports on its right side
    box = union(frames + [landing])
    box = Box(box.x0, box.y0, output.x1, box.y1)
    ring = top.place(ptap_ring(layout, f"{name}_ring", box, "VSS"), 0.0, 0.0)
    outer, _ = outline(box)
    edge = round(outer.x1 - SIDE, 4)
    ports = {}

    # IB on met4 from the op-amp's trunk over the sink's gate, which it meets left of the
    # first source stripe
    bias_bus = port("MS", "G")
    x1 = on_grid(port("MS", "S").x0 - tech.SPACE["met1"])
    drop = Box(round(x1 - HIGH, 4), on_grid(bias_bus.center[1] - HIGH / 2), x1,
               round(on_grid(bias_bus.center[1] - HIGH / 2) + HIGH, 4))
    contacts.via_stack(top, "met1", "met4", drop)
    top.rect("met1", drop.x1 - 0.01, bias_bus.y0, bias_bus.x0 + 0.01, bias_bus.y1)
    contacts.via_stack(top, "met3", "met4", bias)
    top.rect("met4", bias.x0, bias.y0, round(edge + SIDE, 4), bias.y1)
    ports["IB"] = Box(edge, bias.y0, round(edge + SIDE, 4), bias.y1)
    contacts.via_stack(top, "met3", "met4", ports["IB"])

    # IN: the op-amp's plus input track carried on to the edge
    plus = inner["INP"][0].box
    top.rect("met4", plus.x0, plus.y0, round(edge + SIDE, 4), plus.y1)
    ports["IN"] = Box(edge, plus.y0, round(edge + SIDE, 4), plus.y1)
    contacts.via_stack(top, "met3", "met4", ports["IN"])

    # OUT: the follower's source and the sink's drain on the column, whose foot takes a met4
    # lane under the op-amp's bottom ring to the minus input
    contacts.via_stack(top, "met1", "met3", Box(output.x0, high, output.x1, output.y1))
    top.rect("met1", rail.x0, rail.y0, output.x1, rail.y1)
    y0 = on_grid(bus.center[1] - SIDE / 2)
    contacts.via_stack(top, "met2", "met3", Box(output.x0, y0, output.x1, round(y0 + SIDE, 4)))
    top.rect("met2", bus.x0, bus.y0, output.x1, bus.y1)
    top.box("met3", output)
    minus = inner["INN"][0].box
    foot = Box(output.x0, low, output.x1, round(low + SIDE, 4))
    contacts.via_stack(top, "met3", "met4", foot)
    top.rect("met3", minus.x0, low, minus.x1, minus.y1)
    contacts.via_stack(top, "met3", "met4", Box(minus.x0, low, minus.x1, foot.y1))
    top.rect("met4", minus.x0, low, foot.x1, foot.y1)
    ports["OUT"] = output

    # VDD: the follower's drain over the ring's left side to the n-well ring, and to the edge
    drain = port("MF", "D")
    notch = Box(round(core.x1 - SIDE, 4), supply.y0, core.x1, round(supply.y0 + SIDE, 4))
    contacts.via_stack(top, "met1", "met2", notch)
    top.rect("met1", supply.x0, supply.y0, notch.x1, supply.y1)
    top.rect("met2", notch.x0, min(notch.y0, drain.y0), notch.x1, max(notch.y1, drain.y1))
    top.rect("met2", notch.x0, drain.y0, round(edge + SIDE, 4), drain.y1)
    y0 = on_grid(drain.center[1] - SIDE / 2)
    ports["VDD"] = Box(edge, y0, round(edge + SIDE, 4), round(y0 + SIDE, 4))
    contacts.via_stack(top, "met2", "met3", ports["VDD"])

    # VSS: the sink's source rail onto its tie, both ties to the ring, and the ring's left side
    # to the op-amp's p-tap ring
    floor = ring["VSS"][0].box
    rail, tie = port("MS", "S"), port("MS", "B")
    top.rect("met1", rail.x0, tie.y0, rail.x1, rail.y1)
    for x in (tie.x0, round(tie.x1 - MET1_WIDTH, 4)):
        top.rect("met1", x, floor.y0, round(x + MET1_WIDTH, 4), tie.y1)
    tie = port("MF", "B")
    top.rect("met1", round(outer.x0 + INSET, 4), tie.y0, tie.x0 + 0.01, tie.y1)
    top.rect("met1", round(guard.x1 - INSET - MET1_WIDTH, 4),
             round(max(outer.y0, guard.y0) + INSET, 4), round(outer.x0 + INSET + MET1_WIDTH, 4),
             round(min(outer.y1, guard.y1) - INSET, 4))
    y0 = on_grid(frames[0].center[1] - SIDE / 2)
    ports["VSS"] = Box(edge, y0, round(edge + SIDE, 4), round(y0 + SIDE, 4))
    contacts.via_stack(top, "met1", "met3", ports["VSS"])

    # the zero resistor's ends are named for reslength, as in the op-amp
    label = amplifier.layer_index("met1", "label")
    for shape in amplifier.cell.shapes(label).each(kdb.Shapes.STexts):
        text = shape.dtext
        if text.string in ZERO_ENDS:
            top.cell.shapes(top.layer_index("met1", "label")).insert(
                kdb.DText(renamed(text.string), text.x, text.y))

    top.ports = {}
    for port_name in PORTS:
        top.port(port_name, "met3", ports[port_name])
    top.label_ports()
    return top
