import argparse
import sys
from pathlib import Path

from javrin.cells.bias import bias_cell
from javrin.cells.calcell import calcell
from javrin.cells.opamp import opamp_cell
from javrin.cells.refdriver import refdriver_cell
from javrin.cells.trimref import trimref_cell
from javrin.layout import new_layout, write_gds
from javrin.netlist import NetlistError

CELLS = {
    "tsens_calcell_a": lambda layout: calcell(layout, "tsens_calcell_a"),
    "tsens_calcell_b": lambda layout: calcell(layout, "tsens_calcell_b"),
    "tsens_opamp": lambda layout: opamp_cell(layout, "tsens_opamp"),
    "tsens_buffer": lambda layout: opamp_cell(layout, "tsens_buffer"),
    "tsens_refdriver": lambda layout: refdriver_cell(layout, "tsens_refdriver"),
    "tsens_trimref": lambda layout: trimref_cell(layout, "tsens_trimref"),
    "tsens_bias": lambda layout: bias_cell(layout, "tsens_bias"),
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.cells.build")
    parser.add_argument("output", help="folder for the GDS files")
    parser.add_argument("cells", nargs="*", help=f"default: {' '.join(CELLS)}")
    args = parser.parse_args(argv)
    for name in args.cells or CELLS:
        if name not in CELLS:
            print(f"error: no cell {name}", file=sys.stderr)
            return 2
        try:
            layout = new_layout()
            drawing = CELLS[name](layout)
            Path(args.output).mkdir(parents=True, exist_ok=True)
            write_gds(drawing, str(Path(args.output) / f"{name}.gds"))
        except (ValueError, OSError, NetlistError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
