import os
import sys
from pathlib import Path

import numpy as np

from javrin import netlist
from javrin.spice import SpiceError, simulate

USAGE = "usage: calcell.py CELL"
GRID = tuple(range(-40, 130, 5))
TEMPS = tuple(sorted(set(GRID) | {27}))


def deck(header: Path, cells: Path, cell: str, order: list[str], vdd: float) -> str:
    nets = {"VDD": "vdd", "VSS": "0", "VCM": "vcm", "OUT": "out"}
    if sorted(order) != sorted(nets):
        raise ValueError(f"{cell} has ports {' '.join(order)}, not VDD VSS VCM OUT")
    return "\n".join([
        f"* calibrated cell {cell} over temperature",
        f".include {header}",
        f".include {cells}",
        f"Vdd vdd 0 {vdd}",
        # the bias block sets VCM at half the supply
        f"Vcm vcm 0 {vdd / 2}",
        f"Xdut {' '.join(nets[port] for port in order)} {cell}",
        ".control",
        f"set temps = ( {' '.join(str(temp) for temp in TEMPS)} )",
        "let index = 0",
        "foreach t $temps",
        "option temp=$t",
        "op",
        "echo out$&index = $&v(out)",
        "let index = index + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def figures(outputs: list[float], vdd: float) -> dict[str, float]:
    if len(outputs) != len(TEMPS) or not all(np.isfinite(outputs)):
        raise ValueError(f"{len(outputs)} outputs for {len(TEMPS)} temperatures")
    values = np.array(outputs)
    grid = [index for index, temp in enumerate(TEMPS) if temp in GRID]
    slope = np.polyfit(np.array(TEMPS)[grid], values[grid], 1)[0] * 1e3
    return {
        "slope_mv_per_c": float(slope),
        "out_27_v": float(values[TEMPS.index(27)]),
        "out_min_v": float(values.min()),
        "out_max_v": float(values.max()),
        "mp4_vsd_m40_v": float(vdd - values[TEMPS.index(-40)]),
    }


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        order = netlist.ports(cells, cell)
        text = deck(header, cells, cell, order, vdd)
    except (KeyError, ValueError, OSError) as error:
        print(f"error: bad argument, environment or netlist: {error}", file=sys.stderr)
        return 2
    try:
        result = simulate(text, folder / cell)
        outputs = [result.values.get(f"out{index}") for index in range(len(TEMPS))]
        if any(value is None for value in outputs):
            raise SpiceError(f"{result.folder}: an output is missing")
        values = figures(outputs, vdd)
    except (SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
