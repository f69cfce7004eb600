import argparse
import sys
import tomllib
from pathlib import Path

from javrin import opamp
from javrin.devices.resistor import MISMATCH, WIDTHS, Segment, resistance
from javrin.xschem import RESISTOR_PINS, Mos, Part, write

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
NATIVE = "nfet_03v3_nvt"
BITS = 5
CODES = 2 ** BITS
PORTS = {
    "tsens_refdriver": [("VDD", "inout"), ("VSS", "inout"), ("IN", "in"), ("OUT", "out"),
                        ("IB", "in")],
    "tsens_trimref": [("VDD", "inout"), ("VSS", "inout")]
                     + [(f"T{bit}", "in") for bit in range(BITS)]
                     + [("VBREF", "out"), ("VCM", "out"), ("IB", "in")],
}
# the driver's inner nets: the native gate, and the op-amp's own nets under a prefix
GATE = "ng"
PREFIX = "a_"
SELECTED = "sel"


def tap(code: int) -> str:
    # SPICE ignores case, so a tap named t0 would be the bit T0
    return f"tap{code}"


class ReferenceError(ValueError):
    pass


def read(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReferenceError(f"cannot read {path}: {error}") from None


def size(table: dict, name: str, where: str) -> tuple:
    value = table.get(name)
    if (not isinstance(value, list) or len(value) != 3
            or not all(isinstance(item, (int, float)) and item > 0 for item in value)
            or not isinstance(value[2], int)):
        raise ReferenceError(f"{where} {name} = {value!r}, not [W, L, count]")
    return tuple(value)


def fingers(name: str, model: str, nets: tuple, dimensions: tuple) -> list[Mos]:
    w, l, count = dimensions
    return [Mos(f"{name}_{index}", model, dict(zip("DGSB", nets)), w, l)
            for index in range(count)]


def resistors(name: str, first: str, second: str, width: float, length: float,
              count: int) -> list[Part]:
    if width not in WIDTHS:
        raise ReferenceError(f"{name}: W {width} um is none of the kit's res_xhigh_po widths")
    model = WIDTHS[width]
    nodes = [first] + [f"{name.lower()}_{index}" for index in range(1, count)] + [second]
    return [Part(f"{name}_{index}", model, RESISTOR_PINS,
                 {"P": nodes[index], "M": nodes[index + 1], "B": "VSS"},
                 {"L": f"{length:g}", "model": model, "spiceprefix": "X", "mult": "1"})
            for index in range(count)]


def refdriver_parts(reference: dict, opamp_design: dict, inputs: str = "IN",
                    output: str = "OUT", prefix: str = "") -> list:
    """The op-amp with its plus input on inputs and OUT fed back, driving the native follower."""
    table = reference.get("refdriver", {})
    names = {"INP": inputs, "INN": output, "OUT": prefix + GATE, "IB": "IB", "VDD": "VDD",
             "VSS": "VSS"}
    parts = []
    for part in opamp.parts("tsens_opamp", opamp_design["tsens_opamp"]):
        part.name = f"{prefix}A{part.name}"
        part.nets = {pin: names.get(net, prefix + PREFIX + net) for pin, net in part.nets.items()}
        parts.append(part)
    parts += fingers(f"{prefix}MF", NATIVE, ("VDD", prefix + GATE, output, "VSS"),
                     size(table, "MF", "[refdriver]"))
    parts += fingers(f"{prefix}MS", NFET, (output, "IB", "VSS", "VSS"),
                     size(table, "MS", "[refdriver]"))
    return parts


def string_parts(chain: dict) -> list[Part]:
    """The shared string: bottom to VCM, middle to tap 0, 31 trim units, top to VDD."""
    string = chain.get("string", {})
    try:
        if not string["shared"]:
            raise ReferenceError("the chain study's string is not shared; VCM has no tap")
        parts = resistors("RBOT", "VSS", "VCM", string["bottom_w"], string["bottom_l"],
                          string["bottom_segments"])
        parts += resistors("RMID", "VCM", tap(0), string["middle_w"], string["middle_l"],
                           string["middle_segments"])
        for code in range(CODES - 1):
            parts += resistors(f"RU{code}", tap(code), tap(code + 1), string["unit_w"],
                               string["unit_l"], 1)
        parts += resistors("RTOP", tap(CODES - 1), "VDD", string["top_w"], string["top_l"],
                           string["top_segments"])
    except KeyError as missing:
        raise ReferenceError(f"the chain study's string has no {missing}") from None
    return parts


def mux_parts(reference: dict) -> list[Mos]:
    """A tree of pfet switches, bit 0 nearest the taps; a switch to the upper child is on when
    its bit is high, so the tree's output is tap number T4..T0."""
    table = reference.get("mux", {})
    switch = size(table, "MSW", "[mux]")
    parts = []
    children = [tap(code) for code in range(CODES)]
    for bit in range(BITS):
        parents = [f"m{bit}_{index}" for index in range(len(children) // 2)]
        if len(parents) == 1:
            parents = [SELECTED]
        for index, parent in enumerate(parents):
            low, high = children[2 * index], children[2 * index + 1]
            parts += fingers(f"MSW{bit}_{2 * index}", PFET, (parent, f"T{bit}", low, "VDD"),
                             switch)
            parts += fingers(f"MSW{bit}_{2 * index + 1}", PFET,
                             (parent, f"T{bit}b", high, "VDD"), switch)
        children = parents
        parts += fingers(f"MIP{bit}", PFET, (f"T{bit}b", f"T{bit}", "VDD", "VDD"),
                         size(table, "MIP", "[mux]"))
        parts += fingers(f"MIN{bit}", NFET, (f"T{bit}b", f"T{bit}", "VSS", "VSS"),
                         size(table, "MIN", "[mux]"))
    return parts


def trimref_parts(reference: dict, opamp_design: dict, chain: dict) -> list:
    parts = string_parts(chain) + mux_parts(reference)
    return parts + refdriver_parts(reference, opamp_design, SELECTED, "VBREF", "D")


def bias_ports(reference: dict) -> list[tuple[str, str]]:
    count = reference.get("bias", {}).get("outputs")
    if not isinstance(count, int) or count < 1:
        raise ReferenceError(f"[bias] outputs = {count!r}, not a count")
    return [("VDD", "inout"), ("VSS", "inout")] + [(f"IB{index + 1}", "out")
                                                   for index in range(count)]


def bias_parts(reference: dict) -> list:
    """A beta multiplier in weak inversion, its current set by nVt ln K over R, and a start-up
    that pulls the pfets' gate down until MN1 conducts."""
    table = reference.get("bias", {})
    where = "[bias]"
    parts = fingers("MN1", NFET, ("na", "na", "VSS", "VSS"), size(table, "MN1", where))
    parts += fingers("MN2", NFET, ("nb", "na", "rs", "VSS"), size(table, "MN2", where))
    width, length, count = size(table, "R", where)
    parts += resistors("R", "rs", "VSS", width, length, count)
    parts += fingers("MP1", PFET, ("nb", "nb", "VDD", "VDD"), size(table, "MP1", where))
    parts += fingers("MP2", PFET, ("na", "nb", "VDD", "VDD"), size(table, "MP1", where))
    for port, _ in bias_ports(reference)[2:]:
        parts += fingers(f"MO{port[2:]}", PFET, (port, "nb", "VDD", "VDD"),
                         size(table, "MO", where))
    parts += fingers("MSP", PFET, ("su", "VSS", "VDD", "VDD"), size(table, "MSP", where))
    parts += fingers("MSN", NFET, ("su", "na", "VSS", "VSS"), size(table, "MSN", where))
    parts += fingers("MSK", NFET, ("nb", "su", "VSS", "VSS"), size(table, "MSK", where))
    return parts


def segments(chain: dict) -> list[tuple[str, Segment]]:
    """The string's segments from VSS up, each with the node above it."""
    string = chain["string"]
    found = []
    for piece, top in (("bottom", "VCM"), ("middle", tap(0))):
        for index in range(string[f"{piece}_segments"]):
            above = top if index == string[f"{piece}_segments"] - 1 else f"{piece}_{index}"
            found.append((above, Segment(string[f"{piece}_w"], string[f"{piece}_l"])))
    for code in range(1, CODES):
        found.append((tap(code), Segment(string["unit_w"], string["unit_l"])))
    for index in range(string["top_segments"]):
        found.append(("VDD" if index == string["top_segments"] - 1 else f"top_{index}",
                      Segment(string["top_w"], string["top_l"])))
    return found


def tap_sensitivities(chain: dict, node: str) -> list[tuple[float, float]]:
    """For each segment, the node's ratio change per relative change of the segment, and the
    segment's relative sigma by the kit's body constant."""
    parts = segments(chain)
    names = [above for above, _ in parts]
    if node not in names:
        raise ReferenceError(f"the string has no node {node}")
    ohms = [resistance(segment) for _, segment in parts]
    total = sum(ohms)
    below = sum(ohms[:names.index(node) + 1])
    ratio = below / total
    found = []
    for index, (_, segment) in enumerate(parts):
        share = (1 - ratio) if index <= names.index(node) else -ratio
        found.append((share * ohms[index] / total, MISMATCH / (segment.w * segment.l) ** 0.5))
    return found


def hand_sigmas(chain: dict, code: int, vcm_gain: float, vbref_gain: float) -> dict:
    """Sigma of the tap ratio at code and at VCM, and of their sum at VOUT per volt of VDD."""
    taps = tap_sensitivities(chain, tap(code))
    vcm = tap_sensitivities(chain, "VCM")
    return {
        "tap_ratio": sum((share * sigma) ** 2 for share, sigma in taps) ** 0.5,
        "vcm_ratio": sum((share * sigma) ** 2 for share, sigma in vcm) ** 0.5,
        "vout_per_vdd": sum(((vcm_gain * first - vbref_gain * second) * sigma) ** 2
                            for (first, sigma), (second, _) in zip(vcm, taps)) ** 0.5,
    }


def write_schematics(reference_path: Path, opamp_path: Path, chain_path: Path,
                     folder: Path) -> list[Path]:
    reference = read(reference_path)
    opamp_design = opamp.read_design(opamp_path)
    chain = read(chain_path)
    sources = " ".join(path.as_posix() for path in (reference_path, opamp_path, chain_path))
    note = f"generated by python -m javrin.trimref schematics from {sources}; do not edit"
    written = []
    written += write(folder, "tsens_refdriver", PORTS["tsens_refdriver"],
                     refdriver_parts(reference, opamp_design), note)
    written += write(folder, "tsens_trimref", PORTS["tsens_trimref"],
                     trimref_parts(reference, opamp_design, chain), note)
    written += write(folder, "tsens_bias", bias_ports(reference), bias_parts(reference), note)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.trimref")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("schematics", help="write the driver's, trim reference's "
                                  "and bias's xschem files")
    drawing.add_argument("--reference", default="design/reference.toml")
    drawing.add_argument("--opamp", default="design/opamp.toml")
    drawing.add_argument("--chain", default="design/chain.toml")
    drawing.add_argument("--folder", default="xschem")
    args = parser.parse_args(argv)
    try:
        for path in write_schematics(Path(args.reference), Path(args.opamp), Path(args.chain),
                                     Path(args.folder)):
            print(f"wrote {path}")
    except (ReferenceError, opamp.OpampError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
