from pathlib import Path

import pytest

from javrin import netlist, trimref
from javrin.cells import bias as cell
from javrin.devices.resistor import is_resistor
from javrin.layout import new_layout

ROOT = Path(__file__).resolve().parents[1]
NAME = "tsens_bias"


def text_of():
    return (ROOT / "netlists" / f"{NAME}.spice").read_text()


def read(text=None):
    return netlist.parse(text or text_of())[NAME]


def edited(old, new):
    text = text_of()
    assert old in text
    return read(text.replace(old, new, 1))


def without(prefix):
    return read("\n".join(line for line in text_of().splitlines() if not line.startswith(prefix)))


def devices(subcircuit):
    fingers = [instance for instance in subcircuit.instances if not is_resistor(instance)]
    return cell.join(NAME, fingers, cell.topology(subcircuit))


def chain_of(subcircuit):
    resistors = [instance for instance in subcircuit.instances if is_resistor(instance)]
    return cell.resistor_chain(subcircuit, resistors)


def test_devices_join_their_fingers():
    subcircuit = read()
    parts = devices(subcircuit)
    outputs = [port for port in subcircuit.ports if port not in cell.SUPPLIES]
    assert cell.output_devices(parts) == [f"MO{port[2:]}" for port in outputs]
    assert parts["MN2"].nets == {"D": "nb", "G": "na", "S": "rs", "B": "VSS"}
    fingers = [instance for instance in subcircuit.instances if not is_resistor(instance)]
    assert sum(part.params.nf for part in parts.values()) == len(fingers)
    assert all(parts[f"MO{port[2:]}"].nets["D"] == port for port in outputs)


def test_resistor_is_one_chain_from_rs_to_vss():
    subcircuit = read()
    order, segment = chain_of(subcircuit)
    resistors = [instance for instance in subcircuit.instances if is_resistor(instance)]
    assert len(order) == len(resistors)
    assert cell.RESISTOR_ENDS[0] in order[0].nets[:2]
    assert cell.RESISTOR_ENDS[1] in order[-1].nets[:2]
    assert (segment.w, segment.l) == (1.41, resistors[0].number("l"))


@pytest.mark.parametrize("old, new, message", [
    ("XMN2_3 nb na rs VSS", "XMN2_3 nb na VSS VSS", "expected nb na rs VSS"),
    ("XMO3_0 IB3 nb VDD VDD", "XMO3_0 IB3 na VDD VDD", "expected IB3 nb VDD VDD"),
    ("XMSK_0 nb su VSS VSS sky130_fd_pr__nfet_01v8_lvt",
     "XMSK_0 nb su VSS VSS sky130_fd_pr__pfet_01v8_lvt", f"not {trimref.NFET}"),
    ("XMN2_5 nb na rs VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10",
     "XMN2_5 nb na rs VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=9", "differ in W or L"),
    ("XMN1_0 ", "XQ1 ", "not a finger"),
])
def test_wrong_fingers_are_refused(old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        devices(edited(old, new))


@pytest.mark.parametrize("prefix", ["XMSK_", "XMP2_", "XMO4_"])
def test_missing_device_is_refused(prefix):
    with pytest.raises(netlist.NetlistError, match="expected"):
        devices(without(prefix))


def test_port_that_is_no_output_is_refused():
    with pytest.raises(netlist.NetlistError, match="neither a supply nor an output"):
        cell.topology(edited(".subckt tsens_bias VDD VSS", ".subckt tsens_bias VDD VSS EN"))


@pytest.mark.parametrize("old, new, message", [
    ("XR_3 r_4 r_3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=15.2",
     "XR_3 r_4 r_3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=15.3", "every segment is"),
    ("XR_2 r_3 r_2 VSS", "XR_2 r_3 r_2 VDD", "body on VDD"),
    ("XR_2 r_3 r_2 VSS", "XR_2 r_3 r_9 VSS", "segments end on net"),
])
def test_wrong_resistors_are_refused(old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        chain_of(edited(old, new))


def test_resistor_beside_the_chain_is_refused():
    line = next(line for line in text_of().splitlines() if line.startswith("XR_0"))
    extra = "XR_9 na nb VSS " + line.split(maxsplit=4)[4]
    with pytest.raises(netlist.NetlistError, match="outside the chain"):
        chain_of(edited(line, f"{line}\n{extra}"))


def test_cell_ports_are_labelled_on_metal(monkeypatch):
    monkeypatch.chdir(ROOT)
    drawing = cell.bias_cell(new_layout(), NAME)
    assert sorted(drawing.ports) == sorted(read().ports)
    assert all(port.layer == "met3" for ports in drawing.ports.values() for port in ports)
