import copy
import math
from pathlib import Path

import numpy as np
import pytest

from javrin import netlist, sizing
from javrin.sizing import Cell, Device, SizingError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sizing.toml"


# signed weights

def test_weights_null_two_corners_exactly():
    # copy b shifts twice as much as copy a at each corner, in the same direction
    weights = sizing.solve_weights([-1.0, -0.5], {"ss": (10.0, 20.0), "ff": (-10.0, -20.0)}, 4.5)
    gain_a, gain_b = weights.gains
    assert gain_a == pytest.approx(-2 * gain_b)
    assert -1.0 * gain_a - 0.5 * gain_b == pytest.approx(4.5)
    assert weights.residual_c["ss"] == pytest.approx(0.0, abs=1e-12)
    assert gain_a < 0 < gain_b


def test_weights_by_least_squares():
    # hand solution of min (g . d)^2 over two corners subject to g . s = 1
    slopes = np.array([1.0, 2.0])
    shifts = {"ss": (1.0, 0.0), "ff": (0.0, 1.0)}
    weights = sizing.solve_weights(slopes, shifts, 1.0)
    assert weights.gains == pytest.approx((0.2, 0.4))
    assert weights.residual_c == pytest.approx({"ss": 0.2, "ff": 0.4})
    assert weights.slope_mv_per_c == pytest.approx(1.0)


def test_proportional_copies_are_singular():
    # shift over slope equal in both copies: the null also nulls the slope
    with pytest.raises(SizingError, match="also nulls the slope"):
        sizing.solve_weights([-1.0, -2.0], {"ss": (10.0, 20.0), "ff": (-8.0, -16.0)})


@pytest.mark.parametrize("slopes, shifts, target", [
    ([-1.0, -2.0], {"ss": (1.0, 2.0)}, 4.5),
    ([-1.0, math.nan], {"ss": (1.0, 2.0), "ff": (3.0, 1.0)}, 4.5),
    ([-1.0, -2.0], {"ss": (1.0, 2.0), "ff": (3.0, 1.0)}, 0.0),
    ([-1.0, -2.0, -3.0], {"ss": (1.0, 2.0), "ff": (3.0, 1.0)}, 4.5),
    ([-1.0, -2.0], {"ss": (0.0, 0.0), "ff": (0.0, 0.0)}, 4.5),
])
def test_bad_weight_inputs_are_refused(slopes, shifts, target):
    with pytest.raises(SizingError):
        sizing.solve_weights(slopes, shifts, target)


# zeta from sizes

def test_zeta_of_the_papers_two_to_one_case():
    # W/L of MP3 twice MN3's gives equation (7): sqrt(W_MP4 L_MN4 / (2 W_MN4 L_MP4))
    cell = Cell(Device(1, 1, 1), Device(2, 1, 1), Device(4, 1, 1), Device(1, 1, 1), Device(8, 1, 1))
    assert sizing.zeta(cell) == pytest.approx(math.sqrt(4 / 2) + math.sqrt(4 / (2 * 8)))


def test_sigma_hand_adds_in_quadrature():
    cell = Cell(Device(1, 1, 1), Device(1, 1, 1), Device(1, 1, 4), Device(1, 4, 1), Device(2, 2, 1))
    unit = {"mn3": 0.0, "mp3": 0.0, "mp4": 1.0, "mn5": 1.0, "mn4": 0.0}
    expected = math.hypot(10.89 / 2, 5.456 / 2)
    assert sizing.sigma_hand(cell, unit) == pytest.approx(expected)


def test_illegal_size_is_refused_before_ngspice():
    cell = Cell(Device(1, 0.15, 1), Device(1, 0.2, 1), Device(1, 1, 1), Device(1, 1, 1),
                Device(1, 1, 1))
    with pytest.raises(Exception, match="0.2"):
        sizing.subcircuit(cell, "nokit_cell")


def test_subcircuit_draws_one_instance_a_finger():
    cell = Cell(Device(1, 8, 3), Device(4, 8, 2), Device(4, 8, 4), Device(10, 4, 2),
                Device(10, 4, 2))
    text = sizing.subcircuit(cell, "calcell")
    subckt = netlist.parse(text)["calcell"]
    assert len(subckt.instances) == 13
    assert all(device.number("nf") == 1 for device in subckt.devices("nfet_01v8_lvt"))
    assert " m=" not in text


# limits of a usable cell

def figures(changes=None):
    corner = {"out_min_v": 0.6, "out_max_v": 0.9, "mp4_vsd_m40_v": 0.3, "idd_27_ua": 2.0,
              "margin_v": {name: {"-40": 0.1, "27": 0.1, "125": 0.1} for name in sizing.DEVICES}}
    result = {"drawn_area_um2": 1000.0,
              "corners": {name: copy.deepcopy(corner) for name in ("tt", "ss", "ff", "sf", "fs")}}
    for (section, key), value in (changes or {}).items():
        if key == "drawn_area_um2":
            result["drawn_area_um2"] = value
        elif key == "margin":
            result["corners"][section]["margin_v"]["mp4"]["-40"] = value
        else:
            result["corners"][section][key] = value
    return result


def test_nominal_cell_is_usable():
    assert sizing.usable(figures())


@pytest.mark.parametrize("section", ["tt", "fs"])
@pytest.mark.parametrize("key, value", [
    ("out_min_v", 0.4499), ("out_max_v", 1.0001), ("mp4_vsd_m40_v", 0.1499), ("margin", 0.0),
])
def test_just_past_a_limit_at_any_corner(section, key, value):
    assert not sizing.usable(figures({(section, key): value}))


@pytest.mark.parametrize("key, value", [
    ("out_min_v", 0.45), ("out_max_v", 1.0), ("mp4_vsd_m40_v", 0.15)])
def test_on_a_limit(key, value):
    assert sizing.usable(figures({("ss", key): value}))


def test_current_budget():
    assert sizing.usable(figures({("tt", "idd_27_ua"): 3.0}))
    assert not sizing.usable(figures({("tt", "idd_27_ua"): 3.0001}))


def test_area_budget():
    assert sizing.usable(figures({(None, "drawn_area_um2"): 2500.0}))
    assert not sizing.usable(figures({(None, "drawn_area_um2"): 2500.01}))


def test_drawn_area_within_hand_bounds():
    # each row holds its fingers and two dummies: at least their gates, and at most
    # each gate padded by a contact column and the strap, rail and tie
    cell = Cell(Device(0.42, 8, 6), Device(4, 8, 4), Device(4, 8, 4), Device(10, 4, 8),
                Device(10, 4, 8))
    gates = sum((size.fingers + 2) * size.w * size.l for _, size in cell.devices())
    padded = sum((size.fingers + 2) * (size.l + 1) * (size.w + 4) for _, size in cell.devices())
    assert gates < sizing.drawn_area(cell) < padded


def test_failed_candidate_is_not_usable():
    assert not sizing.usable({"error": "ngspice"})


def shifted(slope, ss, ff, sigma=1.0):
    result = {"sigma_hand_mv": sigma, "corners": {"tt": {"out_27_v": 0.8, "slope_mv_per_c": slope}}}
    for section, shift in (("ss", ss), ("ff", ff), ("sf", 0.0), ("fs", 0.0)):
        result["corners"][section] = {"out_27_v": 0.8 + shift / 1e3}
    return result


@pytest.mark.parametrize("ss, ff", [(20.0, -5.0), (5.0, -20.0), (-20.0, -5.0)])
def test_pair_score_takes_the_worse_of_ss_and_ff(ss, ff):
    score, weights, sigma = sizing.pair_score(shifted(-1.0, ss, ff), shifted(-2.0, 3.0, -1.0))
    worst = max(abs(weights.residual_c["ss"]), abs(weights.residual_c["ff"]))
    assert score == pytest.approx(worst + 3 * sigma / sizing.TARGET_SLOPE)
    assert sigma == pytest.approx(math.hypot(*weights.gains))


# the design file and the schematics

def test_design_names_its_generator():
    text = DESIGN.read_text()
    assert text.startswith(("# generated by python -m javrin.sizing choose",
                            "# generated by python -m javrin.sizing resize"))
    design = sizing.read_design(DESIGN)
    assert design["run"]["commit"] and design["run"]["date"]


@pytest.mark.parametrize("name", sizing.CELL_NAMES)
def test_schematic_holds_the_design_sizes(name):
    cell = sizing.design_cell(sizing.read_design(DESIGN), name)
    subckt = netlist.read(ROOT / "netlists" / f"{name}.spice", name)
    for device, size in cell.devices():
        model, _, gate, _, body = sizing.DEVICES[device]
        for prefix, drain, source in sizing.levels(device, size):
            fingers = [instance for instance in subckt.instances
                       if instance.name.upper().startswith(f"X{prefix.upper()}_")]
            assert len(fingers) == size.fingers, prefix
            for finger in fingers:
                assert finger.number("w") == size.w and finger.number("l") == size.l
                assert finger.model.endswith(model)
                assert finger.nets == [drain, gate, source, body]
    assert len(subckt.instances) == sum(size.instances for _, size in cell.devices())


def test_missing_cell_in_design_fails():
    with pytest.raises(SizingError, match="nokit_cell"):
        sizing.design_cell({"run": {}}, "nokit_cell")


def test_garbled_design_fails(tmp_path):
    garbled = tmp_path / "sizing.toml"
    garbled.write_text("[tsens_calcell_a.mn3\nw = 1\n")
    with pytest.raises(SizingError, match="cannot read"):
        sizing.read_design(garbled)
    malformed = {"tsens_calcell_a": {name: {"w": 1, "l": 1} for name in sizing.DEVICES}}
    with pytest.raises(SizingError, match="malformed"):
        sizing.design_cell(malformed, "tsens_calcell_a")


@pytest.mark.parametrize("device", sorted(sizing.DEVICES))
@pytest.mark.parametrize("temp", ["-40", "27", "125"])
def test_every_device_must_stay_saturated(device, temp):
    cell = figures()
    cell["corners"]["sf"]["margin_v"][device][temp] = -0.001
    assert not sizing.usable(cell)


def test_missing_drawn_area_is_not_usable():
    cell = figures()
    del cell["drawn_area_um2"]
    assert not sizing.usable(cell)


def test_residual_in_degrees_by_hand():
    # copy a alone carries the slope: gains (target / slope_a, 0) leave a's shift over the target
    weights = sizing.solve_weights([-1.5, 0.0], {"ss": (3.0, 1.0), "ff": (-3.0, 2.0)}, 4.5)
    gain_a, gain_b = weights.gains
    shift_ss = gain_a * 3.0 + gain_b * 1.0
    assert weights.residual_c["ss"] == pytest.approx(shift_ss / 4.5)
    assert -1.5 * gain_a == pytest.approx(4.5)


@pytest.mark.parametrize("sigma_a, sigma_b", [(1.0, 3.0), (3.0, 1.0)])
def test_pair_sigma_weights_each_cell_by_its_own_gain(sigma_a, sigma_b):
    first, second = shifted(-1.0, 20.0, -5.0, sigma_a), shifted(-2.0, 3.0, -1.0, sigma_b)
    score, weights, sigma = sizing.pair_score(first, second)
    assert sigma == pytest.approx(math.hypot(weights.gains[0] * sigma_a,
                                             weights.gains[1] * sigma_b))
    assert abs(weights.gains[0]) != pytest.approx(abs(weights.gains[1]))


@pytest.mark.parametrize("argument", ["--mirror=tsens_calcell_a=9.5", "--mirror=tsens_calcell_a=0.5",
                                      "--mn3=tsens_calcell_b=2", "--mn3=tsens_calcell_b=3.9",
                                      "--mirror=nokit=1.5", "--mn3=tsens_calcell_b=many",
                                      "--mirror=tsens_calcell_a"])
def test_resize_refuses_a_factor_or_cell_it_cannot_use(argument, tmp_path):
    assert sizing.main(["resize", argument, "--output", str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


def test_growth_keeps_each_instance():
    device = Device(0.42, 8.0, 6)
    grown = sizing.grow(device, 4.0)
    assert (grown.w, grown.l, grown.fingers, grown.series) == (0.42, 8.0, 12, 2)
    assert grown.area == pytest.approx(4 * device.area)
    assert grown.ratio == pytest.approx(device.ratio)
    assert sizing.grow(device, 1.0) == device
    assert sizing.grow(device, 9.0).series == 3


@pytest.mark.parametrize("factor", [2.0, 4.01, 3.99, 0.25, float("nan")])
def test_growth_refuses_a_factor_that_changes_an_instance(factor):
    with pytest.raises(SizingError):
        sizing.grow(Device(0.42, 8.0, 6), factor)


def test_series_levels_meet_at_their_own_nets():
    cell = Cell(Device(0.42, 8, 2, 2), Device(4, 8, 2), Device(4, 8, 2), Device(10, 4, 2),
                Device(10, 4, 2))
    text = sizing.subcircuit(cell, "calcell")
    lines = [line.split() for line in text.splitlines() if line.upper().startswith("XMN3")]
    assert [line[0] for line in lines] == ["Xmn3_0", "Xmn3_1", "Xmn3s1_0", "Xmn3s1_1"]
    assert [line[1:5] for line in lines] == [["n1", "VCM", "mn3_s1", "VSS"]] * 2 + \
        [["mn3_s1", "VCM", "VSS", "VSS"]] * 2
    assert cell.mn3.ratio == pytest.approx(0.42 * 2 / 16)
