import os
import sys
from pathlib import Path

from javrin import netlist
from javrin.spice import SpiceError, simulate

USAGE = "usage: follower.py CELL VS VGS"


def deck(header: Path, cells: Path, cell: str, source: float, gate: float, vdd: float) -> str:
    return "\n".join([
        f"* native follower bias of {cell}",
        f".include {header}",
        f".include {cells}",
        f"Vd d 0 {vdd!r}",
        f"Vg g 0 {gate!r}",
        f"Vs s 0 {source!r}",
        "Vb b 0 0",
        f"Xdut d g s b {cell}",
        ".control",
        "op",
        "let id_ua = -i(Vd) * 1e6",
        "print id_ua",
        ".endc",
        ".end",
    ]) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        source, vgs = float(argv[1]), float(argv[2])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        extracted = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: bad argument or environment: {error}", file=sys.stderr)
        return 2

    # source and gate stay between the rails, and the drain at VDD above both
    gate = round(source + vgs, 9)
    if not 0 <= source < vdd or not 0 <= gate < vdd:
        print(f"error: source {source} V and gate {gate} V must lie from 0 V to below "
              f"VDD {vdd} V", file=sys.stderr)
        return 2
    schematic = Path("netlists", f"{cell}.spice").resolve()
    try:
        for path in (schematic, extracted):
            netlist.ports(path, cell)
    except netlist.NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    currents = {}
    try:
        for name, cells in (("extracted", extracted), ("schematic", schematic)):
            result = simulate(deck(header, cells, cell, source, gate, vdd), folder / name)
            if "id_ua" not in result.values:
                raise SpiceError(f"{result.folder}: no id_ua printed")
            currents[name] = result.values["id_ua"]
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not currents["schematic"] > 0:
        print(f"error: the schematic carries {currents['schematic']} uA into its drain",
              file=sys.stderr)
        return 1

    error_pct = (currents["extracted"] - currents["schematic"]) / currents["schematic"] * 100
    print(f"id_extracted_ua = {currents['extracted']:.8g}")
    print(f"id_schematic_ua = {currents['schematic']:.8g}")
    print(f"error_pct = {error_pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
