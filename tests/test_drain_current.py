import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "drain_current.py"
NETLIST = ROOT / "netlists" / "prim_nfet_01v8_lvt.spice"


def header(tmp_path: Path, section: str = "tt") -> Path:
    path = tmp_path / "header.spice"
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    path.write_text(f".lib {models} {section}\n.temp 27\n")
    return path


def bench(tmp_path: Path, arguments: list[str], netlist: Path = NETLIST, **overrides):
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


def test_same_netlist_twice_agrees(tmp_path):
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "0.6", "0.6"])
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["id_extracted_ua"] == values["id_schematic_ua"] > 0


def test_fewer_fingers_show_as_error(tmp_path):
    # two of the four fingers as the "extracted" view: half the current
    half = tmp_path / "half.spice"
    lines = NETLIST.read_text().splitlines()
    half.write_text("\n".join(line for line in lines
                              if not line.startswith(("XM3 ", "XM4 "))) + "\n")
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "0.6", "0.6"], netlist=half)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["error_pct"] == pytest.approx(50.0, abs=0.5)


def test_missing_environment(tmp_path):
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "0.6", "0.6"], SIGNOFF_HEADER=None)
    assert done.returncode == 2 and "SIGNOFF_HEADER" in done.stderr


@pytest.mark.parametrize("arguments", [
    ["prim_nfet_01v8_lvt", "x", "0.6", "0.6"],
    ["prim_nfet_01v8_lvt", "n", "0.6"],
    ["prim_nfet_01v8_lvt", "n", "six", "0.6"],
    ["nokit_cell", "n", "0.6", "0.6"],
])
def test_bad_arguments(tmp_path, arguments):
    done = bench(tmp_path, arguments)
    assert done.returncode == 2 and done.stdout == ""


def test_garbled_netlist(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt prim_nfet_01v8_lvt D G S B\nXM1 D G S B nokit_fet W=1\n.ends\n")
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "0.6", "0.6"], netlist=garbled)
    assert done.returncode == 1 and "error_pct" not in done.stdout
