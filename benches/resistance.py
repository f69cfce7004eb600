import math
import os
import sys
from pathlib import Path

from javrin import netlist
from javrin.devices.resistor import MISMATCH, is_resistor, segment_of
from javrin.spice import SpiceError, by_setting, simulate

USAGE = """usage: resistance.py value CELL typ=OHMS high=OHMS low=OHMS   (ports P M B; hand values by $SIGNOFF_RES)
       resistance.py ratio CELL              (ports A1 A2 B1 B2 VSS; ratio is B over A)"""

# small against the kit's voltage and substrate coefficients, which move R by parts in 1e6 here
DRIVE = 1e-3

PORTS = {
    "value": {"P": "p", "M": "0", "B": "0"},
    "ratio": {"A1": "a1", "A2": "0", "B1": "b1", "B2": "0", "VSS": "0"},
}
DRIVEN = {"value": ("p",), "ratio": ("a1", "b1")}


def deck(header: Path, cells: Path, cell: str, mode: str, order: list[str]) -> str:
    lines = [
        f"* resistance of {cell}",
        f".include {header}",
        f".include {cells}",
        ".options reltol=1e-9 abstol=1e-18",
        *[f"V{node} {node} 0 {DRIVE!r}" for node in DRIVEN[mode]],
        f"Xdut {' '.join(PORTS[mode][port] for port in order)} {cell}",
        ".control",
        "op",
    ]
    for node in DRIVEN[mode]:
        lines += [f"let r_{node} = {DRIVE!r} / (-i(V{node}))", f"print r_{node}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def resistances(values: dict, mode: str) -> dict[str, float]:
    found = {}
    for node in DRIVEN[mode]:
        key = f"r_{node}"
        if key not in values:
            raise SpiceError(f"not printed: {key}")
        if not (values[key] > 0 and math.isfinite(values[key])):
            raise SpiceError(f"{key} = {values[key]}: no current flows")
        found[node] = values[key]
    return found


def units(subcircuit: netlist.Subcircuit, first: str, second: str) -> list[netlist.Instance]:
    """The resistors met on the way from first to second, never past second."""
    found = []
    reached = {first}
    grown = True
    while grown:
        grown = False
        for instance in subcircuit.instances:
            ends = set(instance.nets[:2])
            if instance in found or not is_resistor(instance) or not ends & reached:
                continue
            found.append(instance)
            reached |= ends - {second}
            grown = True
    if not any(second in instance.nets[:2] for instance in found):
        raise ValueError(f"{subcircuit.name}: no resistor path from {first} to {second}")
    return found


def relative_sigma(subcircuit: netlist.Subcircuit, first: str, second: str) -> float:
    """The kit's body mismatch of equal units that carry equal currents, over their count."""
    found = units(subcircuit, first, second)
    sizes = {segment_of(instance) for instance in found}
    if len(sizes) != 1:
        raise ValueError(f"{subcircuit.name}: units from {first} to {second} differ in size")
    size = sizes.pop()
    return MISMATCH / math.sqrt(size.w * size.l * len(found))


def main(argv: list[str]) -> int:
    if not argv or argv[0] not in PORTS or len(argv) != {"value": 5, "ratio": 2}[argv[0]]:
        print(USAGE, file=sys.stderr)
        return 2
    mode, cell = argv[0], argv[1]
    try:
        hand = by_setting(argv[2:], os.environ["SIGNOFF_RES"]) if mode == "value" else None
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        extracted = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        sample = os.environ.get("SIGNOFF_SEED", "") != ""
        schematic = Path("netlists", f"{cell}.spice").resolve()
        subcircuit = netlist.read(schematic, cell)
        spread = None
        if mode == "ratio":
            spread = math.hypot(relative_sigma(subcircuit, "A1", "A2"),
                                relative_sigma(subcircuit, "B1", "B2"))
        texts = {view: deck(header, path, cell, mode, netlist.ports(path, cell, PORTS[mode]))
                 for view, path in (("extracted", extracted), ("schematic", schematic))}
    except (KeyError, ValueError, OSError) as error:
        print(f"error: bad argument, environment or netlist: {error}", file=sys.stderr)
        return 2

    results = {}
    try:
        for view, text in texts.items():
            results[view] = resistances(simulate(text, folder / view).values, mode)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    extracted_r, schematic_r = results["extracted"], results["schematic"]
    if mode == "value":
        value, reference = extracted_r["p"], schematic_r["p"]
        print(f"r_ohm = {value:.8g}")
        print(f"r_schematic_ohm = {reference:.8g}")
        print(f"r_hand_ohm = {hand:.8g}")
        print(f"error_pct = {(value - reference) / reference * 100:.6g}")
        print(f"hand_error_pct = {(value - hand) / hand * 100:.6g}")
        return 0

    # a mismatch sample draws each view in its own instance order, so the views
    # are compared one to one only at corners
    ratio = extracted_r["b1"] / extracted_r["a1"]
    reference = schematic_r["b1"] / schematic_r["a1"]
    print(f"r_a_ohm = {extracted_r['a1']:.8g}")
    print(f"r_b_ohm = {extracted_r['b1']:.8g}")
    print(f"ratio = {ratio:.8g}")
    print(f"ratio_schematic = {reference:.8g}")
    if not sample:
        print(f"ratio_error_pct = {(ratio - reference) / reference * 100:.6g}")
    print(f"sigma_hand = {ratio * spread:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
