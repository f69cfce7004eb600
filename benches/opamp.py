import os
import sys
from pathlib import Path

import numpy as np

from javrin import netlist, opamp
from javrin.devices.resistor import Segment, resistance
from javrin.loop import (BenchError, head, loop_figures, need, open_copy, read_loop, read_table,
                         report, supplies)
from javrin.spice import simulate

USAGE = ("usage: opamp.py open|loop NETWORK|range|offset|transfer|step CELL\n"
         "  NETWORK is buffer, canceler or driver; loop reads its level from SIGNOFF_LEVEL")
MEASURES = ("open", "loop", "range", "offset", "transfer", "step")
NETWORKS = ("buffer", "canceler", "driver")

# the canceler's resistors in units of res_xhigh_po W 1.41 L 15.2 (design/chain.toml)
UNIT = "sky130_fd_pr__res_xhigh_po_1p41 L=15.2 mult=1 m=1"
UNIT_SEGMENT = Segment(1.41, 15.2)
UNITS = {"ra": 9, "rb": 2, "rf": 12, "rg": 5}
K = UNITS["rf"] / UNITS["rg"]
VBREF = 0.954
# the far ends of the loads: the other buffer's output and the canceler's summing node
FAR_END = 0.80
SUMMING_NODE = 0.85
# wiring estimates until the top level is drawn, and the sensor's output load
WIRE_CAP = "0.2p"
VOUT_CAP = "5p"
# the native follower at L 0.5 um and 0.2 uA/um, three fingers of 5 um
FOLLOWER = "sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5 nf=1 m=1"
FOLLOWER_FINGERS = 3
FOLLOWER_CURRENT = "3u"

# common-mode sweep, and the margin every input device keeps above its V_DSAT
SWEEP = (0.30, 1.20, 0.005)
# the input moves 1 V in 1 ms, which a follower of 1 MHz tracks within 0.2 mV
RAMP_RATE = 1e3
RAMP_START = 20e-6
RAMP_STEP = 1e-6
HEADROOM = 0.05
DESIGN_INPUT = {"tsens_opamp": 0.85, "tsens_buffer": 0.80}
# the buffers' input window over corners and -40 to 125 C (design/chain.toml)
BUFFER_WINDOW = (0.613, 0.985)
STEP = (0.62, 0.98)
STEP_TIME = 20e-6
LAST_PART = 0.2
OPEN_BUFFER = "tsens_buffer_open"


def ports_for(cell: str) -> dict:
    if cell == "tsens_opamp":
        return {"INP": "inp", "INN": "inn", "OUT": "out", "IB": "ib", "VDD": "vdd", "VSS": "0"}
    if cell == "tsens_buffer":
        return {"IN": "inp", "OUT": "out", "IB": "ib", "VDD": "vdd", "VSS": "0"}
    raise BenchError(f"no bench for cell {cell}")


def dut(cell: str, order: list[str], nets: dict) -> str:
    mapping = ports_for(cell)
    mapping.update(nets)
    if sorted(order) != sorted(ports_for(cell)):
        raise BenchError(f"{cell} has ports {' '.join(order)}, not {' '.join(ports_for(cell))}")
    return f"Xdut {' '.join(mapping[port] for port in order)} {cell}"


def chain(name: str, start: str, end: str, units: int, guess: dict, ideal: bool = False) -> list[str]:
    """Units in series, with a first guess of each inner node between the guesses at its ends.

    Ideal, one resistor of the units' value at the card's nominal sheet: swept DC solutions
    step onto false points in the kit's model, whose value follows the voltage across it.
    """
    if ideal:
        return [f"R{name} {start} {end} {units * resistance(UNIT_SEGMENT):.1f}"]
    nodes = [start] + [f"{name}_{index}" for index in range(1, units)] + [end]
    for index in range(1, units):
        guess[nodes[index]] = guess[start] + (guess[end] - guess[start]) * index / units
    return [f"X{name}{index} {nodes[index + 1]} {nodes[index]} 0 {UNIT}" for index in range(units)]


def network(kind: str, level: float, ideal: bool = False) -> tuple[list[str], str, float, dict]:
    """The load and feedback of one instance: lines, the node fed back, the plus input and
    a first guess of the nodes."""
    if kind == "buffer":
        guess = {"out": level, "far": FAR_END}
        lines = chain("rl", "out", "far", UNITS["ra"] + UNITS["rb"], guess, ideal)
        lines += [f"Vfar far 0 {FAR_END}", f"Cw out 0 {WIRE_CAP}"]
        return lines, "out", level, guess
    if kind == "canceler":
        plus = (level + K * VBREF) / (1 + K)
        guess = {"out": level, "fb": plus, "vbref": VBREF}
        lines = chain("rf", "out", "fb", UNITS["rf"], guess)
        lines += chain("rg", "fb", "vbref", UNITS["rg"], guess)
        lines += [f"Vbref vbref 0 {VBREF}", f"Cout out 0 {VOUT_CAP}", f"Cfb fb 0 {WIRE_CAP}"]
        return lines, "fb", plus, guess
    if kind == "driver":
        guess = {"vbref": level, "sum": SUMMING_NODE, "out": level}
        lines = [f"Xfollower{index} vdd out vbref 0 {FOLLOWER}"
                 for index in range(FOLLOWER_FINGERS)]
        lines += [f"Isink vbref 0 {FOLLOWER_CURRENT}", f"Vsum sum 0 {SUMMING_NODE}",
                  f"Cw vbref 0 {WIRE_CAP}"] + chain("rg", "vbref", "sum", UNITS["rg"], guess)
        return lines, "vbref", level, guess
    raise BenchError(f"no network {kind}; known: {', '.join(NETWORKS)}")


def nodeset(guess: dict) -> str:
    """A first guess for Newton's method, which otherwise can drive the kit's resistor model,
    whose value follows the voltage across it, out of range. The zero resistor carries no DC
    current, so its ends start level with each other."""
    nodes = dict(guess)
    nodes.update({f"xdut.{net}": value for net, value in opamp.INNER_GUESS.items()})
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in nodes.items())


def loop_deck(env: dict, kind: str, level: float) -> str:
    cell = env["cell"]
    lines, back, plus, guess = network(kind, level)
    if cell != "tsens_buffer":
        guess["inn"] = guess[back]
    lines.append(nodeset(guess))
    cells = env["cells"]
    if cell == "tsens_buffer":
        # the buffer closes its loop inside, so a copy of it has the minus input's gates apart
        env["folder"].mkdir(parents=True, exist_ok=True)
        cells = env["folder"] / "open_buffer.spice"
        cells.write_text(open_copy(env["cells"], cell, OPEN_BUFFER))
        cell = OPEN_BUFFER
        instance = f"Xdut {' '.join(ports_for('tsens_buffer')[port] for port in env['order'])} inn {cell}"
    else:
        instance = dut(cell, env["order"], {})
    body = [instance, f"Vin inp 0 {plus!r}", *lines,
            f"Lbreak {back} inn 1G", "Cbreak inject inn 1", "Vinject inject 0 dc 0 ac 1",
            ".control", "op", "echo out_v = $&v(out)", "ac dec 40 1 1e9",
            f"let t = -v({back}) / v(inn)", "wrdata loop.txt t", ".endc", ".end"]
    return "\n".join(head(f"{cell} in the {kind} loop", env["header"], cells, env["temp"])
                     + supplies(env["vdd"], env["bias"]) + body) + "\n"


def instance_lines(path: Path, cell: str) -> list[list[str]]:
    """The MOS instances of one subcircuit as word lists, schematic or extracted alike."""
    lines = netlist.logical_lines(path.read_text())
    inside = False
    found = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) == 5 and positional[-1].startswith("sky130_fd_pr__") and \
                    positional[-1].endswith("fet_01v8_lvt"):
                found.append([words[0]] + positional)
    if not found:
        raise BenchError(f"{path}: no MOS instance in {cell}")
    return found


def input_devices(path: Path, cell: str) -> list[tuple[str, str]]:
    """The input pair's fingers and the tail's, by their nets: (instance, model)."""
    plus, minus = opamp.INPUTS[cell]
    mos = instance_lines(path, cell)
    pair = [words for words in mos if words[2] in (plus, minus) and words[4] == "VSS"]
    sources = {net for words in pair for net in (words[1], words[3]) if net not in ("x1", "x2")}
    if len(sources) != 1:
        raise BenchError(f"{path}: the input pair's fingers reach sources {sorted(sources)}, "
                         "not one tail")
    tail = sources.pop()
    fingers = [words for words in mos
               if {words[1], words[3]} == {tail, "VSS"} and words[2] == "IB"]
    gates = {words[2] for words in pair}
    if gates != {plus, minus} or not fingers:
        raise BenchError(f"{path}: input gates {sorted(gates)} and {len(fingers)} tail fingers")
    return [(words[0].lower(), words[5]) for words in pair + fingers]


def ramp_points(design: float) -> list[tuple[float, float]]:
    """The input's ramp: down from the design input to the sweep's bottom, back, then up to its top."""
    low, high, _ = SWEEP
    points = [(0.0, design), (RAMP_START, design)]
    for level in (low, design, high):
        time, last = points[-1]
        points.append((time + abs(level - last) / RAMP_RATE, level))
    return points


def range_deck(env: dict, devices: list[tuple[str, str]]) -> str:
    cell = env["cell"]
    # no resistive load: the kit's resistor model finds false operating points far out of range
    lines = [f"Cw out 0 {WIRE_CAP}", nodeset({"out": DESIGN_INPUT[cell]})]
    tie = {"INN": "out"} if cell == "tsens_opamp" else {}
    vectors = []
    for name, model in devices:
        path = f"@m.xdut.{name}.m{model}"
        vectors += [f"{path}[vds]", f"{path}[vdsat]"]
    points = ramp_points(DESIGN_INPUT[cell])
    source = " ".join(f"{time!r} {level!r}" for time, level in points)
    # a slow ramp in time, each point solved from the last: DC sweeps through the zero
    # resistor's node fall into gmin stepping, where the kit's resistor model overflows
    return "\n".join(head(f"{cell} input common-mode range", env["header"], env["cells"],
                          env["temp"]) + supplies(env["vdd"], env["bias"]) + [
        dut(cell, env["order"], tie), f"Vin inp 0 pwl({source})", *lines,
        ".control", f"save v(out) v(inp) {' '.join(vectors)}",
        f"tran {RAMP_STEP!r} {points[-1][0]!r} 0 {RAMP_STEP!r}",
        f"wrdata range.txt v(inp) v(out) {' '.join(vectors)}", ".endc", ".end"]) + "\n"


def ramp_margins(table: np.ndarray, design: float) -> tuple[np.ndarray, np.ndarray]:
    """Margins at the sweep's inputs, read from the ramp's falling and final rising parts."""
    times = table[:, 0]
    inputs = table[:, 1]
    margins = np.abs(table[:, 5::4]) - np.abs(table[:, 7::4]) - HEADROOM
    points = ramp_points(design)
    slack = RAMP_STEP / 100
    falling = (times >= points[1][0] - slack) & (times <= points[2][0] + slack)
    rising = times >= points[3][0] - slack
    wanted = np.array(sweep_inputs())
    rows = []
    for level in wanted:
        part = falling if level < design else rising
        order = np.argsort(inputs[part])
        levels = inputs[part][order]
        if not levels[0] - 1e-6 <= level <= levels[-1] + 1e-6:
            raise BenchError(f"the ramp does not reach {level} V")
        rows.append([np.interp(level, levels, column[order]) for column in margins[part].T])
    return wanted, np.array(rows)


def sweep_inputs() -> list[float]:
    start, stop, step = SWEEP
    count = int(round((stop - start) / step))
    return [round(start + index * step, 6) for index in range(count + 1)]


def range_figures(inputs: np.ndarray, margins: np.ndarray, design: float) -> dict:
    """The input span around the design point where every device keeps its margin.

    margins holds one column a device: |V_DS| - |V_DSAT| - HEADROOM.
    """
    inputs = np.asarray(inputs, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 2 or margins.shape[0] != inputs.size or margins.shape[1] == 0:
        raise BenchError("the margins do not match the swept inputs")
    if not np.all(np.isfinite(margins)):
        raise BenchError("a margin is not finite")
    worst = margins.min(axis=1)
    start = int(np.argmin(np.abs(inputs - design)))
    if worst[start] < 0:
        raise BenchError(f"an input device lacks its V_DSAT + {HEADROOM} V at the design "
                         f"input {inputs[start]:.3f} V")
    low = high = start
    while low > 0 and worst[low - 1] >= 0:
        low -= 1
    while high < inputs.size - 1 and worst[high + 1] >= 0:
        high += 1
    return {"cm_low_v": float(inputs[low]), "cm_high_v": float(inputs[high]),
            "margin_design_v": float(worst[start] + HEADROOM)}


def unity_lines(env: dict, level: float) -> list[str]:
    cell = env["cell"]
    lines, _, _, guess = network("buffer", level, ideal=True)
    lines.append(nodeset(guess))
    tie = {"INN": "out"} if cell == "tsens_opamp" else {}
    return supplies(env["vdd"], env["bias"]) + [dut(cell, env["order"], tie),
                                                 f"Vin inp 0 {level!r}", *lines]


def offset_deck(env: dict) -> str:
    level = DESIGN_INPUT[env["cell"]]
    return "\n".join(head(f"{env['cell']} offset in unity gain", env["header"], env["cells"],
                          env["temp"]) + unity_lines(env, level) + [
        ".control", "op", "let offset_mv = (v(out) - v(inp)) * 1e3", "print offset_mv",
        "let idd_ua = -i(Vdd) * 1e6", "print idd_ua", ".endc", ".end"]) + "\n"


def open_deck(env: dict) -> str:
    cell = env["cell"]
    if cell != "tsens_opamp":
        raise BenchError("open reads the op-amp alone; the buffer's loop is inside it")
    level = DESIGN_INPUT[cell]
    return "\n".join(head(f"{cell} open loop", env["header"], env["cells"], env["temp"])
                     + supplies(env["vdd"], env["bias"]) + [
        dut(cell, env["order"], {}), f"Vin inp 0 {level!r}", f"Cw out 0 {WIRE_CAP}",
        nodeset({"out": level, "inn": level}),
        "Lbreak out inn 1G", "Cbreak inject inn 1", "Vinject inject 0 dc 0 ac 1",
        ".control", "op", "let idd_ua = -i(Vdd) * 1e6", "print idd_ua",
        "ac dec 40 1 1e9", "let t = -v(out) / v(inn)", "wrdata loop.txt t",
        ".endc", ".end"]) + "\n"


def transfer_deck(env: dict) -> str:
    low, high = BUFFER_WINDOW
    return "\n".join(head(f"{env['cell']} transfer over its input window", env["header"],
                          env["cells"], env["temp"]) + unity_lines(env, low) + [
        ".control", f"dc Vin {low} {high} 0.005", "wrdata transfer.txt v(out)",
        ".endc", ".end"]) + "\n"


def transfer_figures(inputs: np.ndarray, outputs: np.ndarray) -> dict:
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or inputs.shape != outputs.shape or not np.all(np.isfinite(outputs)):
        raise BenchError("the transfer is short or not finite")
    error = outputs - inputs
    slope = np.polyfit(inputs, outputs, 1)[0]
    worst = int(np.argmax(np.abs(error)))
    return {"error_max_mv": float(abs(error[worst]) * 1e3),
            "error_at_v": float(inputs[worst]),
            "gain_error_pct": float((slope - 1) * 100)}


def step_deck(env: dict) -> str:
    low, high = STEP
    edge = 10e-9
    points = [(0, low), (STEP_TIME, low), (STEP_TIME + edge, high), (2 * STEP_TIME, high),
              (2 * STEP_TIME + edge, low), (3 * STEP_TIME, low)]
    source = " ".join(f"{time!r} {value!r}" for time, value in points)
    lines = unity_lines(env, low)
    lines = [line if not line.startswith("Vin ") else f"Vin inp 0 pwl({source})"
             for line in lines]
    return "\n".join(head(f"{env['cell']} step response", env["header"], env["cells"],
                          env["temp"]) + lines + [
        ".control", f"tran 10n {3 * STEP_TIME!r} 0 20n", "wrdata step.txt v(out)",
        ".endc", ".end"]) + "\n"


def step_figures(times: np.ndarray, outputs: np.ndarray) -> dict:
    """Ripple over the last part of each step, and how long each step takes to settle."""
    times = np.asarray(times, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if times.size < 10 or times.shape != outputs.shape or not np.all(np.isfinite(outputs)):
        raise BenchError("the step response is short or not finite")
    ripple = 0.0
    settle = 0.0
    for start in (STEP_TIME, 2 * STEP_TIME):
        stop = start + STEP_TIME
        window = (times >= stop - LAST_PART * STEP_TIME) & (times <= stop)
        inside = (times > start) & (times <= stop)
        if window.sum() < 5:
            raise BenchError(f"fewer than 5 points in the last part of the step at {start:g} s")
        final = outputs[window]
        ripple = max(ripple, float(final.max() - final.min()))
        settled = np.abs(outputs[inside] - final[-1]) <= 1e-3
        moving = np.nonzero(~settled)[0]
        end = times[inside][moving[-1]] if moving.size else start
        settle = max(settle, float(end - start))
    return {"ripple_mv": ripple * 1e3, "settle_us": settle * 1e6}


def environment(cell: str) -> dict:
    design = opamp.read_design(Path("design/opamp.toml"))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    return {
        "cell": cell,
        "header": header,
        "cells": cells,
        "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "bias": float(design["bias"]["ib"]),
        "order": netlist.ports(cells, cell, ports_for(cell)),
    }


def level_of() -> float:
    if "SIGNOFF_LEVEL" not in os.environ:
        raise KeyError("SIGNOFF_LEVEL")
    return float(os.environ["SIGNOFF_LEVEL"])


def measure(what: str, cell: str, kind: str | None) -> dict:
    env = environment(cell)
    folder = env["folder"] / f"{cell}_{what}"
    if what == "loop":
        result = simulate(loop_deck(env, kind, level_of()), folder)
        figures = loop_figures(*read_loop(result.folder / "loop.txt"))
        figures["out_v"] = need(result, "out_v")
    elif what == "open":
        result = simulate(open_deck(env), folder)
        figures = loop_figures(*read_loop(result.folder / "loop.txt"))
        figures = {"dc_gain_db": figures["gain_db"], "ugf_mhz": figures["crossover_hz"] / 1e6,
                   "pm_deg": figures["pm_deg"], "idd_ua": need(result, "idd_ua")}
    elif what == "range":
        devices = input_devices(env["cells"], cell)
        result = simulate(range_deck(env, devices), folder)
        table = read_table(result.folder / "range.txt", 4 + 4 * len(devices))
        inputs, margins = ramp_margins(table, DESIGN_INPUT[cell])
        figures = range_figures(inputs, margins, DESIGN_INPUT[cell])
    elif what == "offset":
        result = simulate(offset_deck(env), folder)
        figures = {"offset_mv": need(result, "offset_mv"), "idd_ua": need(result, "idd_ua")}
    elif what == "transfer":
        if cell != "tsens_buffer":
            raise BenchError("transfer is the buffer's")
        result = simulate(transfer_deck(env), folder)
        table = read_table(result.folder / "transfer.txt", 2)
        figures = transfer_figures(table[:, 0], table[:, 1])
    else:
        if cell != "tsens_buffer":
            raise BenchError("step is the buffer's")
        result = simulate(step_deck(env), folder)
        table = read_table(result.folder / "step.txt", 2)
        figures = step_figures(table[:, 0], table[:, 1])
    return figures


def main(argv: list[str]) -> int:
    if not argv or argv[0] not in MEASURES:
        print(USAGE, file=sys.stderr)
        return 2
    what = argv[0]
    expected = 3 if what == "loop" else 2
    if len(argv) != expected or (what == "loop" and argv[1] not in NETWORKS):
        print(USAGE, file=sys.stderr)
        return 2
    kind = argv[1] if what == "loop" else None
    cell = argv[-1]
    if cell not in opamp.CELLS:
        print(f"error: no bench for cell {cell}; known: {', '.join(opamp.CELLS)}", file=sys.stderr)
        return 2
    return report(lambda: measure(what, cell, kind))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
