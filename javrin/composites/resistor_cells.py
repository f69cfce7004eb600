import argparse
import sys
from pathlib import Path

from javrin import netlist, xschem
from javrin.composites.resistor_array import Resistor, resistor_array
from javrin.composites.rings import MET1_WIDTH, TAP_WIDTH, outline, ptap_ring
from javrin.devices.resistor import Segment, chain, is_resistor, segment, segment_of
from javrin.layout import Drawing, new_drawing

SCHEMATICS = Path("xschem")

# the test cells' sizes; the schematics written from these are the sizes' one source
MIN = Segment(0.35, 3.5)
CHAIN = Segment(5.73, 17.19)
CHAIN_COUNT = 3
UNIT = Segment(1.41, 20.0)
PATTERN = "ABBA"
RESISTORS = [Resistor("A", ("A1", "A2"), parallel=True), Resistor("B", ("B1", "B2"))]
DUMMY_NET = "VSS"


def read(name: str) -> netlist.Subcircuit:
    return netlist.read_cell(name)


def resistors_of(subcircuit: netlist.Subcircuit) -> list[netlist.Instance]:
    found = subcircuit.devices()
    for instance in found:
        if not is_resistor(instance):
            raise netlist.NetlistError(f"{subcircuit.name}: {instance.name} is no res_xhigh_po")
    if not found:
        raise netlist.NetlistError(f"{subcircuit.name}: no res_xhigh_po")
    return found


def one_size(instances: list[netlist.Instance]) -> Segment:
    size = segment_of(instances[0])
    for instance in instances[1:]:
        if segment_of(instance) != size:
            raise netlist.NetlistError(f"{instance.name}: every segment is {size.w} x {size.l} um")
    return size


def series(instances: list[netlist.Instance], first: str, second: str) -> list[netlist.Instance]:
    """The instances that join first to second in one chain, in order from first."""
    left = list(instances)
    order = []
    net = first
    while net != second:
        found = [instance for instance in left if net in instance.nets[:2]]
        if len(found) != 1:
            raise netlist.NetlistError(f"{len(found)} segments end on net {net}; a chain from "
                                       f"{first} to {second} has one")
        instance = found[0]
        left.remove(instance)
        order.append(instance)
        ends = list(instance.nets[:2])
        ends.remove(net)
        net = ends[0]
    return order


def ringed(layout, name: str, inner: Drawing, net: str) -> Drawing:
    """inner inside a p-tap ring on net, whose bottom side comes first among net's ports."""
    top = new_drawing(layout, name)
    placed = top.place(inner, 0.0, 0.0)
    around = top.place(ptap_ring(layout, f"{name}_ring", inner.bbox(), net), 0.0, 0.0)
    top.ports = dict(placed)
    top.ports[net] = around[net] + placed.get(net, [])
    return top


def min_cell(layout, name: str) -> Drawing:
    subcircuit = read(name)
    instances = resistors_of(subcircuit)
    if len(instances) != 1 or set(instances[0].nets) != {"P", "M", "B"}:
        raise netlist.NetlistError(f"{name}: one segment from P to M on substrate B")
    device = segment(layout, f"{name}_segment", segment_of(instances[0]))
    top = ringed(layout, name, device, "B")
    top.label_ports()
    return top


def chain_cell(layout, name: str) -> Drawing:
    subcircuit = read(name)
    instances = resistors_of(subcircuit)
    order = series(instances, "P", "M")
    if len(order) != len(instances) or any(instance.nets[2] != "B" for instance in instances):
        raise netlist.NetlistError(f"{name}: every segment is in the chain from P to M, "
                                   f"on substrate B")
    device = chain(layout, f"{name}_chain", one_size(instances), len(order), join="met1")
    top = ringed(layout, name, device, "B")
    top.label_ports()
    return top


def array_cell(layout, name: str) -> Drawing:
    """The 1:4 array: A is two units in parallel, B two in series, one dummy each end."""
    subcircuit = read(name)
    instances = resistors_of(subcircuit)
    unit = one_size(instances)
    counted = 0
    for resistor in RESISTORS:
        first, second = resistor.ends
        if resistor.parallel:
            found = [instance for instance in instances
                     if set(instance.nets[:2]) == {first, second}]
        else:
            found = series(instances, first, second)
        if len(found) != PATTERN.count(resistor.name):
            raise netlist.NetlistError(f"{name}: resistor {resistor.name} has {len(found)} "
                                       f"segments and {PATTERN.count(resistor.name)} in "
                                       f"pattern {PATTERN}")
        counted += len(found)
    dummies = [instance for instance in instances if set(instance.nets) == {DUMMY_NET}]
    if len(dummies) != 2 or counted + len(dummies) != len(instances):
        raise netlist.NetlistError(f"{name}: besides the resistors, one dummy at each end, "
                                   f"all terminals on {DUMMY_NET}")
    if any(instance.nets[2] != DUMMY_NET for instance in instances):
        raise netlist.NetlistError(f"{name}: every segment sits on substrate {DUMMY_NET}")

    array = resistor_array(layout, f"{name}_array", unit, PATTERN, RESISTORS, DUMMY_NET)
    top = ringed(layout, name, array, DUMMY_NET)

    # dummies to the ring: met1 from the top of their spine to the ring's right side
    spine = [port for port in top.ports[DUMMY_NET] if port.layer == "met2"][0].box
    _, inner = outline(array.bbox())
    x1 = round(inner.x1 + (TAP_WIDTH + MET1_WIDTH) / 2, 4)
    top.rect("met1", spine.x0, spine.y1 - spine.width, x1, spine.y1)
    top.ports[DUMMY_NET] = [port for port in top.ports[DUMMY_NET] if port.layer == "met1"][:1]
    top.label_ports()
    return top


# schematics

RES_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}


def schematic_text(ports: list[str], devices: list[tuple[str, Segment, tuple[str, str, str]]],
                   note: str) -> str:
    lines = [xschem.HEADER, "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{note}}} 0 -400 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(ports):
        lines.append(f"C {{{xschem.PORT_SYMBOLS['inout']}}} 40 {-300 + 30 * index} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")
    label = 0
    for index, (name, size, nets) in enumerate(devices):
        x, y = 200 + 120 * index, -100
        body = "\n".join([f"name={name}", f"L={size.l:g}", f"model={size.model}",
                          "spiceprefix=X", "mult=1"])
        lines.append(f"C {{sky130_fd_pr/{size.model}.sym}} {x} {y} 0 0 {{{body}\n}}")
        for pin, net in zip(("P", "M", "B"), nets):
            label += 1
            dx, dy = RES_PINS[pin]
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {0 if pin == 'B' else 1} "
                         f"{{name=l{label} lab={net}}}")
    return "\n".join(lines) + "\n"


def schematics() -> dict[str, str]:
    texts = {}
    texts["prim_res_xhigh_po_min"] = schematic_text(
        ["P", "M", "B"], [("R1", MIN, ("P", "M", "B"))],
        f"res_xhigh_po, the narrowest segment: W {MIN.w:g} L {MIN.l:g}")
    nets = ["P"] + [f"N{index}" for index in range(1, CHAIN_COUNT)] + ["M"]
    texts["prim_res_xhigh_po_chain"] = schematic_text(
        ["P", "M", "B"],
        [(f"R{index + 1}", CHAIN, (nets[index], nets[index + 1], "B"))
         for index in range(CHAIN_COUNT)],
        f"res_xhigh_po, {CHAIN_COUNT} segments in series, one instance a segment: "
        f"W {CHAIN.w:g} L {CHAIN.l:g} each")
    array = [("RA1", UNIT, ("A1", "A2", DUMMY_NET)), ("RA2", UNIT, ("A1", "A2", DUMMY_NET)),
             ("RB1", UNIT, ("B1", "BM", DUMMY_NET)), ("RB2", UNIT, ("BM", "B2", DUMMY_NET)),
             ("RD1", UNIT, (DUMMY_NET,) * 3), ("RD2", UNIT, (DUMMY_NET,) * 3)]
    texts["prim_res_array"] = schematic_text(
        ["A1", "A2", "B1", "B2", DUMMY_NET], array,
        f"res_xhigh_po array {PATTERN} with end dummies, A two units in parallel, B two in "
        f"series, 1:4; unit W {UNIT.w:g} L {UNIT.l:g}")
    return texts


# primitive test cells of res_xhigh_po and the resistor array, by cell name
CELLS = {
    "prim_res_xhigh_po_min": lambda layout: min_cell(layout, "prim_res_xhigh_po_min"),
    "prim_res_xhigh_po_chain": lambda layout: chain_cell(layout, "prim_res_xhigh_po_chain"),
    "prim_res_array": lambda layout: array_cell(layout, "prim_res_array"),
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.composites.resistor_cells",
                                     description="write the resistor test cells' schematics")
    parser.add_argument("folder", nargs="?", type=Path, default=SCHEMATICS)
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    for cell, text in schematics().items():
        (args.folder / f"{cell}.sch").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
