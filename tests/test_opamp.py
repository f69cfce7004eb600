import math
from pathlib import Path

import pytest

from javrin import netlist, opamp
from javrin.opamp import OpampError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "opamp.toml"


@pytest.mark.parametrize("cell", opamp.CELLS)
def test_netlist_holds_the_design(cell):
    design = opamp.read_design(DESIGN)
    subckt = netlist.read(ROOT / "netlists" / f"{cell}.spice", cell)
    wanted = opamp.parts(cell, design[cell])
    assert len(subckt.instances) == len(wanted)
    by_name = {instance.name.upper(): instance for instance in subckt.instances}
    for part in wanted:
        instance = by_name[f"X{part.name.upper()}"]
        if hasattr(part, "w"):
            assert (instance.number("w"), instance.number("l")) == (part.w, part.l)
            assert instance.nets == [part.nets[pin] for pin in "DGSB"]
        else:
            assert instance.model.endswith(part.params["model"])
    assert sorted(subckt.ports) == sorted(port for port, _ in opamp.PORTS[cell])


def test_buffer_is_the_opamp_with_its_minus_input_on_out():
    assert opamp.nets("tsens_buffer", "M2")["G"] == "OUT"
    assert opamp.nets("tsens_buffer", "M1")["G"] == "IN"
    assert opamp.nets("tsens_opamp", "M2")["G"] == "INN"


def test_twins_share_sizes():
    design = opamp.read_design(DESIGN)
    parts = opamp.parts("tsens_opamp", design["tsens_opamp"])
    sizes = {part.name.split("_")[0]: (part.w, part.l) for part in parts if hasattr(part, "w")}
    for twin, source in opamp.TWINS.items():
        assert sizes[twin] == sizes[source]


@pytest.mark.parametrize("text, match", [
    ("[bias\nib = 1\n", "cannot read"),
    ("[bias]\nib = 5e-7\n", "no table"),
    ("[bias]\nib = 5\n", "not a current"),
])
def test_bad_designs_fail(tmp_path, text, match):
    path = tmp_path / "opamp.toml"
    path.write_text(text)
    with pytest.raises(OpampError, match=match):
        opamp.read_design(path)


@pytest.mark.parametrize("change, match", [
    (("MT = [10, 2, 12]", "MT = [10, 2, 12.5]"), "fingers"),
    (("M1 = [10, 6, 8]", "M1 = [10, 6]"), "positive numbers"),
    (("RZ = [0.69, 19]", "RZ = [0.7, 19]"), "kit's widths"),
    (("MB4 = [10, 2, 2]\n", ""), "has"),
])
def test_malformed_sizes_fail(tmp_path, change, match):
    text = DESIGN.read_text()
    assert change[0] in text
    path = tmp_path / "opamp.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(OpampError, match=match):
        opamp.read_design(path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(OpampError, match="cannot read"):
        opamp.read_design(tmp_path / "missing.toml")


def test_hand_offset_by_hand():
    # a pair of 100 um2 alone: sqrt(2) 5.456 mV um / 10 um
    assert opamp.hand_offset([(1.0, 5.456e-3, 100.0)]) == pytest.approx(
        math.sqrt(2) * 5.456e-4)
    # a load at half the pair's gm and four times its constant adds equally
    both = opamp.hand_offset([(1.0, 1e-3, 1.0), (0.5, 2e-3, 1.0)])
    assert both == pytest.approx(2e-3)


@pytest.mark.parametrize("terms", [[], [(1.0, 5e-3, 0.0)], [(-1.0, 5e-3, 1.0)]])
def test_bad_offset_terms_fail(terms):
    with pytest.raises(OpampError):
        opamp.hand_offset(terms)


def test_hand_offset_of_the_cells():
    # the chain study's targets, 0.536 and 0.758 mV, with room for 40 samples' spread
    tables = opamp.hand_table(DESIGN, ROOT / "netlists")
    assert 0.35 < tables["tsens_opamp"]["sigma_mv"] < 0.50
    assert 0.50 < tables["tsens_buffer"]["sigma_mv"] < 0.70
    for table in tables.values():
        assert table["devices"]["M1"]["reach"] == pytest.approx(1.0)
        assert 0.2 < table["devices"]["MP1"]["reach"] < 0.4
