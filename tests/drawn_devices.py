from dataclasses import dataclass

import klayout.db as kdb

from javrin import tech

STACK = ("licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")


@dataclass(frozen=True)
class Finger:
    x: float
    y: float
    gate: str
    ends: frozenset


def fingers(drawing) -> list[Finger]:
    """Every gate of a drawing with its nets, named by the drawing's ports, bottom row first.

    The drawing's cell is flattened first, so every device sits in it.
    """
    layout, cell = drawing.layout, drawing.cell
    cell.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        info = tech.LAYERS[name]
        return l2n.make_layer(layout.layer(info.gds, info.datatype), name)

    diff, tap, poly = layer("diff"), layer("tap"), layer("poly")
    gate = poly & diff
    poly_wire = poly - gate
    sd = diff - poly
    for region, name in ((gate, "gate"), (poly_wire, "poly_wire"), (sd, "sd")):
        l2n.register(region, name)
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": sd, "G": gate})
    stack = {name: layer(name) for name in STACK}
    for region in [sd, tap, poly_wire, *stack.values()]:
        l2n.connect(region)
    for region in (sd, tap, poly_wire):
        l2n.connect(region, stack["licon"])
    l2n.connect(gate, poly_wire)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(stack[lower], stack[upper])
    l2n.extract_netlist()

    names = {}
    for name, ports in drawing.ports.items():
        port = ports[0]
        net = l2n.probe_net(stack[port.layer], kdb.DPoint(*port.box.center))
        assert net is not None, f"port {name} touches no net"
        assert net.cluster_id not in names, f"ports {names.get(net.cluster_id)} and {name} short"
        names[net.cluster_id] = name

    def named(device, terminal):
        net = device.net_for_terminal(terminal)
        return names.get(net.cluster_id, f"net{net.cluster_id}")

    found = []
    top = l2n.netlist().circuit_by_name(cell.name)
    for device in top.each_device():
        x, y = device.trans.disp.x, device.trans.disp.y
        found.append(Finger(round(x, 3), round(y, 3), named(device, 1),
                            frozenset((named(device, 0), named(device, 2)))))
    return sorted(found, key=lambda finger: (finger.y, finger.x))


def rows(found: list[Finger]) -> list[list[Finger]]:
    by_row = {}
    for finger in found:
        by_row.setdefault(finger.y, []).append(finger)
    return [by_row[y] for y in sorted(by_row)]
