import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from javrin.layout import LayoutReadError


@dataclass
class Flat:
    top: str
    dbu: float
    regions: dict[tuple[int, int], kdb.Region]
    labels: set[tuple]


def flatten(path: Path) -> Flat:
    if not path.is_file():
        raise LayoutReadError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutReadError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutReadError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    regions, labels = {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[key] = region
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            labels.add((*key, text.string, text.x, text.y))
    return Flat(top.name, layout.dbu, regions, labels)


def differences(before: Path, after: Path) -> list[str]:
    """What differs between two layouts: the XOR of every layer, the labels, the top cell."""
    old, new = flatten(before), flatten(after)
    found = []
    if (old.top, old.dbu) != (new.top, new.dbu):
        found.append(f"top cell {old.top} at {old.dbu} um against {new.top} at {new.dbu} um")
    for key in sorted(set(old.regions) | set(new.regions)):
        xor = old.regions.get(key, kdb.Region()) ^ new.regions.get(key, kdb.Region())
        if not xor.is_empty():
            found.append(f"layer {key[0]}/{key[1]}: {xor.count()} shapes in the XOR")
    for label in sorted(old.labels ^ new.labels):
        found.append(f"label {label[2]} on {label[0]}/{label[1]} at {label[3]}, {label[4]} "
                     f"only in {'the first' if label in old.labels else 'the second'}")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.gdsdiff",
                                     description="XOR the layouts of two folders, cell by cell")
    parser.add_argument("before", type=Path)
    parser.add_argument("after", type=Path)
    args = parser.parse_args(argv)
    paths = sorted(args.before.glob("*.gds"))
    if not paths:
        print(f"error: no GDS in {args.before}", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            found = differences(path, args.after / path.name)
        except LayoutReadError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        print(f"{path.stem}: {'same' if not found else 'differs'}")
        for line in found:
            print(f"  {line}")
        status |= bool(found)
    return status


if __name__ == "__main__":
    sys.exit(main())
