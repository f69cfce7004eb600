import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from javrin.spice import section_lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "calcell.py"
sys.path.insert(0, str(ROOT / "benches"))
import calcell  # noqa: E402


def test_figures_by_hand():
    # a straight line of -1.5 mV/C through 0.8 V at 27 C
    temps = np.array(calcell.TEMPS, dtype=float)
    outputs = list(0.8 - 1.5e-3 * (temps - 27))
    values = calcell.figures(outputs, 1.2)
    assert values["slope_mv_per_c"] == pytest.approx(-1.5)
    assert values["out_27_v"] == pytest.approx(0.8)
    assert values["out_min_v"] == pytest.approx(0.8 - 1.5e-3 * 98)
    assert values["out_max_v"] == pytest.approx(0.8 + 1.5e-3 * 67)
    assert values["mp4_vsd_m40_v"] == pytest.approx(1.2 - (0.8 + 1.5e-3 * 67))


@pytest.mark.parametrize("where", [0, -1])
def test_extremes_wherever_they_sit(where):
    outputs = [0.7] * len(calcell.TEMPS)
    outputs[where] = 0.9
    assert calcell.figures(outputs, 1.2)["out_max_v"] == 0.9
    outputs[where] = 0.5
    assert calcell.figures(outputs, 1.2)["out_min_v"] == 0.5


def test_short_or_broken_sweep_fails():
    with pytest.raises(ValueError):
        calcell.figures([0.7] * (len(calcell.TEMPS) - 1), 1.2)
    with pytest.raises(ValueError):
        calcell.figures([0.7] * (len(calcell.TEMPS) - 1) + [float("nan")], 1.2)


def bench(tmp_path, netlist, cell="tsens_calcell_a", **overrides):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(section_lines("tt") + [".temp 27"]) + "\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.2")
    for key, value in overrides.items():
        if value is None:
            environment.pop(key)
        else:
            environment[key] = value
    return subprocess.run([sys.executable, str(BENCH), cell], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_cell_a_against_the_sizing_study(tmp_path):
    # the study's own sweep is a second simulation of the same cell
    from javrin import sizing
    done = bench(tmp_path, ROOT / "netlists" / "tsens_calcell_a.spice")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    design = sizing.read_design(ROOT / "design" / "sizing.toml")["tsens_calcell_a"]
    assert float(values["slope_mv_per_c"]) == pytest.approx(design["slope_mv_per_c"], rel=1e-3)
    assert float(values["out_27_v"]) == pytest.approx(design["out_27_v"], abs=1e-4)


def test_wrong_ports_fail(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt tsens_calcell_a VDD VSS IN OUT\n.ends\n")
    done = bench(tmp_path, netlist)
    assert done.returncode == 2 and "not VDD VSS VCM OUT" in done.stderr


def test_missing_cell_fails(tmp_path):
    done = bench(tmp_path, ROOT / "netlists" / "tsens_calcell_b.spice")
    assert done.returncode == 2 and "no subcircuit" in done.stderr


def test_missing_environment_fails(tmp_path):
    done = bench(tmp_path, ROOT / "netlists" / "tsens_calcell_a.spice", SIGNOFF_VDD=None)
    assert done.returncode == 2 and "SIGNOFF_VDD" in done.stderr


def test_unknown_model_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    text = (ROOT / "netlists" / "tsens_calcell_a.spice").read_text()
    netlist.write_text(text.replace("sky130_fd_pr__nfet_01v8_lvt", "nokit_fet", 1))
    done = bench(tmp_path, netlist)
    assert done.returncode == 1 and "slope" not in done.stdout


def test_slope_is_fitted_on_the_five_degree_grid_only():
    # a bowed output, where the extra point at 27 C would move a fit that took it in
    temps = np.array(calcell.TEMPS, dtype=float)
    outputs = 0.8 - 1.5e-3 * (temps - 27) + 2e-6 * (temps - 42.5) ** 2
    outputs[list(calcell.TEMPS).index(27)] += 5e-3
    grid = np.array(calcell.GRID, dtype=float)
    on_grid = [value for temp, value in zip(calcell.TEMPS, outputs) if temp in calcell.GRID]
    expected = np.polyfit(grid, on_grid, 1)[0] * 1e3
    assert calcell.figures(list(outputs), 1.2)["slope_mv_per_c"] == pytest.approx(expected)
