import sys
from collections.abc import Callable
from pathlib import Path

import numpy as np

from javrin import netlist, opamp
from javrin.spice import SpiceError


class BenchError(RuntimeError):
    pass


def head(title: str, header: Path, cells: Path, temp: float) -> list[str]:
    # dynamic gmin stepping drives the kit's res_xhigh_po, whose value follows the voltage
    # across it, out of range on the zero resistor's node, which only it holds in DC; the
    # older stepping does not
    return [f"* {title}", f".include {header}", f".include {cells}", f".temp {temp!r}",
            ".option gminsteps=10"]


def open_copy(path: Path, cell: str, name: str | None = None) -> str:
    """A cell's subcircuit as name (cell_open), with the MOS gates on OUT moved to a new
    port INN, so that a loop closed inside the cell opens at those gates; wiring and its
    capacitance stay on OUT.
    """
    name = name or f"{cell}_open"
    lines = netlist.logical_lines(path.read_text())
    copied = []
    inside = False
    moved = 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            copied.append(" ".join([".subckt", name] + words[2:] + ["INN"]))
            continue
        if not inside:
            continue
        if keyword == ".ends":
            copied.append(".ends")
            break
        positional = [word for word in words[1:] if "=" not in word]
        if keyword.startswith("x") and len(positional) == 5 and positional[1] == "OUT" and \
                positional[-1].endswith("fet_01v8_lvt"):
            words[2] = "INN"
            moved += 1
        copied.append(" ".join(words))
    if not inside or copied[-1] != ".ends":
        raise BenchError(f"{path}: no whole subcircuit {cell}")
    if moved == 0:
        raise BenchError(f"{path}: no gate of {cell} is on OUT")
    return "\n".join(copied) + "\n"


def loop_figures(frequency: np.ndarray, gain: np.ndarray) -> dict:
    """DC loop gain, crossover and phase margin from a loop gain that is positive at DC."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.shape != gain.shape or not np.all(np.isfinite(gain)):
        raise BenchError("the loop gain is empty, short or not finite")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("the frequencies do not rise")
    magnitude = np.abs(gain)
    if gain[0].real <= 0 or magnitude[0] <= 1:
        raise BenchError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.4g}, "
                         "not positive and above 1")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise BenchError(f"the loop gain stays above 1 up to {frequency[-1]:g} Hz")
    after = below[0]
    before = after - 1
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = np.log(magnitude[before]) / (np.log(magnitude[before]) - np.log(magnitude[after]))
    crossover = np.exp(np.log(frequency[before])
                       + share * (np.log(frequency[after]) - np.log(frequency[before])))
    phase_at = phase[before] + share * (phase[after] - phase[before])
    return {"gain_db": float(20 * np.log10(magnitude[0])), "crossover_hz": float(crossover),
            "pm_deg": float(180 + phase_at)}


def read_loop(path: Path) -> tuple[np.ndarray, np.ndarray]:
    table = read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_table(path: Path, columns: int, rows: int = 3) -> np.ndarray:
    if not path.is_file():
        raise BenchError(f"no table {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[0] < rows or table.shape[1] < columns:
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                         f"not at least {rows} of {columns}")
    return table


def need(result, name: str) -> float:
    if name not in result.values:
        raise BenchError(f"{result.folder}: no {name} printed")
    return result.values[name]


def supplies(vdd: float, bias: float) -> list[str]:
    # IB comes from its own source, so the supply current is the cell's alone
    return [f"Vdd vdd 0 {vdd!r}", "Vib vib 0 1.2", f"Iib vib ib {bias!r}"]


def report(measure: Callable[[], dict]) -> int:
    """Print a bench's figures as name = value, or its error with 2 for a bad call and 1 for a
    failed run."""
    try:
        figures = measure()
    except (KeyError, ValueError, OSError, netlist.NetlistError, opamp.OpampError) as error:
        print(f"error: bad argument, environment, design or netlist: {error}", file=sys.stderr)
        return 2
    except (SpiceError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
