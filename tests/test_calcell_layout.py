from pathlib import Path

import pytest

from javrin import netlist
from javrin.cells import calcell
from javrin.layout import new_layout

ROOT = Path(__file__).resolve().parents[1]


def read(name):
    return netlist.read(ROOT / "netlists" / f"{name}.spice", name)


@pytest.mark.parametrize("name", ["tsens_calcell_a", "tsens_calcell_b"])
def test_devices_join_their_fingers(name):
    subcircuit = read(name)
    parts = calcell.devices(subcircuit)
    assert sorted(parts) == sorted(calcell.PFETS + calcell.NFETS)
    assert sum(part.params.nf for part in parts.values()) == len(subcircuit.instances)
    assert parts["MN5"].nets == {"D": "OUT", "G": "OUT", "S": "n2", "B": "VSS"}


def edited(old, new):
    text = (ROOT / "netlists" / "tsens_calcell_a.spice").read_text()
    assert old in text
    return netlist.parse(text.replace(old, new, 1))["tsens_calcell_a"]


@pytest.mark.parametrize("old, new, message", [
    ("XMN3_1 n1 VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42",
     "XMN3_1 n1 VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.5", "differ"),
    ("XMN3_1 n1 VCM VSS VSS", "XMN3_1 n2 VCM VSS VSS", "differ"),
    ("XMN3_1 ", "XQ1 ", "not a finger"),
    ("XMN3_1 n1 VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 m=1",
     "XMN3_1 n1 VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 m=2", "m must be 1"),
    ("XMN3_1 n1 VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1",
     "XMN3_1 n1 VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=2", "nf = 2"),
])
def test_malformed_fingers_are_refused(old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        calcell.devices(edited(old, new))


def test_missing_device_is_refused():
    text = (ROOT / "netlists" / "tsens_calcell_a.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("XMN5_")]
    with pytest.raises(netlist.NetlistError, match="expected"):
        calcell.devices(netlist.parse("\n".join(lines))["tsens_calcell_a"])


@pytest.mark.parametrize("name", ["tsens_calcell_a", "tsens_calcell_b"])
def test_cell_ports_are_labelled_on_metal(name, monkeypatch):
    monkeypatch.chdir(ROOT)
    drawing = calcell.calcell(new_layout(), name)
    assert sorted(drawing.ports) == sorted(calcell.PORTS)
    assert all(port.layer == "met3" for ports in drawing.ports.values() for port in ports)
