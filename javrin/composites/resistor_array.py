from dataclasses import dataclass

from javrin import tech
from javrin.devices import contacts
from javrin.devices.resistor import HEAD, SPACE, Segment, SizeError, check, draw_segment, implants
from javrin.layout import Box, Drawing, new_drawing

MCON = tech.CUT_RULES["mcon"]

# met1 tracks above and below each row; one height holds an mcon or a via to met2
TRACK = contacts.stack_footprint("met1", "met2")
TRACK_PITCH = round(TRACK + tech.SPACE["met2"], 4)
# met2 spines right of the array join a net's tracks in different channels
SPINE_GAP = 0.50
# rows stack with this much between the outermost shapes of their channels
ROW_GAP = SPACE


@dataclass(frozen=True)
class Resistor:
    """A named resistor of an array: its letter in the pattern and its two end nets."""

    name: str
    ends: tuple[str, str]
    parallel: bool = False


@dataclass
class Unit:
    row: int
    column: int
    resistor: str | None
    nets: tuple[str, str] = ("", "")   # bottom head, top head


def parse_pattern(pattern: str, resistors: dict[str, Resistor]) -> list[str]:
    if not isinstance(pattern, str) or not pattern:
        raise SizeError(f"array pattern must be a string of resistor letters, got {pattern!r}")
    rows = pattern.split("/")
    for row in rows:
        if not row:
            raise SizeError(f"array pattern {pattern!r} has an empty row")
        for letter in row:
            if letter not in resistors:
                raise SizeError(f"array pattern {pattern!r}: {letter!r} names no resistor "
                                f"(known: {', '.join(sorted(resistors)) or 'none'})")
    for letter in resistors:
        if letter not in pattern:
            raise SizeError(f"resistor {letter} has no unit in pattern {pattern!r}")
    return rows


def check_nets(resistors: dict[str, Resistor], dummy_net: str) -> None:
    seen = {}
    for letter, resistor in resistors.items():
        if len(letter) != 1 or resistor.name != letter:
            raise SizeError(f"resistor {resistor.name!r} must be named by one letter, "
                            f"its key {letter!r}")
        if len(resistor.ends) != 2 or resistor.ends[0] == resistor.ends[1]:
            raise SizeError(f"resistor {letter} needs two different end nets, got {resistor.ends}")
        for net in resistor.ends:
            if not isinstance(net, str) or not net or "." in net:
                raise SizeError(f"resistor {letter}: net name {net!r} is not usable")
            if net in seen or net == dummy_net:
                raise SizeError(f"net {net} ends resistor {letter} and "
                                f"{seen.get(net, 'the dummies')}; give each end its own net")
            seen[net] = letter
    if not isinstance(dummy_net, str) or not dummy_net:
        raise SizeError(f"the dummies need a net name, got {dummy_net!r}")


def assign(rows: list[str], resistors: dict[str, Resistor], dummies: int,
           dummy_net: str) -> list[list[Unit]]:
    """Every unit of every row with the nets of its heads.

    A resistor's units are taken in reading order, the first row at the
    bottom. In series, the first unit's bottom head is its first end, each
    unit joins the next at the top and then at the bottom in turn, and the
    last unit's free head is its second end. In parallel, every bottom head
    is the first end and every top head the second.
    """
    grid = []
    for row_index, row in enumerate(rows):
        letters = [None] * dummies + list(row) + [None] * dummies
        grid.append([Unit(row_index, column, letter) for column, letter in enumerate(letters)])

    for unit in (unit for row in grid for unit in row if unit.resistor is None):
        unit.nets = (dummy_net, dummy_net)
    for letter, resistor in resistors.items():
        units = [unit for row in grid for unit in row if unit.resistor == letter]
        first, second = resistor.ends
        if resistor.parallel:
            for unit in units:
                unit.nets = (first, second)
            continue
        below = first
        for index, unit in enumerate(units):
            if index == len(units) - 1:
                after = second
            else:
                after = f"{letter}.{index + 1}"
            # odd units run downwards
            unit.nets = (below, after) if index % 2 == 0 else (after, below)
            below = after
    return grid


def tracks(spans: dict[str, tuple[float, float]]) -> dict[str, int]:
    """Track index of each net's (x0, x1) span, lowest first, spans on one track met1 spacing apart."""
    ends = []
    found = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        for index, right in enumerate(ends):
            if right + tech.SPACE["met1"] <= x0 + 1e-9:
                ends[index] = x1
                found[net] = index
                break
        else:
            ends.append(x1)
            found[net] = len(ends) - 1
    return found


def resistor_array(layout, name: str, unit: Segment, pattern: str, resistors: list[Resistor],
                   dummy_net: str = "VSS", dummies: int = 1, space: float = SPACE) -> Drawing:
    """Equal units side by side in rows, each assigned to a resistor by its letter in pattern.

    Rows are separated by "/" in pattern, the first at the bottom. Every row
    has `dummies` units at each end, both heads on dummy_net. Heads are
    joined by met1 tracks over and beyond the heads above and below each
    row (an mcon where a head meets its own track); a net in more than one
    channel is joined by a met2 spine right of the array, with dummy_net's
    spine rightmost. Ports: each resistor's two ends and dummy_net, on met1,
    and dummy_net also on its met2 spine.
    """
    check(unit)
    by_letter = {}
    for resistor in resistors:
        if resistor.name in by_letter:
            raise SizeError(f"resistor {resistor.name} is given twice")
        by_letter[resistor.name] = resistor
    check_nets(by_letter, dummy_net)
    rows = parse_pattern(pattern, by_letter)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise SizeError(f"an array has at least one dummy at each end of a row, got {dummies!r}")
    if not isinstance(space, (int, float)) or space < SPACE - 1e-9 or \
            abs(space / tech.GRID - round(space / tech.GRID)) > 1e-6:
        raise SizeError(f"units must be at least {SPACE} um apart on the {tech.GRID} um grid, "
                        f"got {space!r}")
    grid = assign(rows, by_letter, dummies, dummy_net)

    pitch = round(unit.w + space, 4)
    centre = {column: column * pitch + unit.w / 2 for row in grid for column in range(len(row))}
    right = max(len(row) for row in grid) * pitch - space

    # channels: (row, 0) below a row, (row, 1) above it
    members = {}
    for row in grid:
        for item in row:
            for side, net in enumerate(item.nets):
                members.setdefault((item.row, side), {}).setdefault(net, []).append(item.column)
    channels_of = {}
    for channel, nets in members.items():
        for net in nets:
            channels_of.setdefault(net, []).append(channel)
    spined = sorted((net for net, found in channels_of.items() if len(found) > 1),
                    key=lambda net: (net == dummy_net, net))
    spine_x = {net: tech.snap(right + SPINE_GAP + index * TRACK_PITCH)
               for index, net in enumerate(spined)}

    reach = max(unit.w / 2, MCON.size / 2 + MCON.above_end)
    layout_tracks = {}
    for channel, nets in members.items():
        spans = {}
        for net, columns in nets.items():
            x0 = min(centre[column] for column in columns) - reach
            x1 = max(centre[column] for column in columns) + reach
            if net in spine_x:
                x1 = spine_x[net] + TRACK
            spans[net] = (x0, x1)
        for net, index in tracks(spans).items():
            layout_tracks[(channel, net)] = (index, spans[net])

    def depth(row: int, side: int) -> float:
        count = 1 + max(index for (channel, _), (index, _) in layout_tracks.items()
                        if channel == (row, side))
        return max(HEAD, count * TRACK_PITCH - tech.SPACE["met2"])

    # rows upwards, each body start above the last row's top channel
    drawing = new_drawing(layout, name)
    body_y = []
    y = 0.0
    for row in grid:
        if body_y:
            y = tech.snap(y + ROW_GAP + depth(row[0].row, 0))
        body_y.append(y)
        y = y + unit.l + depth(row[0].row, 1)

    heads = {}
    for row in grid:
        for item in row:
            heads[(item.row, item.column)] = draw_segment(drawing, unit, item.column * pitch,
                                                          body_y[item.row])

    # tracks, with an mcon where a head meets its own net's track
    drawn_tracks = {}
    for ((row, side), net), (index, (x0, x1)) in layout_tracks.items():
        if side == 1:
            y0 = body_y[row] + unit.l + index * TRACK_PITCH
        else:
            y0 = body_y[row] - (index + 1) * TRACK_PITCH + tech.SPACE["met2"]
        y0 = round(y0, 4)
        track = drawing.box("met1", Box(round(x0, 4), y0, round(x1, 4), round(y0 + TRACK, 4)))
        drawn_tracks.setdefault(net, []).append(track)
        for column in members[(row, side)][net]:
            head = heads[(row, column)][side]
            cut_y0 = round(y0 + (TRACK - MCON.size) / 2, 4)
            # every kit width is an even number of grid steps, so the centre is on the grid
            cut_x0 = round(centre[column] - MCON.size / 2, 4)
            drawing.rect("mcon", cut_x0, cut_y0, cut_x0 + MCON.size, cut_y0 + MCON.size)
            # a track past the head's end takes a stub of the head's li1
            if cut_y0 < head.y0:
                drawing.rect("li1", head.x0, cut_y0, head.x1, head.y0)
            if cut_y0 + MCON.size > head.y1:
                drawing.rect("li1", head.x0, head.y1, head.x1, cut_y0 + MCON.size)
        if net in spine_x:
            x = spine_x[net]
            contacts.via_stack(drawing, "met1", "met2", Box(x, y0, x + TRACK, y0 + TRACK))

    spines = {}
    for net, x in spine_x.items():
        found = drawn_tracks[net]
        spines[net] = drawing.box("met2", Box(x, min(track.y0 for track in found),
                                              x + TRACK, max(track.y1 for track in found)))

    top = max(body_y) + unit.l
    implants(drawing, Box(0.0, min(body_y) - HEAD, right, top + HEAD))

    for resistor in resistors:
        for net in resistor.ends:
            drawing.port(net, "met1", drawn_tracks[net][0])
    drawing.port(dummy_net, "met1", drawn_tracks[dummy_net][0])
    if dummy_net in spines:
        drawing.port(dummy_net, "met2", spines[dummy_net])
    return drawing
