import json
import math

import pytest

from javrin import reach
from javrin.reach import Reach, ReachError

GARBLED = ["15.5", None, math.nan, math.inf, True]


def corners(tt=15.5, ss=15.5, ff=15.5):
    return {"tt": tt, "ss": ss, "ff": ff}


def at(corner: str, results: list[Reach]) -> Reach:
    return next(result for result in results if result.corner == corner)


def write(tmp_path, data) -> str:
    path = tmp_path / "reach.json"
    path.write_text(json.dumps(data))
    return str(path)


# the rule at its limit

@pytest.mark.parametrize("corner, code", [("ff", 28.01), ("ss", 2.99)])
def test_just_past_limit_fails(corner, code):
    result = at(corner, reach.rule({**corners(), corner: code}, corners(1.0, 1.0, 1.0)))
    assert result.margin == pytest.approx(-0.01)
    assert not result.met


@pytest.mark.parametrize("corner, code", [("ff", 27.99), ("ss", 3.01)])
def test_just_inside_limit_passes(corner, code):
    result = at(corner, reach.rule({**corners(), corner: code}, corners(1.0, 1.0, 1.0)))
    assert result.margin == pytest.approx(0.01)
    assert result.met


def test_zero_margin_passes():
    result = at("tt", reach.rule(corners(tt=22.0), corners(tt=3.0)))
    assert result.margin == 0.0
    assert result.met


def test_used_and_margin():
    result = at("ss", reach.rule(corners(ss=9.0), corners(ss=2.1)))
    assert result.used == pytest.approx(12.8)
    assert result.margin == pytest.approx(2.7)


def test_corners_in_order_and_extras_ignored():
    code_ideal = {"ff": 20.0, "sf": "garbled", "ss": 11.0, "tt": 15.0}
    sigma_code = {"fs": -1.0, **corners(1.0, 1.0, 1.0)}
    assert [result.corner for result in reach.rule(code_ideal, sigma_code)] == ["tt", "ss", "ff"]


# worst corner

def test_worst_ss():
    results = reach.rule(corners(ss=4.0, ff=25.0), corners(1.0, 1.0, 1.0))
    assert reach.worst(results).corner == "ss"


def test_worst_ff():
    results = reach.rule(corners(ss=6.0, ff=27.0), corners(1.0, 1.0, 1.0))
    assert reach.worst(results).corner == "ff"


def test_worst_tie_goes_to_first():
    results = reach.rule(corners(ss=5.5, ff=25.5), corners(1.0, 1.0, 1.0))
    assert reach.worst(results).corner == "ss"


def test_worst_of_nothing_raises():
    with pytest.raises(ReachError):
        reach.worst([])


# refusals

@pytest.mark.parametrize("missing", reach.CORNERS)
def test_missing_code_ideal_raises(missing):
    code_ideal = corners()
    del code_ideal[missing]
    with pytest.raises(ReachError):
        reach.rule(code_ideal, corners(1.0, 1.0, 1.0))


@pytest.mark.parametrize("missing", reach.CORNERS)
def test_missing_sigma_code_raises(missing):
    sigma_code = corners(1.0, 1.0, 1.0)
    del sigma_code[missing]
    with pytest.raises(ReachError):
        reach.rule(corners(), sigma_code)


@pytest.mark.parametrize("value", GARBLED)
def test_garbled_code_ideal_raises(value):
    with pytest.raises(ReachError):
        reach.rule(corners(ss=value), corners(1.0, 1.0, 1.0))


@pytest.mark.parametrize("value", [*GARBLED, -0.1])
def test_garbled_sigma_code_raises(value):
    with pytest.raises(ReachError):
        reach.rule(corners(), corners(1.0, value, 1.0))


# sample spread

def test_sigma_hand_value():
    # mean 17, squared deviations 4 + 0 + 4 over n - 1 = 2
    assert reach.sigma([15.0, 17.0, 19.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [15.0]])
def test_sigma_too_few_raises(values):
    with pytest.raises(ReachError):
        reach.sigma(values)


@pytest.mark.parametrize("value", GARBLED)
def test_sigma_garbled_raises(value):
    with pytest.raises(ReachError):
        reach.sigma([15.0, value, 16.0])


# command line

def test_read(tmp_path):
    path = write(tmp_path, {"code_ideal": corners(ss=9.0), "sigma_code": corners(2.0, 2.1, 1.9)})
    assert reach.read(path) == (corners(ss=9.0), corners(2.0, 2.1, 1.9))


def test_main_met(tmp_path, capsys):
    path = write(tmp_path, {"code_ideal": corners(15.1, 9.0, 22.0),
                            "sigma_code": corners(2.0, 2.1, 1.9)})
    assert reach.main([path]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "ss: code_ideal 9.000, 3 sigma 6.300, used 12.800 of 15.5, margin 2.700 codes"
    assert lines[-1] == "reach: met"


def test_main_unmet(tmp_path, capsys):
    path = write(tmp_path, {"code_ideal": corners(15.1, 2.0, 22.0),
                            "sigma_code": corners(2.0, 0.8, 1.9)})
    assert reach.main([path]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "reach: unmet at ss (margin -0.40 codes)"


def test_main_missing_file(tmp_path, capsys):
    assert reach.main([str(tmp_path / "absent.json")]) == 2
    assert capsys.readouterr().err.startswith("error: ")


def test_main_invalid_json(tmp_path, capsys):
    path = tmp_path / "reach.json"
    path.write_text('{"code_ideal": {"tt": 15.1,')
    assert reach.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith("error: ")


def test_main_missing_key(tmp_path, capsys):
    path = write(tmp_path, {"code_ideal": corners()})
    assert reach.main([path]) == 2
    assert capsys.readouterr().err.startswith("error: ")


def test_main_garbled_value(tmp_path, capsys):
    path = write(tmp_path, {"code_ideal": corners(ss="nine"), "sigma_code": corners(1.0, 1.0, 1.0)})
    assert reach.main([path]) == 2
    assert capsys.readouterr().err.startswith("error: ")
