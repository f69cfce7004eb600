import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from javrin.spice import section_lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "capacitance.py"
KNOWN = ROOT / "tests" / "cases" / "capacitance_mim.spice"
CELL = "prim_cap_mim"

# the committed schematic's W 10 um, L 15 um in the kit's model, 2 fF/um2 over (W + 0.15)(L + 0.15)
SCHEMATIC_FF = 2 * 10.15 * 15.15
KNOWN_FF = 300.0
# the reactance of the known capacitor at the bench's 1 MHz
REACTANCE = 1 / (2 * math.pi * 1e6 * KNOWN_FF * 1e-15)


def header(tmp_path: Path) -> Path:
    path = tmp_path / "header.spice"
    path.write_text("\n".join(section_lines("tt") + [".temp 27"]) + "\n")
    return path


HANDS = ("typ=307.55", "high=348.29", "low=269.45")


def bench(tmp_path: Path, arguments=(CELL, *HANDS), netlist: Path = KNOWN, **overrides):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header(tmp_path)),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_CAP="typ")
    for key, value in overrides.items():
        if value is None:
            environment.pop(key)
        else:
            environment[key] = value
    return subprocess.run([sys.executable, str(BENCH), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(stdout: str) -> dict[str, float]:
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def edited(tmp_path: Path, old: str, new: str) -> Path:
    text = KNOWN.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def test_known_capacitance_is_measured(tmp_path):
    # the plates' loads to ground and the wiring stay out of the figure
    done = bench(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["c_ff"] == pytest.approx(KNOWN_FF, rel=1e-6)
    assert values["c_schematic_ff"] == pytest.approx(SCHEMATIC_FF, rel=1e-6)
    assert values["error_pct"] == pytest.approx((KNOWN_FF / SCHEMATIC_FF - 1) * 100, abs=1e-4)
    assert values["c_hand_ff"] == 307.55
    assert values["hand_error_pct"] == pytest.approx((KNOWN_FF / 307.55 - 1) * 100, abs=1e-4)


# the hand value follows the corner's cap setting, high and low not swapped
@pytest.mark.parametrize("setting, hands, expected", [
    ("high", ("typ=307.55", "high=290", "low=310"), 290.0),
    ("low", ("typ=307.55", "high=290", "low=310"), 310.0),
    ("high", ("typ=307.55", "high=310", "low=290"), 310.0),
])
def test_hand_value_of_the_corner(tmp_path, setting, hands, expected):
    done = bench(tmp_path, (CELL, *hands), SIGNOFF_CAP=setting)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["c_hand_ff"] == expected
    assert values["hand_error_pct"] == pytest.approx((KNOWN_FF / expected - 1) * 100, abs=1e-4)


@pytest.mark.parametrize("value, sign", [("180f", -1), ("220f", 1)])
def test_error_sign_follows_the_extraction(tmp_path, value, sign):
    done = bench(tmp_path, netlist=edited(tmp_path, "200f", value))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["c_ff"] == pytest.approx(KNOWN_FF + sign * 20, rel=1e-6)
    assert sign * values["error_pct"] > 0


@pytest.mark.parametrize("scale, passes", [(0.98, False), (1.02, True)])
def test_leak_just_past_the_limit_fails(tmp_path, scale, passes):
    resistance = REACTANCE / 0.01 * scale
    done = bench(tmp_path, netlist=edited(tmp_path, "Rw0 TOP TOP__a 5",
                                          f"Rw0 TOP TOP__a 5\nRleak TOP BOTTOM {resistance:.6g}"))
    if passes:
        assert done.returncode == 0, done.stderr
    else:
        assert done.returncode == 1 and "in-phase" in done.stderr and done.stdout == ""


def test_inductance_is_not_a_capacitance(tmp_path):
    done = bench(tmp_path, netlist=edited(tmp_path, "C1 TOP__a BOTTOM__a 200f",
                                          "L1 TOP__a BOTTOM__a 1m"))
    assert done.returncode == 1 and "not a capacitance" in done.stderr and done.stdout == ""


def test_garbled_value_fails(tmp_path):
    done = bench(tmp_path, netlist=edited(tmp_path, "200f", "twohundred"))
    assert done.returncode == 1 and done.stdout == ""


def test_unknown_model_fails(tmp_path):
    done = bench(tmp_path, netlist=edited(tmp_path, "C2 TOP__a BOTTOM 100f",
                                          "XC2 TOP__a BOTTOM nokit_cap W=10 L=10"))
    assert done.returncode == 1 and done.stdout == ""


def test_missing_subcircuit_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(KNOWN.read_text().replace(CELL, "other_cell"))
    done = bench(tmp_path, netlist=other)
    assert done.returncode == 2 and "no subcircuit" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = bench(tmp_path, netlist=tmp_path / "absent.spice")
    assert done.returncode == 2 and "absent.spice" in done.stderr


def test_unknown_cap_setting_fails(tmp_path):
    done = bench(tmp_path, SIGNOFF_CAP="nokit")
    assert done.returncode == 2 and "nokit" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CAP"])
def test_missing_environment(tmp_path, variable):
    done = bench(tmp_path, **{variable: None})
    assert done.returncode == 2 and variable in done.stderr and done.stdout == ""


@pytest.mark.parametrize("arguments, reason", [
    ([], "usage"),
    ([CELL], "usage"),
    ([CELL, CELL, *HANDS[1:]], "give typ="),
    ([CELL, "typ=0", *HANDS[1:]], "not a positive number"),
    ([CELL, "typ=many", *HANDS[1:]], "not a number"),
    ([CELL, HANDS[0], HANDS[0], HANDS[2]], "give typ="),
    (["nokit_cell", *HANDS], "no netlist"),
    (["prim_via_stack", *HANDS], "4 ports"),
])
def test_bad_arguments(tmp_path, arguments, reason):
    done = bench(tmp_path, arguments)
    assert done.returncode == 2 and reason in done.stderr and done.stdout == ""
