import math
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from javrin import netlist, spice, tech
from javrin.devices import contacts
from javrin.devices.mos import MosParams, SizeError, check, mos_row, row_plan
from javrin.devices.mos_cells import one_finger_devices
from javrin.layout import Box, Drawing, new_drawing

# space between stacked rows, and from the rows to the straps that join them
ROW_GAP = 0.6
STRAP_GAP = 0.5


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    """The one-finger devices of one matched device: all of one model, W and L."""

    model: str
    w: float
    l: float
    fingers: int

    @property
    def vth_sigma(self) -> float:
        """Threshold sigma of the group in V, from the kit's constant over sqrt(W L n)."""
        if self.model not in spice.VTH_MISMATCH:
            raise SizeError(f"no mismatch constant for {self.model}")
        return spice.VTH_MISMATCH[self.model] / math.sqrt(self.w * self.l * self.fingers)


def shared_size(groups: dict[str, Group]) -> MosParams:
    """The finger that every group uses; devices that must track share finger W and L."""
    if not groups:
        raise SizeError("no groups")
    items = list(groups.items())
    first_name, first = items[0]
    for name, group in items[1:]:
        if group.model != first.model:
            raise SizeError(f"group {name} is {group.model} and group {first_name} "
                            f"{first.model}; matched groups are of one flavour")
        if (group.w, group.l) != (first.w, first.l):
            raise SizeError(f"group {name} has fingers of W {group.w} x L {group.l} um and group "
                            f"{first_name} W {first.w} x L {first.l} um; devices that must "
                            f"track share finger W and L")
    return check(MosParams(first.model, first.w, first.l))


def pattern_rows(pattern: str, letters) -> list[str]:
    """The rows of a pattern such as "ABBA/BAAB", one letter a drain column."""
    if not isinstance(pattern, str) or not pattern.strip("/ "):
        raise PatternError(f"empty pattern {pattern!r}")
    rows = pattern.split("/")
    if any(not row for row in rows):
        raise PatternError(f"pattern {pattern!r} has an empty row")
    unknown = sorted(set(pattern.replace("/", "")) - set(letters))
    if unknown:
        raise PatternError(f"pattern {pattern!r} names {''.join(unknown)}, which is no group "
                           f"({' '.join(letters)})")
    missing = [letter for letter in letters if letter not in pattern]
    if missing:
        raise PatternError(f"pattern {pattern!r} gives group {' '.join(missing)} no column")
    if len({len(row) for row in rows}) > 1:
        raise PatternError(f"rows of pattern {pattern!r} differ in length")
    return rows


def check_counts(groups: dict[str, Group], rows: list[str]):
    for letter, group in groups.items():
        columns = sum(row.count(letter) for row in rows)
        if group.fingers != 2 * columns:
            raise PatternError(f"group {letter} has {group.fingers} fingers, but the pattern "
                               f"gives it {columns} drain columns of two fingers")


def centroid(rows: list[str], letter: str) -> tuple[Fraction, Fraction]:
    places = [(column, row) for row, text in enumerate(rows)
              for column, other in enumerate(text) if other == letter]
    return (Fraction(sum(x for x, _ in places), len(places)),
            Fraction(sum(y for _, y in places), len(places)))


def draw_rows(layout, name: str, params: MosParams, rows: list[list[tuple[str, str]]],
              diode: tuple[str, ...] = ()) -> Drawing:
    """Rows of drain columns stacked upwards, each net joined by a met3 strap beside them.

    One row is drawn as it is. For more, drains and gates of the same layer
    alternate between the right and the left side, so that no wire passes
    another net's via stack on its own layer. The ports of a stack are the
    straps, on met3; the diode drains are joined inside each row and get none.
    """
    if len(rows) == 1:
        return mos_row(layout, name, params, rows[0], diode)
    drains = list(dict.fromkeys(drain for row in rows for _, drain in row if drain not in diode))
    gates = list(dict.fromkeys(gate for row in rows for gate, _ in row))
    if len(drains) > 2 or len(gates) > 2:
        raise SizeError(f"{name}: stacked rows join at most two drains and two gates, "
                        f"not {len(drains)} and {len(gates)}")
    for index, columns in enumerate(rows):
        row_plan(f"{name}_row{index}", params, columns, diode)
    drawn = [mos_row(layout, f"{name}_row{index}", params, columns, diode)
             for index, columns in enumerate(rows)]

    top = new_drawing(layout, name)
    placed = []
    y = 0.0
    for row in drawn:
        frame = row.bbox()
        dy = round(y - frame.y0, 3)
        placed.append(top.place(row, 0.0, dy))
        y = dy + frame.y1 + ROW_GAP
    frame = top.bbox()

    # one n-well over every row, since the rows' own wells sit closer than nwell.2a
    wells = kdb.Region(top.cell.begin_shapes_rec(top.layer_index("nwell")))
    if not wells.is_empty():
        well = wells.bbox().to_dtype(layout.dbu)
        top.rect("nwell", well.left, well.bottom, well.right, well.top)

    # straps, innermost first: drains, then gates, then the rails
    sides = {"right": [], "left": []}
    for nets in (drains, gates):
        for index, net in enumerate(nets):
            sides["right" if index % 2 == 0 else "left"].append(net)
    sides["right"].append("S")
    sides["left"].append("B")
    width = contacts.stack_footprint("met1", "met3")
    pitch = width + tech.SPACE["met3"]
    for where, nets in sides.items():
        for index, net in enumerate(nets):
            if where == "right":
                x0 = frame.x1 + STRAP_GAP + index * pitch
            else:
                x0 = frame.x0 - STRAP_GAP - width - index * pitch
            x0 = round(x0, 3)
            stacks = []
            for ports in placed:
                for port in ports.get(net, []):
                    box = port.box
                    if where == "right":
                        top.rect(port.layer, box.x0, box.y0, x0 + width, box.y1)
                    else:
                        top.rect(port.layer, x0, box.y0, box.x1, box.y1)
                    y0 = round(round((box.center[1] - width / 2) / tech.GRID) * tech.GRID, 4)
                    stack = Box(x0, y0, x0 + width, y0 + width)
                    contacts.via_stack(top, port.layer, "met3", stack)
                    stacks.append(stack)
            strap = Box(x0, stacks[0].y0, x0 + width, stacks[-1].y1)
            top.port(net, "met3", top.box("met3", strap))
    return top


def read_groups(subcircuit: netlist.Subcircuit, model: str,
                nets: dict[str, tuple[str, str, str, str]]) -> tuple[dict[str, Group], int]:
    """Join a schematic's one-finger instances into groups by their nets (D, G, S, B).

    Returns the groups by letter and the number of dummies. A group whose
    fingers differ in W or L is refused: devices that must track share them.
    """
    devices = one_finger_devices(subcircuit, model)
    found = {letter: [] for letter in nets}
    dummies = []
    bodies = {body for _, _, _, body in nets.values()}
    for device in devices:
        if device.shorted and device.nets[0] in bodies:
            dummies.append(device)
            continue
        drain, gate, source, body = device.nets
        for letter, (d, g, s, b) in nets.items():
            # Magic extracts every second finger with drain and source swapped
            if {drain, source} == {d, s} and (gate, body) == (g, b):
                found[letter].append(device)
                break
        else:
            raise netlist.NetlistError(f"{device.name}: nets {' '.join(device.nets)} belong to "
                                       f"no group of {subcircuit.name}")
    groups = {}
    for letter, fingers in found.items():
        if not fingers:
            raise netlist.NetlistError(f"{subcircuit.name}: group {letter} has no finger")
        first = fingers[0]
        size = (first.number("w"), first.number("l"))
        for device in fingers[1:]:
            if (device.number("w"), device.number("l")) != size:
                raise netlist.NetlistError(
                    f"{device.name}: W {device.number('w')} x L {device.number('l')} um, but "
                    f"{first.name} of group {letter} is W {size[0]} x L {size[1]} um; the "
                    f"fingers of a group share W and L")
        groups[letter] = Group(model, size[0], size[1], len(fingers))
    try:
        finger = shared_size(groups)
    except SizeError as error:
        raise netlist.NetlistError(f"{subcircuit.name}: {error}") from None
    for device in dummies:
        if (device.number("w"), device.number("l")) != (finger.w, finger.l):
            raise netlist.NetlistError(f"{device.name}: a dummy is W {finger.w} x L {finger.l} "
                                       f"um, as the fingers are")
    return groups, len(dummies)
