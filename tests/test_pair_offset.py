import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from javrin.spice import section_lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair_offset.py"
CELL = "prim_ncc_pair"


def ideal(path: Path, offset: float, gm: str = "100u", ports: str = "DA GA DB GB S B") -> Path:
    """A pair of ideal transconductors, B needing `offset` more on its gate for the same current."""
    path.write_text("\n".join([
        f".subckt {CELL} {ports}",
        f"Ga DA S GA S {gm}",
        f"Bb DB S I = {gm} * (V(GB, S) - {offset})",
        ".ends",
    ]) + "\n")
    return path


def bench(tmp_path: Path, netlist: Path, arguments=(CELL, "0.6", "0.6"), cwd: Path = ROOT,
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


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_known_offset_either_sign(tmp_path, offset):
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", offset))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["offset_mv"] == pytest.approx(offset * 1e3, rel=1e-3)
    assert values["id_ua"] == pytest.approx(60.0, rel=1e-6)
    # the schematic has no mismatch at a corner, and 8 fingers of W 1 um, L 1 um a side
    assert abs(values["offset_schematic_mv"]) < 1e-3
    assert values["sigma_hand_mv"] == pytest.approx(math.sqrt(2) * 5.456 / math.sqrt(8), rel=1e-4)


def test_loop_that_cannot_balance_fails(tmp_path):
    # B's current cannot follow its gate, so the drains never carry the same current
    stuck = tmp_path / "stuck.spice"
    stuck.write_text(ideal(tmp_path / "ideal.spice", 0.0).read_text().replace(
        "I = 100u * (V(GB, S) - 0.0)", "I = 30u"))
    done = bench(tmp_path, stuck)
    assert done.returncode == 1 and "offset_mv" not in done.stdout


def test_dead_drain_fails(tmp_path):
    done = bench(tmp_path, ideal(tmp_path / "dead.spice", 0.0, gm="0"))
    assert done.returncode == 1 and "offset_mv" not in done.stdout


def test_unknown_model_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(ideal(tmp_path / "ideal.spice", 0.0).read_text().replace(
        "Ga DA S GA S 100u", "XM1 DA GA S B nokit_fet L=1 W=1"))
    done = bench(tmp_path, broken)
    assert done.returncode == 1 and "offset_mv" not in done.stdout


@pytest.mark.parametrize("ports", ["DA GA DB GB S", "DA GA DB GB S B VDD", "D1 G1 D2 G2 S B"])
def test_wrong_ports_fail(tmp_path, ports):
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", 0.0, ports=ports))
    assert done.returncode == 2 and "ports" in done.stderr and done.stdout == ""


def test_missing_netlist_fails(tmp_path):
    done = bench(tmp_path, tmp_path / "absent.spice")
    assert done.returncode == 2 and done.stdout == ""


def test_missing_environment_fails(tmp_path):
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", 0.0), SIGNOFF_DIR=None)
    assert done.returncode == 2 and "SIGNOFF_DIR" in done.stderr


def test_schematic_off_its_groups_fails(tmp_path):
    (tmp_path / "netlists").mkdir()
    text = (ROOT / "netlists" / f"{CELL}.spice").read_text()
    crossed = text.replace("XMB8 DB GB S B", "XMB8 DB GA S B")
    assert crossed != text
    (tmp_path / "netlists" / f"{CELL}.spice").write_text(crossed)
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", 0.0), cwd=tmp_path)
    assert done.returncode == 2 and "XMB8" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("arguments", [
    [CELL, "0.6"],
    [CELL, "high", "0.6"],
    [CELL, "0.6", "0"],
    [CELL, "-0.6", "0.6"],
    ["nokit_cell", "0.6", "0.6"],
])
def test_bad_arguments(tmp_path, arguments):
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", 0.0), arguments)
    assert done.returncode == 2 and done.stdout == ""


sys.path.insert(0, str(ROOT / "benches"))
import pair_offset  # noqa: E402


@pytest.mark.parametrize("ida, idb", [(1e-5, 1.0002e-5), (1.0002e-5, 1e-5)])
def test_loop_left_off_balance_either_way_fails(ida, idb):
    from javrin.spice import SpiceError
    with pytest.raises(SpiceError, match="the loop left"):
        pair_offset.figures({"offset_v": 1e-3, "ida": ida, "idb": idb})


def test_loop_within_balance_passes():
    values = pair_offset.figures({"offset_v": 1e-3, "ida": 1e-5, "idb": 1.00005e-5})
    assert values["offset_mv"] == pytest.approx(1.0)


def test_extracted_ports_in_another_order(tmp_path):
    done = bench(tmp_path, ideal(tmp_path / "ideal.spice", 2e-3, ports="DB GB DA GA S B"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["offset_mv"] == pytest.approx(2.0, rel=1e-3)
