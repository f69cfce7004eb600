import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from javrin import tech
from javrin.layout import LayoutReadError, read_cell

# a tap is taken for a ring when closing its gaps up to this wide (um) surrounds other active area
GAP_MAX = 2.0

KINDS = (("ptap", "psdm"), ("ntap", "nsdm"))
METALS = ("li1", "met1")


class RingError(Exception):
    pass


@dataclass
class Ring:
    kind: str
    band: kdb.Region
    inside: kdb.Region
    gaps: dict[str, list[str]] = field(default_factory=dict)

    @property
    def closed(self) -> bool:
        return not any(self.gaps.values())

    def line(self, number: int) -> str:
        if self.closed:
            return f"ring {number} ({self.kind}) closed"
        places = [f"{layer} {place}" for layer, found in self.gaps.items() for place in found]
        return f"ring {number} ({self.kind}) open: " + ", ".join(places)


def flat(layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    layer = tech.LAYERS[name]
    index = layout.find_layer(layer.gds, layer.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def hull(polygon: kdb.Polygon) -> kdb.Region:
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def holes(region: kdb.Region) -> kdb.Region:
    found = kdb.Region()
    for polygon in region.each():
        found += hull(polygon) - kdb.Region(polygon)
    return found.merged()


def closing(region: kdb.Region, reach: int) -> kdb.Region:
    return region.sized(reach).sized(-reach, 0)


def surrounds(region: kdb.Region, active: kdb.Region) -> bool:
    """True when some hole of region holds part of active."""
    return not (holes(region) & active).is_empty()


def centre(box: kdb.Box, unit: float) -> str:
    x, y = box.center().x * unit, box.center().y * unit
    return f"gap at ({round(x, 4):g}, {round(y, 4):g})"


def gaps(shapes: kdb.Region, band: kdb.Region, active: kdb.Region, reach: int,
         unit: float) -> list[str]:
    """Where shapes, cut to the ring's band, fail to loop round active.

    A gap up to GAP_MAX wide is the piece that closing adds across the loop,
    from its inside to its outside. A wider gap is what stays uncovered of
    the band when the shapes are grown by half GAP_MAX. Closing also fills
    an inside narrower than GAP_MAX, and then bridges nothing across, so
    there the shapes are grown by less until the gap shows apart from the
    slivers of band along them. Grown by nothing, the band left is the gap.
    """
    on_band = shapes & band
    if on_band.is_empty():
        return ["missing"]
    if surrounds(on_band, active):
        return []
    closed = closing(on_band, reach)
    if surrounds(closed, active):
        inside = holes(closed).interacting(active)
        outside = kdb.Region(closed.bbox().enlarged(reach, reach))
        for polygon in closed.each():
            outside -= hull(polygon)
        pieces = (closed - on_band).merged()
        across = pieces.sized(1).interacting(inside).interacting(outside)
        if not across.is_empty():
            return [centre(piece.bbox(), unit) for piece in across.each()]
    uncovered = (band - on_band.sized(reach)).merged()
    while uncovered.is_empty():
        reach //= 2
        uncovered = (band - on_band.sized(reach)).merged()
    return [centre(piece.bbox(), unit) for piece in uncovered.each()]


def find_rings(layout: kdb.Layout, cell: kdb.Cell) -> list[Ring]:
    """Every guard ring in the cell, flattened, with the gaps of each.

    A ring is found from its tap. Each implant's tap is taken on its own, so
    a p-tap ring and an n-tap ring next to each other stay two rings. A tap
    piece is a ring when it holds other active area (diffusion or tap) in a
    hole, or when it does so after its gaps up to GAP_MAX are closed. Several
    tap pieces that hold active area only together, gaps closed, are one ring
    too, unless that active area lies inside a ring found already. A tap
    without a hole round active area, such as the MOS generator's straight
    body tie, is no ring.
    """
    unit = layout.dbu
    reach = int(round(GAP_MAX / 2 / unit))
    tap = flat(layout, cell, "tap")
    active = (flat(layout, cell, "diff") + tap).merged()
    metals = {name: flat(layout, cell, name) for name in METALS}

    rings = []
    for kind, implant in KINDS:
        own = (tap & flat(layout, cell, implant)).merged()
        found = []
        for polygon in own.each():
            piece = kdb.Region(polygon)
            band = piece if surrounds(piece, active) else closing(piece, reach)
            inside = holes(band) & active
            if not inside.is_empty():
                found.append(Ring(kind, band, inside))
        taken = kdb.Region()
        for ring in found:
            taken += ring.inside
        for polygon in closing(own, reach).each():
            band = kdb.Region(polygon)
            inside = holes(band) & active
            if not (inside - taken).is_empty():
                found.append(Ring(kind, band, inside))
                taken += inside

        for ring in found:
            ring.gaps["tap"] = gaps(own, ring.band, ring.inside, reach, unit)
            for name in METALS:
                ring.gaps[name] = gaps(metals[name], ring.band, ring.inside, reach, unit)
        rings += found

    rings.sort(key=lambda ring: (ring.band.bbox().bottom, ring.band.bbox().left))
    return rings


def ring_count(text: str) -> int:
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of rings, at least 1")
    return count


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.ringcheck",
                                     description="guard-ring continuity of one cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--rings", type=ring_count, metavar="N",
                        help="the number of rings the cell must hold")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_cell(args.gds, args.cell)
        rings = find_rings(layout, cell)
    except (RingError, LayoutReadError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not rings and args.rings is None:
        print(f"error: {args.cell} has no guard ring", file=sys.stderr)
        return 2
    for number, ring in enumerate(rings, 1):
        print(ring.line(number))
    status = 0 if all(ring.closed for ring in rings) else 1

    # a ring cut wider than GAP_MAX in its tap is not found, so only its count shows it
    if args.rings is not None and len(rings) != args.rings:
        found = f"found {len(rings)} ring{'' if len(rings) == 1 else 's'}, expected {args.rings}"
        if len(rings) < args.rings:
            found += f"; a ring whose tap is open by more than {GAP_MAX:g} um is not found"
        print(f"{args.cell}: {found}")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
