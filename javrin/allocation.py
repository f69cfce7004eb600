import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HALF_RANGE = 15.5


class AllocationError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    name: str
    gain: float
    constant: float
    sigma_mv: float

    @property
    def line_mv(self) -> float:
        """The op-amp's sigma as it reaches VOUT."""
        return self.gain * self.sigma_mv

    @property
    def area_um2(self) -> float:
        """Matched gate area, both sides, from sigma^2 * area = constant."""
        return self.constant / self.sigma_mv ** 2


def number(value, what: str, least: float = 0.0, strict: bool = True) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AllocationError(f"{what} = {value!r} is not a number")
    if value < least or (strict and value == least):
        raise AllocationError(f"{what} = {value!r} must be {'above' if strict else 'at least'} {least:g}")
    return float(value)


def allowed_sigma_mv(code_ideal: dict, lsb_mv: float, margin_codes: float = 0.5) -> float:
    """The sigma at VOUT that the trim-range rule leaves at the worst corner, with margin_codes spare.

    The rule is |code_ideal - 15.5| + 3 sigma_code <= 15.5 at every corner given.
    """
    if not code_ideal:
        raise AllocationError("no corner's code_ideal")
    lsb = abs(number(lsb_mv, "LSB in mV", -math.inf))
    if lsb == 0:
        raise AllocationError("an LSB of 0 mV")
    margin = number(margin_codes, "margin in codes", strict=False)
    worst = max(abs(number(code, f"code_ideal at {corner}", -math.inf) - HALF_RANGE)
                for corner, code in code_ideal.items())
    room = HALF_RANGE - margin - worst
    if room <= 0:
        raise AllocationError(f"the process residual takes {worst:.2f} codes and the margin "
                              f"{margin:g}, leaving nothing for mismatch")
    return room / 3 * lsb


def allocate(gains: dict, constants: dict, fixed: dict, allowed_mv: float) -> dict:
    """Each op-amp's offset sigma for the least total matched area.

    gains and constants are by op-amp: its gain to VOUT, and sigma^2 (mV^2) times
    its matched gate area (um2). fixed holds every other line at VOUT in mV. What
    the fixed lines leave of allowed_mv in quadrature is shared so that each
    op-amp's sigma squared is in inverse proportion to its gain, which gives the
    least area when the constants are equal.
    """
    if not gains:
        raise AllocationError("no op-amps")
    if set(gains) != set(constants):
        raise AllocationError(f"gains for {sorted(gains)} but constants for {sorted(constants)}")
    gains = {name: number(value, f"gain of {name}") for name, value in gains.items()}
    constants = {name: number(value, f"constant of {name}") for name, value in constants.items()}
    fixed = {name: number(value, f"line {name}", strict=False) for name, value in fixed.items()}
    allowed = number(allowed_mv, "allowed sigma in mV")
    left = allowed ** 2 - sum(value ** 2 for value in fixed.values())
    if left <= 0:
        raise AllocationError(f"the fixed lines sum to {math.sqrt(allowed ** 2 - left):.3f} mV, "
                              f"at or above the {allowed:.3f} mV allowed")
    scale = left / sum(gains.values())
    return {name: Target(name, gain, constants[name], math.sqrt(scale / gain))
            for name, gain in gains.items()}


def read_case(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AllocationError(f"cannot read {path}: {error}") from None


def from_case(case: dict) -> tuple[float, dict]:
    """allowed sigma and targets from a file of [gains], [constants], [fixed] and allowed_mv."""
    for table in ("gains", "constants", "fixed"):
        if not isinstance(case.get(table), dict):
            raise AllocationError(f"no table [{table}]")
    if "allowed_mv" not in case:
        raise AllocationError("no allowed_mv")
    allowed = number(case["allowed_mv"], "allowed_mv")
    return allowed, allocate(case["gains"], case["constants"], case["fixed"], allowed)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.allocation",
                                     description="each op-amp's offset target and matched area")
    parser.add_argument("case", help="TOML with [gains], [constants], [fixed] and allowed_mv")
    args = parser.parse_args(argv)
    try:
        allowed, targets = from_case(read_case(Path(args.case)))
    except AllocationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for target in targets.values():
        print(f"{target.name}: gain {target.gain:.3f}, sigma {target.sigma_mv:.3f} mV, "
              f"{target.line_mv:.3f} mV at VOUT, {target.area_um2:.0f} um2")
    total = math.sqrt(sum(value ** 2 for value in read_case(Path(args.case))["fixed"].values())
                      + sum(target.line_mv ** 2 for target in targets.values()))
    print(f"sum at VOUT {total:.3f} mV of {allowed:.3f}, matched area "
          f"{sum(target.area_um2 for target in targets.values()):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
