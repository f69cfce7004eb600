import argparse
import json
import math
import numbers
import statistics
import sys
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# the 5-bit trim spans codes 0 to 31 about this centre
CENTRE = 15.5
HALF_RANGE = 15.5


class ReachError(ValueError):
    pass


@dataclass(frozen=True)
class Reach:
    corner: str
    code_ideal: float
    sigma_code: float
    used: float
    margin: float

    @property
    def met(self) -> bool:
        return self.margin >= 0

    def line(self) -> str:
        return (f"{self.corner}: code_ideal {self.code_ideal:.3f}, 3 sigma {3 * self.sigma_code:.3f}, "
                f"used {self.used:.3f} of {HALF_RANGE:g}, margin {self.margin:.3f} codes")


def is_real(value) -> bool:
    """True for a finite int or float; bool, strings, None, nan and inf are refused."""
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value))


def corner_value(mapping, name: str, corner: str) -> float:
    if not isinstance(mapping, Mapping):
        raise ReachError(f"{name} is not a mapping of corners")
    if corner not in mapping:
        raise ReachError(f"{name} has no {corner} corner")
    value = mapping[corner]
    if not is_real(value):
        raise ReachError(f"{name} at {corner} is not a finite number: {value!r}")
    return float(value)


def rule(code_ideal: Mapping, sigma_code: Mapping) -> list[Reach]:
    results = []
    for corner in CORNERS:
        code = corner_value(code_ideal, "code_ideal", corner)
        spread = corner_value(sigma_code, "sigma_code", corner)
        if spread < 0:
            raise ReachError(f"sigma_code at {corner} is negative: {spread!r}")
        used = abs(code - CENTRE) + 3 * spread
        results.append(Reach(corner, code, spread, used, HALF_RANGE - used))
    return results


def worst(results: list[Reach]) -> Reach:
    if not results:
        raise ReachError("no corners to compare")
    return min(results, key=lambda result: result.margin)


def sigma(values) -> float:
    values = list(values)
    if len(values) < 2:
        raise ReachError(f"a spread needs at least 2 samples, got {len(values)}")
    for value in values:
        if not is_real(value):
            raise ReachError(f"sample is not a finite number: {value!r}")
    return statistics.stdev(float(value) for value in values)


def read(path) -> tuple[dict, dict]:
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ReachError(f"cannot read {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise ReachError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReachError(f"{path} does not hold a JSON object")
    mappings = []
    for key in ("code_ideal", "sigma_code"):
        if key not in data:
            raise ReachError(f"{path} has no {key}")
        if not isinstance(data[key], dict):
            raise ReachError(f"{key} in {path} is not a JSON object")
        mappings.append(data[key])
    return mappings[0], mappings[1]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.reach",
                                     description="trim range of the sensor at tt, ss and ff")
    parser.add_argument("path", type=Path, help="JSON file with code_ideal and sigma_code")
    args = parser.parse_args(argv)
    try:
        results = rule(*read(args.path))
    except ReachError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(result.line())
    least = worst(results)
    if least.met:
        print("reach: met")
        return 0
    print(f"reach: unmet at {least.corner} (margin {least.margin:.2f} codes)")
    return 1


if __name__ == "__main__":
    sys.exit(main())
