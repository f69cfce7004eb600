import math
import os
import sys
from pathlib import Path

from javrin import netlist
from javrin.composites.matched import read_groups
from javrin.spice import SpiceError, simulate

USAGE = "usage: pair_offset.py CELL VGATE VDRAIN"

NETS = {"DA": "da", "GA": "ga", "DB": "db", "GB": "gb", "S": "0", "B": "0"}
# V/A of the loop that moves GB until both drains carry the same current; with a
# gm of about 100 uA/V this leaves 1e-4 of the offset
LOOP_GAIN = 1e8
# the loop must have settled to this share of the drain current; what is left
# moves the offset by BALANCE over gm/I, under 10 uV
BALANCE = 1e-4


def deck(header: Path, cells: Path, cell: str, order: list[str], vgate: float,
         vdrain: float) -> str:
    return "\n".join([
        f"* input offset of {cell}",
        f".include {header}",
        f".include {cells}",
        f"Vga ga 0 {vgate:.6g}",
        f"Bgb gb 0 V = {vgate:.6g} + {LOOP_GAIN:g} * (i(Vdb) - i(Vda))",
        f"Vda da 0 {vdrain:.6g}",
        f"Vdb db 0 {vdrain:.6g}",
        f"Xdut {' '.join(NETS[port] for port in order)} {cell}",
        ".control",
        "op",
        "let offset_v = v(gb) - v(ga)",
        "let ida = -i(vda)",
        "let idb = -i(vdb)",
        "print offset_v",
        "print ida",
        "print idb",
        ".endc",
        ".end",
    ]) + "\n"


def figures(values: dict[str, float]) -> dict[str, float]:
    missing = [name for name in ("offset_v", "ida", "idb") if name not in values]
    if missing:
        raise SpiceError(f"not printed: {' '.join(missing)}")
    if values["ida"] <= 0 or values["idb"] <= 0:
        raise SpiceError(f"the drains carry {values['ida']} and {values['idb']} A")
    if abs(values["ida"] - values["idb"]) > BALANCE * values["ida"]:
        raise SpiceError(f"the loop left {values['ida']} and {values['idb']} A in the drains")
    return {"offset_mv": values["offset_v"] * 1e3, "id_ua": values["ida"] * 1e6}


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        vgate, vdrain = float(argv[1]), float(argv[2])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        extracted = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        if not 0 < vgate < 5 or not 0 < vdrain < 5:
            raise ValueError("VGATE and VDRAIN must lie between 0 and 5 V")
        schematic = Path("netlists", f"{cell}.spice").resolve()
        subcircuit = netlist.read(schematic, cell)
        model = subcircuit.instances[0].model.removeprefix(netlist.KIT_PREFIX) \
            if subcircuit.instances else ""
        groups, _ = read_groups(subcircuit, model, {"A": ("DA", "GA", "S", "B"),
                                                    "B": ("DB", "GB", "S", "B")})
        spread = math.sqrt(sum(group.vth_sigma ** 2 for group in groups.values()))
        texts = {view: deck(header, path, cell, netlist.ports(path, cell, NETS), vgate, vdrain)
                 for view, path in (("extracted", extracted), ("schematic", schematic))}
    except (KeyError, ValueError, OSError) as error:
        print(f"error: bad argument, environment or netlist: {error}", file=sys.stderr)
        return 2

    # a mismatch sample draws each view in its own instance order, so the two
    # offsets are never compared one to one
    results = {}
    try:
        for view, text in texts.items():
            results[view] = figures(simulate(text, folder / view).values)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {results['extracted']['offset_mv']:.6g}")
    print(f"offset_schematic_mv = {results['schematic']['offset_mv']:.6g}")
    print(f"id_ua = {results['extracted']['id_ua']:.6g}")
    print(f"sigma_hand_mv = {spread * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
