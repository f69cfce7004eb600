import os
import subprocess
import sys
from pathlib import Path

import pytest

from javrin.devices.mos import MosParams
from javrin.spice import drain_currents, section_lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "wiring.py"
CASES = ROOT / "tests" / "cases"
NFET = CASES / "wiring_nfet.spice"
PFET = CASES / "wiring_pfet.spice"


def header(tmp_path: Path) -> Path:
    path = tmp_path / "header.spice"
    path.write_text("\n".join(section_lines("tt") + [".temp 27"]) + "\n")
    return path


def bench(tmp_path: Path, arguments: list[str], netlist: Path = NFET, **overrides):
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


def test_known_wiring_is_measured(tmp_path):
    # 10 ohm, then two 20 ohm branches each carrying half: 10 + 2 * 20 / 4
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "20", "30"])
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["r_drain_ohm"] == pytest.approx(20.0, rel=1e-3)
    assert values["r_source_ohm"] == pytest.approx(30.0, rel=1e-3)
    assert values["triode_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert values["saturation_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert values["drop_pct"] > 5


@pytest.mark.parametrize("drain, source, sign", [("2", "3", -1), ("200", "300", 1)])
def test_error_sign_follows_the_hand_resistance(tmp_path, drain, source, sign):
    # a hand calculation too low expects more current than the extraction carries
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", drain, source])
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert sign * values["triode_error_pct"] > 5
    assert sign * values["saturation_error_pct"] > 0.5


def test_pfet_biases(tmp_path):
    done = bench(tmp_path, ["prim_pfet_01v8_lvt", "p", "1e-3", "1e-3"], netlist=PFET)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    finger = MosParams("pfet_01v8_lvt", 1.0, 0.5)
    triode, saturation = drain_currents([(finger, 1.2, 0.1), (finger, 0.65, 0.5)],
                                        folder=tmp_path / "check")
    assert values["id_extracted_ua"] == pytest.approx(4 * triode * 1e6, rel=1e-3)
    assert values["id_sat_extracted_ua"] == pytest.approx(4 * saturation * 1e6, rel=1e-3)


def test_capacitance_only_extraction_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text((ROOT / "netlists" / "prim_nfet_01v8_lvt.spice").read_text())
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "20", "30"], netlist=bare)
    assert done.returncode == 1 and 'parasitics = "rc"' in done.stderr
    assert "r_drain_ohm" not in done.stdout


def test_garbled_resistor_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(NFET.read_text().replace("Rw3 S S__a 30", "Rw3 S S__a thirty"))
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "20", "30"], netlist=garbled)
    assert done.returncode == 2 and "thirty" in done.stderr and done.stdout == ""


def test_missing_subcircuit_fails(tmp_path):
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "20", "30"], netlist=PFET)
    assert done.returncode == 2 and "no subcircuit" in done.stderr


def test_unknown_model_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(NFET.read_text().replace("sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1\nXM2",
                                               "nokit_fet L=0.15 W=1 nf=1\nXM2"))
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "20", "30"], netlist=broken)
    assert done.returncode == 1 and "r_drain_ohm" not in done.stdout


def test_missing_environment(tmp_path):
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "20", "30"], SIGNOFF_HEADER=None)
    assert done.returncode == 2 and "SIGNOFF_HEADER" in done.stderr


@pytest.mark.parametrize("arguments", [
    ["prim_nfet_01v8_lvt", "x", "20", "30"],
    ["prim_nfet_01v8_lvt", "n", "20"],
    ["prim_nfet_01v8_lvt", "n", "twenty", "30"],
    ["prim_nfet_01v8_lvt", "n", "0", "30"],
    ["prim_nfet_01v8_lvt", "n", "20", "-30"],
    ["nokit_cell", "n", "20", "30"],
])
def test_bad_arguments(tmp_path, arguments):
    done = bench(tmp_path, arguments)
    assert done.returncode == 2 and done.stdout == ""


@pytest.mark.parametrize("net", ["Rw3 S S__a 30", "Rw0 D D__n 10"])
def test_extraction_without_wiring_on_one_net_fails(tmp_path, net):
    # the net keeps its pieces but loses every resistor between them
    text = NFET.read_text()
    if net.startswith("Rw3"):
        text = text.replace(net + "\n", "").replace("S__a", "S")
    else:
        text = "\n".join(line for line in text.splitlines()
                         if not line.startswith(("Rw0", "Rw1", "Rw2"))).replace("D__a", "D") \
            .replace("D__b", "D")
    bare = tmp_path / "one_net.spice"
    bare.write_text(text + "\n")
    done = bench(tmp_path, ["prim_nfet_01v8_lvt", "n", "20", "30"], netlist=bare)
    assert done.returncode == 1 and "no wiring resistance" in done.stderr


def test_resistor_across_two_nets_counts_in_neither():
    import importlib.util
    spec = importlib.util.spec_from_file_location("wiring", BENCH)
    wiring = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(wiring)
    values = {"node0": 0.1, "node1": 0.0, "node2": 0.09}
    nodes = ["D", "S", "D__a"]
    pieces = [("D", "S", 1000.0), ("D", "D__a", 10.0)]
    # only the drain's own 10 ohm: 0.01 V across it at 1 mA
    assert wiring.wiring_ohms(values, pieces, nodes, "d", 1000.0) == pytest.approx(10.0)
