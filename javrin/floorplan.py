import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from javrin.cells.build import CELLS
from javrin.layout import new_layout
from javrin.netlist import NetlistError
from javrin.tech import GRID

PLAN = Path("design/floorplan.toml")
PENDING = Path("signoff/pending")
LIMITS = Path("signoff/tsens.limits.toml")
DRAWING = Path("doc/floorplan.svg")
KEYS = ("cell", "width", "height", "x", "y", "how")
NONE = "none"

# a block without a cell passes while the canceler is listed as unbuilt
UNDRAWN = "unbuilt:cell:tsens_canceler"


def row_key(block: str) -> str:
    return f"unbuilt:slot:{block}"


class FloorplanError(ValueError):
    pass


def units(value: float) -> int:
    """A length on the grid, in grid steps."""
    return round(value / GRID)


def steps_up(value: float) -> int:
    """A drawn length rounded up to the grid, in grid steps."""
    return math.ceil(value / GRID - 1e-3)


@dataclass(frozen=True)
class Slot:
    block: str
    cell: str | None
    width: float
    height: float
    x: float
    y: float
    how: str

    @property
    def area(self) -> float:
        return self.width * self.height

    def steps(self) -> tuple[int, int, int, int]:
        return units(self.x), units(self.y), units(self.x + self.width), units(self.y + self.height)


@dataclass(frozen=True)
class Plan:
    width: float
    height: float
    ring: float
    slots: tuple[Slot, ...]

    @property
    def area(self) -> float:
        return self.width * self.height

    @property
    def channels(self) -> float:
        return self.area - sum(slot.area for slot in self.slots)


@dataclass(frozen=True)
class Verdict:
    slot: Slot
    drawn: tuple[float, float] | None = None
    error: str | None = None

    @property
    def fits(self) -> bool:
        if self.drawn is None:
            return False
        width, height = self.drawn
        return (steps_up(width) <= units(self.slot.width)
                and steps_up(height) <= units(self.slot.height))

    def line(self) -> str:
        slot = self.slot
        size = f"slot {slot.width:g} x {slot.height:g} um, {slot.area:.0f} um2"
        if self.drawn is None:
            drawn = "not drawn" if self.error is None else "cannot draw"
            return f"{slot.block:16} {slot.cell or NONE:16} {drawn:38} {size}"
        width, height = self.drawn
        drawn = f"drawn {width:g} x {height:g} um, {width * height:.0f} um2"
        return (f"{slot.block:16} {slot.cell:16} {drawn:38} {size:34} "
                f"{'fits' if self.fits else 'overflows'}")


# reading

def core_limit(path: Path = LIMITS) -> float:
    data = read_toml(path)
    for row in data.get("spec", []):
        if row.get("name") == "core_area":
            return float(row["max"])
    raise FloorplanError(f"{path}: no core_area row")


def read_toml(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"no file {path}")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FloorplanError(f"{path}: not readable TOML: {error}") from None


def length(table: dict, key: str, where: str, least: float = 0.0) -> float:
    if key not in table:
        raise FloorplanError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FloorplanError(f"{where} {key} = {value!r} is not a number")
    if value < least:
        raise FloorplanError(f"{where} {key} = {value:g} is below {least:g}")
    if abs(units(value) * GRID - value) > 1e-9:
        raise FloorplanError(f"{where} {key} = {value:g} is off the {GRID:g} um grid")
    return float(value)


def text(table: dict, key: str, where: str) -> str:
    if key not in table:
        raise FloorplanError(f"{where} has no {key}")
    if not isinstance(table[key], str) or not table[key]:
        raise FloorplanError(f"{where} {key} = {table[key]!r} is not a name")
    return table[key]


def slot_of(block: str, table: dict) -> Slot:
    where = f"[{block}]"
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise FloorplanError(f"{where} has unknown keys {', '.join(unknown)}")
    cell = text(table, "cell", where)
    slot = Slot(block, None if cell == NONE else cell, length(table, "width", where),
                length(table, "height", where), length(table, "x", where),
                length(table, "y", where), text(table, "how", where))
    if slot.width == 0 or slot.height == 0:
        raise FloorplanError(f"{where} has no area")
    return slot


def load(path: Path = PLAN, limit: float | None = None) -> Plan:
    data = read_toml(path)
    limit = core_limit() if limit is None else limit
    box = data.get("box")
    if not isinstance(box, dict):
        raise FloorplanError(f"{path} has no [box]")
    for key, table in data.items():
        if key not in ("box", "ring") and not isinstance(table, dict):
            raise FloorplanError(f"{path}: {key} is neither ring nor a block's table")
    plan = Plan(length(box, "width", "[box]"), length(box, "height", "[box]"),
                length(data, "ring", str(path)),
                tuple(slot_of(block, table) for block, table in data.items()
                      if block not in ("box", "ring")))
    if units(plan.width) * units(plan.height) > round(limit / GRID ** 2):
        raise FloorplanError(f"the box takes {plan.area:.3f} um2, over the {limit:g} um2 limit")
    if not plan.slots:
        raise FloorplanError(f"{path} has no slots")

    # every slot inside the box
    for slot in plan.slots:
        x0, y0, x1, y1 = slot.steps()
        if x1 > units(plan.width) or y1 > units(plan.height):
            raise FloorplanError(f"{slot.block} reaches {slot.x + slot.width:g}, "
                                 f"{slot.y + slot.height:g}, outside the box")

    # neighbours overlap by one ring at most
    ring = units(plan.ring)
    for index, first in enumerate(plan.slots):
        for second in plan.slots[index + 1:]:
            a, b = first.steps(), second.steps()
            across = min(a[2], b[2]) - max(a[0], b[0])
            up = min(a[3], b[3]) - max(a[1], b[1])
            if min(across, up) > ring:
                raise FloorplanError(f"{first.block} and {second.block} overlap by "
                                     f"{min(across, up) * GRID:g} um, more than a ring's "
                                     f"{plan.ring:g} um")
    return plan


def pending_keys(path: Path = PENDING) -> set[str]:
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"no file {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FloorplanError(f"{path}: not readable: {error}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")}


# comparing

@cache
def measure(cell: str) -> tuple[float, float]:
    if cell not in CELLS:
        raise FloorplanError(f"no generator for cell {cell}")
    try:
        box = CELLS[cell](new_layout()).bbox()
    except (ValueError, OSError, NetlistError) as error:
        raise FloorplanError(f"cannot draw {cell}: {error}") from None
    return box.width, box.height


def compare(plan: Plan, sizes=None) -> list[Verdict]:
    sizes = sizes or measure
    verdicts = []
    for slot in plan.slots:
        try:
            verdicts.append(Verdict(slot, None if slot.cell is None else sizes(slot.cell)))
        except FloorplanError as error:
            verdicts.append(Verdict(slot, error=str(error)))
    return verdicts


def problems(verdicts: list[Verdict], keys: set[str]) -> list[str]:
    """Overflows that signoff/pending does not list, and rows that list no overflow."""
    found = []
    blocks = {verdict.slot.block for verdict in verdicts}
    for verdict in verdicts:
        block, listed = verdict.slot.block, row_key(verdict.slot.block) in keys
        if verdict.error is not None:
            found.append(f"{block}: {verdict.error}")
        elif verdict.drawn is None:
            if not listed and UNDRAWN not in keys:
                found.append(f"{block} has no cell and no row {row_key(block)}")
        elif not verdict.fits and not listed:
            found.append(f"{block} overflows its slot and {row_key(block)} is not pending")
        elif verdict.fits and listed:
            found.append(f"{block} fits its slot, so {row_key(block)} is stale")
    for key in sorted(keys):
        if key.startswith(row_key("")) and key.removeprefix(row_key("")) not in blocks:
            found.append(f"{key} names no block of the floorplan")
    return found


# drawing

SIZE = 800
MARGIN = 20
FONT = 11


def svg(plan: Plan, source: Path = PLAN) -> str:
    scale = SIZE / max(plan.width, plan.height)
    width, height = plan.width * scale, plan.height * scale

    def place(x: float, y: float) -> tuple[float, float]:
        return MARGIN + x * scale, MARGIN + height - y * scale

    lines = [f"<!-- generated by python -m javrin.floorplan draw from {source.as_posix()} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width + 2 * MARGIN:.0f}" '
             f'height="{height + 2 * MARGIN + 2 * FONT:.0f}" font-family="sans-serif" '
             f'font-size="{FONT}" text-anchor="middle">']
    for slot in plan.slots:
        left, top = place(slot.x, slot.y + slot.height)
        dash = ' stroke-dasharray="6 3"' if slot.cell is None else ""
        centre_x, centre_y = left + slot.width * scale / 2, top + slot.height * scale / 2
        lines += [f'<rect x="{left:.2f}" y="{top:.2f}" width="{slot.width * scale:.2f}" '
                  f'height="{slot.height * scale:.2f}" fill="#dde6f0" fill-opacity="0.8" '
                  f'stroke="#203040" stroke-width="1"{dash}/>',
                  f'<text x="{centre_x:.2f}" y="{centre_y - 2:.2f}">{slot.block}</text>',
                  f'<text x="{centre_x:.2f}" y="{centre_y + FONT:.2f}">{slot.area:.0f} um2</text>']
    lines += [f'<rect x="{MARGIN}" y="{MARGIN}" width="{width:.2f}" height="{height:.2f}" '
              f'fill="none" stroke="black" stroke-width="2"/>',
              f'<text x="{MARGIN + width / 2:.2f}" y="{MARGIN + height + 1.5 * FONT:.2f}">'
              f'box {plan.width:g} x {plan.height:g} um, {plan.area:.0f} um2, '
              f'channels {plan.channels:.0f} um2</text>',
              "</svg>"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.floorplan")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("draw", help=f"write {DRAWING} from the floorplan")
    drawing.add_argument("--plan", type=Path, default=PLAN)
    drawing.add_argument("--output", type=Path, default=DRAWING)
    checking = commands.add_parser("check", help="compare each drawn block with its slot")
    checking.add_argument("--plan", type=Path, default=PLAN)
    checking.add_argument("--pending", type=Path, default=PENDING)
    args = parser.parse_args(argv)
    try:
        plan = load(args.plan)
        if args.command == "draw":
            args.output.write_text(svg(plan, args.plan))
            print(f"wrote {args.output}")
            return 0
        keys = pending_keys(args.pending)
        verdicts = compare(plan)
    except (FloorplanError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for verdict in verdicts:
        print(verdict.line())
    print(f"box {plan.width:g} x {plan.height:g} um, {plan.area:.0f} um2, slots "
          f"{plan.area - plan.channels:.0f} um2, channels {plan.channels:.0f} um2")
    found = problems(verdicts, keys)
    for problem in found:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
