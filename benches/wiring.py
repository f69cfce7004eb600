import os
import re
import sys
from pathlib import Path

from javrin.spice import SpiceError, simulate

USAGE = "usage: wiring.py CELL n|p RD RS"

# full gate and a small drain voltage put the channel at its least resistance
TRIODE = ("vdd", 0.1)
# where the sensor's devices sit; VGS is not VDD/2, so a swapped pfet gate shows
SATURATION = (0.65, 0.5)

# node voltages must resolve microvolts across a few ohms of metal
OPTIONS = ".options reltol=1e-9 vntol=1e-12 abstol=1e-15"

RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    mantissa, suffix = match.groups()
    return float(mantissa) * (SCALE[suffix.lower()] if suffix else 1.0)


def net_of(node: str) -> str:
    """Magic names the pieces of net NET as NET__something under rc extraction."""
    return node.split("__", 1)[0].lower()


def resistors(path: Path, cell: str) -> list[tuple[str, str, float]]:
    inside = False
    seen = False
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = seen = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Rr":
            match = RESISTOR.match(line.strip())
            if not match:
                raise ValueError(f"{path}: resistor line not understood: {line.strip()}")
            first, second, value = match.groups()
            ohms = spice_number(value)
            if ohms <= 0:
                raise ValueError(f"{path}: resistor not positive: {line.strip()}")
            found.append((first, second, ohms))
    if not seen:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return found


def supplies(channel: str, vgs: float, vds: float, vdd: float) -> list[str]:
    if channel == "n":
        return [f"Vg g 0 {vgs}", f"Vd d 0 {vds}", "Vs s 0 0", "Vb b 0 0"]
    return [f"Vg g 0 {vdd - vgs}", f"Vd d 0 {vdd - vds}", f"Vs s 0 {vdd}", f"Vb b 0 {vdd}"]


def deck(header: Path, cells: Path, cell: str, lines: list[str], probes: list[str]) -> str:
    prints = []
    for index, node in enumerate(probes):
        prints += [f"let node{index} = v({node})", f"print node{index}"]
    return "\n".join([
        f"* wiring resistance of {cell}",
        f".include {header}",
        f".include {cells}",
        OPTIONS,
        *lines,
        ".control",
        "op",
        "let id_ua = abs(i(Vd)) * 1e6",
        "let is_ua = abs(i(Vs)) * 1e6",
        "print id_ua",
        "print is_ua",
        *prints,
        ".endc",
        ".end",
    ]) + "\n"


def wiring_ohms(values: dict, pieces: list, nodes: list[str], net: str, current_ua: float) -> float:
    """The power a net's wiring dissipates over its port current squared."""
    voltage = {}
    for index, node in enumerate(nodes):
        key = f"node{index}"
        if key not in values:
            raise SpiceError(f"no voltage printed for {node}")
        voltage[node] = values[key]
    power = 0.0
    for first, second, ohms in pieces:
        if net_of(first) == net and net_of(second) == net:
            power += (voltage[first] - voltage[second]) ** 2 / ohms
    if current_ua <= 0:
        raise SpiceError(f"no current in {net.upper()}")
    return power / (current_ua * 1e-6) ** 2


def main(argv: list[str]) -> int:
    if len(argv) != 4 or argv[1] not in ("n", "p"):
        print(USAGE, file=sys.stderr)
        return 2
    cell, channel = argv[0], argv[1]
    try:
        hand_drain, hand_source = float(argv[2]), float(argv[3])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        extracted = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: bad argument or environment: {error}", file=sys.stderr)
        return 2
    if not hand_drain > 0 or not hand_source > 0:
        print("error: the hand calculation's resistances must be positive", file=sys.stderr)
        return 2
    schematic = Path("netlists", f"{cell}.spice").resolve()
    if not schematic.is_file():
        print(f"error: no schematic netlist {schematic}", file=sys.stderr)
        return 2
    try:
        pieces = resistors(extracted, cell)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for net in ("d", "s"):
        if not any(net_of(first) == net and net_of(second) == net for first, second, _ in pieces):
            print(f"error: {extracted} has no wiring resistance on {net.upper()}; "
                  f"extract with parasitics = \"rc\"", file=sys.stderr)
            return 1

    # inner nodes are probed through the instance, ports on the bench's own nets
    nodes = sorted({node for piece in pieces for node in piece[:2] if net_of(node) in ("d", "s")})
    probes = [f"xdut.{node.lower()}" if "__" in node else node.lower() for node in nodes]
    bare = [f"Xdut d g s b {cell}"]
    loaded = [f"Rhd d dd {hand_drain!r}", f"Rhs ss s {hand_source!r}", f"Xdut dd g ss b {cell}"]
    triode = (vdd if TRIODE[0] == "vdd" else TRIODE[0], TRIODE[1])

    runs = {}
    try:
        for name, cells, lines, bias, probe in (
                ("extracted", extracted, bare, triode, probes),
                ("schematic", schematic, bare, triode, []),
                ("hand", schematic, loaded, triode, []),
                ("extracted_sat", extracted, bare, SATURATION, []),
                ("hand_sat", schematic, loaded, SATURATION, [])):
            text = deck(header, cells, cell, supplies(channel, *bias, vdd) + lines, probe)
            result = simulate(text, folder / name)
            for figure in ("id_ua", "is_ua"):
                if figure not in result.values:
                    raise SpiceError(f"{result.folder}: no {figure} printed")
            runs[name] = result.values
        drain = wiring_ohms(runs["extracted"], pieces, nodes, "d", runs["extracted"]["id_ua"])
        source = wiring_ohms(runs["extracted"], pieces, nodes, "s", runs["extracted"]["is_ua"])
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("schematic", "hand", "hand_sat"):
        if runs[name]["id_ua"] <= 0:
            print(f"error: the {name} run carries no drain current", file=sys.stderr)
            return 1

    def error_pct(view: str, reference: str) -> float:
        return (runs[view]["id_ua"] - runs[reference]["id_ua"]) / runs[reference]["id_ua"] * 100

    print(f"r_drain_ohm = {drain:.6g}")
    print(f"r_source_ohm = {source:.6g}")
    print(f"id_extracted_ua = {runs['extracted']['id_ua']:.8g}")
    print(f"id_schematic_ua = {runs['schematic']['id_ua']:.8g}")
    print(f"id_hand_ua = {runs['hand']['id_ua']:.8g}")
    print(f"drop_pct = {-error_pct('extracted', 'schematic'):.6g}")
    print(f"triode_error_pct = {error_pct('extracted', 'hand'):.6g}")
    print(f"id_sat_extracted_ua = {runs['extracted_sat']['id_ua']:.8g}")
    print(f"id_sat_hand_ua = {runs['hand_sat']['id_ua']:.8g}")
    print(f"saturation_error_pct = {error_pct('extracted_sat', 'hand_sat'):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
