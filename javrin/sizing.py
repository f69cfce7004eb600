import argparse
import itertools
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from javrin.devices.mos import MosParams, check
from javrin.spice import CORNERS, VTH_MISMATCH, SpiceError, section_lines, simulate

VDD = 1.2
VCM = 0.6
GRID = tuple(range(-40, 130, 5))
# the 34-point sweep of the benches, and 27 C, where the trim is taken
TEMPS = tuple(sorted(set(GRID) | {27}))
CHECK_TEMPS = (-40, 27, 125)
TARGET_SLOPE = 4.5
# the plan's area line for one cell, against its devices as the generator draws them
DRAWN_AREA_MAX = 2500.0
CURRENT_MAX_UA = 3.0
# the kit's mismatch constants, mV um
PELGROM = {model: value * 1e3 for model, value in VTH_MISMATCH.items()}

# name: model, drain, gate, source, body
DEVICES = {
    "mn3": ("nfet_01v8_lvt", "n1", "VCM", "VSS", "VSS"),
    "mp3": ("pfet_01v8_lvt", "n1", "n1", "VDD", "VDD"),
    "mp4": ("pfet_01v8_lvt", "OUT", "n1", "VDD", "VDD"),
    "mn5": ("nfet_01v8_lvt", "OUT", "OUT", "n2", "VSS"),
    "mn4": ("nfet_01v8_lvt", "n2", "n2", "VSS", "VSS"),
}
PORTS = ("VDD", "VSS", "VCM", "OUT")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """fingers in parallel, each level of a series stack alike; the levels meet at shared nets."""
    w: float
    l: float
    fingers: int
    series: int = 1

    @property
    def ratio(self) -> float:
        return self.w * self.fingers / (self.l * self.series)

    @property
    def area(self) -> float:
        return self.w * self.l * self.fingers * self.series

    @property
    def instances(self) -> int:
        return self.fingers * self.series


def levels(name: str, device: Device) -> list[tuple[str, str, str]]:
    """Each level of a device as (instance prefix, drain, source), drain side first."""
    _, drain, _, source, _ = DEVICES[name]
    nets = [drain] + [f"{name}_s{level}" for level in range(1, device.series)] + [source]
    prefixes = [name] + [f"{name}s{level}" for level in range(1, device.series)]
    return [(prefix, nets[level], nets[level + 1]) for level, prefix in enumerate(prefixes)]


@dataclass(frozen=True)
class Cell:
    mn3: Device
    mp3: Device
    mp4: Device
    mn5: Device
    mn4: Device

    def devices(self):
        return [(name, getattr(self, name)) for name in DEVICES]

    def check(self):
        for name, device in self.devices():
            if not isinstance(device.fingers, int) or device.fingers < 1:
                raise SizingError(f"{name}: {device.fingers} fingers")
            if not isinstance(device.series, int) or device.series < 1:
                raise SizingError(f"{name}: {device.series} in series")
            check(MosParams(DEVICES[name][0], device.w, device.l))

    @property
    def area(self) -> float:
        return sum(device.area for _, device in self.devices())


def drawn_area(cell: Cell) -> float:
    """The devices' bounding boxes as javrin.devices.mos draws them, one row each."""
    from javrin.devices.mos import mos
    from javrin.layout import new_layout
    layout = new_layout()
    total = 0.0
    for name, device in cell.devices():
        params = MosParams(DEVICES[name][0], device.w, device.l, device.instances, 1)
        box = mos(layout, name, params).bbox()
        total += (box.x1 - box.x0) * (box.y1 - box.y0)
    return total


def subcircuit(cell: Cell, name: str) -> str:
    """The cell as a subcircuit, one instance a finger."""
    cell.check()
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device_name, device in cell.devices():
        model, _, gate, _, body = DEVICES[device_name]
        for prefix, drain, source in levels(device_name, device):
            for finger in range(device.fingers):
                lines.append(f"X{prefix}_{finger} {drain} {gate} {source} {body} "
                             f"sky130_fd_pr__{model} L={device.l} W={device.w} nf=1")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def zeta(cell: Cell) -> float:
    """Equations (6) and (7) without the 2:1 assumption on MP3 and MN3."""
    mirror = cell.mp4.ratio / cell.mp3.ratio
    return (math.sqrt(mirror * cell.mn3.ratio / cell.mn5.ratio)
            + math.sqrt(mirror * cell.mn3.ratio / cell.mn4.ratio))


def probe(device: str, model: str, value: str) -> str:
    return f"@m.xdut.x{device}_0.msky130_fd_pr__{model}[{value}]"


def deck(cell: Cell, section: str, temps=TEMPS, vdd: float = VDD, vcm: float = VCM,
         seed: int | None = None) -> str:
    lines = ["* calibrated cell sweep", *section_lines(section)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [subcircuit(cell, "calcell"),
              f"Vdd vdd 0 {vdd}", f"Vcm vcm 0 {vcm}",
              "Xdut vdd 0 vcm out calcell",
              ".control",
              f"set temps = ( {' '.join(str(t) for t in temps)} )",
              "let index = 0",
              "foreach t $temps",
              "option temp=$t",
              "op"]
    echo = ["echo out$&index = $&v(out)", "echo n1$&index = $&v(xdut.n1)",
            "echo n2$&index = $&v(xdut.n2)", "echo idd$&index = $&i(Vdd)"]
    for name, (model, *_rest) in DEVICES.items():
        for value in ("vds", "vdsat", "gm", "gmbs", "id"):
            echo.append(f"echo {name}_{value}$&index = $&{probe(name, model, value)}")
    lines += echo + ["let index = index + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Sweep:
    temps: tuple
    out: np.ndarray
    idd: np.ndarray
    margin: dict
    op: dict

    @property
    def slope(self) -> float:
        """Least-squares slope of OUT over the 5 C grid, mV/C."""
        points = [index for index, temp in enumerate(self.temps) if temp in GRID]
        if len(points) < 3:
            raise SizingError("fewer than three grid temperatures in the sweep")
        temps = np.array(self.temps)[points]
        return float(np.polyfit(temps, self.out[points], 1)[0] * 1e3)

    def at(self, temp: float) -> int:
        if temp not in self.temps:
            raise SizingError(f"{temp} C is not in the sweep")
        return self.temps.index(temp)


def sweep(cell: Cell, section: str = "tt", temps=TEMPS, vdd: float = VDD, vcm: float = VCM,
          seed: int | None = None, folder=None) -> Sweep:
    result = simulate(deck(cell, section, temps, vdd, vcm, seed), folder)
    count = len(temps)

    def series(name):
        values = [result.values.get(f"{name}{index}") for index in range(count)]
        if any(value is None for value in values):
            raise SpiceError(f"{result.folder}: {name} missing at some temperatures")
        return np.array(values)

    margin = {}
    op = {}
    for name in DEVICES:
        vds = np.abs(series(f"{name}_vds"))
        vdsat = np.abs(series(f"{name}_vdsat"))
        margin[name] = vds - vdsat
        op[name] = {value: series(f"{name}_{value}") for value in ("gm", "gmbs", "id")}
    return Sweep(tuple(temps), series("out"), -series("idd"), margin, op)


def evaluate(cell: Cell, folder=None) -> dict:
    """Slope, window, margins and process shifts at every corner."""
    figures = {"zeta": zeta(cell), "area_um2": cell.area}
    corners = {}
    for section in CORNERS:
        run = sweep(cell, section, folder=None if folder is None else Path(folder) / section)
        middle = run.at(27)
        corners[section] = {
            "slope_mv_per_c": run.slope,
            "out_27_v": float(run.out[middle]),
            "out_min_v": float(run.out.min()),
            "out_max_v": float(run.out.max()),
            "idd_27_ua": float(run.idd[middle] * 1e6),
            "margin_v": {name: {str(t): float(run.margin[name][run.at(t)]) for t in CHECK_TEMPS}
                         for name in DEVICES},
            "mp4_vsd_m40_v": float(VDD - run.out[run.at(-40)]),
        }
        if section == "tt":
            figures["sensitivity"] = sensitivities(run, middle)
    figures["corners"] = corners
    return figures


def sensitivities(run: Sweep, index: int) -> dict:
    """dOUT/dVth of each device from the operating point, for the mismatch hand calculation.

    OUT = V_GS(MN4) + V_GS(MN5), and MN5's body sits at VSS, so a rise of MN4's
    V_GS also raises MN5's threshold by gmbs/gm. A threshold shift in MN3, MP3 or
    MP4 moves the output current by gm/I of that device.
    """
    op = {name: {key: float(values[index]) for key, values in run.op[name].items()}
          for name in DEVICES}
    body = op["mn5"]["gmbs"] / op["mn5"]["gm"]
    current = abs(op["mn5"]["id"])
    stack = current * ((1 + body) / op["mn4"]["gm"] + 1 / op["mn5"]["gm"])
    return {
        "mn3": op["mn3"]["gm"] / abs(op["mn3"]["id"]) * stack,
        "mp3": op["mp3"]["gm"] / abs(op["mp3"]["id"]) * stack,
        "mp4": op["mp4"]["gm"] / abs(op["mp4"]["id"]) * stack,
        "mn5": 1.0,
        "mn4": 1.0 + body,
    }


def sigma_hand(cell: Cell, sensitivity: dict) -> float:
    """Output sigma in mV from the kit's constants, each finger drawn on its own."""
    total = 0.0
    for name, device in cell.devices():
        sigma = PELGROM[DEVICES[name][0]] / math.sqrt(device.area)
        total += (sensitivity[name] * sigma) ** 2
    return math.sqrt(total)


@dataclass
class Weights:
    gains: tuple
    residual_c: dict
    slope_mv_per_c: float


def solve_weights(slopes, shifts: dict, target: float = TARGET_SLOPE) -> Weights:
    """Signed gains that null the process shifts by least squares at a given slope.

    slopes holds each copy's slope in mV/C, shifts maps a corner to each copy's
    shift in mV at 27 C. The gains g minimise the summed squared output shift
    subject to g . slopes = target.
    """
    slopes = np.asarray(slopes, dtype=float)
    corners = list(shifts)
    if len(corners) < 2:
        raise SizingError("at least two corners are needed")
    matrix = np.array([shifts[corner] for corner in corners], dtype=float)
    if matrix.shape[1] != slopes.size or not np.all(np.isfinite(matrix)) \
            or not np.all(np.isfinite(slopes)) or not math.isfinite(target) or target == 0:
        raise SizingError("shifts, slopes and target must be finite, the same copies, "
                          "and the target non-zero")
    normal = matrix.T @ matrix
    scale = np.linalg.norm(normal)
    eigenvalues, vectors = np.linalg.eigh(normal)
    if scale == 0:
        raise SizingError("no copy shifts at any corner")
    if eigenvalues[0] <= 1e-12 * scale:
        # an exact null exists: it must keep a slope
        null = vectors[:, 0]
        along = float(slopes @ null)
        if abs(along) <= 1e-9 * np.linalg.norm(slopes):
            raise SizingError("the copies' shifts are proportional to their slopes: "
                              "a sum that nulls the process also nulls the slope")
        gains = target * null / along
    else:
        inverse = np.linalg.inv(normal)
        along = float(slopes @ inverse @ slopes)
        gains = target * inverse @ slopes / along
    residual = {corner: float(row @ gains / target) for corner, row in zip(corners, matrix)}
    return Weights(tuple(float(gain) for gain in gains), residual, float(slopes @ gains))


# the candidates of the last search, by device. Narrow fingers shift more with
# process for each degree of drift than wide ones, so MN3 is narrow and the
# stack wide. doc/sizing.rst lists the earlier searches.
MN3 = [Device(0.42, 8, 6), Device(0.42, 20, 12), Device(0.42, 20, 15), Device(1, 20, 6)]
MP3 = [Device(10, 8, 2), Device(4, 8, 4), Device(5, 16, 4), Device(10, 16, 2)]
MIRROR = (1, 2)
STACK = [Device(w, l, n) for w, l, n in itertools.product((5, 10), (2, 4, 8), (4, 8, 16))]


def candidates():
    for mn3, mp3, mirror, stack in itertools.product(MN3, MP3, MIRROR, STACK):
        yield Cell(mn3, mp3, Device(mp3.w, mp3.l, mp3.fingers * mirror), stack, stack)


def _evaluate(cell: Cell):
    try:
        return cell, evaluate(cell)
    except (SpiceError, SizingError) as error:
        return cell, {"error": str(error)}


def usable(figures: dict) -> bool:
    """Inside the VA and VB window, every device saturated, within the current and area budgets."""
    if "error" in figures or figures.get("drawn_area_um2", math.inf) > DRAWN_AREA_MAX:
        return False
    corners = figures["corners"].values()
    return (all(0.45 <= corner["out_min_v"] and corner["out_max_v"] <= 1.0 for corner in corners)
            and all(margin > 0 for corner in corners
                    for device in corner["margin_v"].values() for margin in device.values())
            and all(corner["mp4_vsd_m40_v"] >= 0.15 for corner in corners)
            and figures["corners"]["tt"]["idd_27_ua"] <= CURRENT_MAX_UA)


def shifts_of(figures: dict) -> dict:
    typical = figures["corners"]["tt"]["out_27_v"]
    return {corner: (figures["corners"][corner]["out_27_v"] - typical) * 1e3
            for corner in CORNERS if corner != "tt"}


def pair_score(first: dict, second: dict, target: float = TARGET_SLOPE):
    """Weights for one pair, and its use of the trim range in C.

    V27 is fitted on the typical schematic at code 16, so the typical code
    cannot be moved: the larger of the ss and ff residuals counts whole, and
    the cells' mismatch adds 3 sigma.
    """
    one, two = shifts_of(first), shifts_of(second)
    weights = solve_weights([first["corners"]["tt"]["slope_mv_per_c"],
                             second["corners"]["tt"]["slope_mv_per_c"]],
                            {corner: (one[corner], two[corner]) for corner in one}, target)
    sigma = math.hypot(weights.gains[0] * first["sigma_hand_mv"],
                       weights.gains[1] * second["sigma_hand_mv"])
    spread = 3 * sigma / abs(target)
    score = max(abs(weights.residual_c["ss"]), abs(weights.residual_c["ff"])) + spread
    return score, weights, sigma


def search(workers: int = 3):
    cells = list(candidates())
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(_evaluate, cells))
    for cell, figures in results:
        if "error" not in figures:
            figures["sigma_hand_mv"] = sigma_hand(cell, figures["sensitivity"])
            figures["drawn_area_um2"] = drawn_area(cell)
    return results


def cell_from(data: dict) -> Cell:
    try:
        return Cell(**{name: Device(float(data[name]["w"]), float(data[name]["l"]),
                                    int(data[name]["fingers"]), int(data[name].get("series", 1)))
                       for name in DEVICES})
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"malformed cell sizes: {error}") from None


def load_search(path: Path):
    try:
        rows = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    return [(cell_from(cell), figures) for cell, figures in rows]


def best_pair(results):
    """The usable pair with the least residual plus 3 sigma at ss and ff.

    The copy with the larger zeta (the less negative slope) is B, the paper's
    PTAT copy, even where both slopes are negative.
    """
    usable_cells = [(cell, figures) for cell, figures in results if usable(figures)]
    best = None
    for (first, one), (second, two) in itertools.combinations(usable_cells, 2):
        if one["corners"]["tt"]["slope_mv_per_c"] > two["corners"]["tt"]["slope_mv_per_c"]:
            (first, one), (second, two) = (second, two), (first, one)
        try:
            score, weights, sigma = pair_score(one, two)
        except SizingError:
            continue
        key = (round(score, 6), first.area + second.area)
        if best is None or key < best[0]:
            best = (key, (first, one), (second, two), weights, sigma)
    if best is None:
        raise SizingError("no usable pair of cells")
    return best[1:]


def mismatch(cell: Cell, samples: int = 40, first_seed: int = 1, folder=None) -> dict:
    """Output at 27 C over fixed-seed mismatch samples at tt."""
    outputs = []
    for seed in range(first_seed, first_seed + samples):
        run = sweep(cell, "tt_mm", temps=(27,), seed=seed,
                    folder=None if folder is None else Path(folder) / f"seed{seed}")
        outputs.append(float(run.out[0]))
    values = np.array(outputs)
    return {"samples": samples, "seeds": f"{first_seed} to {first_seed + samples - 1}",
            "mean_v": float(values.mean()), "sigma_mv": float(values.std(ddof=1) * 1e3)}


def zeta_vcm(cell: Cell, step: float = 0.01) -> float:
    """dOUT/dVCM at 27 C and tt, the zeta of equation (8) as the cell has it."""
    low = sweep(cell, "tt", temps=(27,), vcm=VCM - step / 2).out[0]
    high = sweep(cell, "tt", temps=(27,), vcm=VCM + step / 2).out[0]
    return float((high - low) / step)


def output_window(cells, gains, center_temp: float = 42.5, center_v: float = 0.6) -> dict:
    """VOUT = sum of gain times cell output plus a constant that centres tt at 42.5 C."""
    runs = {section: [sweep(cell, section) for cell in cells] for section in CORNERS}
    temps = np.array(runs["tt"][0].temps, dtype=float)

    def vout(section):
        return sum(gain * run.out for gain, run in zip(gains, runs[section]))

    offset = center_v - float(np.interp(center_temp, temps, vout("tt")))
    window = {}
    for section in CORNERS:
        values = vout(section) + offset
        window[section] = {"min_v": float(values.min()), "max_v": float(values.max()),
                           "slope_mv_per_c": float(np.polyfit(temps, values, 1)[0] * 1e3)}
    return {"offset_v": offset, "corners": window}


def supply_shift(cells, gains, slope: float) -> dict:
    """Reading shift at 27 C for VDD of 1.14 and 1.26 V, with VCM at VDD / 2."""
    base = sum(gain * sweep(cell, "tt", temps=(27,)).out[0] for gain, cell in zip(gains, cells))
    shift = {}
    for vdd in (1.14, 1.26):
        value = sum(gain * sweep(cell, "tt", temps=(27,), vdd=vdd, vcm=vdd / 2).out[0]
                    for gain, cell in zip(gains, cells))
        shift[f"{vdd:.2f}"] = float((value - base) * 1e3 / slope)
    return shift


# MP4 of copy B at these multiples of its fingers, for the fault ptat_narrow_mp4
FAULT_MULTIPLES = (1, 8, 32)


def scale_area(device: Device, factor: float) -> Device:
    """The device at factor times its gate area with W / L kept, on the 5 nm grid."""
    if factor == 1.0:
        return device
    root = math.sqrt(factor)
    width, fingers = device.w * root, device.fingers
    # a finger wider than the generator draws becomes two of half the width
    while width > 10.0:
        width, fingers = width / 2, fingers * 2
    return Device(round(round(width / 0.005) * 0.005, 4),
                  round(round(device.l * root / 0.005) * 0.005, 4), fingers)


def resized(cell: Cell, mn3: float = 1.0, mirror: float = 1.0) -> Cell:
    return Cell(scale_area(cell.mn3, mn3), scale_area(cell.mp3, mirror),
                scale_area(cell.mp4, mirror), cell.mn5, cell.mn4)


def grow(device: Device, factor: float) -> Device:
    """The device at factor times its gate area by more instances of its own W and L.

    W / L is kept, so fingers and series levels grow by the same whole ratio r and
    the gate area by r squared. The kit scales each instance's corner shift with
    its W, so a wider or longer instance would move the cell's process shifts.
    """
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor >= 1):
        raise SizingError(f"factor {factor!r}: a gate area factor of at least 1")
    ratio = math.sqrt(factor)
    fingers, series = device.fingers * ratio, device.series * ratio
    if abs(fingers - round(fingers)) > 1e-6 or abs(series - round(series)) > 1e-6:
        raise SizingError(f"factor {factor:g} leaves {fingers:g} fingers and {series:g} in series; "
                          f"with each instance kept the factor must be a square (4 puts two in "
                          f"series, 9 three)")
    return Device(device.w, device.l, round(fingers), round(series))


def grown(cell: Cell, mn3: float = 1.0, mirror: float = 1.0) -> Cell:
    """The cell with MN3 or the mirror grown by instances, each instance as it was."""
    found = Cell(grow(cell.mn3, mn3), grow(cell.mp3, mirror), grow(cell.mp4, mirror),
                 cell.mn5, cell.mn4)
    for (name, old), (_, new) in zip(cell.devices(), found.devices()):
        if (new.w, new.l) != (old.w, old.l):
            raise SizingError(f"{name}: an instance of W {new.w} L {new.l} replaces W {old.w} "
                              f"L {old.l}")
    return found


def with_mp4(cell: Cell, fingers: int) -> Cell:
    return Cell(cell.mn3, cell.mp3, Device(cell.mp4.w, cell.mp4.l, fingers, cell.mp4.series),
                cell.mn5, cell.mn4)


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        return repr(round(float(value), 6))
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}"
                               for key, item in value.items()) + "}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SizingError(f"cannot write {value!r} to TOML")


def toml_key(key) -> str:
    key = str(key)
    return key if key.replace("_", "").replace("-", "").isalnum() else json.dumps(key)


def toml_text(tables: dict, comment: str) -> str:
    lines = [f"# {line}" for line in comment.splitlines()]
    for table, entries in tables.items():
        lines += ["", f"[{table}]"]
        lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


CELL_NAMES = ("tsens_calcell_a", "tsens_calcell_b")


def choose(search_path: Path, output: Path, samples: int = 40) -> dict:
    results = load_search(search_path)
    (cell_a, figures_a), (cell_b, figures_b), weights, sigma = best_pair(results)
    run = {"command": f"python -m javrin.sizing choose {search_path}",
           "candidates": len(results), "usable": sum(usable(item) for _, item in results)}
    return write_design((cell_a, cell_b), (figures_a, figures_b), weights, sigma, run, output,
                        samples)


def resize(design_path: Path, output: Path, factors: dict, samples: int = 40) -> dict:
    """The design's cells with MN3 or the mirror grown in gate area, evaluated and written again.

    factors maps a cell name to (mn3, mirror), each grown by instances of the
    device's own W and L (grow). The canceler table keeps the
    sizing study's least-squares weights for the new cells.
    """
    design = read_design(design_path)
    cells, figures = [], []
    for name in CELL_NAMES:
        mn3, mirror = factors.get(name, (1.0, 1.0))
        cell = grown(design_cell(design, name), mn3, mirror)
        cell, item = _evaluate(cell)
        if "error" in item:
            raise SizingError(f"{name}: {item['error']}")
        item["sigma_hand_mv"] = sigma_hand(cell, item["sensitivity"])
        item["drawn_area_um2"] = drawn_area(cell)
        cells.append(cell)
        figures.append(item)
    score, weights, sigma = pair_score(*figures)
    scales = " ".join(f"--mn3 {name}={mn3:g} --mirror {name}={mirror:g}"
                      for name, (mn3, mirror) in factors.items())
    run = {"command": f"python -m javrin.sizing resize {scales}".strip(),
           "resized_from": str(design.get("run", {}).get("command", "unknown"))}
    return write_design(tuple(cells), tuple(figures), weights, sigma, run, output, samples)


def write_design(cells, figures, weights, sigma, run: dict, output: Path, samples: int) -> dict:
    cell_a, cell_b = cells
    figures_a, figures_b = figures
    spread = {name: mismatch(cell, samples) for name, cell in zip(CELL_NAMES, cells)}
    window = output_window(cells, weights.gains)
    supply = supply_shift(cells, weights.gains, weights.slope_mv_per_c)
    faults = {cell_b.mp4.fingers * multiple: sweep(with_mp4(cell_b, cell_b.mp4.fingers * multiple),
                                                   "tt").slope for multiple in FAULT_MULTIPLES}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    tables = {"run": {"command": run["command"], "date": date, "commit": commit,
                      **{key: value for key, value in run.items() if key != "command"}}}
    for name, cell, item in zip(CELL_NAMES, cells, figures):
        typical = item["corners"]["tt"]
        tables[name] = {
            "role": "CTAT, smaller zeta" if name.endswith("_a") else "PTAT copy, larger zeta",
            "zeta_sizes": item["zeta"],
            "zeta_vcm": zeta_vcm(cell),
            "slope_mv_per_c": typical["slope_mv_per_c"],
            "out_27_v": typical["out_27_v"],
            "slope_mv_per_c_corners": {k: v["slope_mv_per_c"] for k, v in item["corners"].items()},
            "shift_27_mv": shifts_of(item),
            "out_min_v": min(c["out_min_v"] for c in item["corners"].values()),
            "out_max_v": max(c["out_max_v"] for c in item["corners"].values()),
            "mp4_vsd_m40_v": min(c["mp4_vsd_m40_v"] for c in item["corners"].values()),
            "idd_27_ua": typical["idd_27_ua"],
            "gate_area_um2": cell.area,
            "drawn_area_um2": item["drawn_area_um2"],
            "sigma_hand_mv": item["sigma_hand_mv"],
            "sigma_mc_mv": spread[name]["sigma_mv"],
            "mismatch_samples": spread[name]["samples"],
            "mismatch_seeds": spread[name]["seeds"],
        }
        for device, size in cell.devices():
            margins = {f"{corner}_{temp}": item["corners"][corner]["margin_v"][device][temp]
                       for corner in CORNERS for temp in ("-40", "27", "125")}
            tables[f"{name}.{device}"] = {"w": size.w, "l": size.l, "fingers": size.fingers,
                                          "series": size.series,
                                          "sensitivity": item["sensitivity"][device],
                                          "least_margin_v": min(margins.values()),
                                          "least_margin_at": min(margins, key=margins.get)}
    tables["canceler"] = {
        "gain_a": weights.gains[0], "gain_b": weights.gains[1],
        "target_slope_mv_per_c": TARGET_SLOPE,
        "residual_c": weights.residual_c,
        "sigma_cells_mv": sigma,
        "vout_offset_v": window["offset_v"],
        "vout_min_v": {k: v["min_v"] for k, v in window["corners"].items()},
        "vout_max_v": {k: v["max_v"] for k, v in window["corners"].items()},
        "vout_slope_mv_per_c": {k: v["slope_mv_per_c"] for k, v in window["corners"].items()},
        "supply_shift_c": supply,
    }
    slope_a = figures_a["corners"]["tt"]["slope_mv_per_c"]
    tables["fault.ptat_narrow_mp4"] = {
        "note": "zeta of copy B is below 2, so MP4 is widened to move it towards 2",
        "mp4_fingers_design": cell_b.mp4.fingers,
    }
    for fingers, slope in faults.items():
        tables[f"fault.ptat_narrow_mp4.fingers_{fingers}"] = {
            "zeta_b_sizes": zeta(with_mp4(cell_b, fingers)),
            "slope_b_mv_per_c": slope,
            "vout_slope_mv_per_c": weights.gains[0] * slope_a + weights.gains[1] * slope,
        }
    comment = (f"generated by {run['command']} on {date} at {commit}; "
               "do not edit\nsizes of the calibrated cells, their figures and the canceler's "
               "signed gains (doc/sizing.rst)")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(toml_text(tables, comment))
    return tables


def read_design(path: Path) -> dict:
    import tomllib
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}") from None


def design_cell(design: dict, name: str) -> Cell:
    if name not in design:
        raise SizingError(f"no cell {name} in the design")
    return cell_from(design[name])


def cell_parts(cell: Cell) -> list:
    """The cell's instances for a schematic, one a finger and a series level."""
    from javrin.xschem import Mos
    cell.check()
    devices = []
    for device, size in cell.devices():
        model, _, gate, _, body = DEVICES[device]
        for prefix, drain, source in levels(device, size):
            for finger in range(size.fingers):
                devices.append(Mos(f"{prefix.upper()}_{finger}", model,
                                   {"D": drain, "G": gate, "S": source, "B": body},
                                   size.w, size.l))
    return devices


def write_schematics(design_path: Path, folder: Path):
    from javrin.xschem import write
    design = read_design(design_path)
    written = []
    for name in CELL_NAMES:
        devices = cell_parts(design_cell(design, name))
        note = (f"generated by python -m javrin.sizing schematics from {design_path.as_posix()}; "
                "do not edit")
        ports = [("VDD", "inout"), ("VSS", "inout"), ("VCM", "in"), ("OUT", "out")]
        written += write(folder, name, ports, devices, note)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    searching = commands.add_parser("search", help="evaluate every candidate cell")
    searching.add_argument("--output", default="build/sizing/search.json")
    searching.add_argument("--workers", type=int, default=3)
    choosing = commands.add_parser("choose", help="pick the pair and write design/sizing.toml")
    choosing.add_argument("search", nargs="?", default="build/sizing/search.json")
    choosing.add_argument("--output", default="design/sizing.toml")
    resizing = commands.add_parser("resize", help="grow MN3 or the mirror of the design's cells")
    resizing.add_argument("--design", default="design/sizing.toml")
    resizing.add_argument("--output", default="design/sizing.toml")
    resizing.add_argument("--mn3", action="append", default=[], metavar="CELL=FACTOR")
    resizing.add_argument("--mirror", action="append", default=[], metavar="CELL=FACTOR")
    drawing = commands.add_parser("schematics", help="write the cells' xschem files")
    drawing.add_argument("--design", default="design/sizing.toml")
    drawing.add_argument("--folder", default="xschem")
    args = parser.parse_args(argv)
    try:
        if args.command == "search":
            results = search(args.workers)
            path = Path(args.output)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps([(asdict(cell), figures) for cell, figures in results],
                                       indent=1))
            print(f"{len(results)} candidates, {sum(usable(f) for _, f in results)} usable; "
                  f"wrote {path}")
        elif args.command == "resize":
            factors = {}
            for index, entries in enumerate((args.mn3, args.mirror)):
                for entry in entries:
                    name, equals, value = entry.partition("=")
                    if name not in CELL_NAMES or not equals:
                        raise SizingError(f"{entry!r}: give CELL=FACTOR for one of "
                                          f"{', '.join(CELL_NAMES)}")
                    try:
                        factor = float(value)
                    except ValueError:
                        raise SizingError(f"{entry}: {value!r} is not a number") from None
                    if not 1.0 <= factor <= 9.0:
                        raise SizingError(f"{entry}: a factor from 1 to 9")
                    pair = list(factors.get(name, (1.0, 1.0)))
                    pair[index] = factor
                    factors[name] = tuple(pair)
            tables = resize(Path(args.design), Path(args.output), factors)
            print(toml_text(tables, f"written to {args.output}"))
        elif args.command == "choose":
            tables = choose(Path(args.search), Path(args.output))
            print(toml_text(tables, f"written to {args.output}"))
        else:
            for path in write_schematics(Path(args.design), Path(args.folder)):
                print(f"wrote {path}")
    except (SizingError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
