import tomllib
from pathlib import Path

import pytest

from javrin import netlist, opamp, trimref
from javrin.devices.resistor import resistance
from javrin.trimref import ReferenceError

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "design" / "reference.toml"
CHAIN = tomllib.loads((ROOT / "design" / "chain.toml").read_text())


def design():
    return trimref.read(REFERENCE), opamp.read_design(ROOT / "design" / "opamp.toml")


@pytest.mark.parametrize("cell", ["tsens_refdriver", "tsens_trimref", "tsens_bias"])
def test_netlists_hold_the_design(cell):
    reference, opamp_design = design()
    wanted = {"tsens_refdriver": lambda: trimref.refdriver_parts(reference, opamp_design),
              "tsens_trimref": lambda: trimref.trimref_parts(reference, opamp_design, CHAIN),
              "tsens_bias": lambda: trimref.bias_parts(reference)}[cell]()
    subckt = netlist.read(ROOT / "netlists" / f"{cell}.spice", cell)
    by_name = {instance.name.upper(): instance for instance in subckt.instances}
    assert len(by_name) == len(wanted)
    for part in wanted:
        instance = by_name[f"X{part.name.upper()}"]
        if hasattr(part, "w"):
            assert (instance.number("w"), instance.number("l")) == (part.w, part.l)
            assert instance.nets == [part.nets[pin] for pin in "DGSB"]


def test_no_net_differs_from_a_port_by_case_alone():
    # SPICE ignores case, so a tap t0 would be the bit T0
    for cell in ("tsens_refdriver", "tsens_trimref", "tsens_bias"):
        subckt = netlist.read(ROOT / "netlists" / f"{cell}.spice", cell)
        nets = {net for instance in subckt.instances for net in instance.nets}
        for port in subckt.ports:
            assert {net for net in nets if net.lower() == port.lower()} <= {port}


def test_mux_selects_the_tap_of_its_code():
    reference, _ = design()
    parts = trimref.mux_parts(reference)
    switches = {part.nets["S"]: part for part in parts if part.name.startswith("MSW")}
    by_drain = {}
    for part in parts:
        if part.name.startswith("MSW"):
            by_drain.setdefault(part.nets["D"], []).append(part)
    for code in (0, 5, 16, 31):
        node = trimref.tap(code)
        for bit in range(trimref.BITS):
            part = switches[node]
            high = code >> bit & 1
            # a pfet conducts with its gate low: T<bit> low for the lower child, T<bit>b for the upper
            assert part.nets["G"] == (f"T{bit}b" if high else f"T{bit}")
            node = part.nets["D"]
        assert node == trimref.SELECTED
    assert all(len(children) == 2 for children in by_drain.values())


def test_string_ratios_are_the_chain_study_s():
    parts = trimref.segments(CHAIN)
    ohms = [resistance(segment) for _, segment in parts]
    names = [name for name, _ in parts]
    total = sum(ohms)
    assert sum(ohms[:names.index("VCM") + 1]) / total == pytest.approx(0.5, abs=2e-3)
    for code, key in ((0, "tap0_ratio"), (31, "tap31_ratio")):
        below = sum(ohms[:names.index(trimref.tap(code)) + 1]) / total
        assert below == pytest.approx(CHAIN["string"][key], abs=2e-3)


def test_hand_sigma_of_one_piece_by_hand():
    # one segment only below a tap: its share of the ratio's change is 1 - ratio
    chain = {"string": dict(CHAIN["string"])}
    sensitivities = trimref.tap_sensitivities(chain, "VCM")
    share, sigma = sensitivities[0]
    first = trimref.segments(chain)[0][1]
    ohms = [resistance(segment) for _, segment in trimref.segments(chain)]
    assert share == pytest.approx(0.5 * ohms[0] / sum(ohms), rel=1e-2)
    assert sigma == pytest.approx(0.0464 / (first.w * first.l) ** 0.5)
    hand = trimref.hand_sigmas(CHAIN, 16, 3.42, 2.39)
    # the chain study's string lines add to 1.84 mV at VOUT at 1.2 V
    assert hand["vout_per_vdd"] * 1.2e3 == pytest.approx(1.84, abs=0.02)


@pytest.mark.parametrize("change, match", [
    (("MS = [10, 2, 8]", "MS = [10, 2]"), "not \\[W, L, count\\]"),
    (("MSW = [0.42, 1.0, 1]", "MSW = [0.42, 1.0, 1.5]"), "not \\[W, L, count\\]"),
    (("R = [1.41, 15.2, 6]", "R = [1.4, 15.2, 6]"), "kit's res_xhigh_po widths"),
    (("outputs = 4", "outputs = 0"), "not a count"),
])
def test_bad_reference_fails(tmp_path, change, match):
    text = REFERENCE.read_text()
    assert change[0] in text
    reference = tomllib.loads(text.replace(change[0], change[1]))
    _, opamp_design = design()
    with pytest.raises(ReferenceError, match=match):
        trimref.refdriver_parts(reference, opamp_design)
        trimref.mux_parts(reference)
        trimref.bias_parts(reference)
        trimref.bias_ports(reference)


def test_unshared_string_is_refused():
    chain = {"string": dict(CHAIN["string"], shared=False)}
    with pytest.raises(ReferenceError, match="not shared"):
        trimref.string_parts(chain)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(ReferenceError, match="cannot read"):
        trimref.read(tmp_path / "missing.toml")
