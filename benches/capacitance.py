import math
import os
import sys
from pathlib import Path

from javrin import netlist
from javrin.spice import SpiceError, by_setting, simulate

USAGE = "usage: capacitance.py CELL typ=FF high=FF low=FF   (hand values by $SIGNOFF_CAP)"

FREQUENCY = 1e6
# a larger in-phase current means the plates leak or a resistor stands between them
LOSS_MAX = 0.01


def deck(header: Path, cells: Path, cell: str) -> str:
    return "\n".join([
        f"* capacitance of {cell}",
        f".include {header}",
        f".include {cells}",
        "Vdrive drive 0 dc 0 ac 1",
        "Vsense sense 0 dc 0",
        f"Xdut drive sense {cell}",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c_ff = imag(i(Vsense)) / (2 * pi * {FREQUENCY:g}) * 1e15",
        "let loss = abs(real(i(Vsense)) / imag(i(Vsense)))",
        "print c_ff",
        "print loss",
        ".endc",
        ".end",
    ]) + "\n"


def capacitance(header: Path, cells: Path, cell: str, folder: Path) -> float:
    """Capacitance in fF from the first port to the second, each other node held at ground."""
    result = simulate(deck(header, cells, cell), folder)
    for figure in ("c_ff", "loss"):
        if figure not in result.values:
            raise SpiceError(f"{result.folder}: no {figure} printed")
    value, loss = result.values["c_ff"], result.values["loss"]
    if not value > 0:
        raise SpiceError(f"{result.folder}: {cells.name} gives {value:.6g} fF, not a capacitance")
    if loss > LOSS_MAX:
        raise SpiceError(f"{result.folder}: {cells.name} carries an in-phase current "
                         f"{loss:.3g} of the capacitive one (at most {LOSS_MAX})")
    return value


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        hand = by_setting(argv[1:], os.environ["SIGNOFF_CAP"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        extracted = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as error:
        print(f"error: environment lacks {error}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"error: bad hand values: {error}", file=sys.stderr)
        print(USAGE, file=sys.stderr)
        return 2
    schematic = Path("netlists", f"{cell}.spice").resolve()
    try:
        ports = netlist.read(schematic, cell).ports
        if len(ports) != 2:
            raise netlist.NetlistError(f"{schematic}: {cell} has {len(ports)} ports; "
                                       f"a capacitor has two")
        if not extracted.is_file():
            raise OSError(f"no extracted netlist {extracted}")
        netlist.ports(extracted, cell)
    except (OSError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    try:
        measured = capacitance(header, extracted, cell, folder / "extracted")
        reference = capacitance(header, schematic, cell, folder / "schematic")
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    error_pct = (measured - reference) / reference * 100
    if not math.isfinite(error_pct):
        print("error: the capacitance is not finite", file=sys.stderr)
        return 1
    print(f"c_ff = {measured:.8g}")
    print(f"c_schematic_ff = {reference:.8g}")
    print(f"error_pct = {error_pct:.6g}")
    print(f"c_hand_ff = {hand:.8g}")
    print(f"hand_error_pct = {(measured - hand) / hand * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
