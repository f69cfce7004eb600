import math

import numpy as np
import pytest

from javrin import trim
from javrin.trim import Readout, TrimError

TEMPS = np.array(trim.GRID, dtype=float)
SLOPE = -0.004
V27 = 0.66
LSB = -0.002
READOUT = Readout(SLOPE, V27, 0.0, 18.07)


def linear(readout: Readout = READOUT, offset: float = 0.0) -> np.ndarray:
    return readout.v27 + readout.slope * (TEMPS - 27) + offset


def curved(readout: Readout) -> np.ndarray:
    u = (-1 + np.sqrt(1 + 4 * readout.c2 * (TEMPS - 27))) / (2 * readout.c2)
    return readout.v27 + readout.slope * u


def uniform(first: float = 0.70, step: float = LSB) -> np.ndarray:
    return first + step * np.arange(trim.CODES)


def test_a_linear_output_reads_without_error_at_its_own_slope():
    assert trim.error_c(READOUT, TEMPS, linear()) == pytest.approx(0, abs=1e-9)
    assert trim.slope_mv_per_c(TEMPS, linear()) == pytest.approx(4.0)
    assert trim.slope_mv_per_c(TEMPS, -linear()) == pytest.approx(4.0)


def test_an_offset_reads_as_the_offset_over_the_slope():
    assert trim.error_c(READOUT, TEMPS, linear(offset=0.002)) == pytest.approx(0.5)


def test_a_curved_output_reads_back_its_temperatures():
    readout = Readout(SLOPE, V27, 2.6e-4, 18.07)
    assert trim.error_c(readout, TEMPS, curved(readout)) == pytest.approx(0, abs=1e-9)
    assert trim.error_c(READOUT, TEMPS, curved(readout)) > 0.5


def test_reading_takes_a_float_or_an_array():
    assert trim.reading(READOUT, V27 + 4 * SLOPE) == pytest.approx(31.0)
    assert isinstance(trim.reading(READOUT, V27), float)
    table = np.array([[V27, V27 - 0.004], [V27 + 0.004, V27]])
    assert np.allclose(trim.reading(READOUT, table), [[27, 28], [26, 27]])


def test_a_probe_at_v27_gives_the_probe_code():
    assert trim.trim_code(READOUT, V27, LSB) == 16


@pytest.mark.parametrize("codes, expected", [(-0.6, 0), (0.6, 1), (30.4, 30), (31.6, 31), (-40, 0),
                                             (60, 31), (18.3, 18), (18.7, 19)])
def test_the_trim_code_rounds_and_clamps(codes, expected):
    probe = V27 - (codes - 16) * LSB
    assert trim.trim_code(READOUT, probe, LSB) == expected


def test_a_half_code_rounds_up():
    # binary fractions, so that the quotient is exactly one half
    readout = Readout(SLOPE, 0.5, 0.0, 18.07)
    assert trim.trim_code(readout, 0.5 + 2 ** -10, -(2 ** -9)) == 17
    assert trim.trim_code(readout, 0.5 - 2 ** -10, -(2 ** -9)) == 16


def test_the_lsbs_sign_sets_the_direction_of_the_code():
    probe = V27 + 3 * abs(LSB)
    assert trim.trim_code(READOUT, probe, -abs(LSB)) == 19
    assert trim.trim_code(READOUT, probe, abs(LSB)) == 13


def test_a_uniform_sweep_has_equal_steps():
    step, step_min = trim.steps_c(uniform(), SLOPE, LSB)
    assert step == pytest.approx(0.5)
    assert step_min == pytest.approx(0.5)


def test_the_sign_of_the_slope_changes_no_step():
    assert trim.steps_c(uniform(), SLOPE, LSB) == trim.steps_c(uniform(), -SLOPE, LSB)


def test_a_sweep_in_the_wrong_direction_has_negative_steps():
    step, step_min = trim.steps_c(uniform(first=0.64, step=-LSB), SLOPE, LSB)
    assert step == pytest.approx(-0.5)
    assert step_min == pytest.approx(-0.5)


@pytest.mark.parametrize("size", [0.0, 1e-9])
def test_a_shorted_or_tiny_step_gives_a_least_step_near_zero(size):
    sweep = uniform()
    sweep[12:] += -LSB - size * np.sign(-LSB)
    step, step_min = trim.steps_c(sweep, SLOPE, LSB)
    assert step == pytest.approx(0.5)
    assert step_min == pytest.approx(size / abs(SLOPE), abs=1e-12)


@pytest.mark.parametrize("large, small", [(3, 27), (27, 3)])
def test_the_largest_and_least_steps_are_found_wherever_they_sit(large, small):
    steps = np.full(trim.CODES - 1, LSB)
    steps[large] = 1.5 * LSB
    steps[small] = 0.25 * LSB
    sweep = 0.70 + np.concatenate([[0.0], np.cumsum(steps)])
    step, step_min = trim.steps_c(sweep, SLOPE, LSB)
    assert step == pytest.approx(0.75)
    assert step_min == pytest.approx(0.125)


@pytest.mark.parametrize("code", [0.0, 7.25, 16.0, 18.07, 30.9, 31.0])
def test_code_ideal_inside_the_range(code):
    sweep = uniform()
    assert trim.code_ideal(sweep, 0.70 + code * LSB) == pytest.approx(code)
    assert trim.code_ideal(sweep[::-1], 0.70 + code * LSB) == pytest.approx(31 - code)


@pytest.mark.parametrize("code", [-0.3, -5.0, 31.4, 40.0])
def test_code_ideal_outside_the_range_follows_the_end_step(code):
    steps = np.full(trim.CODES - 1, LSB)
    steps[0] = steps[-1] = 1.5 * LSB
    sweep = 0.70 + np.concatenate([[0.0], np.cumsum(steps)])
    if code < 0:
        v27 = sweep[0] + code * 1.5 * LSB
    else:
        v27 = sweep[-1] + (code - 31) * 1.5 * LSB
    assert trim.code_ideal(sweep, v27) == pytest.approx(code)


def test_code_ideal_takes_the_first_crossing_at_a_shorted_step():
    sweep = uniform()
    sweep[11:] -= LSB
    assert sweep[10] == sweep[11]
    assert trim.code_ideal(sweep, sweep[10]) == 10.0
    assert trim.code_ideal(sweep, sweep[10] + 0.5 * LSB) == pytest.approx(11.5)
    assert trim.code_ideal(sweep, sweep[9] + 0.5 * LSB) == pytest.approx(9.5)


def test_code_ideal_past_a_shorted_end_step_takes_the_next_step():
    sweep = uniform()
    sweep[0] = sweep[1]
    assert trim.code_ideal(sweep, sweep[0] - LSB) == pytest.approx(-1.0)


def test_code_ideal_takes_the_first_of_two_crossings():
    sweep = np.concatenate([uniform()[:16], uniform()[15::-1]])
    assert trim.code_ideal(sweep, 0.70 + 4.5 * LSB) == pytest.approx(4.5)


def test_a_flat_sweep_away_from_v27_has_no_code():
    with pytest.raises(TrimError, match="flat"):
        trim.code_ideal(np.full(trim.CODES, 0.7), V27)


def test_figures_of_a_trimmed_run():
    sweep = V27 + (np.arange(trim.CODES) - 18.07) * LSB
    vout = linear(offset=(18 - 18.07) * LSB)
    found = trim.figures(READOUT, LSB, sweep, sweep[16], TEMPS, vout)
    assert found["code"] == 18
    assert found["code_ideal"] == pytest.approx(18.07)
    assert found["step_c"] == pytest.approx(0.5)
    assert found["step_min_c"] == pytest.approx(0.5)
    assert found["slope_mv_per_c"] == pytest.approx(4.0)
    assert found["error_abs_c"] == pytest.approx(0.07 * 0.5)
    assert set(found) == {"error_abs_c", "slope_mv_per_c", "step_c", "step_min_c", "code_ideal",
                          "code"}


@pytest.mark.parametrize("sweep", [uniform()[:31], np.append(uniform(), 0.6),
                                   np.where(np.arange(32) == 5, np.nan, uniform()),
                                   np.where(np.arange(32) == 5, np.inf, uniform()),
                                   ["0.7"] * 32, None, uniform().reshape(4, 8)])
def test_a_bad_sweep_is_refused(sweep):
    with pytest.raises(TrimError):
        trim.steps_c(sweep, SLOPE, LSB)
    with pytest.raises(TrimError):
        trim.code_ideal(sweep, V27)


@pytest.mark.parametrize("slope, lsb", [(0.0, LSB), (SLOPE, 0.0), (math.nan, LSB), (SLOPE, math.inf),
                                        ("-0.004", LSB), (SLOPE, True)])
def test_a_zero_or_garbled_slope_or_lsb_is_refused(slope, lsb):
    with pytest.raises(TrimError):
        trim.steps_c(uniform(), slope, lsb)


@pytest.mark.parametrize("lsb", [0.0, math.nan, None])
def test_the_trim_code_refuses_a_bad_lsb(lsb):
    with pytest.raises(TrimError):
        trim.trim_code(READOUT, V27, lsb)


@pytest.mark.parametrize("temps, vout", [(TEMPS, linear()[:-1]), (TEMPS[:2], linear()[:2]),
                                         (TEMPS, np.where(TEMPS == 25, np.nan, linear())),
                                         (np.full(34, 27.0), linear()), ([], [])])
def test_temperature_sweeps_of_unequal_or_short_length_are_refused(temps, vout):
    with pytest.raises(TrimError):
        trim.error_c(READOUT, temps, vout)
    with pytest.raises(TrimError):
        trim.slope_mv_per_c(temps, vout)


def test_figures_refuse_another_temperature_grid():
    with pytest.raises(TrimError, match="34 points"):
        trim.figures(READOUT, LSB, uniform(), V27, TEMPS[1:], linear()[1:])


@pytest.mark.parametrize("fields", [(0.0, V27, 0.0, 18.07), (math.nan, V27, 0.0, 18.07),
                                    (SLOPE, None, 0.0, 18.07), (SLOPE, V27, math.inf, 18.07),
                                    (SLOPE, V27, 0.0, 31.5), (SLOPE, V27, 0.0, -0.1)])
def test_a_bad_readout_is_refused(fields):
    with pytest.raises(TrimError):
        Readout(*fields)


def test_reading_refuses_a_nan():
    with pytest.raises(TrimError):
        trim.reading(READOUT, [V27, math.nan])
