import argparse
import copy
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from javrin import netlist, opamp, sizing, trim, trimref
from javrin.spice import SpiceError, corner_lines, simulate
from javrin.xschem import Part, write

BITS = trimref.BITS
CODES = trimref.CODES
PORTS = {
    "tsens_canceler": [("VDD", "inout"), ("VSS", "inout"), ("INA", "in"), ("INB", "in"),
                       ("VBREF", "in"), ("OUT", "out"), ("IB", "in")],
    "tsens": [("VDD", "inout"), ("VSS", "inout"), ("VOUT", "out")]
             + [(f"T{bit}", "in") for bit in range(BITS)],
}
# the canceler's summing node and minus input
SUMMING = "vp"
FEEDBACK = "fb"
# one unit at each end of the canceler's array, every terminal on VSS
DUMMIES = 2


GRID = trim.GRID
PROBE_CODE = trim.PROBE_CODE
NODESET = Path("design/tsens_nodeset.spice")
# the nodeset's operating point: typical, 27 C, 1.2 V, the code nearest the design code
NODESET_CODE = 18
# the testbench's clamps: the canceler's network and the op-amps' outputs, held by diodes of
# 1e-30 A between -1 and 2.2 V, which the sensor never reaches
CLAMPED = ("vout", "xdut.c_fb", "xdut.c_vp", "xdut.vbref", "xdut.vba", "xdut.vbb",
           *(f"xdut.c_rf_{index}" for index in range(1, 12)),
           *(f"xdut.c_rg_{index}" for index in range(1, 5)))
CLAMP_LOW, CLAMP_HIGH = -1.0, 2.2
RSHUNT = 1e13
# nodes of the signal plan by their names in the top level, and the window outside which an
# operating point is refused as one that gmin stepping made up (in V, or a fraction of VDD)
SIGNALS = {"vcm": "vcm", "va": "va", "vb": "vb", "vba": "vba", "vbb": "vbb", "vp": "c_vp",
           "fb": "c_fb", "vbref": "vbref", "sel": "r_sel", "gate": "r_Dng", "vout": "VOUT"}
SANE = {"vcm": (0.45, 0.55), "va": (0.3, 1.1), "vb": (0.3, 1.1), "vba": (0.1, 1.1),
        "vbb": (0.1, 1.1), "vp": (0.1, 1.1), "fb": (0.1, 1.1), "vbref": (0.7, 0.87),
        "sel": (0.7, 0.87), "gate": (0.1, 1.15), "vout": (0.05, 1.15)}
RATIOS = ("vcm", "vbref", "sel")
# each op-amp's plus and minus input, and how far apart a converged loop may hold them
INPUTS = (("va", "vba"), ("vb", "vbb"), ("vp", "fb"), ("sel", "vbref"))
INPUT_APART = 5e-3


class TopError(ValueError):
    pass


def read(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TopError(f"cannot read {path}: {error}") from None


def units(name: str, first: str, second: str, chain: dict, count: int) -> list[Part]:
    """count canceler units of res_xhigh_po in series from first to second."""
    try:
        width, length = chain["chain"]["canceler_unit_w"], chain["chain"]["canceler_unit_l"]
    except KeyError as missing:
        raise TopError(f"the chain has no {missing}") from None
    try:
        return trimref.resistors(name, first, second, width, length, count)
    except trimref.ReferenceError as error:
        raise TopError(str(error)) from None


def canceler_parts(opamp_design: dict, chain: dict) -> list:
    """The op-amp as a non-inverting summer: Ra and Rb into VP, Rf from OUT and Rg to VBREF
    on its minus input, and the array's two end dummies."""
    names = {"INP": SUMMING, "INN": FEEDBACK, "OUT": "OUT", "IB": "IB", "VDD": "VDD",
             "VSS": "VSS"}
    parts = []
    for part in opamp.parts("tsens_opamp", opamp_design["tsens_opamp"]):
        part.name = f"A{part.name}"
        part.nets = {pin: names.get(net, trimref.PREFIX + net) for pin, net in part.nets.items()}
        parts.append(part)
    try:
        counts = {name: chain["chain"][f"{name}_units"] for name in ("ra", "rb", "rf", "rg")}
    except KeyError as missing:
        raise TopError(f"the chain has no {missing}") from None
    parts += units("RA", "INA", SUMMING, chain, counts["ra"])
    parts += units("RB", "INB", SUMMING, chain, counts["rb"])
    parts += units("RF", "OUT", FEEDBACK, chain, counts["rf"])
    parts += units("RG", FEEDBACK, "VBREF", chain, counts["rg"])
    for index in range(DUMMIES):
        dummy = units(f"RD{index}", "VSS", "VSS", chain, 1)[0]
        dummy.name = f"RD{index}"
        parts.append(dummy)
    return parts


def placed(parts: list, prefix: str, ports: dict) -> list:
    """A block's parts inside the top level: names under prefix, ports on the top's nets and
    every other net under prefix."""
    found = []
    for part in parts:
        part = copy.deepcopy(part)
        part.name = f"{prefix.upper()}{part.name}"
        part.nets = {pin: ports.get(net, f"{prefix}_{net}") for pin, net in part.nets.items()}
        found.append(part)
    return found


def top_parts(sizes: dict, opamp_design: dict, reference: dict, chain: dict) -> list:
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    outputs = [port for port, _ in trimref.bias_ports(reference)[2:]]
    if len(outputs) < 4:
        raise TopError(f"the bias has {len(outputs)} outputs; the sensor's four op-amps need 4")
    bias_a, bias_b, bias_c, bias_r = outputs[:4]
    parts = []
    for prefix, name, out in (("a", "tsens_calcell_a", "va"), ("b", "tsens_calcell_b", "vb")):
        cell = sizing.design_cell(sizes, name)
        parts += placed(sizing.cell_parts(cell), prefix, {**supplies, "VCM": "vcm", "OUT": out})
    buffer = opamp_design["tsens_buffer"]
    parts += placed(opamp.parts("tsens_buffer", buffer), "ba",
                    {**supplies, "IN": "va", "OUT": "vba", "IB": "ib_a"})
    parts += placed(opamp.parts("tsens_buffer", buffer), "bb",
                    {**supplies, "IN": "vb", "OUT": "vbb", "IB": "ib_b"})
    parts += placed(canceler_parts(opamp_design, chain), "c",
                    {**supplies, "INA": "vba", "INB": "vbb", "VBREF": "vbref", "OUT": "VOUT",
                     "IB": "ib_c"})
    bits = {f"T{bit}": f"T{bit}" for bit in range(BITS)}
    parts += placed(trimref.trimref_parts(reference, opamp_design, chain), "r",
                    {**supplies, **bits, "VBREF": "vbref", "VCM": "vcm", "IB": "ib_r"})
    parts += placed(trimref.bias_parts(reference), "i",
                    {**supplies, bias_a: "ib_a", bias_b: "ib_b", bias_c: "ib_c", bias_r: "ib_r"})
    unused = [port for port in outputs[4:]]
    if unused:
        raise TopError(f"bias outputs {unused} drive nothing")
    return parts


def write_schematics(sizing_path: Path, opamp_path: Path, reference_path: Path, chain_path: Path,
                     folder: Path) -> list[Path]:
    sizes = sizing.read_design(sizing_path)
    opamp_design = opamp.read_design(opamp_path)
    reference = trimref.read(reference_path)
    chain = read(chain_path)
    sources = " ".join(path.as_posix() for path in (sizing_path, opamp_path, reference_path,
                                                    chain_path))
    note = f"generated by python -m javrin.top schematics from {sources}; do not edit"
    written = []
    written += write(folder, "tsens_canceler", PORTS["tsens_canceler"],
                     canceler_parts(opamp_design, chain), note)
    written += write(folder, "tsens", PORTS["tsens"],
                     top_parts(sizes, opamp_design, reference, chain), note)
    return written


# simulation of the whole sensor

def bits(code: int) -> list[int]:
    if not (isinstance(code, int) and 0 <= code < CODES):
        raise TopError(f"code {code!r} is not one of 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def set_code(code: int) -> list[str]:
    """Control lines that put the code on the bit sources."""
    bits(code)
    return [f"alter vcode = {code}"]


def bit_sources() -> list[str]:
    # the testbench's bits follow one code source, so that a dc sweep of the code continues
    # from each code's operating point, where a fresh one would step gmin through the kit's
    # res_xhigh_po onto false points
    return [f"Bt{bit} t{bit} 0 V = v(vdd) * (floor(v(code) / {2 ** bit} + 0.01) - "
            f"2 * floor(v(code) / {2 ** (bit + 1)} + 0.01))" for bit in range(BITS)]


def read_nodeset(path: Path = NODESET) -> dict:
    if not Path(path).is_file():
        raise TopError(f"no nodeset at {path}; run python -m javrin.top nodeset")
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() != ".nodeset" or len(words) != 2 or "=" not in words[1]:
            raise TopError(f"{path}: not a nodeset line: {line}")
        node, value = words[1].split("=", 1)
        try:
            found[node.removeprefix("v(").removesuffix(")")] = float(value)
        except ValueError:
            raise TopError(f"{path}: {line}") from None
    if not found:
        raise TopError(f"{path} holds no node")
    return found


def deck_head(title: str, header: list[str], cells: Path, vdd: float, code: int, temp: float,
              nodeset: dict | None = None, load: str | None = None) -> list[str]:
    """The sensor as Xdut with its supply, its bit sources at code, the clamps and, scaled to
    vdd, the typical operating point as a nodeset."""
    order = netlist.ports(cells, "tsens", [port for port, _ in PORTS["tsens"]])
    nets = {"VDD": "vdd", "VSS": "0", "VOUT": "vout", **{f"T{bit}": f"t{bit}" for bit in range(BITS)}}
    lines = [f"* {title}", *header, f".include {Path(cells).resolve()}", f".temp {temp!r}",
             f"Vdd vdd 0 {vdd!r}"]
    bits(code)
    lines += [f"Vcode code 0 {code}", *bit_sources()]
    lines.append(f"Xdut {' '.join(nets[port] for port in order)} tsens")
    if load:
        lines.append(f"Cload vout 0 {load}")
    # a conductance of 0.1 pS on every node settles the off branches of the mux, which
    # otherwise sent each step of a dc sweep into gmin stepping
    lines += [f".option rshunt={RSHUNT!r}", *clamps()]
    if nodeset:
        scale = vdd / 1.2
        lines += [f".nodeset v(xdut.{node})={value * scale:.5f}" for node, value in nodeset.items()]
    return lines


def clamps() -> list[str]:
    # an overshooting Newton iteration puts hundreds of volts across the kit's res_xhigh_po,
    # whose body then turns negative, and ngspice settles there (doc/design_review.rst); the
    # diodes bound those nodes during the iterations and carry only ngspice's gmin at the
    # sensor's own point
    lines = [".model clamp d is=1e-30", f"Vclamplow clamplow 0 {CLAMP_LOW!r}",
             f"Vclamphigh clamphigh 0 {CLAMP_HIGH!r}"]
    for index, node in enumerate(CLAMPED):
        lines += [f"Dclamplow{index} clamplow {node} clamp",
                  f"Dclamphigh{index} {node} clamphigh clamp"]
    return lines


def echo_signals(suffix: str = "") -> list[str]:
    return [f"echo {name}{suffix} = $&v({'vout' if node == 'VOUT' else 'xdut.' + node})"
            for name, node in SIGNALS.items()]


def check_signals(values: dict, vdd: float, where: str = "") -> None:
    """Refuse an operating point with a node outside its sane window, or with an op-amp whose
    inputs stand apart although its output is inside the rails."""
    for name, (low, high) in SANE.items():
        if name not in values:
            raise TopError(f"{where}: no {name} printed")
        value = values[name] / vdd if name in RATIOS else values[name]
        if not (math.isfinite(value) and low <= value <= high):
            raise TopError(f"{where}: {name} = {values[name]:.4f} V lies outside its window, "
                           f"which is not the sensor's operating point")
    for plus, minus in INPUTS:
        apart = abs(values[plus] - values[minus])
        if apart > INPUT_APART:
            raise TopError(f"{where}: {plus} and {minus} stand {apart * 1e3:.1f} mV apart, "
                           f"which no op-amp in its loop holds, so the solver did not converge")


def wrdata(table: str) -> str:
    nodes = " ".join("vout" if node == "VOUT" else f"xdut.{node}" for node in SIGNALS.values())
    return f"wrdata {table} {nodes}"


def code_lines(table: str = "codes.txt") -> list[str]:
    """The 32 codes at the deck's temperature, each from the code before it."""
    return ["set wr_singlescale", "set wr_vecnames", f"dc vcode 0 {CODES - 1} 1", wrdata(table)]


def temperature_lines(code: int, table: str = "temps.txt") -> list[str]:
    """GRID at code, each temperature from the one before it."""
    return ["set wr_singlescale", "set wr_vecnames", *set_code(code),
            f"dc temp {GRID[0]} {GRID[-1]} {GRID[1] - GRID[0]}", wrdata(table)]


def read_signals(path: Path, points) -> dict:
    """A sweep's signals, each over points."""
    from javrin.chain import read_table
    names, table = read_table(path)
    # with wr_singlescale the sweep is the first column alone
    columns = table[:, 1:]
    if columns.shape[1] != len(SIGNALS):
        raise SpiceError(f"{path}: {columns.shape[1]} signals, not {len(SIGNALS)}")
    if table.shape[0] != len(points) or not np.allclose(table[:, 0], list(points)):
        raise SpiceError(f"{path}: swept over {table[:, 0]}, not {list(points)}")
    return {name: columns[:, index] for index, name in enumerate(SIGNALS)}


def read_codes(path: Path) -> dict:
    return read_signals(path, range(CODES))


def read_temperatures(path: Path) -> dict:
    return read_signals(path, GRID)


def clear(folder: Path, *names: str) -> None:
    # wrdata appends, so the tables of an earlier run in the folder must go
    for name in names:
        (Path(folder) / name).unlink(missing_ok=True)


def check_sweep(sweep: dict, vdd: float, where: str) -> None:
    for index in range(len(sweep["vout"])):
        check_signals({name: values[index] for name, values in sweep.items()}, vdd,
                      f"{where}, point {index}")


def design_code_sweep(cells: Path, c0: float, folder: Path) -> tuple:
    """VOUT over temperature, and at 27 C, at the two codes round c0 on the typical netlist at
    1.2 V."""
    below = int(math.floor(c0))
    above = min(below + 1, CODES - 1)
    nodeset = read_nodeset()
    found, at_27 = [], []
    for code in (below, above):
        run_folder = Path(folder) / f"code{code}"
        clear(run_folder, "temps.txt")
        lines = deck_head("sensor over temperature", corner_lines("tt"), cells, 1.2, code, 27,
                          nodeset)
        lines += [".control", "op", *echo_signals(), *temperature_lines(code), ".endc", ".end"]
        result = simulate("\n".join(lines) + "\n", run_folder)
        check_signals(result.values, 1.2, str(result.folder))
        at_27.append(result.values["vout"])
        signals = read_temperatures(result.folder / "temps.txt")
        check_sweep(signals, 1.2, str(result.folder))
        found.append(signals["vout"])
    return np.array(GRID, dtype=float), found[0], found[1], tuple(at_27)


def write_nodeset(cells: Path, path: Path, folder: Path) -> dict:
    """The typical operating point of every net inside the sensor, as .nodeset lines."""
    subcircuit = netlist.read(cells, "tsens")
    inner = sorted({net for instance in subcircuit.instances for net in instance.nets}
                   - set(subcircuit.ports) - {"VSS"})
    lines = deck_head("sensor operating point", corner_lines("tt"), cells, 1.2, NODESET_CODE, 27)
    lines += [".control", "op", *echo_signals()]
    lines += [f"echo node_{index} = $&v(xdut.{net})" for index, net in enumerate(inner)]
    lines += [".endc", ".end"]
    result = simulate("\n".join(lines) + "\n", folder)
    check_signals(result.values, 1.2, str(result.folder))
    values = {net: result.values[f"node_{index}"] for index, net in enumerate(inner)}
    text = [f"* generated by python -m javrin.top nodeset from {Path(cells).as_posix()} at tt, "
            f"27 C, 1.2 V and code {NODESET_CODE}; do not edit"]
    text += [f".nodeset v({net})={value:.5f}" for net, value in values.items()]
    Path(path).write_text("\n".join(text) + "\n")
    return values


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.top")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("schematics", help="write the canceler's and the sensor's "
                                  "xschem files")
    drawing.add_argument("--sizing", default="design/sizing.toml")
    drawing.add_argument("--opamp", default="design/opamp.toml")
    drawing.add_argument("--reference", default="design/reference.toml")
    drawing.add_argument("--chain", default="design/chain.toml")
    drawing.add_argument("--folder", default="xschem")
    setting = commands.add_parser("nodeset", help="write the typical operating point as a nodeset")
    setting.add_argument("--netlist", default="netlists/tsens.spice")
    setting.add_argument("--output", default=str(NODESET))
    args = parser.parse_args(argv)
    try:
        if args.command == "nodeset":
            values = write_nodeset(Path(args.netlist), Path(args.output), Path("build/top/nodeset"))
            print(f"wrote {args.output}, {len(values)} nodes")
            return 0
        for path in write_schematics(Path(args.sizing), Path(args.opamp), Path(args.reference),
                                     Path(args.chain), Path(args.folder)):
            print(f"wrote {path}")
    except (TopError, SpiceError, netlist.NetlistError, sizing.SizingError, opamp.OpampError,
            trimref.ReferenceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
