import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from javrin import netlist, opamp, trimref
from javrin.devices.resistor import Segment, resistance
from javrin.loop import (BenchError, head, loop_figures, need, open_copy, read_loop,
                         read_table, report, supplies)
from javrin.spice import simulate

USAGE = ("usage: trimref.py codes|string|driver|bias CELL\n"
         "  driver reads its tap ratio from SIGNOFF_LEVEL")
MEASURES = {"codes": "tsens_trimref", "string": "tsens_trimref", "driver": "tsens_refdriver",
            "bias": "tsens_bias"}

# VOUT moves by these per volt of VCM and of VbREF (doc/chain.rst)
VCM_GAIN = 3.42
VBREF_GAIN = 2.39
# Rg, five canceler units, into the canceler's summing node, and the wiring on VbREF
RG_UNITS = 5
RG_SEGMENT = Segment(1.41, 15.2)
SUMMING_NODE = 0.85
SUMMING_COLD = 0.95
SUMMING_HOT = 0.75
WIRE_CAP = "0.2p"
WIRE_FARADS = 0.2e-12
# an operating point whose VbREF sits further than this from its input is not the driver's
OFF_POINT = 2e-3
OPEN_DRIVER = "tsens_refdriver_open"
PROBE_CODES = (0, 16, 31)
# the bias's outputs each feed an op-amp's IB diode, drawn here as that diode
LOAD = "sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=1 m=1"
LOAD_FINGERS = 2
RAMP = 10e-6
SETTLED = 60e-6
# a step short enough to see a ripple of the bias's own loop, and the part of the run it is read over
BIAS_STEP = 2e-9
LAST_PART = 0.2


def string(chain_path: Path = Path("design/chain.toml")) -> dict:
    try:
        chain = tomllib.loads(chain_path.read_text())
        return {"tap0": float(chain["string"]["tap0_ratio"]),
                "tap31": float(chain["string"]["tap31_ratio"]),
                "vcm": float(chain["string"]["vcm_ratio"])}
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the string from {chain_path}: {error}") from None


def ideal(taps: dict, code: int) -> float:
    return taps["tap0"] + (taps["tap31"] - taps["tap0"]) * code / (trimref.CODES - 1)


def codes_deck(env: dict, design: dict, codes: range) -> str:
    order = env["order"]
    vdd = env["vdd"]
    nets = {"VDD": "vdd", "VSS": "0", "IB": "ib", "VBREF": "vbref", "VCM": "vcm"}
    nets.update({f"T{bit}": f"bit{bit}" for bit in range(trimref.BITS)})
    lines = head("trim reference over its codes", env["header"], env["cells"], env["temp"])
    lines += supplies(vdd, env["bias"])
    lines += [f"Xdut {' '.join(nets[port] for port in order)} tsens_trimref",
              f"Vsum sum 0 {SUMMING_NODE}", f"Cw vbref 0 {WIRE_CAP}"]
    lines.append(rg_line("vbref", "sum"))
    lines += [f"Vt{bit} bit{bit} 0 0" for bit in range(trimref.BITS)]
    # a first guess of the string's taps and the driver's nodes, so that each code's
    # operating point needs no stepping
    guess = {f"xdut.{trimref.tap(code)}": ideal(design, code) * vdd
             for code in range(trimref.CODES)}
    middle = ideal(design, 16) * vdd
    guess.update({"vcm": design["vcm"] * vdd, "vbref": middle,
                  f"xdut.{trimref.SELECTED}": middle, f"xdut.D{trimref.GATE}": middle - 0.12})
    guess.update({f"xdut.D{trimref.PREFIX}{net}": value
                  for net, value in opamp.INNER_GUESS.items()})
    lines.append(".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in guess.items()))
    lines += [".control", "set appendwrite"]
    for code in codes:
        for bit in range(trimref.BITS):
            lines.append(f"alter Vt{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines += ["op", f"wrdata codes.txt v(vbref) v(xdut.{trimref.tap(code)}) "
                  f"v(xdut.{trimref.SELECTED}) v(vcm) i(Vdd) i(Vsum)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def rg_line(start: str, end: str) -> str:
    # Rg ideal at the card's nominal value: through the kit's model, whose value follows the
    # voltage across it, operating points stepped onto false points
    return f"Rg {start} {end} {RG_UNITS * resistance(RG_SEGMENT):.1f}"


def codes_figures(vbref: list[float], taps: list[float], selected: list[float], vcm: float,
                  vdd: float, design: dict) -> dict:
    """Steps and errors of VbREF over the codes, the mux's drop, and the string's error at VOUT."""
    vbref, taps, selected = (np.asarray(item, dtype=float) for item in (vbref, taps, selected))
    if not (vbref.size == taps.size == selected.size == trimref.CODES) or \
            not np.all(np.isfinite(np.concatenate([vbref, taps, selected, [vcm]]))):
        raise BenchError(f"{vbref.size} codes read, not {trimref.CODES}, or a value is not finite")
    following = np.abs(vbref - selected).max()
    if following > OFF_POINT:
        raise BenchError(f"VbREF sits {following * 1e3:.2f} mV from the mux's output at some "
                         "code, which is no operating point of the driver")
    steps = np.diff(vbref) * 1e3
    figures = {"step_max_mv": float(steps.max()), "step_min_mv": float(steps.min()),
               "monotonic": float(np.all(steps > 0))}
    for code in PROBE_CODES:
        figures[f"error{code}_mv"] = float((vbref[code] - ideal(design, code) * vdd) * 1e3)
    figures["mux_drop_mv"] = float(np.abs(selected - taps).max() * 1e3)
    figures["vcm_v"] = float(vcm)
    return figures


def string_figures(tap16: float, vcm: float, vdd: float, design: dict) -> dict:
    """The string's taps at code 16, and their error at VOUT through the chain's gains."""
    if not (np.isfinite(tap16) and np.isfinite(vcm)):
        raise BenchError("a tap is not finite")
    return {"vcm_v": float(vcm), "vcm_ratio": float(vcm / vdd), "tap16_ratio": float(tap16 / vdd),
            "string_vout_mv": float((VCM_GAIN * (vcm - design["vcm"] * vdd)
                                     - VBREF_GAIN * (tap16 - ideal(design, 16) * vdd)) * 1e3)}


def summing_node(temp: float) -> float:
    """The canceler's minus input, which sits at VP: near 0.95 V at -40 C and 0.75 V at 125 C."""
    return SUMMING_COLD + (SUMMING_HOT - SUMMING_COLD) * (temp + 40) / 165


def devices_with_gate(text: str, cell: str, gate: str) -> list[tuple[str, str]]:
    """(instance, model) of the MOS fingers of cell whose gate is on gate."""
    found = []
    inside = False
    for line in netlist.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) == 5 and positional[1] == gate and "fet_" in positional[-1]:
                found.append((words[0].lower(), positional[-1]))
    return found


def driver_deck(env: dict, ratio: float) -> tuple[str, list, list]:
    vbref = ratio * env["vdd"]
    env["folder"].mkdir(parents=True, exist_ok=True)
    cells = env["folder"] / "open_driver.spice"
    text = open_copy(env["cells"], "tsens_refdriver", OPEN_DRIVER)
    cells.write_text(text)
    # the minus input's gates stay a load on VbREF: their capacitance at the operating point
    # goes back on VbREF before the loop is read
    inputs = devices_with_gate(text, OPEN_DRIVER, "INN")
    follower = devices_with_gate(text, OPEN_DRIVER, trimref.GATE)
    if not inputs or not follower:
        raise BenchError(f"{cells}: {len(inputs)} minus-input and {len(follower)} follower fingers")
    gates = " + ".join(f"@m.xdut.{name}.m{model}[cgg]" for name, model in inputs)
    gm = " + ".join(f"@m.xdut.{name}.m{model}[gm]" for name, model in follower)
    nets = {"VDD": "vdd", "VSS": "0", "IB": "ib", "IN": "inp", "OUT": "vbref"}
    lines = head("VbREF driver's loop", env["header"], cells, env["temp"])
    lines += supplies(env["vdd"], env["bias"])
    lines += [f"Xdut {' '.join(nets[port] for port in env['order'])} inn {OPEN_DRIVER}",
              f"Vin inp 0 {vbref!r}", f"Vsum sum 0 {summing_node(env['temp'])!r}",
              f"Cw vbref 0 {WIRE_CAP}", "Cgate vbref 0 1f",
              rg_line("vbref", "sum"),
              "Lbreak vbref inn 1G", "Cbreak inject inn 1", "Vinject inject 0 dc 0 ac 1",
              ".control", "op", f"let gates_f = ({gates}) * 1e15", "print gates_f",
              "let gates = gates_f * 1e-15", "alter Cgate = $&gates",
              # the AC run solves its own operating point after the change, as this one does
              "op", f"echo gate_v = $&v(xdut.{trimref.GATE})",
              "echo out_v = $&v(vbref)", "let idd_ua = -i(Vdd) * 1e6", "print idd_ua",
              "let own_ua = (-i(Vdd) - i(Vsum)) * 1e6", "print own_ua",
              f"let follower_us = ({gm}) * 1e6", "print follower_us",
              "ac dec 40 1 1e9", "let t = -v(vbref) / v(inn)", "wrdata loop.txt t",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", inputs, follower


def check_driver(values: dict, vbref: float, vdd: float) -> None:
    """Refuse an operating point that is not the driver's: VbREF off its input, or the gate
    outside the supply."""
    if abs(values["out_v"] - vbref) > OFF_POINT:
        raise BenchError(f"VbREF at {values['out_v']:.4f} V against its input at {vbref:.4f} V")
    if not 0 < values["gate_v"] < vdd:
        raise BenchError(f"the native gate at {values['gate_v']:.4f} V, outside the supply")
    if not (values["gates_f"] > 0 and values["follower_us"] > 0):
        raise BenchError("no gate capacitance or follower gm at the operating point")


def bias_deck(env: dict) -> str:
    outputs = [port for port in env["order"] if port.startswith("IB")]
    nets = {"VDD": "vdd", "VSS": "0"}
    nets.update({port: port.lower() for port in outputs})
    lines = head("bias from a supply ramp", env["header"], env["cells"], env["temp"])
    lines += [f"Vdd vdd 0 pwl(0 0 {RAMP!r} {env['vdd']!r})",
              f"Xdut {' '.join(nets[port] for port in env['order'])} tsens_bias"]
    for port in outputs:
        node = port.lower()
        lines.append(f"V{node} {node} {node}_load 0")
        lines += [f"X{node}_{index} {node}_load {node}_load 0 0 {LOAD}"
                  for index in range(LOAD_FINGERS)]
    lines += [".control", f"tran {BIAS_STEP!r} {SETTLED!r} 0 {BIAS_STEP!r}"]
    for port in outputs:
        node = port.lower()
        lines += [f"meas tran {node}_ua find i(V{node}) at={SETTLED!r}",
                  f"meas tran {node}_pp pp i(V{node}) from={SETTLED * (1 - LAST_PART)!r} "
                  f"to={SETTLED!r}", f"print {node}_pp"]
    lines += [f"meas tran idd find i(Vdd) at={SETTLED!r}",
              f"meas tran su_v find v(xdut.su) at={SETTLED!r}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_figures(outputs: list[float], ripples: list[float], supply: float, startup: float) -> dict:
    currents = np.asarray(outputs, dtype=float) * 1e6
    ripples = np.asarray(ripples, dtype=float) * 1e6
    if currents.size == 0 or ripples.shape != currents.shape or \
            not np.all(np.isfinite(np.concatenate([currents, ripples, [supply, startup]]))):
        raise BenchError("no output current, or one that is not finite")
    total = -supply * 1e6
    return {"ib_min_ua": float(currents.min()), "ib_max_ua": float(currents.max()),
            "ripple_ua": float(np.abs(ripples).max()), "idd_ua": total,
            "core_ua": float(total - currents.sum()), "startup_v": float(startup)}


def environment(cell: str) -> dict:
    design = opamp.read_design(Path("design/opamp.toml"))
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "cells": cells,
        "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "bias": float(design["bias"]["ib"]),
        "order": netlist.ports(cells, cell),
    }


def measure(what: str) -> dict:
    cell = MEASURES[what]
    env = environment(cell)
    folder = env["folder"] / f"{cell}_{what}"
    if what in ("codes", "string"):
        design = string()
        codes = range(trimref.CODES) if what == "codes" else range(16, 17)
        # wrdata appends, so a table of an earlier run in the folder must go
        (folder / "codes.txt").unlink(missing_ok=True)
        result = simulate(codes_deck(env, design, codes), folder)
        table = read_table(result.folder / "codes.txt", 12, len(codes))
        if table.shape[0] != len(codes):
            raise BenchError(f"{result.folder}: {table.shape[0]} codes read, not {len(codes)}")
        vbref, taps, selected, vcm, supply, rg = (table[:, column] for column in (1, 3, 5, 7, 9, 11))
        if what == "string":
            return string_figures(taps[0], vcm[0], env["vdd"], design)
        return codes_figures(vbref, taps, selected, vcm[16], env["vdd"], design) | {
            "idd_ua": float(-supply[16] * 1e6), "own_ua": float((-supply[16] - rg[16]) * 1e6)}
    if what == "driver":
        if "SIGNOFF_LEVEL" not in os.environ:
            raise KeyError("SIGNOFF_LEVEL")
        ratio = float(os.environ["SIGNOFF_LEVEL"])
        if not 0 < ratio < 1:
            raise ValueError(f"tap ratio {ratio} is not between 0 and 1")
        deck, _, _ = driver_deck(env, ratio)
        result = simulate(deck, folder)
        values = {name: need(result, name)
                  for name in ("gate_v", "out_v", "idd_ua", "own_ua", "gates_f", "follower_us")}
        check_driver(values, ratio * env["vdd"], env["vdd"])
        figures = loop_figures(*read_loop(result.folder / "loop.txt"))
        capacitance = values["gates_f"] * 1e-15 + WIRE_FARADS
        pole = values["follower_us"] * 1e-6 / (2 * np.pi * capacitance)
        return figures | values | {"pole_mhz": pole / 1e6,
                                   "pole_ratio": pole / figures["crossover_hz"]}
    result = simulate(bias_deck(env), folder)
    outputs = [port.lower() for port in env["order"] if port.startswith("IB")]
    return bias_figures([need(result, f"{node}_ua") for node in outputs],
                        [need(result, f"{node}_pp") for node in outputs], need(result, "idd"),
                        need(result, "su_v"))



def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[0] not in MEASURES or argv[1] != MEASURES[argv[0]]:
        print(USAGE, file=sys.stderr)
        return 2
    return report(lambda: measure(argv[0]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
