import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from javrin.spice import section_lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "opamp.py"
sys.path.insert(0, str(ROOT / "benches"))
import opamp as bench_module  # noqa: E402


def two_poles(gain: float, first: float, second: float, frequency: np.ndarray) -> np.ndarray:
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_one_pole_loop_by_hand():
    frequency = np.logspace(0, 9, 2000)
    values = bench_module.loop_figures(frequency, two_poles(1000.0, 1e3, 1e15, frequency))
    # crossover at p1 sqrt(A^2 - 1), and 90 degrees of margin from the one pole
    assert values["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert values["crossover_hz"] == pytest.approx(1e3 * np.sqrt(1000.0 ** 2 - 1), rel=2e-3)
    assert values["pm_deg"] == pytest.approx(90.06, abs=0.1)


def test_two_pole_loop_against_bisection():
    gain, first, second = 1e4, 100.0, 1e6
    frequency = np.logspace(0, 9, 4000)
    values = bench_module.loop_figures(frequency, two_poles(gain, first, second, frequency))
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_poles(gain, first, second, np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    margin = 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second))
    assert values["crossover_hz"] == pytest.approx(low, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.2)
    # the second pole costs about 38 degrees here, which a swapped sign would not give
    assert 50 < values["pm_deg"] < 55


@pytest.mark.parametrize("case", ["negative", "never_crosses", "below_one", "nan", "falling", "short"])
def test_bad_loops_fail(case):
    frequency = np.logspace(0, 9, 100)
    gain = two_poles(1000.0, 1e3, 1e7, frequency)
    if case == "negative":
        gain = -gain
    elif case == "never_crosses":
        gain = gain * 0 + 10
    elif case == "below_one":
        gain = gain / 1e4
    elif case == "nan":
        gain[5] = np.nan
    elif case == "falling":
        frequency = frequency[::-1]
    else:
        frequency, gain = frequency[:2], gain[:2]
    with pytest.raises(bench_module.BenchError):
        bench_module.loop_figures(frequency, gain)


def margins_of(inputs: np.ndarray, low_device: float, high_device: float) -> np.ndarray:
    # one device loses its margin below low_device, the other above high_device
    return np.column_stack([inputs - low_device, high_device - inputs])


@pytest.mark.parametrize("swap", [False, True])
def test_range_by_hand_either_device_order(swap):
    inputs = np.round(np.arange(0.3, 1.2001, 0.01), 6)
    margins = margins_of(inputs, 0.52, 1.04)
    if swap:
        margins = margins[:, ::-1]
    values = bench_module.range_figures(inputs, margins, 0.85)
    assert values["cm_low_v"] == pytest.approx(0.52)
    assert values["cm_high_v"] == pytest.approx(1.04)


def test_range_stops_at_the_first_gap():
    inputs = np.round(np.arange(0.3, 1.2001, 0.01), 6)
    margins = margins_of(inputs, 0.52, 1.04)
    margins[np.argmin(np.abs(inputs - 0.95)), 0] = -0.01
    values = bench_module.range_figures(inputs, margins, 0.85)
    assert values["cm_high_v"] == pytest.approx(0.94)


@pytest.mark.parametrize("case", ["design_fails", "shape", "nan"])
def test_bad_ranges_fail(case):
    inputs = np.round(np.arange(0.3, 1.2001, 0.01), 6)
    margins = margins_of(inputs, 0.52, 1.04)
    if case == "design_fails":
        margins = margins_of(inputs, 0.9, 1.04)
    elif case == "shape":
        margins = margins[:-1]
    else:
        margins[3, 1] = np.nan
    with pytest.raises(bench_module.BenchError):
        bench_module.range_figures(inputs, margins, 0.85)


@pytest.mark.parametrize("sign", [1, -1])
def test_transfer_by_hand(sign):
    inputs = np.linspace(0.613, 0.985, 75)
    outputs = inputs * (1 + sign * 1e-3) + 0.2e-3
    values = bench_module.transfer_figures(inputs, outputs)
    worst = max(abs(0.2e-3 + sign * 1e-3 * inputs[0]), abs(0.2e-3 + sign * 1e-3 * inputs[-1]))
    assert values["error_max_mv"] == pytest.approx(worst * 1e3)
    assert values["gain_error_pct"] == pytest.approx(sign * 0.1)


def step_response(ringing_first: float, ringing_second: float) -> tuple[np.ndarray, np.ndarray]:
    times = np.arange(0, 3 * bench_module.STEP_TIME, 20e-9)
    low, high = bench_module.STEP
    outputs = np.full(times.size, low)
    for start, level, ringing in ((bench_module.STEP_TIME, high, ringing_first),
                                  (2 * bench_module.STEP_TIME, low, ringing_second)):
        inside = (times > start) & (times <= start + bench_module.STEP_TIME)
        age = times[inside] - start
        before = outputs[inside][0]
        outputs[inside] = level + (before - level) * np.exp(-age / 0.3e-6) \
            + ringing * np.sin(2 * np.pi * 3e6 * age)
    return times, outputs


@pytest.mark.parametrize("first, second", [(0.0, 0.0), (2e-3, 0.0), (0.0, 2e-3)])
def test_step_ripple_by_hand(first, second):
    values = bench_module.step_figures(*step_response(first, second))
    assert values["ripple_mv"] == pytest.approx(2 * max(first, second) * 1e3, abs=0.01)
    if first == second == 0:
        # settled to 1 mV from a 360 mV step: 0.3 us times ln(360)
        assert values["settle_us"] == pytest.approx(0.3 * np.log(360), abs=0.05)


def test_short_step_fails():
    times, outputs = step_response(0.0, 0.0)
    with pytest.raises(bench_module.BenchError):
        bench_module.step_figures(times[:5], outputs[:5])


@pytest.mark.parametrize("cell, count", [("tsens_opamp", 28), ("tsens_buffer", 28)])
def test_input_devices_of_the_schematics(cell, count):
    devices = bench_module.input_devices(ROOT / "netlists" / f"{cell}.spice", cell)
    assert len(devices) == count
    assert all(model == "sky130_fd_pr__nfet_01v8_lvt" for _, model in devices)


def test_input_devices_need_one_tail(tmp_path):
    text = (ROOT / "netlists" / "tsens_opamp.spice").read_text()
    path = tmp_path / "tsens_opamp.spice"
    path.write_text(text.replace("XM1_0 x1 INP tail VSS", "XM1_0 x1 INP other VSS"))
    with pytest.raises(bench_module.BenchError):
        bench_module.input_devices(path, "tsens_opamp")


def run(tmp_path: Path, arguments: list[str], **overrides):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(section_lines("tt")) + "\n")
    cell = arguments[-1]
    environment = dict(os.environ, SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(ROOT / "netlists" / f"{cell}.spice"),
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


def test_offset_on_the_schematic(tmp_path):
    done = run(tmp_path, ["offset", "tsens_opamp"])
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert abs(values["offset_mv"]) < 0.5
    assert 5 < values["idd_ua"] < 8


def test_canceler_loop_on_the_schematic(tmp_path):
    done = run(tmp_path, ["loop", "canceler", "tsens_opamp"], SIGNOFF_LEVEL="0.6")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["out_v"] == pytest.approx(0.6, abs=2e-3)
    assert values["pm_deg"] > 60
    assert values["gain_db"] > 60


@pytest.mark.parametrize("arguments, overrides", [
    (["loop", "canceler", "tsens_opamp"], {}),
    (["offset", "tsens_opamp"], {"SIGNOFF_HEADER": None}),
    (["offset", "nokit_cell"], {}),
    (["loop", "nowhere", "tsens_opamp"], {"SIGNOFF_LEVEL": "0.6"}),
    (["open", "tsens_buffer"], {}),
    (["offset"], {}),
])
def test_bad_calls_fail(tmp_path, arguments, overrides):
    done = run(tmp_path, arguments, **overrides) if len(arguments) > 1 else \
        subprocess.run([sys.executable, str(BENCH), *arguments], cwd=ROOT, capture_output=True,
                       text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, ["offset", "tsens_opamp"],
               SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    assert done.returncode == 2


def ramp_table(design: float, stop_early: bool = False) -> np.ndarray:
    # the ramp as ngspice would write it: time, input, output, and one device's V_DS and V_DSAT
    points = bench_module.ramp_points(design)
    times = np.arange(0, points[-1][0] + 1e-9, bench_module.RAMP_STEP)
    if stop_early:
        times = times[times < points[2][0] - 50e-6]
    inputs = np.interp(times, [time for time, _ in points], [level for _, level in points])
    vds = 0.2 + 0.5 * (inputs - 0.3)
    vdsat = np.full(times.size, 0.1)
    columns = [times, inputs, times, inputs, times, vds, times, vdsat]
    return np.column_stack(columns)


def test_ramp_reads_margins_at_the_sweep_inputs():
    inputs, margins = bench_module.ramp_margins(ramp_table(0.85), 0.85)
    assert inputs[0] == pytest.approx(bench_module.SWEEP[0])
    assert inputs[-1] == pytest.approx(bench_module.SWEEP[1])
    expected = 0.2 + 0.5 * (inputs - 0.3) - 0.1 - bench_module.HEADROOM
    assert margins[:, 0] == pytest.approx(expected, abs=1e-6)


def test_ramp_that_stops_short_fails():
    with pytest.raises(bench_module.BenchError, match="does not reach"):
        bench_module.ramp_margins(ramp_table(0.85, stop_early=True), 0.85)


def test_ramp_goes_down_then_up():
    points = bench_module.ramp_points(0.85)
    levels = [level for _, level in points]
    assert levels == [0.85, 0.85, bench_module.SWEEP[0], 0.85, bench_module.SWEEP[1]]
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))


def test_open_copy_moves_only_the_minus_gates(tmp_path):
    text = bench_module.open_copy(ROOT / "netlists" / "tsens_buffer.spice", "tsens_buffer")
    lines = text.splitlines()
    assert lines[0].split()[1] == bench_module.OPEN_BUFFER and lines[0].split()[-1] == "INN"
    moved = [line for line in lines if line.split()[2:3] == ["INN"]]
    assert len(moved) == 8 and all(line.startswith("XM2_") for line in moved)
    assert not any(line.split()[2:3] == ["OUT"] for line in lines if "fet_01v8_lvt" in line)


def test_open_copy_needs_a_gate_on_out(tmp_path):
    path = tmp_path / "tsens_buffer.spice"
    path.write_text((ROOT / "netlists" / "tsens_buffer.spice").read_text().replace(
        " OUT tail VSS", " IN tail VSS"))
    with pytest.raises(bench_module.BenchError, match="no gate"):
        bench_module.open_copy(path, "tsens_buffer")
