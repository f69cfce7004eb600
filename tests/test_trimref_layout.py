import copy
from pathlib import Path

import klayout.db as kdb
import pytest

from javrin import netlist, reslength, ringcheck, tech, trimref
from javrin.cells import trimref as cell
from javrin.cells.refdriver import refdriver_cell
from javrin.devices.resistor import segment_of
from javrin.layout import new_layout, read_cell, write_gds

ROOT = Path(__file__).resolve().parents[1]
NAME = "tsens_trimref"


def read(name=NAME):
    return netlist.read(ROOT / "netlists" / f"{name}.spice", name)


def renetted(name, position, net):
    subcircuit = read()
    subcircuit.instance(name).nets[position] = net
    return subcircuit


def without(prefix):
    subcircuit = read()
    subcircuit.instances = [instance for instance in subcircuit.instances
                            if not instance.name.startswith(prefix)]
    return subcircuit


def added(name, renamed):
    subcircuit = read()
    extra = copy.deepcopy(subcircuit.instance(name))
    extra.name = renamed
    subcircuit.instances.append(extra)
    return subcircuit


def test_string_runs_from_vss_through_vcm_to_vdd():
    subcircuit = read()
    string = cell.string(subcircuit)
    assert (string.bottom.nodes[0], string.bottom.nodes[-1]) == ("VSS", "VCM")
    assert (string.middle.nodes[0], string.top.nodes[-1]) == ("VCM", "VDD")
    assert len(string.taps) == len(set(string.taps)) == trimref.CODES
    for piece in (string.bottom, string.middle, string.top):
        instances = [instance for instance in subcircuit.instances
                     if instance.name.startswith(f"X{piece.name}_")]
        assert len(piece.nodes) - 1 == len(instances)
        assert piece.segment == segment_of(instances[0])


def test_mux_is_a_tree_over_the_taps():
    subcircuit = read()
    taps = cell.string(subcircuit).taps
    tree = cell.mux(subcircuit, taps)
    assert len(tree.levels) == trimref.BITS
    assert [len(level.islands) for level in tree.levels] == \
        [2 ** (trimref.BITS - 1 - bit) for bit in range(trimref.BITS)]
    assert [child for low, high, _ in tree.levels[0].islands for child in (low, high)] == taps
    assert tree.levels[-1].islands[0][2] == trimref.SELECTED
    switch = subcircuit.instance("XMSW0_0_0")
    assert (tree.switch.w, tree.switch.l) == (switch.number("w"), switch.number("l"))
    for level in tree.levels:
        inverter = subcircuit.instance(f"XMIN{level.bit}_0")
        assert (level.low_gate, level.high_gate) == (inverter.nets[1], inverter.nets[0])


def test_driver_is_the_signed_off_cell():
    cell.driver(read(), read("tsens_refdriver"))


@pytest.mark.parametrize("name, position, net, message", [
    ("XRBOT_2", 2, "VDD", "body on VDD"),
    ("XRU7_0", 0, "VSS", "no chain"),
    ("XRTOP_1", 0, "VCM", "RTOP ends on VCM"),
])
def test_broken_string_is_refused(name, position, net, message):
    with pytest.raises(netlist.NetlistError, match=message):
        cell.string(renetted(name, position, net))


def test_unit_of_another_size_is_refused():
    subcircuit = read()
    unit = subcircuit.instance("XRU7_0")
    unit.params["l"] = str(2 * unit.number("l"))
    with pytest.raises(netlist.NetlistError, match="trim units differ"):
        cell.string(subcircuit)


@pytest.mark.parametrize("subcircuit, message", [
    (lambda: renetted("XMSW0_3_0", 2, "VDD"), "expected"),
    (lambda: renetted("XMSW1_1_0", 1, read().instance("XMSW1_0_0").nets[1]), "swap gates"),
    (lambda: renetted("XMSW2_0_0", 0, "VBREF"), "share no parent"),
    (lambda: renetted("XMIP3_0", 2, "VSS"), "no inverter"),
    (lambda: without("XMIN2_"), "missing or no part"),
    (lambda: added("XMSW0_0_0", "XMSW0_0_1"), "one finger"),
    (lambda: added("XMIP1_0", "XMQ1_0"), "missing or no part"),
])
def test_broken_mux_is_refused(subcircuit, message):
    subcircuit = subcircuit()
    with pytest.raises(netlist.NetlistError, match=message):
        cell.mux(subcircuit, cell.string(subcircuit).taps)


def test_switch_that_is_no_pfet_is_refused():
    subcircuit = read()
    subcircuit.instance("XMSW0_5_0").model = netlist.KIT_PREFIX + trimref.NFET
    with pytest.raises(netlist.NetlistError, match="not pfet_01v8_lvt"):
        cell.mux(subcircuit, cell.string(subcircuit).taps)


def test_odd_instance_is_refused():
    subcircuit = added("XMIP1_0", "XQ1")
    with pytest.raises(netlist.NetlistError, match="not a finger"):
        cell.mux(subcircuit, cell.string(subcircuit).taps)


@pytest.mark.parametrize("subcircuit, message", [
    (lambda: renetted("XDAM1_0", 1, "VBREF"), "differs"),
    (lambda: without("XDMS_"), "not those"),
    (lambda: added("XDMF_0", "XDMF_9"), "not those"),
])
def test_driver_unlike_the_refdriver_is_refused(subcircuit, message):
    with pytest.raises(netlist.NetlistError, match=message):
        cell.driver(subcircuit(), read("tsens_refdriver"))


@pytest.fixture(scope="module")
def drawing():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield cell.trimref_cell(new_layout(), NAME)


def rings_of(drawing, path):
    write_gds(drawing, str(path))
    return ringcheck.find_rings(*read_cell(path, drawing.cell.name))


def test_cell_ports_are_labelled_on_metal(drawing):
    assert sorted(drawing.ports) == sorted(port for port, _ in trimref.PORTS[NAME])
    assert all(port.layer == "met3" for ports in drawing.ports.values() for port in ports)


def flat(drawing, name):
    layer = tech.LAYERS[name]
    index = drawing.layout.find_layer(layer.gds, layer.datatype)
    return kdb.Region(drawing.cell.begin_shapes_rec(index)).merged()


def test_string_keeps_clear_of_n_diffusion(drawing):
    resistors = flat(drawing, "poly") & flat(drawing, "urpm")
    ndiff = (flat(drawing, "diff") + flat(drawing, "tap")) & flat(drawing, "nsdm")
    assert not resistors.is_empty() and not ndiff.is_empty()
    near = resistors.separation_check(ndiff, tech.dbu(tech.RULES["xpc.ndiff"]))
    assert near.is_empty()


def test_driver_rings_and_two_more_are_closed(drawing, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    driver = rings_of(refdriver_cell(new_layout(), "tsens_refdriver"), tmp_path / "driver.gds")
    rings = rings_of(drawing, tmp_path / f"{NAME}.gds")
    assert len(rings) == len(driver) + 2
    assert all(ring.closed for ring in rings)
    assert sorted(ring.kind for ring in rings) == sorted([ring.kind for ring in driver]
                                                         + ["ptap", "ntap"])


def test_resistors_are_drawn_to_the_netlist(drawing, tmp_path):
    path = tmp_path / f"{NAME}.gds"
    write_gds(drawing, str(path))
    assert reslength.main([str(path), str(ROOT / "netlists" / f"{NAME}.spice"), NAME]) == 0
