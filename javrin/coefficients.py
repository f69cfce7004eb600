import argparse
import math
import numbers
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from javrin import spice
from javrin.devices.mos import FLAVOURS, MosParams, SizeError, check

TEMPERATURES = tuple(range(-40, 126, 5))
T0 = 27.0
SUPPLY = 1.2
VDS = 0.6
VGS_BSIM = 0.6
CURRENT_PER_SQUARE = 100e-9
SWEEP_STEP = 0.001
METHODS = ("current", "bsim")

# the study's devices; the native has no bin beyond L 0.9 um
MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
WIDTHS = (1.0, 2.0, 4.0)
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
CORNER_SIZE = (2.0, 2.0)

RESISTOR = "sky130_fd_pr__res_xhigh_po"
RESISTANCES = (5e3, 25e3, 125e3, 625e3)
RESISTOR_WIDTHS = (0.35, 1.41)
RESISTOR_BIAS = 0.01
GRID = 0.005
TC_SUBCIRCUIT = "res_xhigh_po_tc"

# compared only, never used in a calculation
PAPER_TABLE_I = {
    5e3: (-1.792e-4, 1.991e-6),
    25e3: (-1.913e-4, 1.993e-6),
    125e3: (-1.905e-4, 2.053e-6),
    625e3: (-1.909e-4, 2.073e-6),
}

# three ngspice processes at once, to share the machine's cores
WORKERS = 3


class CoefficientError(ValueError):
    pass


# fits

@dataclass(frozen=True)
class Quadratic:
    t0: float
    c0: float
    c1: float
    c2: float
    linear_residual: float


def quadratic_fit(temperatures, values, t0: float = T0) -> Quadratic:
    """y = c0 + c1 (T - t0) + c2 (T - t0)^2 by least squares.

    linear_residual is the residual of largest magnitude, with its sign, of a
    straight line fitted to the same points.
    """
    temperatures = finite_array(temperatures, "temperature")
    values = finite_array(values, "value")
    if len(temperatures) != len(values):
        raise CoefficientError(f"{len(temperatures)} temperatures but {len(values)} values")
    if len(set(temperatures.tolist())) < 3:
        raise CoefficientError("a quadratic fit needs at least three different temperatures, "
                               f"got {sorted(set(temperatures.tolist()))}")

    offsets = temperatures - t0
    c2, c1, c0 = numpy.polyfit(offsets, values, 2)
    slope, intercept = numpy.polyfit(offsets, values, 1)
    residuals = values - (intercept + slope * offsets)
    largest = residuals[int(numpy.argmax(numpy.abs(residuals)))]
    return Quadratic(t0, float(c0), float(c1), float(c2), float(largest))


def is_number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def finite_array(values, name: str) -> numpy.ndarray:
    values = list(values)
    for value in values:
        if not is_number(value):
            raise CoefficientError(f"{name} {value!r} is not a finite number")
    return numpy.array(values, dtype=float)


@dataclass(frozen=True)
class ThresholdFit:
    vth27: float
    alpha: float
    beta: float
    residual: float


def threshold_fit(temperatures, thresholds) -> ThresholdFit:
    """Vth(T) = Vth27 - alpha (T - 27) + beta (T - 27)^2, from Vth in V.

    alpha is in mV/C, beta in uV/C^2 and the straight line's largest residual
    in mV.
    """
    fit = quadratic_fit(temperatures, thresholds)
    return ThresholdFit(fit.c0, -1e3 * fit.c1, 1e6 * fit.c2, 1e3 * fit.linear_residual)


@dataclass(frozen=True)
class ResistanceFit:
    r0: float
    v: float
    v2: float


def resistance_fit(temperatures, resistances, t0: float = T0) -> ResistanceFit:
    """R(T) = R0 [1 + v (T - t0) + v2 (T - t0)^2], equation (12) of the paper."""
    fit = quadratic_fit(temperatures, resistances, t0)
    if fit.c0 <= 0:
        raise CoefficientError(f"fitted resistance at {t0} C is {fit.c0:.6g} ohm")
    return ResistanceFit(fit.c0, fit.c1 / fit.c0, fit.c2 / fit.c0)


def shift_reference(tc1: float, tc2: float, tnom: float, t0: float = T0) -> tuple[float, float]:
    """tc1 and tc2 about tnom, restated as v and v2 about t0."""
    step = t0 - tnom
    scale = 1 + tc1 * step + tc2 * step ** 2
    return (tc1 + 2 * tc2 * step) / scale, tc2 / scale


# threshold voltage

@dataclass(frozen=True)
class Size:
    model: str
    w: float
    l: float


def checked(size: Size) -> Size:
    check(MosParams(size.model, size.w, size.l))
    return size


def target_current(size: Size) -> float:
    return CURRENT_PER_SQUARE * size.w / size.l


def threshold_deck(sizes) -> str:
    """Both extractions for every size in one deck.

    Each device of the swept set has a zero-volt source of its own in series
    with its source terminal, and its body on a separate rail, so the drain
    junction's leakage does not reach the measured current. The pfet gate
    follows 1.2 V minus the swept V_GS.
    """
    lines = [f"Vdd vdd 0 {SUPPLY}", "Vsweep gn 0 0", "Egp gp 0 vdd gn 1",
             f"Vdn dn 0 {VDS}", f"Vdp dp 0 {SUPPLY - VDS}",
             f"Vbn bn 0 {VGS_BSIM}", f"Vbp bp 0 {SUPPLY - VGS_BSIM}"]
    measures = []
    prints = []
    for index, size in enumerate(sizes):
        geometry = f"sky130_fd_pr__{size.model} L={size.l} W={size.w} nf=1"
        if FLAVOURS[size.model].channel == "n":
            lines += [f"Vs{index} s{index} 0 0",
                      f"Xc{index} dn gn s{index} 0 {geometry}",
                      f"Xb{index} dn bn 0 0 {geometry}"]
        else:
            lines += [f"Vs{index} vdd s{index} 0",
                      f"Xc{index} dp gp s{index} vdd {geometry}",
                      f"Xb{index} dp bp vdd vdd {geometry}"]
        measures.append(f"i(Vs{index})")
        prints.append(f"let vth{index} = @m.xb{index}.msky130_fd_pr__{size.model}[vth]")
        prints.append(f"print vth{index}")

    lines += [".control", f"dc Vsweep 0 {SUPPLY} {SWEEP_STEP}", "set wr_singlescale",
              "set wr_vecnames", f"wrdata sweep.txt {' '.join(measures)}", "op",
              *prints, ".endc"]
    return "\n".join(lines) + "\n"


def read_sweep(path: Path, columns: int) -> tuple[numpy.ndarray, numpy.ndarray]:
    """The swept voltage and one current column per device from a wrdata file."""
    if not path.is_file():
        raise CoefficientError(f"{path}: no sweep written")
    rows = path.read_text().splitlines()
    if not rows or len(rows[0].split()) != columns + 1:
        raise CoefficientError(f"{path}: header does not name {columns} currents")
    numbers_read = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != columns + 1:
            raise CoefficientError(f"{path}:{number}: {len(fields)} fields, expected {columns + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CoefficientError(f"{path}:{number}: not a number: {row.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise CoefficientError(f"{path}:{number}: not finite: {row.strip()}")
        numbers_read.append(values)
    if len(numbers_read) < 2:
        raise CoefficientError(f"{path}: fewer than two sweep points")
    table = numpy.array(numbers_read)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise CoefficientError(f"{path}: swept voltage does not rise")
    return table[:, 0], numpy.abs(table[:, 1:])


def crossing(voltages, currents, target: float, where: str = "") -> float:
    """The voltage at which the current rises through target, by log-linear interpolation.

    A sweep that never reaches the target, starts above it or crosses it more
    than once has no threshold, and is refused.
    """
    above = numpy.asarray(currents) >= target
    changes = numpy.flatnonzero(above[1:] != above[:-1])
    if above[0] or not above[-1] or len(changes) != 1:
        raise CoefficientError(f"{where}: the current does not cross {target:.4g} A exactly once "
                               f"({currents[0]:.4g} A to {currents[-1]:.4g} A, "
                               f"{len(changes)} crossings)")
    index = changes[0]
    low, high = currents[index], currents[index + 1]
    if low <= 0:
        raise CoefficientError(f"{where}: current {low:.4g} A below the crossing is not positive")
    fraction = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
    return float(voltages[index] + fraction * (voltages[index + 1] - voltages[index]))


def thresholds_at(sizes, temp: float, section: str = "tt", folder=None) -> dict[str, list[float]]:
    """|Vth| in V of every size at one temperature, by both methods, from one run."""
    sizes = [checked(size) for size in sizes]
    result = spice.run(threshold_deck(sizes), section=section, temp=temp, folder=folder)
    voltages, currents = read_sweep(result.folder / "sweep.txt", len(sizes))

    constant_current = []
    bsim = []
    for index, size in enumerate(sizes):
        where = f"{result.folder}: {size.model} W={size.w} L={size.l} at {temp} C"
        constant_current.append(crossing(voltages, currents[:, index], target_current(size), where))
        name = f"vth{index}"
        if name not in result.values:
            raise CoefficientError(f"{where}: no value printed for {name}")
        bsim.append(abs(result.values[name]))
    return {"current": constant_current, "bsim": bsim}


def check_section(section: str) -> str:
    if section not in spice.CORNERS:
        raise CoefficientError(f"unknown corner {section!r}; known: {', '.join(spice.CORNERS)}")
    return section


def check_method(method: str) -> str:
    if method not in METHODS:
        raise CoefficientError(f"unknown extraction method {method!r}; known: {', '.join(METHODS)}")
    return method


def run_folder(root, name: str):
    return None if root is None else Path(root) / name


def threshold_table(sizes, section: str = "tt", temperatures=TEMPERATURES,
                    folder=None) -> dict[str, list[ThresholdFit]]:
    """The threshold fit of every size by both methods, one run a temperature."""
    check_section(section)
    sizes = [checked(size) for size in sizes]
    temperatures = list(temperatures)
    finite_array(temperatures, "temperature")

    def one(temp):
        return thresholds_at(sizes, temp, section, run_folder(folder, f"mos_{section}_{temp:g}"))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(one, temperatures))

    return {method: [threshold_fit(temperatures, [run[method][index] for run in runs])
                     for index in range(len(sizes))]
            for method in METHODS}


def threshold(model: str, w: float, l: float, section: str = "tt", method: str = "current",
              temperatures=TEMPERATURES, folder=None) -> ThresholdFit:
    check_method(method)
    return threshold_table([Size(model, w, l)], section, temperatures, folder)[method][0]


def alpha(model: str, w: float, l: float, section: str = "tt", method: str = "current",
          temperatures=TEMPERATURES, folder=None) -> float:
    """-dVth/dT at 27 C in mV/C, positive when |Vth| falls as the device warms."""
    return threshold(model, w, l, section, method, temperatures, folder).alpha


# resistor

@dataclass(frozen=True)
class Card:
    path: Path
    line: int
    text: str
    tc1: float
    tc2: float
    tnom: float
    head_tc1: float
    head_tc2: float
    head_tnom: float


def resistor_source() -> Path:
    return spice.library().parent / "continuous" / "models_resistors.spice"


def subcircuit_text(path: Path, name: str) -> tuple[list[str], int]:
    """The lines of one subcircuit of a model file, and the number of its first line."""
    lines = path.read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = number
        elif (start is not None and len(words) >= 2 and words[0].lower() == ".ends"
              and words[1] == name):
            return lines[start:number + 1], start + 1
    raise CoefficientError(f"{path}: no complete subcircuit {name}")


def model_parameter(line: str, name: str, where: str) -> str:
    match = re.search(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", line, re.IGNORECASE)
    if not match:
        raise CoefficientError(f"{where}: no {name} in {line.strip()}")
    return match.group(1).strip("{}").strip()


def model_line(lines: list[str], first: int, model: str, where: Path) -> tuple[int, str]:
    for offset, line in enumerate(lines):
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[1] == model:
            return first + offset, line
    raise CoefficientError(f"{where}: no .model {model} in {RESISTOR}")


def card_expressions() -> dict[str, object]:
    """The card's tc1, tc2 and tnom of the body and the heads, as written in the kit."""
    path = resistor_source()
    lines, first = subcircuit_text(path, RESISTOR)
    body_number, body = model_line(lines, first, "resbody", path)
    head_number, head = model_line(lines, first, "reshead", path)
    expressions = {"path": path, "line": body_number, "text": body.strip()}
    for prefix, line, number in (("", body, body_number), ("head_", head, head_number)):
        for name in ("tc1", "tc2", "tnom"):
            expressions[prefix + name] = model_parameter(line, name, f"{path}:{number}")
    return expressions


def card(section: str = "tt", folder=None) -> Card:
    """The card's coefficients, evaluated by ngspice with the section's parameters.

    The body's tc1 depends on the sheet resistance parameter, so it is read
    back from a source whose value is the card's own expression.
    """
    check_section(section)
    expressions = card_expressions()
    names = ("tc1", "tc2", "tnom", "head_tc1", "head_tc2", "head_tnom")
    body = [f"V{name} n{name} 0 {{{expressions[name]}}}" for name in names]
    body += [".control", "op", *(f"print v(n{name})" for name in names), ".endc"]
    result = spice.run("\n".join(body) + "\n", section=section, folder=folder)
    values = {}
    for name in names:
        key = f"v(n{name})"
        if key not in result.values:
            raise CoefficientError(f"{result.folder / 'deck.log'}: no value printed for {key}")
        values[name] = result.values[key]
    return Card(expressions["path"], expressions["line"], expressions["text"], **values)


def tc_fragment(name: str = TC_SUBCIRCUIT) -> str:
    """The kit's res_xhigh_po with the card's tc1 and tc2 applied to its body through temper.

    Ports and parameters are the kit's, so a deck swaps it in by renaming the
    subcircuit. The body's voltage dependence keeps it from taking the model's
    tc1 and tc2 in ngspice 45, so the factor is written into its expression
    about the card's own tnom, and the model name is dropped from the body so
    that no later ngspice applies the coefficients twice.
    """
    path = resistor_source()
    lines, first = subcircuit_text(path, RESISTOR)
    expressions = card_expressions()
    tnom = f"({expressions['tnom']})"
    factor = (f"(1+({expressions['tc1']})*(temper-{tnom})"
              f"+({expressions['tc2']})*(temper-{tnom})**2)")

    pattern = re.compile(r"^(rbody\s+t1\s+t2\s+)resbody(\s+r\s*=\s*\{)", re.IGNORECASE)
    out = []
    replaced = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(RESISTOR, name, 1)
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        elif words[:2] == [".model", "resbody"]:
            continue
        elif pattern.match(line):
            line = pattern.sub(rf"\g<1>\g<2>{factor}*", line)
            replaced += 1
        out.append(line)
    if replaced != 1:
        raise CoefficientError(f"{path}:{first}: expected one body line "
                               f"'rbody t1 t2 resbody r = {{...' in {RESISTOR}, found {replaced}")
    title = f"* {RESISTOR} from {path} with the body's tc1 and tc2 applied through temper"
    return "\n".join([title, *out]) + "\n"


@dataclass(frozen=True)
class Resistor:
    target: float
    w: float
    l: float


def check_resistor(w, l):
    for name, value in (("w", w), ("l", l)):
        if not is_number(value):
            raise CoefficientError(f"{RESISTOR}: {name} must be a number, got {value!r}")
    if w < RESISTOR_WIDTHS[0] or l <= 0:
        raise CoefficientError(f"{RESISTOR}: W={w} L={l} is not drawable "
                               f"(W at least {RESISTOR_WIDTHS[0]})")


def resistance_deck(geometries, subcircuit: str = RESISTOR) -> str:
    """Small-signal resistance at 1 Hz about 10 mV, and the body alone from its inner nodes.

    The far end and the substrate sit at 0 V, where the card's substrate and
    voltage terms are one.
    """
    lines = []
    prints = []
    for index, (w, l) in enumerate(geometries):
        check_resistor(w, l)
        lines += [f"V{index} a{index} 0 dc {RESISTOR_BIAS} ac 1",
                  f"X{index} a{index} 0 0 {subcircuit} w={w} l={l}"]
        prints += [f"let r{index} = -1/real(i(V{index}))",
                   f"let body{index} = real(v(x{index}.t1) - v(x{index}.t2)) * r{index}",
                   f"print r{index} body{index}"]
    lines += [".control", "ac lin 1 1 1", *prints, ".endc"]
    return "\n".join(lines) + "\n"


def resistances_at(geometries, temp: float, section: str = "tt", subcircuit: str = RESISTOR,
                   fragment: str = "", folder=None) -> list[tuple[float, float]]:
    """(whole, body) resistance in ohm of every (w, l) at one temperature."""
    geometries = list(geometries)
    deck = fragment + resistance_deck(geometries, subcircuit)
    result = spice.run(deck, section=section, temp=temp, folder=folder)
    out = []
    for index, (w, l) in enumerate(geometries):
        pair = []
        for name in (f"r{index}", f"body{index}"):
            if name not in result.values:
                raise CoefficientError(f"{result.folder / 'deck.log'}: no value printed for {name}")
            value = result.values[name]
            if value <= 0:
                raise CoefficientError(f"{result.folder / 'deck.log'}: {name} = {value:.6g} ohm "
                                       f"for W={w} L={l}")
            pair.append(value)
        out.append(tuple(pair))
    return out


def chord(w: float, l: float, bias: float, temp: float, section: str = "tt", folder=None) -> float:
    """V/I in ohm with bias volts across one resistor, the far end and substrate at 0 V."""
    check_section(section)
    check_resistor(w, l)
    if not is_number(bias) or bias <= 0:
        raise CoefficientError(f"bias must be a positive number of volts, got {bias!r}")
    body = (f"V0 a0 0 {bias}\nX0 a0 0 0 {RESISTOR} w={w} l={l}\n"
            f".control\nop\nlet chord = {bias}/abs(i(V0))\nprint chord\n.endc\n")
    result = spice.run(body, section=section, temp=temp, folder=folder)
    if "chord" not in result.values:
        raise CoefficientError(f"{result.folder / 'deck.log'}: no value printed for chord")
    return result.values["chord"]


def lengths(targets, widths, section: str = "tt", folder=None) -> list[Resistor]:
    """The length on the 5 nm grid that gives each target resistance at 27 C.

    The resistance at small bias is linear in L, so two lengths at each width
    give its slope and the heads' offset.
    """
    cases = [(target, w) for target in targets for w in widths]
    for target, w in cases:
        check_resistor(w, 1.0)
        if not is_number(target) or target <= 0:
            raise CoefficientError(f"target resistance {target!r} must be a positive number")
    trial = (10.0, 100.0)
    probes = [(w, l) for w in widths for l in trial]
    measured = resistances_at(probes, T0, section, folder=folder)
    lines_by_width = {}
    for index, w in enumerate(widths):
        (short, _), (long, _) = measured[2 * index], measured[2 * index + 1]
        slope = (long - short) / (trial[1] - trial[0])
        lines_by_width[w] = (short - slope * trial[0], slope)

    out = []
    for target, w in cases:
        offset, slope = lines_by_width[w]
        l = round((target - offset) / slope / GRID) * GRID
        if l <= 0:
            raise CoefficientError(f"{target:g} ohm is below the heads of W={w}")
        out.append(Resistor(target, w, round(l, 3)))
    return out


@dataclass(frozen=True)
class ResistorRow:
    resistor: Resistor
    fit: ResistanceFit
    body_fit: ResistanceFit
    whole: dict[float, float]
    body: dict[float, float]


def resistor_table(resistors, section: str = "tt", temperatures=TEMPERATURES, fragment: str = "",
                   subcircuit: str = RESISTOR, body_t0: float = T0, extra=(T0,), folder=None,
                   tag: str = "res") -> list[ResistorRow]:
    """Fits of every resistor, one run a temperature.

    The whole device is fitted about 27 C and the body alone about body_t0.
    The extra temperatures are simulated and kept but not fitted, because 27 C
    is not on the 5 C grid.
    """
    check_section(section)
    resistors = list(resistors)
    temperatures = list(temperatures)
    finite_array(temperatures, "temperature")
    measured = sorted(set(temperatures) | set(finite_array(extra, "temperature").tolist()))
    geometries = [(resistor.w, resistor.l) for resistor in resistors]

    def one(temp):
        return resistances_at(geometries, temp, section, subcircuit, fragment,
                              run_folder(folder, f"{tag}_{section}_{temp:g}"))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = dict(zip(measured, pool.map(one, measured)))

    rows = []
    for index, resistor in enumerate(resistors):
        whole = {temp: run[index][0] for temp, run in runs.items()}
        body = {temp: run[index][1] for temp, run in runs.items()}
        fit = resistance_fit(temperatures, [whole[temp] for temp in temperatures])
        body_fit = resistance_fit(temperatures, [body[temp] for temp in temperatures], body_t0)
        rows.append(ResistorRow(resistor, fit, body_fit, whole, body))
    return rows


# report

def table(header, rows) -> str:
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in cells)


def labels(resistor: Resistor) -> list[str]:
    return [f"{resistor.target / 1e3:g}k", f"{resistor.w:g}", f"{resistor.l:g}"]


def design_sizes(path) -> list[Size]:
    """The finger sizes of every device of the calibrated cells in design/sizing.toml."""
    import tomllib
    try:
        design = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CoefficientError(f"cannot read {path}: {error}") from None
    models = {"mn3": "nfet_01v8_lvt", "mp3": "pfet_01v8_lvt", "mp4": "pfet_01v8_lvt",
              "mn5": "nfet_01v8_lvt", "mn4": "nfet_01v8_lvt"}
    sizes = []
    for cell in ("tsens_calcell_a", "tsens_calcell_b"):
        for device, model in models.items():
            try:
                entry = design[cell][device]
                size = Size(model, float(entry["w"]), float(entry["l"]))
            except (KeyError, TypeError, ValueError) as error:
                raise CoefficientError(f"{path}: {cell}.{device}: {error}") from None
            if size not in sizes:
                sizes.append(size)
    return sizes


def report(folder=None, design=None) -> str:
    out = []
    sizes = [Size(model, w, l) for model in MODELS for w in WIDTHS for l in LENGTHS]
    if design is not None:
        sizes += [size for size in design_sizes(design) if size not in sizes]

    # alpha at tt
    fits = threshold_table(sizes, "tt", folder=folder)
    rows = []
    for index, size in enumerate(sizes):
        current, bsim = fits["current"][index], fits["bsim"][index]
        rows.append([size.model, f"{size.w:g}", f"{size.l:g}",
                     f"{current.alpha:.4f}", f"{bsim.alpha:.4f}",
                     f"{current.vth27:.4f}", f"{bsim.vth27:.4f}",
                     f"{current.beta:.3f}", f"{bsim.beta:.3f}",
                     f"{current.residual:+.3f}", f"{bsim.residual:+.3f}"])
    out += ["alpha at tt, -40 to 125 C in 5 C steps",
            table(["model", "W", "L", "alpha cc", "alpha bsim", "Vth27 cc", "Vth27 bsim",
                   "beta cc", "beta bsim", "resid cc", "resid bsim"], rows),
            "units: alpha mV/C, Vth27 V, beta uV/C^2, resid mV (straight line's largest residual)",
            ""]

    # alpha over corners
    rows = []
    for model in MODELS:
        size = Size(model, *CORNER_SIZE)
        for section in spice.CORNERS:
            if section == "tt":
                pair = [fits[method][sizes.index(size)] for method in METHODS]
            else:
                corner = threshold_table([size], section, folder=folder)
                pair = [corner[method][0] for method in METHODS]
            rows.append([model, section, f"{pair[0].alpha:.4f}", f"{pair[1].alpha:.4f}",
                         f"{pair[0].vth27:.4f}", f"{pair[1].vth27:.4f}"])
    out += [f"alpha over corners, W {CORNER_SIZE[0]:g} L {CORNER_SIZE[1]:g}",
            table(["model", "corner", "alpha cc", "alpha bsim", "Vth27 cc", "Vth27 bsim"], rows),
            ""]

    # resistor card
    coefficients = card(folder=run_folder(folder, "card"))
    card_v, card_v2 = shift_reference(coefficients.tc1, coefficients.tc2, coefficients.tnom)
    head_v, head_v2 = shift_reference(coefficients.head_tc1, coefficients.head_tc2,
                                      coefficients.head_tnom)
    out += [f"card: {coefficients.path}:{coefficients.line}: {coefficients.text}",
            f"  body tc1 = {coefficients.tc1:.4e} tc2 = {coefficients.tc2:.4e} "
            f"tnom = {coefficients.tnom:g}, about 27 C v = {card_v:.4e} v' = {card_v2:.4e}",
            f"  heads tc1 = {coefficients.head_tc1:.4e} tc2 = {coefficients.head_tc2:.4e} "
            f"tnom = {coefficients.head_tnom:g}, about 27 C v = {head_v:.4e} v' = {head_v2:.4e}",
            ""]

    # resistor in ngspice
    resistors = lengths(RESISTANCES, RESISTOR_WIDTHS, folder=run_folder(folder, "lengths"))
    kit = resistor_table(resistors, folder=folder, tag="res")
    rows = []
    for row in kit:
        paper = PAPER_TABLE_I[row.resistor.target]
        rows.append([*labels(row.resistor),
                     f"{row.fit.r0:.1f}", f"{row.fit.v:.4e}", f"{row.fit.v2:.4e}",
                     f"{paper[0]:.4e}", f"{paper[1]:.4e}", f"{card_v:.4e}", f"{card_v2:.4e}"])
    out += [f"{RESISTOR} at tt, small-signal at {RESISTOR_BIAS * 1e3:g} mV, fitted about 27 C",
            table(["R", "W", "L", "R27", "v ngspice", "v' ngspice", "v Table I", "v' Table I",
                   "v card", "v' card"], rows),
            ""]

    rows = []
    for row in kit:
        heads = (row.whole[T0] - row.body[T0]) / row.whole[T0]
        rows.append([*labels(row.resistor),
                     *(f"{row.whole[temp]:.2f}" for temp in (-40, T0, 125)),
                     *(f"{row.body[temp]:.2f}" for temp in (-40, T0, 125)),
                     f"{row.body_fit.v:.1e}", f"{heads * head_v:.4e}", f"{heads * head_v2:.4e}"])
    out += ["measured resistance (ohm), whole device and body alone; v and v' that the heads "
            "alone give (their share at 27 C times their card's)",
            table(["R", "W", "L", "R -40", "R 27", "R 125", "body -40", "body 27", "body 125",
                   "body v", "v heads", "v' heads"], rows),
            ""]

    # earlier probe's size
    probe = (0.35, 10.0)
    small = resistor_table([Resistor(0.0, *probe)], temperatures=(-40, T0, 125), extra=(),
                           folder=folder, tag="probe")[0].whole
    rows = [[f"small-signal at {RESISTOR_BIAS * 1e3:g} mV",
             *(f"{small[temp]:.2f}" for temp in (-40, T0, 125))]]
    rows.append(["chord V/I at 1 V",
                 *(f"{chord(*probe, 1.0, temp, folder=run_folder(folder, f'chord_{temp:g}')):.2f}"
                   for temp in (-40, T0, 125))])
    out += [f"W {probe[0]:g} L {probe[1]:g} (ohm)",
            table(["bias", "-40", "27", "125"], rows),
            ""]

    # side study
    fragment = tc_fragment()
    study = resistor_table(resistors, fragment=fragment, subcircuit=TC_SUBCIRCUIT,
                           body_t0=coefficients.tnom, folder=folder, tag="tc")
    rows = []
    for row in study:
        rows.append([*labels(row.resistor),
                     f"{row.body_fit.v:.4e}", f"{row.body_fit.v2:.4e}",
                     f"{row.fit.r0:.1f}", f"{row.fit.v:.4e}", f"{row.fit.v2:.4e}",
                     *(f"{row.whole[temp]:.2f}" for temp in (-40, 125))])
    out += [f"side study: {TC_SUBCIRCUIT}, body fitted about tnom = {coefficients.tnom:g} C, "
            "whole device about 27 C",
            f"card: body tc1 = {coefficients.tc1:.4e} tc2 = {coefficients.tc2:.4e}, "
            f"about 27 C v = {card_v:.4e} v' = {card_v2:.4e}",
            table(["R", "W", "L", "body tc1", "body tc2", "R27", "v", "v'", "R -40", "R 125"],
                  rows)]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.coefficients")
    parser.add_argument("--folder",
                        help="root of the run folders (default: new ones under build/spice)")
    parser.add_argument("--design", help="add the device sizes of design/sizing.toml")
    args = parser.parse_args(argv)
    try:
        print(report(args.folder, args.design), end="")
    except (CoefficientError, SizeError, spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
