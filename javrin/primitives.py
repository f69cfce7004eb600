import argparse
import sys
from pathlib import Path

from javrin.composites import matched_cells, passive_cells, ring_cells
from javrin.devices import mos_cells, native_cells
from javrin.layout import new_layout, write_gds

BUILDERS = {
    **{name: (lambda layout, name=name, model=model: mos_cells.mos_cell(layout, name, model))
       for name, model in mos_cells.MOS_CELLS.items()},
    "prim_via_stack": lambda layout: mos_cells.via_stack_cell(layout, "prim_via_stack"),
    **ring_cells.CELLS,
    **matched_cells.CELLS,
    **passive_cells.CELLS,
    **native_cells.CELLS,
}


def build(name: str, output: Path) -> Path:
    layout = new_layout()
    drawing = BUILDERS[name](layout)
    output.mkdir(parents=True, exist_ok=True)
    path = output / f"{name}.gds"
    write_gds(drawing, str(path))
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.primitives")
    parser.add_argument("output", help="folder for the GDS files")
    parser.add_argument("cells", nargs="*", help=f"default: {' '.join(BUILDERS)}")
    args = parser.parse_args(argv)
    for name in args.cells or BUILDERS:
        if name not in BUILDERS:
            print(f"error: no primitive test cell {name}", file=sys.stderr)
            return 2
        try:
            build(name, Path(args.output))
        except (ValueError, OSError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
