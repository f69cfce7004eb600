import math
from pathlib import Path

import pytest

from javrin import allocation
from javrin.allocation import AllocationError

CASES = Path(__file__).parent / "cases" / "allocation"
GAINS = {"buffer_a": 0.618, "buffer_b": 2.782, "canceler": 3.40, "driver": 2.40}
CONSTANTS = {name: 390.0 for name in GAINS}
FIXED = {"cell_a": 0.99, "cell_b": 3.42, "string": 1.86, "ratios": 1.29}


def test_the_plans_offset_table_by_hand():
    # the plan's table: sigmas 1.42, 0.67, 0.61, 0.72 mV; areas about 190, 870, 1060, 750 um2
    targets = allocation.allocate(GAINS, CONSTANTS, FIXED, 5.41)
    sigmas = {name: round(target.sigma_mv, 2) for name, target in targets.items()}
    assert sigmas == {"buffer_a": 1.42, "buffer_b": 0.67, "canceler": 0.61, "driver": 0.72}
    areas = [target.area_um2 for target in targets.values()]
    assert areas == pytest.approx([193, 869, 1063, 752], abs=3)
    total = sum(value ** 2 for value in FIXED.values()) + sum(t.line_mv ** 2 for t in targets.values())
    assert math.sqrt(total) == pytest.approx(5.41)


def test_each_sigma_squared_goes_as_one_over_its_gain():
    targets = allocation.allocate(GAINS, CONSTANTS, FIXED, 5.41)
    products = [target.sigma_mv ** 2 * target.gain for target in targets.values()]
    assert max(products) == pytest.approx(min(products))


@pytest.mark.parametrize("gains", [{"one": 1.0, "two": 4.0}, {"one": 4.0, "two": 1.0}])
def test_the_larger_gain_gets_the_smaller_sigma_in_either_order(gains):
    targets = allocation.allocate(gains, {"one": 100.0, "two": 100.0}, {}, 3.0)
    large, small = sorted(targets.values(), key=lambda target: target.gain, reverse=True)
    assert large.sigma_mv == pytest.approx(small.sigma_mv / 2)
    assert large.area_um2 == pytest.approx(4 * small.area_um2)


def test_the_area_follows_each_op_amps_own_constant():
    targets = allocation.allocate({"one": 1.0, "two": 1.0}, {"one": 100.0, "two": 300.0}, {}, 2.0)
    assert targets["one"].sigma_mv == pytest.approx(targets["two"].sigma_mv)
    assert targets["two"].area_um2 == pytest.approx(3 * targets["one"].area_um2)


def test_a_budget_just_past_the_fixed_lines_fails():
    fixed = math.sqrt(sum(value ** 2 for value in FIXED.values()))
    allocation.allocate(GAINS, CONSTANTS, FIXED, fixed + 1e-6)
    with pytest.raises(AllocationError, match="at or above"):
        allocation.allocate(GAINS, CONSTANTS, FIXED, fixed - 1e-6)


def test_allowed_sigma_from_the_rule():
    # ss residual of 6.8 codes and 0.5 code of margin leave 3 sigma of 8.2 codes
    codes = {"tt": 15.6, "ss": 22.3, "ff": 9.0}
    assert allocation.allowed_sigma_mv(codes, -1.98) == pytest.approx(8.2 / 3 * 1.98)
    swapped = {"tt": 15.6, "ss": 22.0, "ff": 8.7}
    assert allocation.allowed_sigma_mv(swapped, 1.98) == pytest.approx(8.2 / 3 * 1.98)


def test_a_residual_that_leaves_no_room_fails():
    allocation.allowed_sigma_mv({"ss": 30.49}, 2.0)
    with pytest.raises(AllocationError, match="leaving nothing"):
        allocation.allowed_sigma_mv({"ss": 30.5}, 2.0)


@pytest.mark.parametrize("gains, constants, fixed, allowed", [
    ({"one": 1.0}, {"two": 1.0}, {}, 1.0),
    ({"one": 0.0}, {"one": 1.0}, {}, 1.0),
    ({"one": -1.0}, {"one": 1.0}, {}, 1.0),
    ({"one": float("nan")}, {"one": 1.0}, {}, 1.0),
    ({"one": "1"}, {"one": 1.0}, {}, 1.0),
    ({"one": 1.0}, {"one": 1.0}, {"cell": -0.1}, 1.0),
    ({"one": 1.0}, {"one": 0.0}, {}, 1.0),
    ({}, {}, {}, 1.0),
    ({"one": 1.0}, {"one": 1.0}, {}, True),
])
def test_bad_inputs_are_refused(gains, constants, fixed, allowed):
    with pytest.raises(AllocationError):
        allocation.allocate(gains, constants, fixed, allowed)


def test_command_on_the_plans_case(capsys):
    assert allocation.main([str(CASES / "plan.toml")]) == 0
    out = capsys.readouterr().out
    assert "canceler: gain 3.400, sigma 0.605 mV" in out
    assert "sum at VOUT 5.410 mV" in out


@pytest.mark.parametrize("name", ["garbled.toml", "missing.toml"])
def test_command_fails_on_a_missing_or_garbled_case(name, capsys):
    assert allocation.main([str(CASES / name)]) == 2
    assert "error" in capsys.readouterr().err


def test_command_fails_on_a_case_without_a_table(tmp_path, capsys):
    case = tmp_path / "case.toml"
    case.write_text("allowed_mv = 5.0\n[gains]\none = 1.0\n[constants]\none = 1.0\n")
    assert allocation.main([str(case)]) == 2
    assert "[fixed]" in capsys.readouterr().err
