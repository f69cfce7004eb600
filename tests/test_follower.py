import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from javrin.spice import run, section_lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "follower.py"
CELL = "prim_nfet_03v3_nvt_long"
SCHEMATIC = ROOT / "netlists" / f"{CELL}.spice"
BIAS = [CELL, "0.45", "0.035"]
# thermal voltage at 27 C
UT = 8.617333e-5 * 300.15


def header(tmp_path: Path) -> Path:
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "header.spice"
    path.write_text("\n".join(section_lines("tt") + [".temp 27"]) + "\n")
    return path


def bench(tmp_path: Path, arguments: list[str], netlist: Path = SCHEMATIC, **overrides):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header(tmp_path)),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_VDD="1.2")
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


def with_source_resistance(tmp_path: Path, ohms: float) -> Path:
    """The schematic with every finger's source behind one resistor, as an rc extraction."""
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith("XM") and line.split()[1:5] == ["D", "G", "S", "B"]:
            line = line.replace(" D G S B ", " D G S__a B ")
        elif line.startswith(".ends"):
            lines.append(f"Rw0 S S__a {ohms}")
        lines.append(line)
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_bias_is_the_follower(tmp_path):
    done = bench(tmp_path, BIAS)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["error_pct"] == 0
    assert values["id_extracted_ua"] == values["id_schematic_ua"] > 0

    # four fingers drawn out by hand, source at 0.45 V over a grounded body
    body = "\n".join(["Vd d 0 1.2", "Vg g 0 0.485", "Vs s 0 0.45"]
                     + [f"XM{index} d g s 0 sky130_fd_pr__nfet_03v3_nvt L=0.9 W=2 nf=1"
                        for index in range(4)]
                     + [".control", "op", "let id_ua = -i(Vd) * 1e6", "print id_ua", ".endc"])
    by_hand = run(body, folder=tmp_path / "hand").values["id_ua"]
    assert values["id_schematic_ua"] == pytest.approx(by_hand, rel=1e-6)


def test_source_resistance_against_a_second_run(tmp_path):
    done = bench(tmp_path / "loaded", BIAS, netlist=with_source_resistance(tmp_path, 1000.0))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)

    # the bare schematic with its source raised by the drop must carry the same current
    drop = values["id_extracted_ua"] * 1e-6 * 1000.0
    source, vgs = 0.45 + drop, 0.035 - drop
    again = bench(tmp_path / "raised", [CELL, f"{source:.9f}", f"{vgs:.9f}"])
    assert again.returncode == 0, again.stderr
    assert figures(again.stdout)["id_schematic_ua"] == pytest.approx(values["id_extracted_ua"],
                                                                     rel=1e-4)

    # weak inversion with the body held costs I R / UT, the most a source drop can
    current = values["id_schematic_ua"] * 1e-6
    loaded = current
    for _ in range(50):
        loaded = current * math.exp(-loaded * 1000.0 / UT)
    hand_pct = (loaded - current) / current * 100
    assert hand_pct < values["error_pct"] < 0.5 * hand_pct, (values, hand_pct)


def test_unknown_model_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(SCHEMATIC.read_text().replace("sky130_fd_pr__nfet_03v3_nvt", "nokit_fet"))
    done = bench(tmp_path, BIAS, netlist=broken)
    assert done.returncode == 1 and "error_pct" not in done.stdout


def test_netlist_without_the_cell_fails(tmp_path):
    other = ROOT / "netlists" / "prim_nfet_03v3_nvt_short.spice"
    done = bench(tmp_path, BIAS, netlist=other)
    assert done.returncode == 2 and "no subcircuit" in done.stderr


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(SCHEMATIC.read_text().replace("W=2", "W=two"))
    done = bench(tmp_path, BIAS, netlist=garbled)
    assert done.returncode == 1 and done.stdout == ""


def test_missing_netlist_fails(tmp_path):
    done = bench(tmp_path, BIAS, netlist=tmp_path / "absent.spice")
    assert done.returncode == 2 and "absent.spice" in done.stderr


def test_missing_environment(tmp_path):
    done = bench(tmp_path, BIAS, SIGNOFF_HEADER=None)
    assert done.returncode == 2 and "SIGNOFF_HEADER" in done.stderr


# source from 0 V to below VDD, gate likewise, at VDD 1.2 V
@pytest.mark.parametrize("arguments", [
    [CELL, "-0.001", "0.1"],
    [CELL, "1.2", "-0.1"],
    [CELL, "0.2", "-0.201"],
    [CELL, "0.6", "0.6"],
    [CELL, "0.45"],
    [CELL, "0.45", "zero"],
    ["nokit_cell", "0.45", "0.035"],
])
def test_bad_arguments(tmp_path, arguments):
    done = bench(tmp_path, arguments)
    assert done.returncode == 2 and done.stdout == ""
