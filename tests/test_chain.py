import math

import numpy as np
import pytest

from javrin import chain, sizing
from javrin.devices.resistor import Segment, resistance
from javrin.sizing import Device


def test_opamp_sigma_against_hand():
    # 200 um2 a device: sqrt(2 (5.456^2 + (0.3 x 10.89)^2 + (0.3 x 5.456)^2) / 200)
    assert chain.opamp_sigma_mv(200.0) == pytest.approx(0.6567, abs=1e-4)
    assert chain.opamp_sigma_mv(800.0) == pytest.approx(chain.opamp_sigma_mv(200.0) / 2)
    with pytest.raises(chain.ChainError):
        chain.opamp_sigma_mv(0.0)


@pytest.mark.parametrize("width, ohms", [(0.35, 30000.0), (2.85, 250000.0), (5.73, 700.0)])
def test_length_for_gives_the_card_resistance(width, ohms):
    length = chain.length_for(ohms, width)
    assert resistance(Segment(width, length)) == pytest.approx(ohms, rel=2e-3)


def test_length_for_refuses_a_resistance_below_the_shortest_segment():
    with pytest.raises(chain.ChainError):
        chain.length_for(100.0, 5.73)


@pytest.mark.parametrize("shared", [True, False])
def test_string_taps_step_by_the_lsb_and_meet_the_target_at_c0(shared):
    lsb = 7e-4
    string = chain.design_string(shared, lsb, 0.76, 18.4, 1500.0, (2.85, 2.85, 1.41))
    assert string.tap(18.4) == pytest.approx(0.76, abs=2e-4)
    assert string.tap(1) - string.tap(0) == pytest.approx(lsb, rel=5e-3)
    if shared:
        vcm = string.bottom.ohms / string.ohms
        assert vcm == pytest.approx(0.5, abs=2e-4)


def test_string_with_taps_past_vdd_is_refused():
    with pytest.raises(chain.ChainError):
        chain.design_string(True, 0.01, 0.99, 16, 1500.0, (2.85, 2.85, 1.41))


def test_interpolated_code_both_directions_and_past_either_end():
    falling = 0.7 - 0.002 * np.arange(32)
    assert chain.interpolate_code(falling, 0.7 - 0.002 * 10.25) == pytest.approx(10.25)
    assert chain.interpolate_code(falling, 0.71) == pytest.approx(-5.0)
    assert chain.interpolate_code(falling, 0.7 - 0.002 * 40) == pytest.approx(40.0)
    assert chain.interpolate_code(falling[::-1], 0.7 - 0.002 * 10.25) == pytest.approx(20.75)


def test_interpolated_code_refuses_a_sweep_that_is_not_monotonic():
    sweep = 0.7 - 0.002 * np.arange(32)
    sweep[5] = sweep[3]
    with pytest.raises(chain.ChainError):
        chain.interpolate_code(sweep, 0.69)


def run_of(vout: np.ndarray, step: float, v27: float) -> chain.Run:
    """A run whose output is vout over the grid and v27 at 27 C at code 0, and shifts by step a code."""
    codes = np.array([[0.0, v27 + code * step] for code in range(32)])
    temps = {code: np.column_stack([np.array(chain.GRID, float), vout + code * step])
             for code in range(32)}
    return chain.Run(["x", "vout"], codes, temps, chain.GRID)


def test_readout_fit_recovers_slope_and_curvature():
    temps = np.array(chain.GRID, dtype=float)
    slope, curve = -4e-3, 2e-4
    # T - 27 = u + c2 u^2 solved for u, so that the fit has an exact answer
    u = (-1 + np.sqrt(1 + 4 * curve * (temps - 27))) / (2 * curve)
    readout = chain.fit_readout(run_of(0.6 + slope * u, -1.9e-3, 0.6), 0.0)
    assert readout.slope == pytest.approx(slope, rel=1e-6)
    assert readout.c2 == pytest.approx(curve, rel=1e-4)
    assert np.allclose(chain.reading(readout, 0.6 + slope * u), temps, atol=1e-6)


@pytest.mark.parametrize("probe, expected", [(0.6, 16), (0.6 + 0.0019 * 3, 19), (0.6 - 1, 0),
                                             (0.6 + 1, 31)])
def test_trim_code_moves_the_designed_way_and_clamps(probe, expected):
    readout = chain.Readout(-4e-3, 0.6, 0.0, 16.0, -1.9e-3)
    assert chain.trim_code(readout, probe, -1.9e-3) == expected


def test_figures_of_a_straight_chain():
    temps = np.array(chain.GRID, dtype=float)
    vout = 0.6 - 4e-3 * (temps - 27)
    run = run_of(vout, -1.88e-3, 0.6)
    readout = chain.fit_readout(run, 16.0)
    found = chain.figures(run, readout, 0.47 * readout.slope)
    assert found["code"] == 16 and found["code_ideal"] == pytest.approx(16.0)
    assert found["error_abs_c"] == pytest.approx(0.0, abs=1e-6)
    assert found["step_c"] == pytest.approx(0.47, rel=1e-6)
    assert found["slope_mv_per_c"] == pytest.approx(4.0, rel=1e-6)


def test_read_table_refuses_a_changed_header(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep vout\n 0 1\n temp-sweep vout\n 1 2\n temp-sweep va\n 2 3\n")
    with pytest.raises(chain.SpiceError):
        chain.read_table(path)
    with pytest.raises(chain.SpiceError):
        chain.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("device, factor", [(Device(4.0, 8.0, 4), 1.5), (Device(0.42, 8.0, 6), 2.0),
                                            (Device(10.0, 8.0, 2), 2.0)])
def test_scaled_device_keeps_w_over_l_and_grows_its_area(device, factor):
    scaled = sizing.scale_area(device, factor)
    assert scaled.ratio == pytest.approx(device.ratio, rel=2e-3)
    assert scaled.area == pytest.approx(device.area * factor, rel=3e-3)
    assert scaled.w <= 10.0


def test_sample_offsets_follow_the_seed_and_the_sigma():
    design = chain.Chain("noninverting", (None, None), {}, Segment(1.41, 10.0), None,
                         {name: chain.opamp_sigma_mv(200.0) for name in chain.OPAMPS})
    first = chain.sample_offsets(design, 101)
    assert first == chain.sample_offsets(design, 101)
    assert first != chain.sample_offsets(design, 102)
    draws = [chain.sample_offsets(design, seed)["canceler"] for seed in range(1000)]
    assert np.std(draws) == pytest.approx(chain.opamp_sigma_mv(200.0) * 1e-3, rel=0.1)
    assert math.isfinite(sum(first.values()))


# attempts at the committed canceler

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def test_committed_canceler_from_the_design():
    canceler = chain.committed_canceler(ROOT / "design" / "chain.toml")
    assert canceler["counts"] == {"ra": 9, "rb": 2, "rf": 12, "rg": 5}
    assert canceler["wa"] == pytest.approx(2 / 11) and canceler["k"] == pytest.approx(2.4)
    assert canceler["area"] == pytest.approx(28 * 1.41 * 15.2)


def test_committed_canceler_missing_or_garbled(tmp_path):
    with pytest.raises(chain.ChainError):
        chain.committed_canceler(tmp_path / "absent.toml")
    garbled = tmp_path / "chain.toml"
    garbled.write_text("[chain]\nra_units = 9\nrb_units = \n")
    with pytest.raises(chain.ChainError):
        chain.committed_canceler(garbled)
    garbled.write_text("[chain]\nra_units = 9\n")
    with pytest.raises(chain.ChainError):
        chain.committed_canceler(garbled)


def test_cell_b_candidates_keep_every_instance():
    design = sizing.read_design(ROOT / "design" / "sizing.toml")
    (one, first), (four, second) = chain.candidates_of_b(design)
    assert (one, four) == (1.0, 4.0)
    assert (first.mn3.fingers, first.mn3.series) == (6, 1)
    assert (second.mn3.fingers, second.mn3.series) == (12, 2)
    assert second.mn3.w == first.mn3.w == 0.42 and second.mn3.l == first.mn3.l == 8.0
    assert second.mp3 == first.mp3 and second.mn4 == first.mn4


@pytest.mark.parametrize("ss, ff", [(22.0, 9.5), (21.5, 9.0)])
def test_margin_takes_the_worse_of_ss_and_ff(ss, ff):
    base = {"code_ideal": {"tt": 15.5, "ss": ss, "ff": ff}, "readout_slope": -0.004}
    lines = {"one": 3.0, "two": 4.0}
    margin, sigma = chain.margin_of(base, lines, 0.5)
    assert sigma == pytest.approx(5.0)
    worst = max(abs(ss - 15.5), abs(ff - 15.5))
    assert margin == pytest.approx(15.5 - worst - 3 * 5.0 / 2.0)


def test_gains_to_vout_of_the_summer():
    gains = chain.gains_to_vout({"ga": 0.6, "gb": 2.8, "k": 2.4})
    assert gains == {"buffer_a": 0.6, "buffer_b": 2.8, "canceler": pytest.approx(3.4), "driver": 2.4}


def test_window_over_every_corner_and_temperature():
    data = {"corners": {"tt": {"out": [0.7, 0.9]}, "fs": {"out": [0.8, 0.99]},
                        "sf": {"out": [0.6, 0.85]}}}
    assert chain.window_of(data) == (0.6, 0.99)


def test_slot_of_each_op_amp():
    floorplan = {"buffer_a": {"width": 39.5, "height": 32.86}, "canceler_opamp": {"width": 64.21,
                                                                               "height": 63.36}}
    assert chain.slot_of(floorplan, "buffer_a") == (39.5, 32.86)
    assert chain.slot_of(floorplan, "canceler") == (64.21, 63.36)
    with pytest.raises(chain.ChainError, match="driver"):
        chain.slot_of(floorplan, "driver")
    with pytest.raises(chain.ChainError):
        chain.slot_of({"buffer_a": {"width": "wide", "height": 1.0}}, "buffer_a")
    with pytest.raises(chain.ChainError):
        chain.slot_of({"buffer_a": {"width": 0.0, "height": 1.0}}, "buffer_a")


def test_keep_fails_on_a_missing_attempt(tmp_path):
    assert chain.main(["keep", str(tmp_path / "absent.json"), "--output",
                       str(tmp_path / "chain.toml")]) == 1
    assert not (tmp_path / "chain.toml").exists()
