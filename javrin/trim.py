import math
from dataclasses import dataclass

import numpy as np

CODES = 32
PROBE_CODE = 16
GRID = tuple(range(-40, 130, 5))
LEAST_POINTS = 3


class TrimError(ValueError):
    pass


def number(value, what: str, nonzero: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TrimError(f"{what} = {value!r} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"{what} = {value!r} is not finite")
    if nonzero and value == 0:
        raise TrimError(f"{what} is 0")
    return float(value)


def values(data, what: str) -> np.ndarray:
    try:
        array = np.asarray(data)
    except ValueError:
        raise TrimError(f"{what} are not one list of values") from None
    if array.dtype.kind not in "iuf":
        raise TrimError(f"{what} are not numbers")
    array = array.astype(float)
    if array.ndim != 1:
        raise TrimError(f"{what} are not one list of values")
    if not np.all(np.isfinite(array)):
        raise TrimError(f"{what} hold a value that is not finite")
    return array


def sweep_values(sweep) -> np.ndarray:
    sweep = values(sweep, "the code sweep's outputs")
    if len(sweep) != CODES:
        raise TrimError(f"the code sweep has {len(sweep)} outputs, not {CODES}")
    return sweep


def temperature_sweep(temps, vout) -> tuple[np.ndarray, np.ndarray]:
    temps = values(temps, "the temperatures")
    vout = values(vout, "the outputs over temperature")
    if len(temps) != len(vout):
        raise TrimError(f"{len(temps)} temperatures but {len(vout)} outputs")
    if len(np.unique(temps)) < LEAST_POINTS:
        raise TrimError(f"{len(np.unique(temps))} distinct temperatures, fewer than {LEAST_POINTS}")
    return temps, vout


@dataclass(frozen=True)
class Readout:
    slope: float     # S, V/C, signed
    v27: float
    c2: float
    c0: float

    def __post_init__(self):
        number(self.slope, "the readout's slope S", nonzero=True)
        number(self.v27, "the readout's V27")
        number(self.c2, "the readout's c2")
        if not 0 <= number(self.c0, "the design code c0") <= CODES - 1:
            raise TrimError(f"the design code c0 = {self.c0:g} is outside 0 to {CODES - 1}")


def reading(readout: Readout, vout):
    shape = np.shape(vout)
    vout = values(np.ravel(vout), "the outputs to read")
    u = (vout - readout.v27) / readout.slope
    temps = 27 + u + readout.c2 * u ** 2
    return float(temps[0]) if shape == () else temps.reshape(shape)


def trim_code(readout: Readout, probe: float, lsb_design_v: float) -> int:
    probe = number(probe, f"the probe output at code {PROBE_CODE}")
    lsb = number(lsb_design_v, "the design LSB", nonzero=True)
    # halves go up, where round() would take 16.5 to 16
    code = math.floor(PROBE_CODE + (readout.v27 - probe) / lsb + 0.5)
    return min(CODES - 1, max(0, code))


def error_c(readout: Readout, temps, vout) -> float:
    temps, vout = temperature_sweep(temps, vout)
    return float(np.max(np.abs(reading(readout, vout) - temps)))


def slope_mv_per_c(temps, vout) -> float:
    temps, vout = temperature_sweep(temps, vout)
    return float(abs(np.polyfit(temps, vout, 1)[0]) * 1e3)


def steps_c(sweep, slope: float, lsb_design_v: float) -> tuple[float, float]:
    sweep = sweep_values(sweep)
    slope = number(slope, "the readout's slope S", nonzero=True)
    direction = math.copysign(1.0, number(lsb_design_v, "the design LSB", nonzero=True))
    steps = np.diff(sweep) / abs(slope) * direction
    return float(steps.max()), float(steps.min())


def code_ideal(sweep, v27: float) -> float:
    sweep = sweep_values(sweep)
    offsets = sweep - number(v27, "V27")

    # first crossing in code order
    for code in range(CODES - 1):
        if offsets[code] == 0:
            return float(code)
        if np.sign(offsets[code]) == -np.sign(offsets[code + 1]):
            return float(code + offsets[code] / (offsets[code] - offsets[code + 1]))
    if offsets[-1] == 0:
        return float(CODES - 1)

    # no crossing: extrapolate from the nearer end
    moving = np.flatnonzero(np.diff(sweep))
    if len(moving) == 0:
        raise TrimError(f"the code sweep is flat at {sweep[0]:.6f} V and never reaches V27")
    # a shorted end tap has a zero end step, so the nearest step that moves is taken
    if abs(offsets[0]) <= abs(offsets[-1]):
        first = moving[0]
        return float(-offsets[0] / (sweep[first + 1] - sweep[first]))
    last = moving[-1]
    return float(CODES - 1 - offsets[-1] / (sweep[last + 1] - sweep[last]))


def figures(readout: Readout, lsb_design_v: float, sweep, probe: float, temps, vout) -> dict:
    """The trimmed figures of one run: vout is the temperature sweep at the code the probe gives."""
    if not isinstance(readout, Readout):
        raise TrimError(f"{readout!r} is not a readout")
    temps, vout = temperature_sweep(temps, vout)
    if len(temps) != len(GRID) or not np.allclose(temps, GRID):
        raise TrimError(f"the temperatures are not the {len(GRID)} points from {GRID[0]} to "
                        f"{GRID[-1]} C in {GRID[1] - GRID[0]} C steps")
    step, step_min = steps_c(sweep, readout.slope, lsb_design_v)
    return {
        "error_abs_c": error_c(readout, temps, vout),
        "slope_mv_per_c": slope_mv_per_c(temps, vout),
        "step_c": step,
        "step_min_c": step_min,
        "code_ideal": code_ideal(sweep, readout.v27),
        "code": trim_code(readout, probe, lsb_design_v),
    }
