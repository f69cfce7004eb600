import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from javrin.spice import section_lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "trimref.py"
sys.path.insert(0, str(ROOT / "benches"))
import trimref as bench_module  # noqa: E402

VDD = 1.2


def taps_by_hand(design: dict) -> np.ndarray:
    return np.array([bench_module.ideal(design, code) * VDD for code in range(32)])


def test_codes_by_hand():
    design = bench_module.string(ROOT / "design" / "chain.toml")
    taps = taps_by_hand(design)
    vbref = taps + 0.2e-3
    values = bench_module.codes_figures(vbref, taps, taps, 0.6, VDD, design)
    step = (design["tap31"] - design["tap0"]) / 31 * VDD * 1e3
    assert values["step_max_mv"] == pytest.approx(step)
    assert values["step_min_mv"] == pytest.approx(step)
    assert values["monotonic"] == 1
    assert values["error16_mv"] == pytest.approx(0.2)
    assert values["mux_drop_mv"] == pytest.approx(0)


@pytest.mark.parametrize("where", [3, 27])
def test_one_short_step_either_end(where):
    design = bench_module.string(ROOT / "design" / "chain.toml")
    taps = taps_by_hand(design)
    vbref = taps.copy()
    vbref[where + 1:] -= 0.5e-3
    selected = taps.copy()
    selected[where] += 0.1e-3
    values = bench_module.codes_figures(vbref, taps, selected, 0.6, VDD, design)
    step = (design["tap31"] - design["tap0"]) / 31 * VDD * 1e3
    assert values["step_min_mv"] == pytest.approx(step - 0.5)
    assert values["step_max_mv"] == pytest.approx(step)
    assert values["mux_drop_mv"] == pytest.approx(0.1)


def test_falling_step_is_not_monotonic():
    design = bench_module.string(ROOT / "design" / "chain.toml")
    taps = taps_by_hand(design)
    taps[10] = taps[9] - 1e-4
    assert bench_module.codes_figures(taps, taps, taps, 0.6, VDD, design)["monotonic"] == 0


def test_vbref_off_the_mux_output_fails():
    design = bench_module.string(ROOT / "design" / "chain.toml")
    taps = taps_by_hand(design)
    vbref = taps.copy()
    vbref[2] = 23.7
    with pytest.raises(bench_module.BenchError, match="no operating point"):
        bench_module.codes_figures(vbref, taps, taps, 0.6, VDD, design)


@pytest.mark.parametrize("values", [
    {"out_v": -4.51, "gate_v": 1.2, "gates_f": 2000.0, "follower_us": 70.0},
    {"out_v": 0.959, "gate_v": 1.3, "gates_f": 2000.0, "follower_us": 70.0},
    {"out_v": 0.959, "gate_v": 0.8, "gates_f": 0.0, "follower_us": 70.0},
])
def test_driver_off_its_point_fails(values):
    with pytest.raises(bench_module.BenchError):
        bench_module.check_driver(values, 0.959, 1.2)


@pytest.mark.parametrize("count", [31, 33])
def test_wrong_code_count_fails(count):
    design = bench_module.string(ROOT / "design" / "chain.toml")
    taps = np.linspace(0.94, 0.97, count)
    with pytest.raises(bench_module.BenchError):
        bench_module.codes_figures(taps, taps, taps, 0.6, VDD, design)


def test_string_error_by_hand():
    design = bench_module.string(ROOT / "design" / "chain.toml")
    tap16 = bench_module.ideal(design, 16) * VDD + 1e-3
    values = bench_module.string_figures(tap16, 0.6 + 1e-3, VDD, design)
    assert values["string_vout_mv"] == pytest.approx(3.42 - 2.39)


@pytest.mark.parametrize("outputs", [[0.4e-6, 0.6e-6], [0.6e-6, 0.4e-6]])
def test_bias_outputs_either_order(outputs):
    values = bench_module.bias_figures(outputs, [1e-9, -2e-9], -3e-6, 0.02)
    assert values["ripple_ua"] == pytest.approx(2e-3)
    assert values["ib_min_ua"] == pytest.approx(0.4)
    assert values["ib_max_ua"] == pytest.approx(0.6)
    assert values["core_ua"] == pytest.approx(2.0)


@pytest.mark.parametrize("outputs, ripples", [([], []), ([float("nan")], [0.0]), ([0.5e-6], [])])
def test_bad_bias_outputs_fail(outputs, ripples):
    with pytest.raises(bench_module.BenchError):
        bench_module.bias_figures(outputs, ripples, -3e-6, 0.02)


def test_garbled_chain_fails(tmp_path):
    path = tmp_path / "chain.toml"
    path.write_text("[string\n")
    with pytest.raises(bench_module.BenchError, match="cannot read"):
        bench_module.string(path)


def run(tmp_path: Path, arguments: list[str], **overrides):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(section_lines("tt")) + "\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(ROOT / "netlists" / f"{arguments[-1]}.spice"),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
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


def test_codes_on_the_schematic(tmp_path):
    done = run(tmp_path, ["codes", "tsens_trimref"])
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert 0.75 < values["step_min_mv"] <= values["step_max_mv"] < 0.85
    assert values["vcm_v"] == pytest.approx(0.6, abs=2e-3)
    # a second run in the same folder reads its own codes only
    again = run(tmp_path, ["codes", "tsens_trimref"])
    assert again.returncode == 0 and figures(again.stdout) == values


def test_driver_on_the_schematic(tmp_path):
    done = run(tmp_path, ["driver", "tsens_refdriver"], SIGNOFF_LEVEL="0.79752")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["out_v"] == pytest.approx(0.79752 * 1.2, abs=1e-3)
    assert values["pm_deg"] > 60 and 0.2 < values["gate_v"] < 1.0


@pytest.mark.parametrize("arguments, overrides", [
    (["driver", "tsens_refdriver"], {}),
    (["driver", "tsens_refdriver"], {"SIGNOFF_LEVEL": "1.5"}),
    (["codes", "tsens_bias"], {}),
    (["codes", "tsens_trimref"], {"SIGNOFF_HEADER": None}),
    (["nowhere", "tsens_trimref"], {}),
])
def test_bad_calls_fail(tmp_path, arguments, overrides):
    done = run(tmp_path, arguments, **overrides)
    assert done.returncode != 0
    assert "=" not in done.stdout
