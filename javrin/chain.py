import argparse
import itertools
import json
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from javrin import reach, sizing
from javrin.devices.resistor import MISMATCH, Segment, resistance
from javrin.sizing import Cell
from javrin.spice import SpiceError, corner_lines, simulate

VDD = 1.2
GRID = tuple(range(-40, 130, 5))
CODES = 32
# the sensor's corners: process, res and cap settings
CORNERS = {"tt": ("tt", "typ", "typ"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low"),
           "sf": ("sf", "typ", "typ"), "fs": ("fs", "typ", "typ")}
RULE_CORNERS = ("tt", "ss", "ff")
SAMPLES = 40
FIRST_SEED = 101

# behavioural op-amp: output limits and DC gain
OUT_LOW, OUT_HIGH = 0.15, 1.05
OPAMP_GAIN = 1e4
OPAMPS = ("buffer_a", "buffer_b", "canceler", "driver")

# VOUT window, its middle at tt at 42.5 C
VOUT_LOW, VOUT_HIGH = 0.20, 1.00
VOUT_CENTRE = (VOUT_LOW + VOUT_HIGH) / 2
VOUT_CENTRE_TEMP = 42.5

# kit mismatch constants in mV um, and how far the folded op-amp's pfet current
# sources and nfet sink mirror reach its input
PELGROM_N = 5.456
PELGROM_P = 10.89
FOLDED_REACH = 0.3

# area estimates in um2 until each block is drawn: the op-amp as a fixed part and
# its six matched devices, resistors as body area grown for heads and spacing
OPAMP_FIXED_AREA = 880.0
OPAMP_DEVICE_FACTOR = 1.6
RESISTOR_DRAWN_FACTOR = 1.35
OTHER_AREA = {"mux": 800.0, "native follower": 300.0, "bias": 800.0}
WIRING_FACTOR = 1.15
AREA_LIMIT = 30000.0

UNIT_WIDTH = 5.73
CANCELER_WIDTH = 1.41
GRID_UM = 0.005

BUILD = Path("build/chain")
# every node the figures read; the canceler's plus input is vp (noninverting) or vbref
NODES = "vout va vb vba vbb vbref sel vcm fb vp"


class ChainError(ValueError):
    pass


def snap(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 4)


def opamp_sigma_mv(area: float) -> float:
    """Input offset sigma of the folded op-amp with area um2 of gate in each matched device."""
    if not area > 0:
        raise ChainError(f"op-amp device area {area} um2")
    squares = PELGROM_N ** 2 + (FOLDED_REACH * PELGROM_P) ** 2 + (FOLDED_REACH * PELGROM_N) ** 2
    return math.sqrt(2 * squares / area)


def opamp_area(area: float) -> float:
    return OPAMP_FIXED_AREA + OPAMP_DEVICE_FACTOR * 6 * area


def length_for(ohms: float, width: float) -> float:
    """The segment length that gives ohms at 27 C by the kit's card, which is linear in L."""
    one, two = resistance(Segment(width, 1.0)), resistance(Segment(width, 2.0))
    length = snap(1.0 + (ohms - one) / (two - one))
    if length < 0.66:
        raise ChainError(f"{ohms:.0f} ohm is below the shortest segment of W {width}")
    return length


# the string

@dataclass(frozen=True)
class Piece:
    segment: Segment
    count: int

    @property
    def ohms(self) -> float:
        return self.count * resistance(self.segment)

    @property
    def area(self) -> float:
        return self.count * self.segment.w * self.segment.l


def piece(ohms: float, width: float, longest: float = 60.0) -> Piece:
    """Segments of one width in series that give ohms, none longer than longest."""
    length = ohms / resistance(Segment(width, 1.0))
    count = max(1, math.ceil(length / longest))
    return Piece(Segment(width, length_for(ohms / count, width)), count)


def ohms_for_area(area: float, width: float) -> float:
    """The resistance of a piece of width whose bodies cover area."""
    one, two = resistance(Segment(width, 1.0)), resistance(Segment(width, 2.0))
    return (two - one) * area / width


@dataclass(frozen=True)
class String:
    """res_xhigh_po from VSS to VDD: pieces, then 31 trim units between taps 0 and 31.

    shared: bottom (VSS to the VCM tap), middle (VCM to tap 0), units, top.
    separate: the VbREF string is bottom (VSS to tap 0), units, top, and VCM
    is the middle of a divider of two equal pieces.
    """
    shared: bool
    unit: Segment
    bottom: Piece
    middle: Piece | None
    top: Piece
    divider: Piece | None = None

    @property
    def ohms(self) -> float:
        middle = self.middle.ohms if self.middle else 0.0
        return self.bottom.ohms + middle + 31 * resistance(self.unit) + self.top.ohms

    def tap(self, code: float) -> float:
        """The nominal tap ratio at a code, by the card."""
        below = self.bottom.ohms + (self.middle.ohms if self.middle else 0.0)
        return (below + code * resistance(self.unit)) / self.ohms

    @property
    def body_area(self) -> float:
        pieces = [self.bottom, self.middle, self.top, self.divider, self.divider]
        return sum(item.area for item in pieces if item) + 31 * self.unit.w * self.unit.l

    @property
    def area(self) -> float:
        return self.body_area * RESISTOR_DRAWN_FACTOR


def design_string(shared: bool, lsb_ratio: float, tap_at_c0: float, c0: float, area: float,
                  widths: tuple[float, float, float], divider_area: float | None = None) -> String:
    """A string whose taps step by lsb_ratio of VDD and give tap_at_c0 at code c0.

    area is the bottom piece's body area, which sets the string's resistance
    at its width; the middle and top pieces follow at theirs. For separate
    strings the VCM divider's halves each take area at the middle width.
    """
    tap0 = tap_at_c0 - c0 * lsb_ratio
    tap31 = tap0 + 31 * lsb_ratio
    if not (0.5 < tap0 and tap31 < 1):
        raise ChainError(f"taps {tap0:.3f} to {tap31:.3f} leave no room for the pieces")
    bottom_width, middle_width, top_width = widths
    bottom_ohms = ohms_for_area(area, bottom_width)
    total = bottom_ohms / (0.5 if shared else tap0)
    unit_ohms = lsb_ratio * total
    unit = Segment(UNIT_WIDTH, length_for(unit_ohms, UNIT_WIDTH))
    top = piece((1 - tap31) * total, top_width)
    if shared:
        return String(True, unit, piece(bottom_ohms, bottom_width),
                      piece((tap0 - 0.5) * total, middle_width), top)
    divider = piece(ohms_for_area(divider_area or area, middle_width), middle_width)
    return String(False, unit, piece(bottom_ohms, bottom_width), None, top, divider)


def resistor_lines(name: str, first: str, second: str, item: Piece | Segment, count: int = 1,
                   body: str = "0") -> list[str]:
    segment, count = (item.segment, item.count) if isinstance(item, Piece) else (item, count)
    nodes = [first] + [f"{name}_{index}" for index in range(1, count)] + [second]
    return [f"X{name}_{index} {nodes[index]} {nodes[index + 1]} {body} "
            f"sky130_fd_pr__{segment.model} L={segment.l} mult=1"
            for index in range(count)]


def string_lines(string: String) -> list[str]:
    lines = []
    tap0 = "t0"
    if string.shared:
        lines += resistor_lines("rbot", "0", "vcm", string.bottom)
        lines += resistor_lines("rmid", "vcm", tap0, string.middle)
    else:
        lines += resistor_lines("rbot", "0", tap0, string.bottom)
        lines += resistor_lines("rdiv0", "0", "vcm", string.divider)
        lines += resistor_lines("rdiv1", "vcm", "vdd", string.divider)
    for index in range(31):
        lines += resistor_lines(f"runit{index}", f"t{index}", f"t{index + 1}", string.unit)
    lines += resistor_lines("rtop", "t31", "vdd", string.top)
    return lines


# the whole chain

@dataclass(frozen=True)
class Chain:
    topology: str                  # "noninverting" or "inverting"
    cells: tuple[Cell, Cell]
    counts: dict                   # ra, rb, rf, rg (noninverting) or ra, rb, rf (inverting)
    canceler_unit: Segment
    string: String
    sigmas: dict                   # input offset sigma in mV, by op-amp


def opamp_source(name: str, output: str, plus: str, minus: str, offset: str) -> str:
    half = (OUT_HIGH - OUT_LOW) / 2
    middle = (OUT_HIGH + OUT_LOW) / 2
    return (f"B{name} {output} 0 V = {middle} + {half} * tanh({OPAMP_GAIN} * "
            f"(v({plus}) - v({minus}) + {offset}) / {half})")


def mux_source() -> str:
    terms = [f"v(t{code}) * (u(v(code) - {code - 0.5}) - u(v(code) - {code + 0.5}))"
             for code in range(CODES)]
    return "Bmux sel 0 V = " + " + ".join(terms)


def chain_deck(chain: Chain, corner: str, seed: int | None = None, vdd: float = VDD,
               offsets: dict | None = None, temp_codes=()) -> str:
    """The chain at one corner: a code sweep at 27 C, then a temperature sweep at each of temp_codes.

    A temperature step costs about 0.5 s with the kit's resistors in the deck,
    so only the codes that the figures read are swept over temperature.
    """
    process, res, cap = CORNERS[corner]
    offsets = offsets or {name: 0.0 for name in OPAMPS}
    lines = ["* temperature sensor chain, behavioural op-amps",
             *corner_lines(process, res, cap, mismatch=seed is not None),
             f".option seed={seed or 1}", ".temp 27",
             sizing.subcircuit(chain.cells[0], "cell_a"), sizing.subcircuit(chain.cells[1], "cell_b"),
             f"Vdd vdd 0 {vdd}", "Vcode code 0 0",
             "Xa vdd 0 vcm va cell_a", "Xb vdd 0 vcm vb cell_b",
             opamp_source("buffer_a", "vba", "va", "vba", repr(offsets["buffer_a"])),
             opamp_source("buffer_b", "vbb", "vb", "vbb", repr(offsets["buffer_b"])),
             mux_source(),
             opamp_source("driver", "vbref", "sel", "vbref", repr(offsets["driver"]))]
    lines += string_lines(chain.string)
    counts, unit = chain.counts, chain.canceler_unit
    if chain.topology == "noninverting":
        lines += resistor_lines("ra", "vba", "vp", unit, counts["ra"])
        lines += resistor_lines("rb", "vbb", "vp", unit, counts["rb"])
        lines += resistor_lines("rf", "vout", "fb", unit, counts["rf"])
        lines += resistor_lines("rg", "fb", "vbref", unit, counts["rg"])
        lines.append(opamp_source("canceler", "vout", "vp", "fb", repr(offsets["canceler"])))
    elif chain.topology == "inverting":
        lines += resistor_lines("ra", "vba", "fb", unit, counts["ra"])
        lines += resistor_lines("rb", "vbb", "fb", unit, counts["rb"])
        lines += resistor_lines("rf", "vout", "fb", unit, counts["rf"])
        lines.append(opamp_source("canceler", "vout", "vbref", "fb", repr(offsets["canceler"])))
    else:
        raise ChainError(f"unknown topology {chain.topology!r}")
    nodes = NODES if chain.topology == "noninverting" else NODES.replace(" vp", "")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "dc vcode 0 31 1", f"wrdata codes.txt {nodes}", "set appendwrite"]
    for code in temp_codes:
        if not (isinstance(code, int) and 0 <= code < CODES):
            raise ChainError(f"code {code!r} is not one of 0 to 31")
        lines += [f"alter vcode = {code}", f"dc temp {GRID[0]} {GRID[-1]} {GRID[1] - GRID[0]}",
                  f"wrdata temps.txt {nodes}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path: Path) -> tuple[list[str], np.ndarray]:
    """wrdata with one scale column and vector names; appended blocks repeat the header."""
    if not path.is_file():
        raise SpiceError(f"no table {path}")
    rows, names = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if names is None:
                names = words
            elif words != names:
                raise SpiceError(f"{path}: header {words} differs from {names}")
    if names is None or not rows:
        raise SpiceError(f"{path}: no header or no rows")
    table = np.array(rows)
    if table.shape[1] != len(names):
        raise SpiceError(f"{path}: {table.shape[1]} columns under {len(names)} names")
    return names, table


@dataclass
class Run:
    names: list
    codes: np.ndarray      # 32 rows at 27 C
    temps: dict            # code: (temperature, column) over GRID
    grid: tuple

    def column(self, name: str) -> int:
        return self.names.index(name)

    def vout_27(self) -> np.ndarray:
        return self.codes[:, self.column("vout")]

    def at_code(self, name: str, code: int) -> np.ndarray:
        if code not in self.temps:
            raise ChainError(f"code {code} was not swept over temperature")
        return self.temps[code][:, self.column(name)]


def run_chain(chain: Chain, corner: str, folder: Path, seed: int | None = None, vdd: float = VDD,
              offsets: dict | None = None, temp_codes=()) -> Run:
    # wrdata appends, so tables of an earlier run in the folder must go
    for name in ("codes.txt", "temps.txt"):
        (Path(folder) / name).unlink(missing_ok=True)
    temp_codes = list(temp_codes)
    result = simulate(chain_deck(chain, corner, seed, vdd, offsets, temp_codes), folder)
    names, codes = read_table(result.folder / "codes.txt")
    if codes.shape[0] != CODES:
        raise SpiceError(f"{result.folder}: {codes.shape[0]} codes swept, not {CODES}")
    temps = {}
    if temp_codes:
        names_t, table = read_table(result.folder / "temps.txt")
        if names_t[1:] != names[1:] or table.shape[0] != len(temp_codes) * len(GRID):
            raise SpiceError(f"{result.folder}: {table.shape[0]} temperature points for "
                             f"{len(temp_codes)} codes")
        blocks = table.reshape(len(temp_codes), len(GRID), -1)
        temps = {code: block for code, block in zip(temp_codes, blocks)}
    return Run(names, codes, temps, GRID)


# readout and trim, as the plan defines them

@dataclass(frozen=True)
class Readout:
    slope: float     # S, V/C, signed
    v27: float
    c2: float
    c0: float
    lsb_v: float     # VOUT per code at tt, signed


def interpolate_code(vout_27: np.ndarray, target: float) -> float:
    """The fractional code at which the 32-code sweep crosses target, unclamped."""
    codes = np.arange(len(vout_27), dtype=float)
    steps = np.diff(vout_27)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ChainError("the code sweep is not monotonic")
    if steps[0] < 0:
        vout_27, codes = vout_27[::-1], codes[::-1]
    low, high = vout_27[0], vout_27[-1]
    if target < low:
        return float(codes[0] + (target - low) / (vout_27[1] - vout_27[0]) * (codes[1] - codes[0]))
    if target > high:
        return float(codes[-1] + (target - high) / (vout_27[-1] - vout_27[-2]) * (codes[-1] - codes[-2]))
    return float(np.interp(target, vout_27, codes))


def fit_readout(run: Run, c0: float) -> Readout:
    """S, V27 and c2 on the typical run at the design code c0 (interpolated between codes)."""
    below = int(math.floor(c0))
    above = min(below + 1, CODES - 1)
    part = c0 - below
    vout_27 = run.vout_27()
    v27 = float(vout_27[below] * (1 - part) + vout_27[above] * part)
    vout = run.at_code("vout", below) * (1 - part) + run.at_code("vout", above) * part
    temps = np.array(run.grid, dtype=float)
    # T - 27 = x / S + c2 (x / S)^2 with x = V - V27, least squares in 1 / S and c2 / S^2
    x = vout - v27
    (inverse, curve), *_ = np.linalg.lstsq(np.column_stack([x, x ** 2]), temps - 27, rcond=None)
    slope = 1 / inverse
    return Readout(float(slope), v27, float(curve * slope ** 2), c0,
                   float(np.mean(np.diff(vout_27))))


def reading(readout: Readout, vout) -> np.ndarray:
    u = (np.asarray(vout) - readout.v27) / readout.slope
    return 27 + u + readout.c2 * u ** 2


def trim_code(readout: Readout, probe: float, lsb_design_v: float) -> int:
    return int(min(31, max(0, round(16 + (readout.v27 - probe) / lsb_design_v))))


def figures(run: Run, readout: Readout, lsb_design_v: float) -> dict:
    """Every figure of one run: untrimmed residual, code_ideal, trimmed error, slope, window."""
    vout_27 = run.vout_27()
    temps = np.array(run.grid, dtype=float)
    code = trim_code(readout, float(vout_27[16]), lsb_design_v)
    trimmed = run.at_code("vout", code)
    error = reading(readout, trimmed) - temps
    below = int(math.floor(readout.c0))
    part = readout.c0 - below
    at_c0 = (run.at_code("vout", below) * (1 - part)
             + run.at_code("vout", min(below + 1, CODES - 1)) * part)
    v27_c0 = float(vout_27[below] * (1 - part) + vout_27[min(below + 1, CODES - 1)] * part)
    steps = np.diff(vout_27) / abs(readout.slope) * np.sign(lsb_design_v)
    return {
        "code_ideal": interpolate_code(vout_27, readout.v27),
        "residual_c": float(reading(readout, v27_c0) - 27),
        "code": code,
        "error_abs_c": float(np.max(np.abs(error))),
        "slope_mv_per_c": float(abs(np.polyfit(temps, trimmed, 1)[0]) * 1e3),
        "step_c": float(steps.max()),
        "step_min_c": float(steps.min()),
        "vout_untrimmed_v": (float(at_c0.min()), float(at_c0.max())),
        "vout_trimmed_v": (float(trimmed.min()), float(trimmed.max())),
    }


def nodes_at(run: Run, code: int, temps=(-40, 27, 125)) -> dict:
    """Each op-amp's input common mode and output, at the code and the temperatures."""
    inputs = {"buffer_a": ("va", "vba"), "buffer_b": ("vb", "vbb"), "driver": ("sel", "vbref"),
              "canceler": ("vp" if "vp" in run.names else "vbref", "vout")}
    found = {}
    for name, (plus, output) in inputs.items():
        found[name] = {}
        for temp in temps:
            if temp == 27:
                row = run.codes[code]
                found[name]["27"] = (float(row[run.column(plus)]), float(row[run.column(output)]))
            else:
                index = run.grid.index(temp)
                found[name][str(temp)] = (float(run.at_code(plus, code)[index]),
                                          float(run.at_code(output, code)[index]))
    return found


# design from targets

@dataclass(frozen=True)
class Targets:
    topology: str = "noninverting"
    wa: float = 0.423
    slope_mv_per_c: float = 4.0
    lsb_c: float = 0.47
    shared: bool = True
    string_area: float = 1500.0
    string_widths: tuple = (2.85, 2.85, 1.41)
    canceler_area: float = 600.0
    opamp_area: tuple = (200.0, 200.0, 200.0, 200.0)
    c0: float = 15.5
    # sigmas in mV that replace those of opamp_area
    opamp_sigma: tuple | None = None


def closest_ratio(value: float, denominators) -> tuple[int, int]:
    """Whole numbers (n, d) with n / d nearest value, d from denominators."""
    best = min(((round(value * d), d) for d in denominators if round(value * d) >= 1),
               key=lambda pair: abs(pair[0] / pair[1] - value))
    return best


def build_chain(cells: tuple[Cell, Cell], levels: tuple[dict, dict], targets: Targets) -> Chain:
    slope_a, slope_b = (abs(level["slope_mv_per_c"]) for level in levels)
    wa = targets.wa
    if targets.topology == "noninverting":
        gain = targets.slope_mv_per_c / (wa * slope_a + (1 - wa) * slope_b)
        rf, rg = closest_ratio(gain - 1, range(4, 11))
        rb, total = closest_ratio(wa, range(8, 17))
        counts = {"ra": total - rb, "rb": rb, "rf": rf, "rg": rg}
        k = rf / rg
        wa = rb / total
        centre = (1 + k) * (wa * levels[0]["out_centre"] + (1 - wa) * levels[1]["out_centre"])
        vbref = (centre - VOUT_CENTRE) / k
        per_code = targets.lsb_c * targets.slope_mv_per_c * 1e-3 / k
    else:
        gain_a = wa * targets.slope_mv_per_c / slope_a
        gain_b = (1 - wa) * targets.slope_mv_per_c / slope_b
        rf = 12
        counts = {"ra": max(1, round(rf / gain_a)), "rb": max(1, round(rf / gain_b)), "rf": rf}
        gain_a, gain_b = rf / counts["ra"], rf / counts["rb"]
        noise = 1 + gain_a + gain_b
        vbref = (VOUT_CENTRE + gain_a * levels[0]["out_centre"]
                 + gain_b * levels[1]["out_centre"]) / noise
        per_code = targets.lsb_c * targets.slope_mv_per_c * 1e-3 / noise
    unit_area = targets.canceler_area / sum(counts.values())
    unit = Segment(CANCELER_WIDTH, snap(max(0.66, unit_area / CANCELER_WIDTH)))
    # the inverting summer's smaller step needs a longer string for a legal trim unit
    area = targets.string_area
    for _ in range(6):
        try:
            string = design_string(targets.shared, per_code / VDD, vbref / VDD, targets.c0,
                                   area, targets.string_widths)
            break
        except ChainError:
            if targets.topology == "noninverting":
                raise
            area *= 1.5
    else:
        raise ChainError(f"no string of up to {area:.0f} um2 gives a legal trim unit")
    sigmas = targets.opamp_sigma or tuple(opamp_sigma_mv(area) for area in targets.opamp_area)
    return Chain(targets.topology, cells, counts, unit, string, dict(zip(OPAMPS, sigmas)))


def c0_codes(c0: float) -> list[int]:
    below = int(math.floor(c0))
    return sorted({min(max(below, 0), CODES - 1), min(max(below + 1, 0), CODES - 1)})


def corner_figures(chain: Chain, corner: str, folder: Path, readout: Readout | None,
                   lsb_c: float, c0: float, vdd: float = VDD) -> tuple[Readout, dict, Run]:
    """Two passes at one corner: the code sweep picks the trim code, then the temperature sweeps.

    At tt with no readout yet, the readout is fitted from this run at c0.
    """
    first = run_chain(chain, corner, folder / "codes", vdd=vdd)
    fitted_here = readout is None
    codes = c0_codes(c0)
    if not fitted_here:
        code = trim_code(readout, float(first.vout_27()[16]), lsb_c * readout.slope)
        codes = sorted(set(codes) | {code})
    run = run_chain(chain, corner, folder / "temps", vdd=vdd, temp_codes=codes)
    if not np.allclose(run.vout_27(), first.vout_27(), rtol=0, atol=1e-9):
        raise ChainError(f"{folder}: the second pass is another circuit")
    if fitted_here:
        readout = fit_readout(run, c0)
        code = trim_code(readout, float(run.vout_27()[16]), lsb_c * readout.slope)
        if code not in run.temps:
            run = run_chain(chain, corner, folder / "temps", vdd=vdd,
                            temp_codes=sorted(set(codes) | {code}))
    return readout, figures(run, readout, lsb_c * readout.slope), run


# cell variants: MN3 and the mirror MP3, MP4 at up to twice their gate area, W / L kept

SCALES = (1.0, 1.5, 2.0)


def drawn_area(cell: Cell, name: str, folder: Path) -> float:
    """The bounding box of the cell as javrin.cells.calcell lays it out, rings included."""
    from javrin import netlist
    from javrin.cells.calcell import calcell
    from javrin.layout import new_layout
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(sizing.subcircuit(cell, name) + "\n")
    saved = netlist.NETLISTS
    netlist.NETLISTS = folder
    try:
        box = calcell(new_layout(), name).bbox()
    finally:
        netlist.NETLISTS = saved
    return (box.x1 - box.x0) * (box.y1 - box.y0)


def characterise(job) -> dict:
    """One cell: OUT over the grid at every corner, dOUT/dVCM, sigma at OUT over SAMPLES and by
    hand, and its drawn area unless the job says the layout is drawn elsewhere."""
    name, cell, folder, *rest = job
    laid_out = rest[0] if rest else True
    temps = tuple(sorted(set(GRID) | {27, VOUT_CENTRE_TEMP}))
    corners = {}
    for corner in CORNERS:
        run = sizing.sweep(cell, corner, temps=temps, folder=folder / corner)
        corners[corner] = {"temps": list(temps), "out": [float(value) for value in run.out],
                           "idd_27_ua": float(run.idd[run.at(27)] * 1e6),
                           "least_margin_v": float(min(values.min() for values in run.margin.values()))}
        if corner == "tt":
            hand = sizing.sigma_hand(cell, sizing.sensitivities(run, run.at(27)))
    samples = sizing.mismatch(cell, SAMPLES, FIRST_SEED, folder=folder / "mismatch")
    return {"name": name, "cell": asdict(cell), "corners": corners,
            "zeta_vcm": sizing.zeta_vcm(cell), "sigma_mv": samples["sigma_mv"],
            "sigma_hand_mv": hand, "seeds": samples["seeds"],
            "area_um2": drawn_area(cell, name, folder / "layout") if laid_out else None}


def characterise_variants(design: dict, workers: int, folder: Path) -> list[dict]:
    jobs = []
    for name in sizing.CELL_NAMES:
        base = sizing.design_cell(design, name)
        for mn3, mirror in itertools.product(SCALES, SCALES):
            tag = f"{name}_n{mn3:g}_p{mirror:g}"
            jobs.append((name, sizing.resized(base, mn3, mirror), folder / tag))
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(characterise, jobs))


# the analytic chain of the search, from the cells' own runs

def grid_values(data: dict, corner: str) -> tuple[np.ndarray, np.ndarray]:
    temps = np.array(data["corners"][corner]["temps"], dtype=float)
    out = np.array(data["corners"][corner]["out"], dtype=float)
    return temps, out


def slope_of(data: dict, corner: str = "tt") -> float:
    temps, out = grid_values(data, corner)
    on_grid = np.isin(temps, GRID)
    return float(np.polyfit(temps[on_grid], out[on_grid], 1)[0])


def at(data: dict, corner: str, temp: float) -> float:
    temps, out = grid_values(data, corner)
    return float(out[list(temps).index(temp)])


def string_sensitivity(string: String, c0: float, s_vcm: float, s_ref: float) -> dict:
    """sigma at VOUT (V) from each piece's body mismatch, by the tap formulas."""
    pieces = {"bottom": string.bottom, "middle": string.middle, "top": string.top}
    if not string.shared:
        pieces["divider_low"] = string.divider
        pieces["divider_high"] = string.divider
    units = [("unit", index) for index in range(31)]

    def levels(scale: dict) -> tuple[float, float]:
        r = {name: (item.ohms if item else 0.0) * scale.get(name, 1.0) for name, item in pieces.items()}
        unit = [resistance(string.unit) * scale.get(("unit", index), 1.0) for index in range(31)]
        below = r["bottom"] + r["middle"] + sum(unit[:int(c0)]) + (c0 - int(c0)) * unit[int(c0)]
        total = r["bottom"] + r["middle"] + sum(unit) + r["top"]
        vbref = VDD * below / total
        if string.shared:
            vcm = VDD * r["bottom"] / total
        else:
            vcm = VDD * r["divider_low"] / (r["divider_low"] + r["divider_high"])
        return vcm, vbref

    base = levels({})
    found = {}
    for name in list(pieces) + units:
        item = string.unit if isinstance(name, tuple) else pieces[name]
        if item is None:
            continue
        area = item.w * item.l if isinstance(item, Segment) else item.area
        sigma = MISMATCH / math.sqrt(area)
        vcm, vbref = levels({name: 1 + sigma})
        found[name] = s_vcm * (vcm - base[0]) + s_ref * (vbref - base[1])
    lines = {name: value for name, value in found.items() if not isinstance(name, tuple)}
    lines["units"] = math.sqrt(sum(value ** 2 for name, value in found.items()
                                   if isinstance(name, tuple)))
    return lines


@dataclass
class Option:
    """One point of the search, in the analytic chain."""
    cells: tuple[str, str]
    wa: float
    lsb_c: float
    string_area: float
    string_widths: tuple
    canceler_area: float
    opamp_area: tuple
    figures: dict = field(default_factory=dict)


def analytic(a: dict, b: dict, wa: float, slope_target: float, lsb_c: float) -> dict:
    """Gains, residual codes, code centring and the error after trim at each corner."""
    slope_a, slope_b = slope_of(a), slope_of(b)
    gain = slope_target * 1e-3 / (wa * abs(slope_a) + (1 - wa) * abs(slope_b))
    ga, gb, k = gain * wa, gain * (1 - wa), gain - 1
    temps = np.array(GRID, dtype=float)

    def vout(corner, temp_list=GRID):
        return np.array([ga * at(a, corner, t) + gb * at(b, corner, t) for t in temp_list])

    shift = VOUT_CENTRE - (ga * at(a, "tt", VOUT_CENTRE_TEMP) + gb * at(b, "tt", VOUT_CENTRE_TEMP))
    typical = vout("tt") + shift
    v27 = ga * at(a, "tt", 27) + gb * at(b, "tt", 27) + shift
    x = typical - v27
    (inverse, curve), *_ = np.linalg.lstsq(np.column_stack([x, x ** 2]), temps - 27, rcond=None)
    readout_slope = 1 / inverse
    c2 = curve * readout_slope ** 2
    lsb_v = lsb_c * readout_slope
    code_shift = {c: (v27 - (ga * at(a, c, 27) + gb * at(b, c, 27) + shift)) / lsb_v for c in CORNERS}
    c0 = 15.5 - (code_shift["ss"] + code_shift["ff"]) / 2
    result = {"ga": ga, "gb": gb, "k": k, "readout_slope": readout_slope, "c2": c2, "c0": c0,
              "code_ideal": {c: c0 + code_shift[c] for c in CORNERS}, "error_c": {},
              "vout_trimmed_v": {}, "vp_27": wa * at(a, "tt", 27) + (1 - wa) * at(b, "tt", 27),
              "va_27": at(a, "tt", 27), "vb_27": at(b, "tt", 27), "v27": v27,
              "s_vcm": ga * a["zeta_vcm"] + gb * b["zeta_vcm"]}
    for corner in CORNERS:
        at_c0 = vout(corner) + shift
        probe = ga * at(a, corner, 27) + gb * at(b, corner, 27) + shift + (16 - c0) * lsb_v
        code = min(31, max(0, round(16 + (v27 - probe) / lsb_v)))
        trimmed = at_c0 + (code - c0) * lsb_v
        u = (trimmed - v27) / readout_slope
        result["error_c"][corner] = float(np.max(np.abs(27 + u + c2 * u ** 2 - temps)))
        result["vout_trimmed_v"][corner] = (float(trimmed.min()), float(trimmed.max()))
    return result


def string_lines_mv(base: dict, lsb_c: float, string_area: float, widths: tuple,
                    shared: bool = True) -> tuple[dict, String]:
    k = base["k"]
    per_code = lsb_c * abs(base["readout_slope"]) / k
    vbref = (base["vp_27"] * (1 + k) - base["v27"]) / k
    string = design_string(shared, per_code / VDD, vbref / VDD, base["c0"], string_area, widths)
    lines = {f"string_{name}": abs(value) * 1e3 for name, value in
             string_sensitivity(string, base["c0"], base["s_vcm"], -k).items()}
    return lines, string


def offset_lines(a: dict, b: dict, base: dict, option: Option, string_part: dict) -> dict:
    """sigma at VOUT in mV of every offset source, the hand sum of the offset table."""
    sigma = {name: opamp_sigma_mv(area) for name, area in zip(OPAMPS, option.opamp_area)}
    return source_lines(a["sigma_mv"], b["sigma_mv"], sigma, base, option.wa,
                        option.canceler_area, string_part)


def source_lines(cell_a: float, cell_b: float, sigmas: dict, base: dict, wa: float,
                 canceler_area: float, string_part: dict) -> dict:
    """Each source's sigma at VOUT in mV from the cells' and op-amps' own sigmas."""
    ga, gb, k = base["ga"], base["gb"], base["k"]
    lines = {"cell_a": ga * cell_a, "cell_b": gb * cell_b,
             "buffer_a": ga * sigmas["buffer_a"], "buffer_b": gb * sigmas["buffer_b"],
             "canceler": (1 + k) * sigmas["canceler"], "driver": k * sigmas["driver"]}
    # Rf and Rg split the canceler's area as their counts, and so do Ra and Rb
    share_f, share_g = k / (1 + k), 1 / (1 + k)
    ratio_fg = MISMATCH * math.sqrt(1 / (share_f * canceler_area / 2)
                                    + 1 / (share_g * canceler_area / 2))
    ratio_ab = MISMATCH * math.sqrt(1 / ((1 - wa) * canceler_area / 2)
                                    + 1 / (wa * canceler_area / 2))
    lines["rf_rg"] = abs(base["v27"] - base["vp_27"]) * ratio_fg * 1e3
    lines["ra_rb"] = (1 + k) * wa * (1 - wa) * abs(base["va_27"] - base["vb_27"]) * ratio_ab * 1e3
    return {**lines, **string_part}


def area_table(a: dict, b: dict, option: Option, string: String) -> dict:
    table = {"cell_a": a["area_um2"], "cell_b": b["area_um2"],
             **{name: opamp_area(area) for name, area in zip(OPAMPS, option.opamp_area)},
             "string": string.area, "canceler resistors": option.canceler_area * RESISTOR_DRAWN_FACTOR,
             **OTHER_AREA}
    table["wiring and spacing"] = (WIRING_FACTOR - 1) * sum(table.values())
    return table


def score(option: Option, a: dict, b: dict, base: dict, string_part: dict, string: String) -> Option:
    lines = offset_lines(a, b, base, option, string_part)
    sigma_mv = math.sqrt(sum(value ** 2 for value in lines.values()))
    sigma_code = sigma_mv * 1e-3 / abs(option.lsb_c * base["readout_slope"])
    results = reach.rule({c: base["code_ideal"][c] for c in RULE_CORNERS},
                         {c: sigma_code for c in RULE_CORNERS})
    areas = area_table(a, b, option, string)
    option.figures = {"sigma_mv": sigma_mv, "sigma_code": sigma_code, "lines": lines,
                      "margin": reach.worst(results).margin, "area_um2": sum(areas.values()),
                      "areas": areas, "error_c": max(base["error_c"]["ss"], base["error_c"]["ff"]),
                      "c0": base["c0"], "k": base["k"]}
    return option


WAS = tuple(round(0.10 + 0.025 * index, 3) for index in range(21))
STRING_AREAS = (600.0, 1000.0, 1500.0, 2200.0)
STRING_WIDTHS = ((2.85, 2.85, 1.41), (2.85, 5.73, 1.41))
CANCELER_AREAS = (300.0, 600.0, 1200.0)
OPAMP_AREAS = (100.0, 150.0, 200.0, 300.0, 400.0, 800.0)


def search(variants: list[dict], slope_target: float = 4.0, lsb_c: float = 0.47) -> list[Option]:
    by_name = {name: [data for data in variants if data["name"] == name] for name in sizing.CELL_NAMES}
    found = []
    for a, b in itertools.product(by_name[sizing.CELL_NAMES[0]], by_name[sizing.CELL_NAMES[1]]):
        for wa in WAS:
            base = analytic(a, b, wa, slope_target, lsb_c)
            for string_area, widths in itertools.product(STRING_AREAS, STRING_WIDTHS):
                try:
                    string_part, string = string_lines_mv(base, lsb_c, string_area, widths)
                except ChainError:
                    # a string too small for a trim unit of the shortest segment
                    continue
                for canceler_area, buffers, others in itertools.product(
                        CANCELER_AREAS, OPAMP_AREAS, OPAMP_AREAS):
                    option = Option((tag(a), tag(b)), wa, lsb_c, string_area, widths,
                                    canceler_area, (buffers, buffers, others, others))
                    found.append(score(option, a, b, base, string_part, string))
    return found


def front(options: list[Option]) -> list[Option]:
    """The options that no other beats in both rule margin and area."""
    best = []
    for option in sorted(options, key=lambda item: (item.figures["area_um2"], -item.figures["margin"])):
        if not best or option.figures["margin"] > best[-1].figures["margin"]:
            best.append(option)
    return best


def choose(options: list[Option]) -> Option:
    """The largest rule margin inside the area limit, and the smallest area among equals."""
    inside = [option for option in options if option.figures["area_um2"] <= AREA_LIMIT]
    if not inside:
        raise ChainError("no option inside the area limit")
    return max(inside, key=lambda item: (round(item.figures["margin"], 3), -item.figures["area_um2"]))


def tag(data: dict) -> str:
    cell = data["cell"]
    series = cell["mn3"].get("series", 1)
    stack = f" in {series} series" if series > 1 else ""
    return f"{data['name']} MN3 {cell['mn3']['w']}/{cell['mn3']['l']}x{cell['mn3']['fingers']}{stack} " \
           f"MP {cell['mp3']['w']}/{cell['mp3']['l']}x{cell['mp3']['fingers']}"


# the whole chain, simulated

def sample_offsets(chain: Chain, seed: int) -> dict:
    """Each op-amp's input offset for one sample, drawn from its sigma with the sample's seed."""
    draw = np.random.default_rng(seed).standard_normal(len(OPAMPS))
    return {name: float(value * chain.sigmas[name] * 1e-3) for name, value in zip(OPAMPS, draw)}


def _sample(job) -> float:
    chain, corner, folder, seed, v27 = job
    run = run_chain(chain, corner, folder, seed=seed, offsets=sample_offsets(chain, seed))
    return interpolate_code(run.vout_27(), v27)


def mismatch_codes(chain: Chain, corner: str, readout: Readout, folder: Path, workers: int,
                   samples: int = SAMPLES) -> list[float]:
    jobs = [(chain, corner, folder / f"seed{seed}", seed, readout.v27)
            for seed in range(FIRST_SEED, FIRST_SEED + samples)]
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(_sample, jobs))


def string_deck(string: String, seed: int) -> str:
    lines = ["* string alone", *corner_lines("tt", mismatch=True), f".option seed={seed}", ".temp 27",
             f"Vdd vdd 0 {VDD}", *string_lines(string), ".control", "op"]
    lines += ["print v(vcm)"] + [f"print v(t{code})" for code in range(CODES)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _string_sample(job) -> tuple[float, list[float]]:
    string, folder, seed = job
    values = simulate(string_deck(string, seed), folder).values
    return values["v(vcm)"], [values[f"v(t{code})"] for code in range(CODES)]


def string_spread(string: String, c0: float, s_vcm: float, k: float, folder: Path,
                  workers: int) -> dict:
    """The string's own sigma at VOUT over the samples, its resistors alone in the deck."""
    jobs = [(string, folder / f"seed{seed}", seed) for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES)]
    with ProcessPoolExecutor(workers) as pool:
        found = list(pool.map(_string_sample, jobs))
    vcm = np.array([value for value, _ in found])
    vbref = np.array([np.interp(c0, range(CODES), taps) for _, taps in found])
    vout = s_vcm * vcm - k * vbref
    return {"sigma_vout_mv": float(vout.std(ddof=1) * 1e3), "sigma_vcm_mv": float(vcm.std(ddof=1) * 1e3),
            "sigma_vbref_mv": float(vbref.std(ddof=1) * 1e3), "samples": SAMPLES,
            "seeds": f"{FIRST_SEED} to {FIRST_SEED + SAMPLES - 1}"}


def _corner(job):
    chain, corner, folder, readout, lsb_c, c0 = job
    readout, found, run = corner_figures(chain, corner, folder, readout, lsb_c, c0)
    found["nodes"] = nodes_at(run, found["code"])
    found["vcm_v"] = float(run.codes[found["code"], run.column("vcm")])
    return corner, readout, found


def corners_of(chain: Chain, lsb_c: float, c0: float, folder: Path, workers: int) -> tuple[Readout, dict]:
    corner, readout, typical = _corner((chain, "tt", folder / "tt", None, lsb_c, c0))
    jobs = [(chain, name, folder / name, readout, lsb_c, c0) for name in CORNERS if name != "tt"]
    with ProcessPoolExecutor(workers) as pool:
        found = {name: figures for name, _, figures in pool.map(_corner, jobs)}
    return readout, {"tt": typical, **found}


def supply_shift(chain: Chain, readout: Readout, code: int, folder: Path) -> dict:
    """The reading's shift at 27 C and tt for VDD of 1.14 and 1.26 V, at the code trimmed at 1.2 V."""
    base = run_chain(chain, "tt", folder / "vdd1.20").vout_27()[code]
    shift = {}
    for vdd in (1.14, 1.26):
        value = run_chain(chain, "tt", folder / f"vdd{vdd:.2f}", vdd=vdd).vout_27()[code]
        shift[f"{vdd:.2f}"] = float(reading(readout, value) - reading(readout, base))
    return shift


def centred(chain_for, lsb_c: float, folder: Path, workers: int, c0: float = 15.5):
    """Design the string for c0, run the corners, move c0 to centre ss and ff, and run again."""
    for attempt in range(3):
        chain = chain_for(c0)
        readout, corners = corners_of(chain, lsb_c, c0, folder / f"c0_{attempt}", workers)
        middle = (corners["ss"]["code_ideal"] + corners["ff"]["code_ideal"]) / 2
        if abs(middle - 15.5) < 0.05:
            return chain, readout, corners, c0
        c0 = c0 + 15.5 - middle
    raise ChainError(f"the design code did not settle, last {c0:.3f}")


# the study: the search, then the chosen chain and its rivals simulated whole

def levels_of(data: dict) -> dict:
    return {"out_27": at(data, "tt", 27), "out_centre": at(data, "tt", VOUT_CENTRE_TEMP),
            "slope_mv_per_c": slope_of(data) * 1e3}


def chain_of(option: Option, variants: list[dict], topology: str = "noninverting",
             shared: bool = True, slope_target: float = 4.0):
    data = [next(item for item in variants if tag(item) == name) for name in option.cells]
    cells = tuple(sizing.cell_from(item["cell"]) for item in data)
    levels = tuple(levels_of(item) for item in data)

    def chain_for(c0: float) -> Chain:
        targets = Targets(topology, option.wa, slope_target, option.lsb_c, shared,
                          option.string_area, option.string_widths, option.canceler_area,
                          option.opamp_area, c0)
        return build_chain(cells, levels, targets)
    return chain_for, data


def simulate_option(option: Option, variants: list[dict], folder: Path, workers: int,
                    topology: str = "noninverting", samples: bool = True) -> dict:
    chain_for, data = chain_of(option, variants, topology)
    chain, readout, corners, c0 = centred(chain_for, option.lsb_c, folder, workers,
                                          c0=option.figures.get("c0", 15.5))
    result = {"topology": topology, "c0": c0, "readout": asdict(readout), "corners": corners,
              "counts": chain.counts, "canceler_unit": asdict(chain.canceler_unit),
              "string": asdict(chain.string), "string_ohms": chain.string.ohms,
              "opamp_sigma_mv": chain.sigmas,
              "supply_shift_c": supply_shift(chain, readout, corners["tt"]["code"], folder / "supply")}
    if samples:
        codes = {corner: mismatch_codes(chain, corner, readout, folder / f"mc_{corner}", workers)
                 for corner in RULE_CORNERS}
        sigma = {corner: reach.sigma(values) for corner, values in codes.items()}
        ideal = {corner: corners[corner]["code_ideal"] for corner in RULE_CORNERS}
        rule = reach.rule(ideal, sigma)
        result["mismatch"] = {"codes": codes, "sigma_code": sigma,
                              "sigma_vout_mv": {corner: value * abs(readout.lsb_v) * 1e3
                                                for corner, value in sigma.items()},
                              "rule": [asdict(item) for item in rule],
                              "margin": reach.worst(rule).margin}
    return result


def slug(name: str) -> str:
    """An attempt's name as a folder and a TOML key."""
    return name.replace(" ", "_").replace(",", "").replace(".", "")


def first_variant(variants: list[dict], name: str) -> dict:
    """The variant at the design's own sizes, characterised first."""
    return next(item for item in variants if item["name"] == name)


def option_summary(option: Option) -> dict:
    return {"cells": list(option.cells), "wa": option.wa, "lsb_c": option.lsb_c,
            "string_area_um2": option.string_area, "string_widths_um": list(option.string_widths),
            "canceler_area_um2": option.canceler_area, "opamp_area_um2": list(option.opamp_area),
            "margin_codes": option.figures["margin"], "sigma_vout_mv": option.figures["sigma_mv"],
            "sigma_code": option.figures["sigma_code"], "area_um2": option.figures["area_um2"],
            "lines_mv": option.figures["lines"], "areas_um2": option.figures["areas"],
            "error_after_trim_c": option.figures["error_c"]}


def cached(path: Path, make):
    """A result kept as JSON in the run folder, made once."""
    if path.is_file():
        return json.loads(path.read_text())
    value = make()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(value, indent=1, default=str))
    return json.loads(path.read_text())


def study(folder: Path, workers: int) -> dict:
    design = sizing.read_design(Path("design/sizing.toml"))
    variants = cached(folder / "variants.json",
                      lambda: characterise_variants(design, workers, folder / "variants"))
    options = search(variants)
    present = (tag(first_variant(variants, sizing.CELL_NAMES[0])),
               tag(first_variant(variants, sizing.CELL_NAMES[1])))
    chosen = choose(options)
    attempts = {"present cells": choose([item for item in options if item.cells == present]),
                "resized mirrors": chosen,
                "resized mirrors, LSB 0.48 C": choose(search(
                    [item for item in variants if tag(item) in chosen.cells], lsb_c=0.48))}
    result = {"variants": variants, "front": [option_summary(item) for item in front(options)],
              "options": len(options), "attempts": {}}
    for name, option in attempts.items():
        label = slug(name)
        simulated = cached(folder / label / "result.json",
                           lambda: simulate_option(option, variants, folder / label, workers))
        result["attempts"][name] = {"option": option_summary(option), "chain": simulated}
    best = max(result["attempts"], key=lambda name: result["attempts"][name]["chain"]["mismatch"]["margin"])
    result["best"] = best
    option = attempts[best]
    result["inverting"] = {"option": option_summary(option),
                           "chain": cached(folder / "inverting" / "result.json",
                                           lambda: simulate_option(option, variants, folder / "inverting",
                                                                   workers, topology="inverting",
                                                                   samples=False))}
    chain_for, _ = chain_of(option, variants)
    chain = chain_for(result["attempts"][best]["chain"]["c0"])
    k = chain.counts["rf"] / chain.counts["rg"]
    wa = chain.counts["rb"] / (chain.counts["ra"] + chain.counts["rb"])
    data = [next(item for item in variants if tag(item) == name) for name in option.cells]
    s_vcm = (1 + k) * (wa * data[0]["zeta_vcm"] + (1 - wa) * data[1]["zeta_vcm"])
    c0 = result["attempts"][best]["chain"]["c0"]
    # the same units and VbREF's bottom piece as long as the shared bottom and middle, and a
    # VCM divider whose halves each take half the shared bottom's area
    separate = design_string(False, chain.string.tap(1) - chain.string.tap(0),
                             chain.string.tap(c0), c0,
                             chain.string.bottom.area + chain.string.middle.area,
                             (option.string_widths[0], option.string_widths[1], option.string_widths[2]),
                             divider_area=chain.string.bottom.area / 2)
    result["string"] = {
        "s_vcm": s_vcm, "k": k,
        "shared": {"area_um2": chain.string.area,
                   **string_spread(chain.string, c0, s_vcm, k, folder / "string_shared", workers)},
        "separate": {"area_um2": separate.area,
                     **string_spread(separate, c0, s_vcm, k, folder / "string_separate", workers)}}
    return result


def design_tables(topology: str, cells: list, counts: dict, unit: dict, readout: dict, c0: float,
                  lsb_c: float, string: dict, ohms: float, supply: dict) -> tuple[dict, dict]:
    """The [chain] and [string] tables of design/chain.toml."""
    k = counts["rf"] / counts["rg"]
    wa = counts["rb"] / (counts["ra"] + counts["rb"])
    chain = {
        "topology": topology, "cells": cells,
        "gain_a": (1 + k) * wa, "gain_b": (1 + k) * (1 - wa), "k": k, "wa": wa,
        "ra_units": counts["ra"], "rb_units": counts["rb"], "rf_units": counts["rf"],
        "rg_units": counts["rg"], "canceler_unit_w": unit["w"], "canceler_unit_l": unit["l"],
        "slope_mv_per_c": abs(readout["slope"]) * 1e3, "c0": c0,
        "lsb_design_c": lsb_c, "lsb_design_v": lsb_c * readout["slope"],
        "v27_v": readout["v27"], "c2": readout["c2"],
        "vbref_c0_v": VDD * string_ratio(string, c0), "supply_shift_c": supply}
    pieces = [name for name in ("bottom", "middle", "top") if string[name]]
    table = {
        "shared": string["shared"], "ohms": ohms,
        "unit_w": string["unit"]["w"], "unit_l": string["unit"]["l"],
        **{f"{name}_w": string[name]["segment"]["w"] for name in pieces},
        **{f"{name}_l": string[name]["segment"]["l"] for name in pieces},
        **{f"{name}_segments": string[name]["count"] for name in pieces},
        "vcm_ratio": 0.5, "tap0_ratio": string_ratio(string, 0), "tap31_ratio": string_ratio(string, 31)}
    return chain, table


def chain_tables(result: dict) -> dict:
    """design/chain.toml from the study's result: the best attempt, its targets and tables."""
    best = result["attempts"][result["best"]]
    option, simulated = best["option"], best["chain"]
    counts = simulated["counts"]
    readout = simulated["readout"]
    corners = simulated["corners"]
    string = simulated["string"]
    tables = {"run": {**result["run"], "options_searched": result["options"],
                      "best_attempt": result["best"]}}
    tables["chain"], tables["string"] = design_tables(
        simulated["topology"], option["cells"], counts, simulated["canceler_unit"], readout,
        simulated["c0"], option["lsb_c"], string, simulated["string_ohms"], simulated["supply_shift_c"])
    for name in OPAMPS:
        inputs = [values[0] for corner in corners.values() for values in corner["nodes"][name].values()]
        outputs = [values[1] for corner in corners.values() for values in corner["nodes"][name].values()]
        tables[f"opamp.{name}"] = {
            "offset_sigma_mv": simulated["opamp_sigma_mv"][name],
            "device_area_um2": option["opamp_area_um2"][OPAMPS.index(name)],
            "input_low_v": min(inputs), "input_high_v": max(inputs),
            "output_low_v": min(outputs), "output_high_v": max(outputs),
            "input_by_corner_v": {corner: [round(min(values[0] for values in item["nodes"][name].values()), 4),
                                           round(max(values[0] for values in item["nodes"][name].values()), 4)]
                                  for corner, item in corners.items()},
            "load": LOADS[name]}
    tables["offset_table_mv"] = option["lines_mv"]
    tables["area_um2"] = option["areas_um2"]
    mismatch = simulated["mismatch"]
    tables["rule"] = {
        "met": mismatch["margin"] >= 0, "margin_codes": mismatch["margin"],
        "code_ideal": {corner: corners[corner]["code_ideal"] for corner in RULE_CORNERS},
        "sigma_code": mismatch["sigma_code"], "sigma_vout_mv": mismatch["sigma_vout_mv"],
        "sigma_code_hand": option["sigma_code"], "samples": SAMPLES,
        "seeds": f"{FIRST_SEED} to {FIRST_SEED + SAMPLES - 1}"}
    tables["error_after_trim_c"] = {corner: corners[corner]["error_abs_c"] for corner in CORNERS}
    for name, attempt in result["attempts"].items():
        tables[f"attempt.{slug(name)}"] = {
            "name": name, "margin_codes": attempt["chain"]["mismatch"]["margin"],
            "margin_hand_codes": attempt["option"]["margin_codes"],
            "area_um2": attempt["option"]["area_um2"], "cells": attempt["option"]["cells"]}
    return tables


def string_ratio(string: dict, code: float) -> float:
    def ohms(item):
        return resistance(Segment(**item["segment"])) * item["count"] if item else 0.0
    unit = resistance(Segment(**string["unit"]))
    total = ohms(string["bottom"]) + ohms(string["middle"]) + 31 * unit + ohms(string["top"])
    return (ohms(string["bottom"]) + ohms(string["middle"]) + code * unit) / total


# attempts from the fourth on: the committed canceler and string area, the cells as
# sized, and each op-amp at the offset that the allocation gives it

LSB_AGAIN_C = 0.49
MARGIN_CODES = 0.5
STRING_AGAIN = (1000.0, (2.85, 2.85, 1.41))
# the plan's four op-amp sigmas in mV, so that cell B's sizes are compared on one footing
PLAN_SIGMAS = {"buffer_a": 1.42, "buffer_b": 0.67, "canceler": 0.61, "driver": 0.72}
# cell B's MN3 at these gate area factors, every instance 0.42/8
B_FACTORS = (1.0, 4.0)
OPAMP_CELLS = {"buffer_a": "tsens_buffer", "buffer_b": "tsens_buffer", "canceler": "tsens_opamp",
               "driver": "tsens_opamp"}
# the buffers' signed-off common-mode range (rows buffer_cm_low and buffer_cm_high)
BUFFER_INPUT = (0.613, 1.0)
FLOORPLAN_BLOCKS = {"buffer_a": "buffer_a", "buffer_b": "buffer_b", "canceler": "canceler_opamp",
                    "driver": "driver_opamp"}


def committed_canceler(chain_path: Path) -> dict:
    try:
        chain = tomllib.loads(Path(chain_path).read_text())["chain"]
        counts = {name: int(chain[f"{name}_units"]) for name in ("ra", "rb", "rf", "rg")}
        unit = Segment(float(chain["canceler_unit_w"]), float(chain["canceler_unit_l"]))
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ChainError(f"cannot read the canceler from {chain_path}: {error}") from None
    return {"counts": counts, "unit": unit, "wa": counts["rb"] / (counts["ra"] + counts["rb"]),
            "k": counts["rf"] / counts["rg"], "area": sum(counts.values()) * unit.w * unit.l}


def fixed_analytic(a: dict, b: dict, canceler: dict, lsb_c: float) -> dict:
    """The analytic chain at the canceler's own gain of 1 + k."""
    wa, k = canceler["wa"], canceler["k"]
    slope = (1 + k) * (wa * abs(slope_of(a)) + (1 - wa) * abs(slope_of(b))) * 1e3
    return analytic(a, b, wa, slope, lsb_c)


def hand_table_of(a: dict, b: dict, base: dict, sigmas: dict, canceler: dict, lsb_c: float) -> tuple:
    """The offset table by hand, the cells at their hand sigmas, and the string it assumes."""
    string_part, string = string_lines_mv(base, lsb_c, *STRING_AGAIN)
    lines = source_lines(a["sigma_hand_mv"], b["sigma_hand_mv"], sigmas, base, canceler["wa"],
                         canceler["area"], string_part)
    return lines, string


def margin_of(base: dict, lines: dict, lsb_c: float) -> tuple[float, float]:
    sigma_mv = math.sqrt(sum(value ** 2 for value in lines.values()))
    sigma_code = sigma_mv * 1e-3 / abs(lsb_c * base["readout_slope"])
    results = reach.rule({c: base["code_ideal"][c] for c in RULE_CORNERS},
                         {c: sigma_code for c in RULE_CORNERS})
    return reach.worst(results).margin, sigma_mv


def gains_to_vout(base: dict) -> dict:
    return {"buffer_a": base["ga"], "buffer_b": base["gb"], "canceler": 1 + base["k"],
            "driver": base["k"]}


def opamp_constants(design: Path = Path("design/opamp.toml"), netlists: Path = Path("netlists")) -> dict:
    """sigma^2 times matched gate area (mV^2 um2) of each op-amp's cell, by hand at tt."""
    from javrin import opamp
    tables = opamp.hand_table(design, netlists)
    per_cell = {cell: table["sigma_mv"] ** 2 * 2 * sum(row["area_um2"] for row in table["devices"].values())
                for cell, table in tables.items()}
    return {name: per_cell[OPAMP_CELLS[name]] for name in OPAMPS}


def window_of(data: dict) -> tuple[float, float]:
    values = [value for corner in data["corners"].values() for value in corner["out"]]
    return min(values), max(values)


def candidates_of_b(design: dict) -> list[tuple[float, Cell]]:
    cell = sizing.design_cell(design, sizing.CELL_NAMES[1])
    single = sizing.Device(cell.mn3.w, cell.mn3.l, cell.mn3.fingers // cell.mn3.series, 1)
    start = Cell(single, cell.mp3, cell.mp4, cell.mn5, cell.mn4)
    return [(factor, sizing.grown(start, mn3=factor)) for factor in B_FACTORS]


def chain_again(cells: tuple, data: tuple, canceler: dict, lsb_c: float, sigmas: dict):
    """A function of the design code that builds the chain with the canceler as committed."""
    base = fixed_analytic(*data, canceler, lsb_c)
    levels = tuple(levels_of(item) for item in data)
    slope = (1 + canceler["k"]) * (canceler["wa"] * abs(slope_of(data[0]))
                                   + (1 - canceler["wa"]) * abs(slope_of(data[1]))) * 1e3

    def chain_for(c0: float) -> Chain:
        targets = Targets("noninverting", canceler["wa"], slope, lsb_c, True, STRING_AGAIN[0],
                          STRING_AGAIN[1], canceler["area"], c0=c0,
                          opamp_sigma=tuple(sigmas[name] for name in OPAMPS))
        chain = build_chain(cells, levels, targets)
        if chain.counts != canceler["counts"] or chain.canceler_unit != canceler["unit"]:
            raise ChainError(f"the chain's canceler {chain.counts} {chain.canceler_unit} is not the "
                             f"committed {canceler['counts']} {canceler['unit']}")
        return chain
    return chain_for, base


def again(name: str, folder: Path, workers: int, lsb_c: float = LSB_AGAIN_C,
          margin_codes: float = MARGIN_CODES, sizing_path: Path = Path("design/sizing.toml"), chain_path: Path = Path("design/chain.toml")) -> dict:
    """One attempt: cell B's MN3 chosen by the rule, the op-amps allocated, the chain simulated."""
    from javrin import allocation
    design = sizing.read_design(sizing_path)
    canceler = committed_canceler(chain_path)
    cell_a = sizing.design_cell(design, sizing.CELL_NAMES[0])
    jobs = [(sizing.CELL_NAMES[0], cell_a, folder / "cells" / "a", False)]
    jobs += [(sizing.CELL_NAMES[1], cell, folder / "cells" / f"b_{factor:g}", False)
             for factor, cell in candidates_of_b(design)]
    characterised = cached(folder / "cells.json", lambda: _characterise_all(jobs, workers))
    a, candidates = characterised[0], characterised[1:]

    # cell B's MN3 by the rule at ss and ff with the plan's op-amps, inside the buffers' range
    compared = []
    for factor, b in zip(B_FACTORS, candidates):
        base = fixed_analytic(a, b, canceler, lsb_c)
        lines, _ = hand_table_of(a, b, base, PLAN_SIGMAS, canceler, lsb_c)
        margin, sigma_mv = margin_of(base, lines, lsb_c)
        low, high = window_of(b)
        compared.append({"factor": factor, "tag": tag(b), "margin_codes": margin, "sigma_vout_mv": sigma_mv,
                         "code_ideal": {c: base["code_ideal"][c] for c in RULE_CORNERS},
                         "sigma_hand_mv": b["sigma_hand_mv"], "sigma_mc_mv": b["sigma_mv"],
                         "window_v": [low, high],
                         "inside": BUFFER_INPUT[0] <= low and high <= BUFFER_INPUT[1]})
    inside = [item for item in compared if item["inside"]]
    if not inside:
        raise ChainError("no size of cell B's MN3 keeps its output inside the buffers' range")
    chosen = max(inside, key=lambda item: (round(item["margin_codes"], 3), -item["factor"]))
    b = candidates[B_FACTORS.index(chosen["factor"])]
    data = (a, b)
    cells = tuple(sizing.cell_from(item["cell"]) for item in data)

    # the chain's corners first, since the residual sets what the op-amps may take
    chain_for, hand_base = chain_again(cells, data, canceler, lsb_c, PLAN_SIGMAS)
    simulated = cached(folder / "corners.json", lambda: _centred_result(chain_for, lsb_c, folder, workers, hand_base))
    c0 = simulated["c0"]
    readout = Readout(**simulated["readout"])
    codes = {c: simulated["corners"][c]["code_ideal"] for c in RULE_CORNERS}
    lsb_mv = lsb_c * readout.slope * 1e3
    allowed = allocation.allowed_sigma_mv(codes, lsb_mv, margin_codes)
    constants = cached(folder / "constants.json", opamp_constants)
    zero = {name: 0.0 for name in OPAMPS}
    fixed, _ = hand_table_of(a, b, hand_base, zero, canceler, lsb_c)
    fixed = {key: value for key, value in fixed.items() if key not in OPAMPS}
    targets = allocation.allocate(gains_to_vout(hand_base), constants, fixed, allowed)
    sigmas = {name: target.sigma_mv for name, target in targets.items()}
    lines, string = hand_table_of(a, b, hand_base, sigmas, canceler, lsb_c)

    chain_for, _ = chain_again(cells, data, canceler, lsb_c, sigmas)
    chain = chain_for(c0)
    mismatch = cached(folder / "mismatch.json",
                      lambda: {corner: mismatch_codes(chain, corner, readout, folder / f"mc_{corner}", workers)
                               for corner in RULE_CORNERS})
    # the kit's devices alone at ss, to split the chain's sigma against the hand lines
    quiet = Chain(chain.topology, chain.cells, chain.counts, chain.canceler_unit, chain.string, zero)
    kit_only = cached(folder / "kit_ss.json",
                      lambda: mismatch_codes(quiet, "ss", readout, folder / "kit_ss", workers))
    sigma = {corner: reach.sigma(values) for corner, values in mismatch.items()}
    rule = reach.rule(codes, sigma)
    return {"name": name, "lsb_c": lsb_c, "margin_target_codes": margin_codes,
            "canceler": {"counts": canceler["counts"], "unit": asdict(canceler["unit"]),
                         "wa": canceler["wa"], "k": canceler["k"], "area_um2": canceler["area"]},
            "cell_b_candidates": compared, "cell_b_factor": chosen["factor"],
            "cells": [tag(item) for item in data],
            "cell_data": {"a": {key: a[key] for key in ("sigma_mv", "sigma_hand_mv", "zeta_vcm")},
                          "b": {key: b[key] for key in ("sigma_mv", "sigma_hand_mv", "zeta_vcm")}},
            **simulated, "string": asdict(chain.string), "string_ohms": chain.string.ohms,
            "allowed_sigma_mv": allowed, "constants": constants,
            "targets": {name: {"gain": t.gain, "sigma_mv": t.sigma_mv, "line_mv": t.line_mv,
                               "area_um2": t.area_um2, "constant": t.constant}
                        for name, t in targets.items()},
            "hand_lines_mv": lines,
            "hand_sigma_vout_mv": math.sqrt(sum(value ** 2 for value in lines.values())),
            "hand_kit_sigma_vout_mv": math.sqrt(sum(value ** 2 for key, value in lines.items()
                                                    if key not in OPAMPS)),
            "mismatch": {"codes": mismatch, "sigma_code": sigma,
                         "sigma_vout_mv": {c: value * abs(lsb_mv) for c, value in sigma.items()},
                         "kit_only_ss_sigma_vout_mv": reach.sigma(kit_only) * abs(lsb_mv),
                         "rule": [asdict(item) for item in rule], "margin": reach.worst(rule).margin},
            "supply_shift_c": cached(folder / "supply.json", lambda: supply_shift(
                chain, readout, simulated["corners"]["tt"]["code"], folder / "supply"))}


def _characterise_all(jobs: list, workers: int) -> list:
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(characterise, jobs))


def _centred_result(chain_for, lsb_c: float, folder: Path, workers: int, base: dict) -> dict:
    chain, readout, corners, c0 = centred(chain_for, lsb_c, folder, workers, c0=base["c0"])
    return {"c0": c0, "readout": asdict(readout), "corners": corners, "counts": chain.counts}


def slot_of(floorplan: dict, name: str) -> tuple[float, float]:
    """An op-amp's slot, width and height in um, from design/floorplan.toml."""
    try:
        slot = floorplan[FLOORPLAN_BLOCKS[name]]
        width, height = float(slot["width"]), float(slot["height"])
    except (KeyError, TypeError, ValueError) as error:
        raise ChainError(f"no slot for {name} in the floorplan: {error}") from None
    if not (width > 0 and height > 0):
        raise ChainError(f"the slot of {name} is {width} x {height} um")
    return width, height


def again_tables(result: dict, previous: dict, floorplan: dict, others: list = ()) -> dict:
    """design/chain.toml from an attempt of again(), with the earlier attempts carried over and
    the others of again() recorded beside it."""
    readout, corners, string = result["readout"], result["corners"], result["string"]
    canceler = result["canceler"]
    counts = canceler["counts"]
    tables = {"run": {**result["run"], "attempt": result["name"]}}
    tables["chain"], tables["string"] = design_tables(
        "noninverting", result["cells"], counts, canceler["unit"], readout, result["c0"],
        result["lsb_c"], string, result["string_ohms"], result["supply_shift_c"])
    tables["chain"]["cell_b_mn3_factor"] = result["cell_b_factor"]
    for name in OPAMPS:
        nodes = [corner["nodes"][name] for corner in corners.values()]
        inputs = [values[0] for item in nodes for values in item.values()]
        outputs = [values[1] for item in nodes for values in item.values()]
        target = result["targets"][name]
        width, height = slot_of(floorplan, name)
        tables[f"opamp.{name}"] = {
            "offset_sigma_mv": target["sigma_mv"], "matched_area_um2": target["area_um2"],
            "gain_to_vout": target["gain"], "line_mv": target["line_mv"],
            "hand_constant_mv2_um2": target["constant"],
            "input_low_v": min(inputs), "input_high_v": max(inputs),
            "output_low_v": min(outputs), "output_high_v": max(outputs),
            "input_by_corner_v": {corner: [round(min(v[0] for v in item["nodes"][name].values()), 4),
                                           round(max(v[0] for v in item["nodes"][name].values()), 4)]
                                  for corner, item in corners.items()},
            "load": LOADS[name], "slot": FLOORPLAN_BLOCKS[name], "slot_width_um": width,
            "slot_height_um": height, "slot_area_um2": width * height}
    tables["offset_table_mv"] = result["hand_lines_mv"]
    mismatch = result["mismatch"]
    tables["allocation"] = {
        "allowed_sigma_mv": result["allowed_sigma_mv"], "margin_codes": result["margin_target_codes"],
        "fixed_sigma_mv": math.sqrt(sum(value ** 2 for key, value in result["hand_lines_mv"].items()
                                        if key not in OPAMPS)),
        "matched_area_um2": sum(target["area_um2"] for target in result["targets"].values())}
    tables["rule"] = {
        "met": mismatch["margin"] >= 0, "margin_codes": mismatch["margin"],
        "code_ideal": {corner: corners[corner]["code_ideal"] for corner in RULE_CORNERS},
        "sigma_code": mismatch["sigma_code"], "sigma_vout_mv": mismatch["sigma_vout_mv"],
        "sigma_vout_hand_mv": result["hand_sigma_vout_mv"],
        "kit_sigma_vout_ss_mv": mismatch["kit_only_ss_sigma_vout_mv"],
        "kit_sigma_vout_hand_mv": result["hand_kit_sigma_vout_mv"],
        "samples": SAMPLES, "seeds": f"{FIRST_SEED} to {FIRST_SEED + SAMPLES - 1}"}
    tables["error_after_trim_c"] = {corner: corners[corner]["error_abs_c"] for corner in CORNERS}
    for item in result["cell_b_candidates"]:
        tables[f"cell_b_candidate.mn3_{item['factor']:g}"] = {
            key: item[key] for key in ("tag", "margin_codes", "sigma_vout_mv", "code_ideal",
                                       "sigma_hand_mv", "sigma_mc_mv", "window_v", "inside")}
    for key, value in previous.items():
        if key == "attempt":
            for label, attempt in value.items():
                tables[f"attempt.{label}"] = attempt
    for item in sorted([*others, result], key=lambda item: item["name"]):
        tables[f"attempt.{slug(item['name'])}"] = {
            "name": item["name"], "command": item["run"]["command"], "date": item["run"]["date"],
            "margin_codes": item["mismatch"]["margin"],
            "allocation_margin_codes": item["margin_target_codes"],
            "sigma_vout_mv": item["mismatch"]["sigma_vout_mv"],
            "sigma_vout_hand_mv": item["hand_sigma_vout_mv"],
            "opamp_matched_area_um2": sum(target["area_um2"] for target in item["targets"].values()),
            "cells": item["cells"], "lsb_design_c": item["lsb_c"]}
    return tables


LOADS = {"buffer_a": "Ra into VP, the canceler's plus input",
         "buffer_b": "Rb into VP, the canceler's plus input",
         "canceler": "Rf to its minus input, and VOUT with 5 pF",
         "driver": "the native follower's gate; VbREF carries Rg"}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.chain")
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run", help="characterise, search, and simulate the attempts")
    running.add_argument("--workers", type=int, default=8)
    running.add_argument("--folder", default=str(BUILD))
    running.add_argument("--output", default=str(BUILD / "study.json"))
    writing = commands.add_parser("write", help="write design/chain.toml from a study")
    writing.add_argument("study", nargs="?", default=str(BUILD / "study.json"))
    writing.add_argument("--output", default="design/chain.toml")
    trying = commands.add_parser("again", help="an attempt at the committed canceler, op-amps allocated")
    trying.add_argument("name", help="the attempt's name, for example 'attempt 4'")
    trying.add_argument("--workers", type=int, default=8)
    trying.add_argument("--lsb", type=float, default=LSB_AGAIN_C)
    trying.add_argument("--margin", type=float, default=MARGIN_CODES,
                        help="codes of rule margin the op-amps' allocation leaves")
    trying.add_argument("--folder", default=str(BUILD / "again"))
    keeping = commands.add_parser("keep", help="write design/chain.toml from an attempt of again")
    keeping.add_argument("attempt", help="the attempt's result.json")
    keeping.add_argument("--output", default="design/chain.toml")
    keeping.add_argument("--floorplan", default="design/floorplan.toml")
    keeping.add_argument("--also", action="append", default=[], metavar="RESULT",
                         help="another attempt's result.json, recorded beside the kept one")
    args = parser.parse_args(argv)
    try:
        if args.command == "again":
            folder = Path(args.folder) / slug(args.name)
            result = again(args.name, folder, args.workers, args.lsb, args.margin)
            commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                    text=True).stdout.strip() or "unknown"
            result["run"] = {"command": f"python -m javrin.chain again '{args.name}' --lsb {args.lsb:g} "
                                        f"--margin {args.margin:g}",
                             "commit": commit,
                             "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
            (folder / "result.json").write_text(json.dumps(result, indent=1, default=str))
            print(f"wrote {folder / 'result.json'}; MN3 of B x{result['cell_b_factor']:g}, margin "
                  f"{result['mismatch']['margin']:.2f} codes")
            return 0
        if args.command == "keep":
            result = json.loads(Path(args.attempt).read_text())
            previous = tomllib.loads(Path(args.output).read_text()) if Path(args.output).is_file() else {}
            floorplan = tomllib.loads(Path(args.floorplan).read_text())
            others = [json.loads(Path(path).read_text()) for path in args.also]
            tables = again_tables(result, previous, floorplan, others)
            also = "".join(f" --also {path}" for path in args.also)
            comment = (f"generated by python -m javrin.chain keep {args.attempt}{also} from the run "
                       f"{result['run']['date']} at {result['run']['commit']}; do not edit\n"
                       "the chain of the temperature sensor and its op-amps' targets (doc/chain.rst)")
            Path(args.output).write_text(sizing.toml_text(tables, comment))
            print(f"wrote {args.output}")
            return 0
        if args.command == "run":
            result = study(Path(args.folder), args.workers)
            commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                    text=True).stdout.strip() or "unknown"
            result["run"] = {"command": "python -m javrin.chain run", "commit": commit,
                             "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
            Path(args.output).parent.mkdir(parents=True, exist_ok=True)
            Path(args.output).write_text(json.dumps(result, indent=1, default=str))
            print(f"wrote {args.output}; best {result['best']}, margin "
                  f"{result['attempts'][result['best']]['chain']['mismatch']['margin']:.2f} codes")
        else:
            result = json.loads(Path(args.study).read_text())
            tables = chain_tables(result)
            comment = (f"generated by python -m javrin.chain write {args.study} from the study "
                       f"run {result['run']['date']} at {result['run']['commit']}; do not edit\n"
                       "the chain of the temperature sensor and its op-amps' targets (doc/chain.rst)")
            Path(args.output).write_text(sizing.toml_text(tables, comment))
            print(f"wrote {args.output}")
    except (ChainError, SpiceError, sizing.SizingError, reach.ReachError, OSError, KeyError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
