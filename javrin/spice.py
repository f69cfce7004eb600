import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from javrin.devices.mos import FLAVOURS, MosParams, check

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SECTIONS = CORNERS + tuple(f"{corner}_mm" for corner in CORNERS)

# these match the sign-off runs. Without ngbehavior=hsa the kit bins a
# multi-finger device by its total width instead of W/nf.
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

SUPPLY = 1.8

# sw_mm_vth0 of the kit's models_global.spice, in V um: the _mm sections shift
# each instance's threshold by this over sqrt(W L) times a unit gaussian
VTH_MISMATCH = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 1.089e-2}

# a hung run is an error, never a result
SAFETY_TIMEOUT = 900

BUILD = Path(__file__).resolve().parents[1] / "build" / "spice"

ERRORS = re.compile(
    r"^\s*error\b|error:|could not find a valid modelname|timestep too small"
    r"|simulation\(s\) aborted|unable to open|no such command|undefined parameter"
    r"|too (few|many) parameters for subcircuit|^\s*\.?meas.*\bfailed!"
    r"|is not available or has zero length",
    re.IGNORECASE,
)
# name = value, with the "at= time" that a .meas result can carry
VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)(?:\s+at\s*=\s*\S+)?\s*$")


class SpiceError(RuntimeError):
    pass


@dataclass
class Result:
    folder: Path
    log: str
    values: dict[str, float]


def library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must name the folder holding sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no SKY130 model library at {path}")
    return path


def section_lines(section: str) -> list[str]:
    """The lines of one .lib section of the kit's library, with absolute includes.

    ngspice reads the whole library for every .lib line, which costs about
    4 s a run; the section's own includes load in a fraction of a second.
    """
    path = library()
    lines = []
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
        elif keyword == ".endl" and inside:
            return lines
        elif inside and keyword == ".include":
            lines.append(f".include {(path.parent / words[1].strip(chr(34))).resolve()}")
        elif inside and not words[0].startswith("*"):
            lines.append(line.strip())
    raise SpiceError(f"{path}: no complete section {section}")


# the res and cap settings of a corner, as signoff names them in SIGNOFF_RES and SIGNOFF_CAP
SETTINGS = ("typ", "high", "low")


def by_setting(words, setting: str) -> float:
    """The positive value given for setting, from words typ=X high=Y low=Z, each once."""
    values = {}
    for word in words:
        key, equals, text = word.partition("=")
        if not equals or key not in SETTINGS or key in values:
            raise ValueError(f"{word!r}: give typ=, high= and low= once each")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{word!r}: not a number") from None
        if not (value > 0 and math.isfinite(value)):
            raise ValueError(f"{word!r}: not a positive number")
        values[key] = value
    if set(values) != set(SETTINGS):
        raise ValueError(f"values for {', '.join(sorted(set(SETTINGS) - set(values)))} are missing")
    if setting not in values:
        raise ValueError(f"no value for the setting {setting!r}")
    return values[setting]


PARAMETER_FILES = {"typ": "nom", "high": "high", "low": "low"}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors")


def corner_lines(process: str, res: str = "typ", cap: str = "typ",
                 mismatch: bool = False) -> list[str]:
    """The kit's models for a process corner with its own res and cap settings.

    The library's sections tie ss and ff to typical passives, so these lines
    are put together as signoff's header does: the continuous parameter files
    of each setting, then the models and the legacy corner files.
    """
    if process not in CORNERS:
        raise SpiceError(f"unknown process corner {process!r}; known: {', '.join(CORNERS)}")
    for name, setting in (("res", res), ("cap", cap)):
        if setting not in SETTINGS:
            raise SpiceError(f"unknown {name} setting {setting!r}; known: {', '.join(SETTINGS)}")
    if res == "typ" and cap != "typ" or cap == "typ" and res != "typ":
        raise SpiceError("the kit has res and cap both typical or both set")
    folder = library().parent
    rescap = "res_typical__cap_typical" if res == "typ" else f"res_{res}__cap_{cap}"
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{PARAMETER_FILES[res]}.spice",
             f"continuous/parameters_cap_{PARAMETER_FILES[cap]}.spice",
             *[f"continuous/{name}.spice" for name in MODEL_FILES],
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"no model file {path}")
        lines.append(f".include {path}")
    return lines


def new_folder() -> Path:
    BUILD.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run-", dir=BUILD))


def scan(log_path: Path, text: str) -> dict[str, float]:
    values = {}
    faults = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = VALUE.match(line)
        if match:
            name, field = match.groups()
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if math.isfinite(value):
                values[name] = value
            else:
                faults.append(f"{log_path}:{number}: bad value: {line.strip()}")
        elif ERRORS.search(line):
            faults.append(f"{log_path}:{number}: {line.strip()}")

    # ngspice often spreads one fault over several lines, so report them all
    if faults:
        raise SpiceError("\n".join(faults))
    return values


def run(body: str, section: str = "tt", folder=None, temp: float = 27, seed: int | None = None,
        includes=()) -> Result:
    if section not in SECTIONS:
        raise SpiceError(f"unknown model section {section!r}; known: {', '.join(SECTIONS)}")
    if section.endswith("_mm") and seed is None:
        raise SpiceError(f"section {section} draws mismatch at random, so it needs a seed")
    if seed is not None and (not isinstance(seed, int) or isinstance(seed, bool)):
        raise SpiceError(f"seed must be a whole number, got {seed!r}")

    # includes are made absolute because ngspice runs inside the run folder
    lines = ["* javrin", *section_lines(section), f".temp {temp}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {Path(include).resolve()}" for include in includes]
    lines += [body.rstrip("\n"), ".end"]
    return simulate("\n".join(lines) + "\n", folder)


def simulate(deck_text: str, folder=None) -> Result:
    """Run a whole deck, title to .end, in its own folder."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    folder = new_folder() if folder is None else Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.spice"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # simulate; ngspice's notes go to stderr unbuffered, and in one file they would split the
    # buffered lines that a deck prints
    log_path = folder / "deck.log"
    notes_path = folder / "deck.err"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        with open(log_path, "w") as log, open(notes_path, "w") as notes:
            process = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                                     stdin=subprocess.DEVNULL, stdout=log, stderr=notes,
                                     timeout=SAFETY_TIMEOUT)
    except FileNotFoundError as error:
        raise SpiceError(f"cannot start ngspice: {error}") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{log_path}: ngspice still running after {SAFETY_TIMEOUT} s") from None

    # check
    text = log_path.read_text(errors="replace")
    faults = [f"{notes_path}:{number}: {line.strip()}" for number, line in
              enumerate(notes_path.read_text(errors="replace").splitlines(), start=1)
              if ERRORS.search(line)]
    if faults:
        raise SpiceError("\n".join(faults))
    values = scan(log_path, text)
    if process.returncode != 0:
        last = text.strip().splitlines()[-1] if text.strip() else "(empty log)"
        raise SpiceError(f"{log_path}: ngspice exited with {process.returncode}: {last}")
    return Result(folder, text, values)


def instance(name: str, params: MosParams, drain: str, gate: str, source: str, body: str) -> str:
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{params.model} "
            f"L={params.l} W={params.total_width} nf={params.nf}")


def drain_currents(biases, section: str = "tt", temp: float = 27, folder=None,
                   seed: int | None = None) -> list[float]:
    """Drain current magnitude in A of each (MosParams, vgs, vds), all in one run."""
    netlist = []
    measures = []
    for index, (params, vgs, vds) in enumerate(biases):
        check(params)
        vgs, vds = float(vgs), float(vds)
        gate, drain = f"g{index}", f"d{index}"
        if FLAVOURS[params.model].channel == "n":
            source = "0"
            netlist += [f"Vg{index} {gate} 0 {vgs}", f"Vd{index} {drain} 0 {vds}"]
        else:
            source = f"s{index}"
            netlist += [f"Vs{index} {source} 0 {SUPPLY}",
                        f"Vg{index} {gate} 0 {SUPPLY - vgs}",
                        f"Vd{index} {drain} 0 {SUPPLY - vds}"]
        netlist.append(instance(f"M{index}", params, drain, gate, source, source))
        measures += [f"let id{index} = abs(i(Vd{index}))", f"print id{index}"]

    body = "\n".join(netlist + [".control", "op"] + measures + [".endc"])
    result = run(body, section=section, folder=folder, temp=temp, seed=seed)
    try:
        return [result.values[f"id{index}"] for index in range(len(biases))]
    except KeyError as missing:
        raise SpiceError(f"{result.folder / 'deck.log'}: no value printed for {missing}") from None


def operating_point(model: str, w: float, l: float, nf: int, vgs: float, vds: float,
                    section: str = "tt", temp: float = 27, folder=None,
                    seed: int | None = None) -> float:
    params = MosParams(model, w, l, nf)
    return drain_currents([(params, vgs, vds)], section=section, temp=temp, folder=folder,
                          seed=seed)[0]
