import os
import sys
from pathlib import Path

from javrin.spice import SpiceError, simulate


def deck(header: str, cells: str, cell: str, channel: str, vgs: float, vds: float,
         vdd: float) -> str:
    if channel == "n":
        supplies = [f"Vg g 0 {vgs}", f"Vd d 0 {vds}", "Vs s 0 0", "Vb b 0 0"]
    else:
        supplies = [f"Vg g 0 {vdd - vgs}", f"Vd d 0 {vdd - vds}", f"Vs s 0 {vdd}", f"Vb b 0 {vdd}"]
    return "\n".join([
        f"* drain current of {cell}",
        f".include {header}",
        f".include {cells}",
        *supplies,
        f"Xdut d g s b {cell}",
        ".control",
        "op",
        "let id_ua = abs(i(Vd)) * 1e6",
        "print id_ua",
        ".endc",
        ".end",
    ]) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) != 4 or argv[1] not in ("n", "p"):
        print("usage: drain_current.py CELL n|p VGS VDS", file=sys.stderr)
        return 2
    cell, channel = argv[0], argv[1]
    try:
        vgs, vds = float(argv[2]), float(argv[3])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        extracted = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: bad argument or environment: {error}", file=sys.stderr)
        return 2
    schematic = Path("netlists", f"{cell}.spice").resolve()
    if not schematic.is_file():
        print(f"error: no schematic netlist {schematic}", file=sys.stderr)
        return 2

    # both views define the same subcircuit, so each runs in a deck of its own
    currents = {}
    try:
        for view, cells in (("extracted", extracted), ("schematic", schematic)):
            result = simulate(deck(str(header), str(cells), cell, channel, vgs, vds, vdd),
                              folder / view)
            if "id_ua" not in result.values:
                raise SpiceError(f"{result.folder}: no id_ua printed")
            currents[view] = result.values["id_ua"]
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if currents["schematic"] <= 0:
        print(f"error: schematic current {currents['schematic']} uA is not positive", file=sys.stderr)
        return 1

    error_pct = abs(currents["extracted"] - currents["schematic"]) / currents["schematic"] * 100
    print(f"id_extracted_ua = {currents['extracted']:.6g}")
    print(f"id_schematic_ua = {currents['schematic']:.6g}")
    print(f"error_pct = {error_pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
