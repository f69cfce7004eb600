from pathlib import Path

import klayout.db as kdb
import pytest

from javrin import netlist, tech, trimref
from javrin.cells import refdriver as cell
from javrin.cells.opamp import opamp_cell
from javrin.layout import new_layout

ROOT = Path(__file__).resolve().parents[1]
NAME = "tsens_refdriver"


def text_of(name=NAME):
    return (ROOT / "netlists" / f"{name}.spice").read_text()


def read(name=NAME):
    return netlist.parse(text_of(name))[name]


def edited(old, new):
    text = text_of()
    assert old in text
    return netlist.parse(text.replace(old, new, 1))[NAME]


def without(prefix):
    lines = [line for line in text_of().splitlines() if not line.startswith(prefix)]
    return netlist.parse("\n".join(lines))[NAME]


def line_of(prefix):
    return next(line for line in text_of().splitlines() if line.startswith(prefix))


def devices(driver):
    return cell.join(NAME, cell.amplifier_instances(driver, read(cell.AMPLIFIER)), cell.TOPOLOGY)


def test_amplifier_instances_are_the_opamps():
    driver, amplifier = read(), read(cell.AMPLIFIER)
    rest = cell.amplifier_instances(driver, amplifier)
    assert len(driver.instances) - len(rest) == len(amplifier.instances)
    assert {instance.name[:3] for instance in rest} == {"XMF", "XMS"}


def test_devices_join_their_fingers():
    driver = read()
    parts = devices(driver)
    assert sorted(parts) == ["MF", "MS"]
    for name, part in parts.items():
        fingers = [instance for instance in driver.instances
                   if instance.name.startswith(f"X{name}_")]
        assert part.params.nf == len(fingers)
        assert (part.params.w, part.params.l) == (fingers[0].number("w"), fingers[0].number("l"))
    assert parts["MF"].nets == {"D": "VDD", "G": trimref.GATE, "S": "OUT", "B": "VSS"}
    assert parts["MF"].params.model == trimref.NATIVE


@pytest.mark.parametrize("net, renamed", [
    ("INP", "IN"), ("INN", "OUT"), ("OUT", trimref.GATE), ("IB", "IB"), ("tail", "a_tail"),
])
def test_opamp_nets_are_renamed(net, renamed):
    assert cell.renamed(net) == renamed


@pytest.mark.parametrize("old, new, message", [
    ("XAM2_0 a_x2 OUT a_tail", "XAM2_0 a_x2 IN a_tail", "expected a_x2 OUT a_tail VSS"),
    ("XAM5_0 ng a_y1", "XAM5_0 OUT a_y1", "expected ng a_y1 VSS VSS"),
    ("XAMB1_0 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt",
     "XAMB1_0 IB IB VSS VSS sky130_fd_pr__nfet_01v8", "not sky130_fd_pr__nfet_01v8_lvt"),
    ("XAMP3_1 a_vbp a_vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20",
     "XAMP3_1 a_vbp a_vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=19", "sizes differ"),
    ("XACC2 a_cz ng sky130_fd_pr__cap_mim_m3_1 W=25",
     "XACC2 a_cz ng sky130_fd_pr__cap_mim_m3_1 W=24", "sizes differ"),
])
def test_opamp_instances_unlike_the_opamp_are_refused(old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        cell.amplifier_instances(edited(old, new), read(cell.AMPLIFIER))


def test_missing_opamp_instance_is_refused():
    with pytest.raises(netlist.NetlistError, match="missing XARZ"):
        cell.amplifier_instances(without("XARZ"), read(cell.AMPLIFIER))


def test_extra_opamp_instance_is_refused():
    line = line_of("XAM5_0")
    with pytest.raises(netlist.NetlistError, match="extra XAM7_0"):
        cell.amplifier_instances(edited(line, f"{line}\n{line.replace('XAM5_0', 'XAM7_0')}"),
                                 read(cell.AMPLIFIER))


@pytest.mark.parametrize("old, new, message", [
    ("XMF_1 VDD ng OUT VSS", "XMF_1 VDD OUT ng VSS", "expected VDD ng OUT VSS"),
    ("XMS_0 OUT IB VSS VSS", "XMS_0 OUT IB VSS VDD", "expected OUT IB VSS VSS"),
    ("XMF_0 VDD ng OUT VSS sky130_fd_pr__nfet_03v3_nvt",
     "XMF_0 VDD ng OUT VSS sky130_fd_pr__nfet_01v8_lvt", "not nfet_03v3_nvt"),
    ("XMF_2 VDD ng OUT VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5",
     "XMF_2 VDD ng OUT VSS sky130_fd_pr__nfet_03v3_nvt L=0.6 W=5", "differ in W or L"),
    ("XMS_1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=1",
     "XMS_1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2", "nf = 2"),
    ("XMS_1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=1 m=1",
     "XMS_1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=1 m=2", "m must be 1"),
    ("XMS_1 ", "XMS_7 ", "not numbered"),
    ("XMS_1 ", "XQ1 ", "not a finger"),
])
def test_wrong_fingers_are_refused(old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        devices(edited(old, new))


@pytest.mark.parametrize("prefix", ["XMF_", "XMS_"])
def test_missing_device_is_refused(prefix):
    with pytest.raises(netlist.NetlistError, match="expected"):
        devices(without(prefix))


def region(layout, cell_index, layer):
    info = tech.LAYERS[layer]
    index = layout.find_layer(info.gds, info.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.cell(cell_index).begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def drawn():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return cell.refdriver_cell(new_layout(), NAME)


def test_cell_ports_are_labelled_on_metal(drawn):
    assert sorted(drawn.ports) == sorted(cell.PORTS)
    assert all(port.layer == "met3" for ports in drawn.ports.values() for port in ports)


def test_opamp_is_placed_as_drawn_alone(drawn, monkeypatch):
    monkeypatch.chdir(ROOT)
    alone = opamp_cell(new_layout(), cell.AMPLIFIER)
    inside = drawn.layout.cell(cell.AMPLIFIER)
    for layer in tech.LAYERS:
        assert (region(alone.layout, alone.cell.cell_index(), layer)
                ^ region(drawn.layout, inside.cell_index(), layer)).is_empty(), layer


def test_driver_adds_no_capacitor(drawn):
    inside = drawn.layout.cell(cell.AMPLIFIER)
    assert (region(drawn.layout, drawn.cell.cell_index(), "capm").count()
            == region(drawn.layout, inside.cell_index(), "capm").count())
