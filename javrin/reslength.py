import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from javrin import netlist, tech
from javrin.devices.resistor import Segment, is_resistor, segment_of
from javrin.layout import LayoutReadError, read_cell

# a drawn length or width may differ from the netlist's by this much (um)
TOLERANCE = 0.01

# conductors from a resistor's head up, each joined to the next by the cut between them
STACK = ("head", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
LABELLED = ("poly", "li1", "met1", "met2", "met3", "met4")
# how far into a head the net of a body's end is probed (um)
PROBE = 0.05


class LengthError(Exception):
    pass


@dataclass
class Body:
    """A drawn res_xhigh_po body: its box, the nets of its two ends, and its size."""

    box: kdb.DBox
    ends: tuple[int, int]
    w: float
    l: float

    @property
    def place(self) -> str:
        return f"({self.box.center().x:g}, {self.box.center().y:g})"


@dataclass
class Drawn:
    bodies: list[Body]
    names: dict[int, str]


@dataclass
class Listed:
    """A netlist resistor, flattened: its path, its two end nets and its segment."""

    name: str
    ends: tuple[str, str]
    segment: Segment


# netlist

def flatten(subcircuits: dict, name: str, prefix: str = "", outer: dict | None = None,
            depth: int = 0) -> list[Listed]:
    if depth > 50:
        raise LengthError(f"subcircuit {name} instantiates itself")
    subcircuit = subcircuits[name]
    found = []
    for instance in subcircuit.instances:
        nets = [(outer or {}).get(net, prefix + net) for net in instance.nets]
        if is_resistor(instance):
            try:
                segment = segment_of(instance)
            except netlist.NetlistError as error:
                raise LengthError(str(error)) from None
            found.append(Listed(prefix + instance.name, (nets[0], nets[1]), segment))
        elif instance.model in subcircuits:
            inner = subcircuits[instance.model]
            if len(inner.ports) != len(nets):
                raise LengthError(f"{prefix}{instance.name}: {len(nets)} nets on "
                                  f"{instance.model}, which has {len(inner.ports)} ports")
            found += flatten(subcircuits, instance.model, f"{prefix}{instance.name}/",
                             dict(zip(inner.ports, nets)), depth + 1)
    return found


def read_netlist(path: Path, cell: str) -> list[Listed]:
    if not path.is_file():
        raise LengthError(f"no netlist file {path}")
    try:
        subcircuits = netlist.parse(path.read_text(errors="strict"))
    except (netlist.NetlistError, UnicodeDecodeError) as error:
        raise LengthError(f"{path}: not a readable netlist: {error}") from None
    if cell not in subcircuits:
        raise LengthError(f"{path}: no subcircuit {cell}")
    return flatten(subcircuits, cell)


# layout

def top_labels(layout: kdb.Layout, cell: kdb.Cell) -> list[tuple[str, str, kdb.DPoint]]:
    """Texts on the label or drawing purpose of each conductor, in the top cell only."""
    found = []
    for name in LABELLED:
        info = tech.LAYERS[name]
        for datatype in {info.datatype, info.label_datatype} - {None}:
            index = layout.find_layer(info.gds, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                text = shape.dtext
                found.append((name, text.string, kdb.DPoint(text.x, text.y)))
    return found


def drawn(layout: kdb.Layout, cell: kdb.Cell) -> Drawn:
    labels = top_labels(layout, cell)
    cell.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def layer(name: str):
        info = tech.LAYERS[name]
        return l2n.make_layer(layout.layer(info.gds, info.datatype), name)

    poly, polyres, urpm = layer("poly"), layer("polyres"), layer("urpm")
    body_region = (poly & polyres & urpm).merged()
    head = poly - polyres
    l2n.register(head, "head")
    conductors = {"head": head}
    for name in STACK[1:]:
        conductors[name] = layer(name)
    # a via3 over capm lands on the capacitor's top plate, not on the met3 under it
    conductors["via3"] = conductors["via3"] - layer("capm")
    l2n.register(conductors["via3"], "via3_off_capm")
    for name in STACK:
        l2n.connect(conductors[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(conductors[lower], conductors[upper])
    l2n.extract_netlist()

    names = {}
    for layer_name, text, point in labels:
        conductor = conductors["head" if layer_name == "poly" else layer_name]
        net = l2n.probe_net(conductor, point)
        if net is None:
            continue
        if names.get(net.cluster_id, text) != text:
            raise LengthError(f"labels {names[net.cluster_id]} and {text} sit on one net")
        names[net.cluster_id] = text

    unit = layout.dbu
    bodies = []
    for polygon in body_region.each():
        box = polygon.bbox().to_dtype(unit)
        place = f"({box.center().x:g}, {box.center().y:g})"
        if not polygon.is_box():
            raise LengthError(f"the body at {place} is not a rectangle; only straight bodies "
                              f"are measured")
        middle = box.center()
        probes = {
            "bottom": kdb.DPoint(middle.x, box.bottom - PROBE),
            "top": kdb.DPoint(middle.x, box.top + PROBE),
            "left": kdb.DPoint(box.left - PROBE, middle.y),
            "right": kdb.DPoint(box.right + PROBE, middle.y),
        }
        nets = {side: l2n.probe_net(head, point) for side, point in probes.items()}
        sides = [side for side, net in nets.items() if net is not None]
        if sorted(sides) == ["bottom", "top"]:
            w, l = box.width(), box.height()
        elif sorted(sides) == ["left", "right"]:
            w, l = box.height(), box.width()
        else:
            raise LengthError(f"the body at {place} has heads on {', '.join(sides) or 'no side'}; "
                              f"a body has one at each end")
        ends = tuple(nets[side].cluster_id for side in sides)
        bodies.append(Body(box, ends, round(w, 4), round(l, 4)))
    return Drawn(bodies, names)


# pairing

def listed_size(resistor: Listed) -> tuple:
    return resistor.segment.l, resistor.segment.w, resistor.name


def drawn_size(body: Body) -> tuple:
    return body.l, body.w, body.box.center().x, body.box.center().y


def pair(bodies: list[Body], names: dict[int, str],
         listed: list[Listed]) -> list[tuple[Listed, Body]]:
    """Each netlist resistor with its drawn body, by the nets of their ends.

    A labelled net carries its label's name. Resistors and bodies whose two
    ends are known nets are paired within each pair of nets, shortest with
    shortest. Where a known net has exactly one unknown net beyond it on
    both sides, those two nets are taken as one. This repeats until nothing
    changes, so a chain is followed from its labelled ends inwards.
    """
    mapped = dict(names)
    taken = set(mapped.values())
    bodies_left = list(bodies)
    listed_left = list(listed)
    pairs = []
    progress = True
    while progress and (bodies_left or listed_left):
        progress = False

        # pair what both ends name
        groups = {}
        for body in bodies_left:
            if all(end in mapped for end in body.ends):
                key = frozenset(mapped[end] for end in body.ends)
                groups.setdefault(key, ([], []))[0].append(body)
        for resistor in listed_left:
            key = frozenset(resistor.ends)
            if key in groups:
                groups[key][1].append(resistor)
        for key, (group_bodies, group_listed) in groups.items():
            if not group_listed:
                continue
            if len(group_bodies) != len(group_listed):
                between = " and ".join(sorted(key)) if len(key) > 1 else f"{min(key)} alone"
                raise LengthError(f"{len(group_listed)} resistors in the netlist and "
                                  f"{len(group_bodies)} drawn between {between}")
            for resistor, body in zip(sorted(group_listed, key=listed_size),
                                      sorted(group_bodies, key=drawn_size)):
                pairs.append((resistor, body))
                listed_left.remove(resistor)
                bodies_left.remove(body)
            progress = True

        # one unknown net beyond a known one on both sides: the same net
        for net_id, name in list(mapped.items()):
            unknown = {end for body in bodies_left if net_id in body.ends
                       for end in body.ends if end not in mapped}
            unnamed = {end for resistor in listed_left if name in resistor.ends
                       for end in resistor.ends if end not in taken}
            if len(unknown) == 1 and len(unnamed) == 1:
                mapped[unknown.pop()] = unnamed.pop()
                taken |= set(mapped.values())
                progress = True
    if listed_left or bodies_left:
        parts = [f"{resistor.name} ({' '.join(resistor.ends)})" for resistor in listed_left]
        parts += [f"the body at {body.place}" for body in bodies_left]
        raise LengthError(f"cannot pair {', '.join(parts)}")
    return pairs


def line(resistor: Listed, body: Body) -> tuple[str, bool]:
    dl = body.l - resistor.segment.l
    dw = body.w - resistor.segment.w
    bad = abs(dl) > TOLERANCE + 1e-9 or abs(dw) > TOLERANCE + 1e-9
    text = (f"{resistor.name} {' '.join(resistor.ends)}: drawn L {body.l:g} W {body.w:g}, "
            f"netlist L {resistor.segment.l:g} W {resistor.segment.w:g}")
    if bad:
        text += f", differs by {dl:+.4g} in L and {dw:+.4g} in W at {body.place}"
    return text, bad


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.reslength",
                                     description="drawn res_xhigh_po bodies against the netlist")
    parser.add_argument("gds", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        listed = read_netlist(args.netlist, args.cell)
        layout, cell = read_cell(args.gds, args.cell)
        found = drawn(layout, cell)
        if not listed and not found.bodies:
            raise LengthError(f"{args.cell} holds no res_xhigh_po")
        pairs = pair(found.bodies, found.names, listed)
    except (LengthError, LayoutReadError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    failed = 0
    for resistor, body in sorted(pairs, key=lambda item: item[0].name):
        text, bad = line(resistor, body)
        print(text)
        failed += bad
    print(f"{len(pairs)} resistors, {failed} differ by more than {TOLERANCE} um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
