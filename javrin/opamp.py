import argparse
import math
import sys
import tomllib
from pathlib import Path

from javrin.devices.resistor import WIDTHS
from javrin.netlist import NetlistError, ports as read_ports
from javrin.spice import VTH_MISMATCH, SpiceError, corner_lines, simulate

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
CELLS = ("tsens_opamp", "tsens_buffer")
PORTS = {
    "tsens_opamp": [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"),
                    ("OUT", "out"), ("IB", "in")],
    "tsens_buffer": [("VDD", "inout"), ("VSS", "inout"), ("IN", "in"), ("OUT", "out"),
                     ("IB", "in")],
}
# the buffer is the op-amp with its minus input on OUT
INPUTS = {"tsens_opamp": ("INP", "INN"), "tsens_buffer": ("IN", "OUT")}

# device: model, drain, gate, source, body; the pair's gates are filled in by cell
# and M2, MN2, MP2 and MC2 take the sizes of M1, MN1, MP1 and MC1
TOPOLOGY = {
    "MB1": (NFET, "IB", "IB", "VSS", "VSS"),
    "MT": (NFET, "tail", "IB", "VSS", "VSS"),
    "MB2": (NFET, "vbp", "IB", "VSS", "VSS"),
    "MB3": (NFET, "vbc", "IB", "VSS", "VSS"),
    "MB4": (NFET, "vbo", "IB", "VSS", "VSS"),
    "M1": (NFET, "x1", "plus", "tail", "VSS"),
    "M2": (NFET, "x2", "minus", "tail", "VSS"),
    "MN1": (NFET, "y1", "y2", "VSS", "VSS"),
    "MN2": (NFET, "y2", "y2", "VSS", "VSS"),
    "M5": (NFET, "OUT", "y1", "VSS", "VSS"),
    "MP1": (PFET, "x1", "vbp", "VDD", "VDD"),
    "MP2": (PFET, "x2", "vbp", "VDD", "VDD"),
    "MP3": (PFET, "vbp", "vbp", "VDD", "VDD"),
    "MP4": (PFET, "vbc", "vbc", "VDD", "VDD"),
    "MC1": (PFET, "y1", "vbc", "x1", "VDD"),
    "MC2": (PFET, "y2", "vbc", "x2", "VDD"),
    "MP5": (PFET, "vbo", "vbo", "VDD", "VDD"),
    "M6": (PFET, "OUT", "vbo", "VDD", "VDD"),
}
TWINS = {"M2": "M1", "MN2": "MN1", "MP2": "MP1", "MC2": "MC1"}
# the Miller capacitor's met3 plate sits on OUT, and RZ joins its met4 plate to y1
ZERO_NODE = "cz"
# inner nodes near their typical levels, a first guess for the benches' operating points;
# the zero resistor's two ends alike, because it carries no DC current
INNER_GUESS = {"x1": 0.85, "x2": 0.85, "y1": 0.5, "y2": 0.5, ZERO_NODE: 0.5, "tail": 0.35,
               "vbp": 0.4, "vbc": 0.25, "vbo": 0.65}


class OpampError(ValueError):
    pass


def read_design(path: Path) -> dict:
    try:
        design = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OpampError(f"cannot read {path}: {error}") from None
    bias = design.get("bias", {}).get("ib")
    if not isinstance(bias, float) or not 0 < bias < 1e-4:
        raise OpampError(f"{path}: [bias] ib = {bias!r}, not a current in A")
    for cell in CELLS:
        sizes = design.get(cell)
        if sizes is None:
            raise OpampError(f"{path}: no table [{cell}]")
        wanted = set(TOPOLOGY) - set(TWINS) | {"RZ", "CC"}
        if set(sizes) != wanted:
            raise OpampError(f"{path}: [{cell}] has {sorted(sizes)}, not {sorted(wanted)}")
        for name, size in sizes.items():
            count = 2 if name == "RZ" else 3
            if (not isinstance(size, list) or len(size) != count
                    or not all(isinstance(value, (int, float)) and value > 0 for value in size)):
                raise OpampError(f"{path}: [{cell}] {name} = {size!r}, not {count} positive numbers")
            if count == 3 and (not isinstance(size[2], int)):
                raise OpampError(f"{path}: [{cell}] {name} has {size[2]!r} fingers")
        if sizes["RZ"][0] not in WIDTHS:
            raise OpampError(f"{path}: [{cell}] RZ is {sizes['RZ'][0]} um wide, not one of the "
                             f"kit's widths {sorted(WIDTHS)}")
    return design


def nets(cell: str, device: str) -> dict:
    model, *terminals = TOPOLOGY[device]
    plus, minus = INPUTS[cell]
    named = [{"plus": plus, "minus": minus}.get(net, net) for net in terminals]
    return dict(zip("DGSB", named))


def parts(cell: str, sizes: dict) -> list:
    """Every instance of one cell: one-finger MOS, the zero resistor and the capacitors."""
    from javrin.xschem import CAPACITOR_PINS, RESISTOR_PINS, Mos, Part
    found = []
    for device in TOPOLOGY:
        w, l, fingers = sizes[TWINS.get(device, device)]
        for finger in range(fingers):
            found.append(Mos(f"{device}_{finger}", TOPOLOGY[device][0], nets(cell, device), w, l))
    width, length = sizes["RZ"]
    model = WIDTHS[width]
    found.append(Part("RZ", model, RESISTOR_PINS, {"P": ZERO_NODE, "M": "y1", "B": "VSS"},
                      {"L": f"{length:g}", "model": model, "spiceprefix": "X", "mult": "1"}))
    w, l, count = sizes["CC"]
    for index in range(count):
        found.append(Part(f"CC{index}", "cap_mim_m3_1", CAPACITOR_PINS,
                          {"c0": ZERO_NODE, "c1": "OUT"},
                          {"model": "cap_mim_m3_1", "W": f"{w:g}", "L": f"{l:g}", "MF": "1",
                           "spiceprefix": "X"}))
    return found


def write_schematics(design_path: Path, folder: Path) -> list[Path]:
    from javrin.xschem import write
    design = read_design(design_path)
    written = []
    for cell in CELLS:
        note = (f"generated by python -m javrin.opamp schematics from {design_path.as_posix()}; "
                "do not edit")
        written += write(folder, cell, PORTS[cell], parts(cell, design[cell]), note)
    return written


def hand_offset(terms: list[tuple[float, float, float]]) -> float:
    """Input offset sigma in V of a pair and the devices whose mismatch reaches its input.

    Each term is (gm over the input pair's gm, the kit's A_VT in V um, gate area in um2)
    for one device of a matched pair; both sides add, so the sum is doubled.
    """
    if not terms:
        raise OpampError("no devices")
    total = 0.0
    for reach, constant, area in terms:
        if not (reach >= 0 and constant > 0 and area > 0):
            raise OpampError(f"term {reach}, {constant}, {area} is not a gain, a constant "
                             f"and an area")
        total += (reach * constant) ** 2 / area
    return math.sqrt(2 * total)


# devices whose mismatch reaches the input, each with its twin on the other side
MATCHED = ("M1", "MP1", "MN1")
HAND_INPUT = {"tsens_opamp": 0.85, "tsens_buffer": 0.80}


def hand_table(design_path: Path, netlists: Path) -> dict:
    """Each matched device's gm over the pair's at tt and 27 C in unity gain, its line of
    input offset from the kit's constants, and the sum, by cell."""
    design = read_design(design_path)
    tables = {}
    for cell in CELLS:
        sizes = design[cell]
        ports = {"INP": "inp", "IN": "inp", "INN": "out", "OUT": "out", "IB": "ib", "VDD": "vdd",
                 "VSS": "0"}
        order = read_ports(netlists / f"{cell}.spice", cell, [port for port, _ in PORTS[cell]])
        lines = ["* matched devices' gm", *corner_lines("tt"),
                 f".include {(netlists / f'{cell}.spice').resolve()}", ".temp 27", "Vdd vdd 0 1.2", f"Vin inp 0 {HAND_INPUT[cell]}", "Vib vib 0 1.2",
                 f"Iib vib ib {design['bias']['ib']!r}",
                 f"Xdut {' '.join(ports[port] for port in order)} {cell}", ".control", "op"]
        for device in MATCHED:
            model = TOPOLOGY[device][0]
            lines.append(f"echo gm_{device} = $&@m.xdut.x{device.lower()}_0.msky130_fd_pr__{model}[gm]")
        lines += [".endc", ".end"]
        values = simulate("\n".join(lines) + "\n").values
        pair = values["gm_M1"] * sizes["M1"][2]
        rows = {}
        for device in MATCHED:
            w, l, fingers = sizes[device]
            reach = values[f"gm_{device}"] * fingers / pair
            constant = VTH_MISMATCH[TOPOLOGY[device][0]]
            area = w * l * fingers
            rows[device] = {"reach": reach, "area_um2": area,
                            "line_mv": reach * constant / math.sqrt(area) * 1e3}
        tables[cell] = {"devices": rows, "sigma_mv": hand_offset(
            [(row["reach"], VTH_MISMATCH[TOPOLOGY[name][0]], row["area_um2"])
             for name, row in rows.items()]) * 1e3}
    return tables


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.opamp")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("schematics", help="write the op-amp's and buffer's xschem files")
    drawing.add_argument("--design", default="design/opamp.toml")
    drawing.add_argument("--folder", default="xschem")
    handing = commands.add_parser("hand", help="the hand offset of each cell from its gm at tt")
    handing.add_argument("--design", default="design/opamp.toml")
    handing.add_argument("--netlists", default="netlists")
    args = parser.parse_args(argv)
    try:
        if args.command == "schematics":
            for path in write_schematics(Path(args.design), Path(args.folder)):
                print(f"wrote {path}")
        else:
            for cell, table in hand_table(Path(args.design), Path(args.netlists)).items():
                for device, row in table["devices"].items():
                    print(f"{cell} {device}: gm ratio {row['reach']:.3f}, {row['area_um2']:.1f} um2, "
                          f"{row['line_mv']:.3f} mV")
                print(f"{cell}: sigma {table['sigma_mv']:.3f} mV")
    except (OpampError, SpiceError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
