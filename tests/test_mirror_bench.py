import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from javrin.spice import section_lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.py"
CELL = "prim_nmirror_1to2"
# the schematic's threshold sigmas: 2 and 4 fingers of W 2 um, L 1 um, in quadrature
SPREAD = 5.456e-3 * math.sqrt(1 / 4 + 1 / 8)


def ideal(path: Path, gain: float, ports: str = "IN OUT S B") -> Path:
    """A mirror of ideal parts: the input drops 10 kohm, the output copies gain times the input."""
    path.write_text("\n".join([
        f".subckt {CELL} {ports}",
        "Vsense IN x 0",
        "R1 x S 10k",
        f"F1 OUT S Vsense {gain}",
        ".ends",
    ]) + "\n")
    return path


def bench(tmp_path: Path, netlist: Path, arguments=(CELL, "10", "0.6"), cwd: Path = ROOT,
          **overrides):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(section_lines("tt") + [".temp 27"]) + "\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.2", SIGNOFF_SEED="")
    for key, value in overrides.items():
        if value is None:
            environment.pop(key)
        else:
            environment[key] = value
    return subprocess.run([sys.executable, str(BENCH), *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def figures(stdout: str) -> dict[str, float]:
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


@pytest.mark.parametrize("gain, sign", [(2.5, 1), (1.5, -1)])
def test_known_ratio_and_the_error_sign(tmp_path, gain, sign):
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", gain))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["ratio"] == pytest.approx(gain, rel=1e-6)
    # 10 uA through 10 kohm: gm/I = 1 / (I R)
    assert values["gm_over_id"] == pytest.approx(10.0, rel=1e-4)
    assert values["sigma_hand"] == pytest.approx(gain * 10.0 * SPREAD, rel=1e-4)
    reference = values["ratio_schematic"]
    assert 1.9 < reference < 2.1
    assert values["ratio_error_pct"] == pytest.approx((gain / reference - 1) * 100, rel=1e-5)
    assert sign * values["ratio_error_pct"] > 20


def test_schematic_against_itself(tmp_path):
    done = bench(tmp_path, ROOT / "netlists" / f"{CELL}.spice")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["ratio_error_pct"] == 0
    assert values["ratio"] == pytest.approx(2.0, abs=0.02)
    assert 5 < values["gm_over_id"] < 25


def test_mismatch_sample_prints_no_difference(tmp_path):
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", 2.0), SIGNOFF_SEED="7")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert "ratio_error_pct" not in values
    assert {"ratio", "ratio_schematic", "gm_over_id", "sigma_hand"} <= set(values)


def test_output_without_current_fails(tmp_path):
    done = bench(tmp_path, ideal(tmp_path / "dead.spice", 0.0))
    assert done.returncode == 1 and "no current" in done.stderr and "ratio" not in done.stdout


def test_unknown_model_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(ideal(tmp_path / "ideal.spice", 2.0).read_text().replace(
        "R1 x S 10k", "XM1 x x S B nokit_fet L=1 W=2"))
    done = bench(tmp_path, broken)
    assert done.returncode == 1 and "ratio" not in done.stdout


@pytest.mark.parametrize("ports", ["IN OUT S", "IN OUT S B VDD", "IN DRAIN S B"])
def test_wrong_ports_fail(tmp_path, ports):
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", 2.0, ports))
    assert done.returncode == 2 and "ports" in done.stderr and done.stdout == ""


def test_missing_subcircuit_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(ideal(tmp_path / "ideal.spice", 2.0).read_text().replace(CELL, "nokit_cell"))
    done = bench(tmp_path, other)
    assert done.returncode == 2 and "no subcircuit" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = bench(tmp_path, tmp_path / "absent.spice")
    assert done.returncode == 2 and done.stdout == ""


def test_missing_environment_fails(tmp_path):
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", 2.0), SIGNOFF_HEADER=None)
    assert done.returncode == 2 and "SIGNOFF_HEADER" in done.stderr


def test_schematic_that_does_not_track_fails(tmp_path):
    # the bench reads netlists/CELL.spice from where it runs
    (tmp_path / "netlists").mkdir()
    text = (ROOT / "netlists" / f"{CELL}.spice").read_text()
    narrow = text.replace("XMB4 OUT IN S B sky130_fd_pr__nfet_01v8_lvt L=1 W=2",
                          "XMB4 OUT IN S B sky130_fd_pr__nfet_01v8_lvt L=1 W=1")
    assert narrow != text
    (tmp_path / "netlists" / f"{CELL}.spice").write_text(narrow)
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", 2.0), cwd=tmp_path)
    assert done.returncode == 2 and "share W and L" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("arguments", [
    [CELL, "10"],
    [CELL, "ten", "0.6"],
    [CELL, "0", "0.6"],
    [CELL, "10", "-0.6"],
    ["nokit_cell", "10", "0.6"],
])
def test_bad_arguments(tmp_path, arguments):
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", 2.0), arguments)
    assert done.returncode == 2 and done.stdout == ""
