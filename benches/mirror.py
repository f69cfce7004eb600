import math
import os
import sys
from pathlib import Path

from javrin import netlist
from javrin.composites.matched import read_groups
from javrin.spice import SpiceError, simulate

USAGE = "usage: mirror.py CELL IIN_UA VOUT"

# input current steps either side of the bias, for the output's gm/I
STEP = 0.01
NETS = {"IN": "in", "OUT": "out", "S": "0", "B": "0"}


def deck(header: Path, cells: Path, cell: str, order: list[str], current: float,
         vout: float) -> str:
    lines = [
        f"* mirror ratio of {cell}",
        f".include {header}",
        f".include {cells}",
        f"Iin 0 in DC {current:.6g}",
        f"Vout out 0 {vout:.6g}",
        f"Xdut {' '.join(NETS[port] for port in order)} {cell}",
        ".control",
    ]
    # one run is one mismatch sample, so the steps alter the source and keep the die
    for name, scale in (("mid", 1.0), ("low", 1 - STEP), ("high", 1 + STEP)):
        lines += [f"alter iin dc = {current * scale:.6g}", "op",
                  f"let iout_{name} = -i(vout)", f"let vin_{name} = v(in)",
                  f"print iout_{name}", f"print vin_{name}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def vth_spread(groups: dict) -> float:
    """Threshold mismatch of input and output added in quadrature, in V."""
    return math.sqrt(sum(group.vth_sigma ** 2 for group in groups.values()))


def figures(values: dict[str, float], current: float) -> dict[str, float]:
    missing = [f"{figure}_{name}" for figure in ("iout", "vin") for name in ("mid", "low", "high")
               if f"{figure}_{name}" not in values]
    if missing:
        raise SpiceError(f"not printed: {' '.join(missing)}")
    if values["iout_mid"] <= 0:
        raise SpiceError(f"the output carries {values['iout_mid']} A, no current")
    swing = values["vin_high"] - values["vin_low"]
    if swing <= 0:
        raise SpiceError("the input voltage does not rise with the input current")
    return {
        "ratio": values["iout_mid"] / current,
        "gm_over_id": (values["iout_high"] - values["iout_low"]) / swing / values["iout_mid"],
    }


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        current = float(argv[1]) * 1e-6
        vout = float(argv[2])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        extracted = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        sample = os.environ.get("SIGNOFF_SEED", "") != ""
        if not current > 0 or not 0 < vout < 5:
            raise ValueError("the input current must be positive and VOUT between 0 and 5 V")
        schematic = Path("netlists", f"{cell}.spice").resolve()
        subcircuit = netlist.read(schematic, cell)
        model = subcircuit.instances[0].model.removeprefix(netlist.KIT_PREFIX) \
            if subcircuit.instances else ""
        groups, _ = read_groups(subcircuit, model, {"A": ("IN", "IN", "S", "B"),
                                                    "B": ("OUT", "IN", "S", "B")})
        spread = vth_spread(groups)
        texts = {view: deck(header, path, cell, netlist.ports(path, cell, NETS), current, vout)
                 for view, path in (("extracted", extracted), ("schematic", schematic))}
    except (KeyError, ValueError, OSError) as error:
        print(f"error: bad argument, environment or netlist: {error}", file=sys.stderr)
        return 2

    # both views always run, but a mismatch sample draws each in its own instance order,
    # so the views are compared one to one only at corners
    results = {}
    try:
        for view, text in texts.items():
            results[view] = figures(simulate(text, folder / view).values, current)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ratio = results["extracted"]["ratio"]
    reference = results["schematic"]["ratio"]
    gm_over_id = results["extracted"]["gm_over_id"]
    print(f"ratio = {ratio:.8g}")
    print(f"ratio_schematic = {reference:.8g}")
    if not sample:
        print(f"ratio_error_pct = {(ratio - reference) / reference * 100:.6g}")
    print(f"gm_over_id = {gm_over_id:.6g}")
    print(f"sigma_hand = {ratio * gm_over_id * spread:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
