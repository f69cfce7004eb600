import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from javrin.devices.resistor import MISMATCH, resistance
from javrin.composites.resistor_cells import MIN, UNIT
from javrin.netlist import parse
from javrin.spice import section_lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "resistance.py"
MIN_CELL = "prim_res_xhigh_po_min"
ARRAY_CELL = "prim_res_array"
WIRE = 100.0
HANDS = ["typ=25602.8", "high=29437.6", "low=21768.0"]


def hands(typ: float, high: float = 29437.6, low: float = 21768.0) -> list[str]:
    return [f"typ={typ!r}", f"high={high!r}", f"low={low!r}"]


def header(tmp_path: Path, section: str = "tt", seed: int | None = None) -> Path:
    path = tmp_path / f"header_{section}.spice"
    lines = section_lines(section) + [".temp 27"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    path.write_text("\n".join(lines) + "\n")
    return path


def wired(tmp_path: Path, cell: str, net: str, ohms: float = WIRE) -> Path:
    """The cell's schematic with a wire of ohms in series with port net, as an extraction adds."""
    lines = []
    for line in (ROOT / "netlists" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XR") and net in words[1:3]:
            words[words.index(net, 1)] = f"{net}__inner"
            line = " ".join(words)
        elif words and words[0] == ".ends":
            lines.append(f"Rw0 {net} {net}__inner {ohms!r}")
        lines.append(line)
    path = tmp_path / f"{cell}_wired.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def bench(tmp_path: Path, arguments, netlist: Path, section: str = "tt", seed=None,
          cwd: Path = ROOT, **overrides):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header(tmp_path, section, seed)),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_VDD="1.2", SIGNOFF_SEED="" if seed is None else str(seed),
                       SIGNOFF_RES="typ")
    for key, value in overrides.items():
        if value is None:
            environment.pop(key)
        else:
            environment[key] = value
    return subprocess.run([sys.executable, str(BENCH), *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def edited_schematic(tmp_path: Path, cell: str, edits: dict[str, str]) -> Path:
    """The cell's schematic with whole instance lines replaced, under tmp_path/netlists.

    The bench reads the schematic from netlists/ below its working folder, so
    it is run from tmp_path with this copy.
    """
    lines = (ROOT / "netlists" / f"{cell}.spice").read_text().splitlines()
    for name, line in edits.items():
        index, = [index for index, text in enumerate(lines) if text.split()[:1] == [name]]
        lines[index] = line
    path = tmp_path / "netlists" / f"{cell}.spice"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(stdout: str) -> dict[str, float]:
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# one resistor

@pytest.mark.parametrize("hand, sign", [(25000.0, 1), (26000.0, -1)])
def test_wire_and_hand_calculation(tmp_path, hand, sign):
    done = bench(tmp_path, ["value", MIN_CELL, *hands(hand)], wired(tmp_path, MIN_CELL, "P"))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["r_schematic_ohm"] == pytest.approx(resistance(MIN), rel=1e-6)
    assert values["r_ohm"] == pytest.approx(values["r_schematic_ohm"] + WIRE, rel=1e-7)
    assert values["error_pct"] == pytest.approx(WIRE / values["r_schematic_ohm"] * 100, rel=1e-4)
    assert values["r_hand_ohm"] == hand
    assert sign * values["hand_error_pct"] > 1


# the array's ratio, with the wire on A or on B

@pytest.mark.parametrize("net, sign", [("A1", -1), ("B1", 1)])
def test_ratio_and_its_error_sign(tmp_path, net, sign):
    done = bench(tmp_path, ["ratio", ARRAY_CELL], wired(tmp_path, ARRAY_CELL, net))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    unit = resistance(UNIT)
    r_a, r_b = unit / 2, 2 * unit
    r_a, r_b = (r_a + WIRE, r_b) if net == "A1" else (r_a, r_b + WIRE)
    assert values["r_a_ohm"] == pytest.approx(r_a, rel=1e-6)
    assert values["r_b_ohm"] == pytest.approx(r_b, rel=1e-6)
    assert values["ratio"] == pytest.approx(r_b / r_a, rel=1e-6)
    assert values["ratio_schematic"] == pytest.approx(4.0, rel=1e-6)
    assert sign * values["ratio_error_pct"] > 0.1
    # A and B each of two units: the units' sigma in quadrature over two, twice
    expected = values["ratio"] * MISMATCH / math.sqrt(UNIT.w * UNIT.l)
    assert values["sigma_hand"] == pytest.approx(expected, rel=1e-5)


def test_mismatch_sample_moves_the_ratio_and_drops_the_comparison(tmp_path):
    netlist = ROOT / "netlists" / f"{ARRAY_CELL}.spice"
    done = bench(tmp_path, ["ratio", ARRAY_CELL], netlist, section="tt_mm", seed=7)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert "ratio_error_pct" not in values
    assert abs(values["ratio"] - 4.0) > 1e-4
    assert values["ratio"] == pytest.approx(values["ratio_schematic"], rel=1e-9)


# what must fail

def test_open_resistor_fails(tmp_path):
    broken = tmp_path / "open.spice"
    text = (ROOT / "netlists" / f"{MIN_CELL}.spice").read_text()
    broken.write_text(text.replace("XR1 M P B", "XR1 M Pfloat B"))
    done = bench(tmp_path, ["value", MIN_CELL, *HANDS], broken)
    assert done.returncode == 1 and "r_ohm" not in done.stdout


def test_unknown_model_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    text = (ROOT / "netlists" / f"{MIN_CELL}.spice").read_text()
    broken.write_text(text.replace("sky130_fd_pr__res_xhigh_po_0p35", "nokit_res"))
    done = bench(tmp_path, ["value", MIN_CELL, *HANDS], broken)
    assert done.returncode == 1 and "r_ohm" not in done.stdout


def test_missing_environment(tmp_path):
    netlist = ROOT / "netlists" / f"{MIN_CELL}.spice"
    done = bench(tmp_path, ["value", MIN_CELL, *HANDS], netlist, SIGNOFF_HEADER=None)
    assert done.returncode == 2 and "SIGNOFF_HEADER" in done.stderr
    done = bench(tmp_path, ["value", MIN_CELL, *HANDS], netlist, SIGNOFF_RES=None)
    assert done.returncode == 2 and "SIGNOFF_RES" in done.stderr


# the hand value follows the corner's res setting, and the high and low values are not swapped
@pytest.mark.parametrize("setting, typ, high, low, sign", [
    ("high", 25602.8, 29000.0, 21768.0, 1), ("high", 25602.8, 30000.0, 21768.0, -1),
    ("low", 25602.8, 29437.6, 21000.0, 1), ("low", 25602.8, 29437.6, 22500.0, -1),
])
def test_hand_value_of_the_corner(tmp_path, setting, typ, high, low, sign):
    section = {"high": "hh", "low": "ll"}[setting]
    done = bench(tmp_path, ["value", MIN_CELL, *hands(typ, high, low)],
                 ROOT / "netlists" / f"{MIN_CELL}.spice", section=section, SIGNOFF_RES=setting)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["r_hand_ohm"] == {"high": high, "low": low}[setting]
    assert sign * values["hand_error_pct"] > 1


@pytest.mark.parametrize("setting", ["", "nokit", "HIGH"])
def test_unknown_res_setting_fails(tmp_path, setting):
    done = bench(tmp_path, ["value", MIN_CELL, *HANDS], ROOT / "netlists" / f"{MIN_CELL}.spice",
                 SIGNOFF_RES=setting)
    assert done.returncode == 2 and done.stdout == ""


@pytest.mark.parametrize("arguments", [
    [],
    ["value", MIN_CELL],
    ["value", MIN_CELL, "25602.8"],
    ["value", MIN_CELL, "typ=0", *HANDS[1:]],
    ["value", MIN_CELL, "typ=-25602.8", *HANDS[1:]],
    ["value", MIN_CELL, "typ=nan", *HANDS[1:]],
    ["value", MIN_CELL, "typ=many", *HANDS[1:]],
    ["value", MIN_CELL, HANDS[0], HANDS[0], HANDS[2]],
    ["value", MIN_CELL, "typ=25602.8", "hi=29437.6", HANDS[2]],
    ["value", MIN_CELL, *HANDS, "typ=1"],
    ["ratio", ARRAY_CELL, "4"],
    ["share", MIN_CELL, *HANDS],
    ["value", "nokit_cell", *HANDS],
    ["value", ARRAY_CELL, *HANDS],
    ["ratio", MIN_CELL],
])
def test_bad_arguments(tmp_path, arguments):
    done = bench(tmp_path, arguments, ROOT / "netlists" / f"{MIN_CELL}.spice")
    assert done.returncode == 2 and done.stdout == ""


UNIT_MODEL = "sky130_fd_pr__res_xhigh_po_1p41"


@pytest.mark.parametrize("edits, message", [
    ({"XRA2": f"XRA2 A2 A1 VSS {UNIT_MODEL} L=10 mult=1 m=1"},
     "units from A1 to A2 differ in size"),
    ({"XRB2": "XRB2 B2 BM VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1"},
     "units from B1 to B2 differ in size"),
    ({"XRA1": f"XRA1 AX A1 VSS {UNIT_MODEL} L=20 mult=1 m=1",
      "XRA2": f"XRA2 AX A1 VSS {UNIT_MODEL} L=20 mult=1 m=1"},
     "no resistor path from A1 to A2"),
    ({"XRB2": f"XRB2 BX BM VSS {UNIT_MODEL} L=20 mult=1 m=1"},
     "no resistor path from B1 to B2"),
], ids=["A mixed in length", "B mixed in width", "no path from A1", "no path from B1"])
def test_ratio_needs_equal_units_on_a_path(tmp_path, edits, message):
    schematic = edited_schematic(tmp_path, ARRAY_CELL, edits)
    done = bench(tmp_path, ["ratio", ARRAY_CELL], schematic, cwd=tmp_path)
    assert done.returncode == 2 and done.stdout == ""
    assert message in done.stderr


def test_path_stops_at_the_far_port():
    spec = importlib.util.spec_from_file_location("resistance_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    text = "\n".join([".subckt cell A1 A2 VSS",
                      *[f"XR{index} {first} {second} VSS {UNIT_MODEL} L=20"
                        for index, (first, second) in enumerate(
                            [("A1", "N"), ("N", "A2"), ("A2", "X"), ("X", "VSS")], 1)],
                      ".ends", ""])
    subcircuit = parse(text)["cell"]
    assert [instance.name for instance in module.units(subcircuit, "A1", "A2")] == ["XR1", "XR2"]
    assert module.relative_sigma(subcircuit, "A1", "A2") == pytest.approx(
        MISMATCH / math.sqrt(1.41 * 20 * 2), rel=1e-12)
