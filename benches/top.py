import os
import sys
from pathlib import Path

import numpy as np

from javrin import readout, top, trim
from javrin.loop import BenchError, report
from javrin.spice import simulate

USAGE = "usage: top.py trim|op|supply"
MEASURES = ("trim", "op", "supply")
READOUT = Path("design/readout.toml")
CHAIN = Path("design/chain.toml")
# the two passes of the trim bench hold one mismatch sample, so their probes agree to the solver
PROBE_AGREEMENT = 1e-6
SUPPLIES = (1.14, 1.26)


def environment() -> dict:
    return {
        "header": [f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}"],
        "cells": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "nodeset": top.read_nodeset(),
    }


def run(env: dict, name: str, code: int, control: list[str], temp: float = 27.0):
    lines = top.deck_head(f"sensor, {name}", env["header"], env["cells"], env["vdd"], code, temp,
                          env["nodeset"])
    lines += [".control", *control, ".endc", ".end"]
    return simulate("\n".join(lines) + "\n", env["folder"] / name)


def probe_lines() -> list[str]:
    return ["op", "echo probe = $&v(vout)", *top.echo_signals()]


def checked(result, env: dict, suffix: str = "") -> dict:
    values = {name: result.values.get(f"{name}{suffix}", float("nan")) for name in top.SIGNALS}
    top.check_signals(values, env["vdd"], str(result.folder))
    return values


def probe_code(env: dict, design: trim.Readout, lsb: float) -> tuple[float, int]:
    """The trim routine: the output at 27 C at the probe code, and the code it gives."""
    result = run(env, "probe", top.PROBE_CODE, probe_lines())
    checked(result, env)
    probe = result.values["probe"]
    return probe, trim.trim_code(design, probe, lsb)


def measure_trim(env: dict) -> dict:
    design = readout.read(READOUT)
    _, lsb = readout.design_code(CHAIN)

    # pass 1: the probe, then the 32 codes at 27 C
    codes_table = env["folder"] / "codes" / "codes.txt"
    top.clear(codes_table.parent, codes_table.name)
    first = run(env, "codes", top.PROBE_CODE, probe_lines() + top.code_lines())
    checked(first, env)
    probe = first.values["probe"]
    codes = settled(env, top.read_codes(codes_table), "codes")
    code = trim.trim_code(design, probe, lsb)

    # pass 2: the probe again, then the chosen code over temperature
    temps_table = env["folder"] / "temperature" / "temps.txt"
    top.clear(temps_table.parent, temps_table.name)
    second = run(env, "temperature", top.PROBE_CODE, probe_lines() + top.temperature_lines(code))
    checked(second, env)
    if abs(second.values["probe"] - probe) > PROBE_AGREEMENT:
        raise BenchError(f"the probes of the two passes differ, {probe:.6f} and "
                         f"{second.values['probe']:.6f} V, so they ran different circuits")
    signals = settled(env, top.read_temperatures(temps_table), "temperature", code)
    figures = trim.figures(design, lsb, codes["vout"], probe, np.array(top.GRID, dtype=float),
                           signals["vout"])
    return {**figures, "probe_v": probe}


def refused(sweep: dict, vdd: float) -> list[int]:
    found = []
    for index in range(len(sweep["vout"])):
        try:
            top.check_signals({name: values[index] for name, values in sweep.items()}, vdd)
        except top.TopError:
            found.append(index)
    return found


def settled(env: dict, sweep: dict, name: str, code: int | None = None) -> dict:
    """The sweep with each refused point solved again on its own from the nodeset.

    A dc sweep starts each point from the one before it, and in a mismatch sample that can
    land on a false point; a fresh operating point from the nodeset finds the sensor's.
    """
    again = refused(sweep, env["vdd"])
    if not again:
        return sweep
    control = []
    for index in again:
        if code is None:
            control += [*top.set_code(index), "op", *top.echo_signals(f"_{index}")]
        else:
            control += [*top.set_code(code), f"option temp={top.GRID[index]}", "op",
                        *top.echo_signals(f"_{index}")]
    result = run(env, f"{name}_again", top.PROBE_CODE if code is None else code, control)
    sweep = {signal: values.copy() for signal, values in sweep.items()}
    for index in again:
        for signal in sweep:
            sweep[signal][index] = result.values[f"{signal}_{index}"]
    top.check_sweep(sweep, env["vdd"], f"{result.folder}, points {again} solved again")
    return sweep


def op_figures(values: dict, idd: float) -> dict:
    """Every node of the signal plan, each op-amp's input difference and the supply current."""
    found = {f"{name}_v": value for name, value in values.items()}
    found.update({
        "idd_ua": -idd * 1e6,
        "buffer_a_input_mv": (values["vba"] - values["va"]) * 1e3,
        "buffer_b_input_mv": (values["vbb"] - values["vb"]) * 1e3,
        "canceler_input_mv": (values["vp"] - values["fb"]) * 1e3,
        "driver_input_mv": (values["vbref"] - values["sel"]) * 1e3,
        "buffers_apart_v": abs(values["vbb"] - values["vba"]),
        "output_high_v": max(values[name] for name in ("vba", "vbb", "vout", "gate")),
    })
    found["input_worst_mv"] = max(abs(found[f"{name}_input_mv"])
                                  for name in ("buffer_a", "buffer_b", "canceler", "driver"))
    return found


def measure_op(env: dict) -> dict:
    design = readout.read(READOUT)
    _, lsb = readout.design_code(CHAIN)
    _, code = probe_code(env, design, lsb)
    result = run(env, "op", code, ["op", "echo idd = $&i(vdd)", *top.echo_signals()], env["temp"])
    values = checked(result, env)
    return {**op_figures(values, result.values["idd"]), "code": code}


def measure_supply(env: dict) -> dict:
    """The reading's shift at 27 C from 1.14 to 1.26 V, at the code trimmed at 1.2 V."""
    design = readout.read(READOUT)
    _, lsb = readout.design_code(CHAIN)
    _, code = probe_code(env, design, lsb)
    control = ["op", "echo vout_base = $&v(vout)"]
    for index, vdd in enumerate(SUPPLIES):
        control += [f"alter vdd = {vdd!r}", "op", f"echo vout_{index} = $&v(vout)",
                    *top.echo_signals(f"_{index}")]
    result = run(env, "supply", code, control)
    base = trim.reading(design, result.values["vout_base"])
    shifts = []
    for index, vdd in enumerate(SUPPLIES):
        values = {name: result.values[f"{name}_{index}"] for name in top.SIGNALS}
        top.check_signals(values, vdd, f"{result.folder} at {vdd} V")
        shifts.append(trim.reading(design, result.values[f"vout_{index}"]) - base)
    return {"shift_c": max(abs(value) for value in shifts), "shift_low_c": shifts[0],
            "shift_high_c": shifts[1], "code": code}


def measure(what: str) -> dict:
    env = environment()
    return {"trim": measure_trim, "op": measure_op, "supply": measure_supply}[what](env)


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in MEASURES:
        print(USAGE, file=sys.stderr)
        return 2
    return report(lambda: measure(argv[0]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
