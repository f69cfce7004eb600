from pathlib import Path

import pytest

from javrin import netlist
from javrin.cells import calcell
from javrin.layout import new_layout

from drawn_devices import fingers, rows

ROOT = Path(__file__).resolve().parents[1]
# cell B's slot in the floorplan, W x H in um
SLOT = (83.65, 63.35)


def read(name):
    return netlist.read(ROOT / "netlists" / f"{name}.spice", name)


@pytest.mark.parametrize("name, levels", [("tsens_calcell_a", ()),
                                          ("tsens_calcell_b", ("MN3S1",))])
def test_devices_join_their_fingers(name, levels):
    subcircuit = read(name)
    parts = calcell.devices(subcircuit)
    assert sorted(parts) == sorted(calcell.PFETS + calcell.NFETS + levels)
    assert sum(part.params.nf for part in parts.values()) == len(subcircuit.instances)
    assert parts["MN5"].nets == {"D": "OUT", "G": "OUT", "S": "n2", "B": "VSS"}


def test_series_level_hangs_from_its_device():
    parts = calcell.devices(read("tsens_calcell_b"))
    assert parts["MN3"].nets == {"D": "n1", "G": "VCM", "S": "mn3_s1", "B": "VSS"}
    assert parts["MN3S1"].nets == {"D": "mn3_s1", "G": "VCM", "S": "VSS", "B": "VSS"}
    assert parts["MN3S1"].params == parts["MN3"].params
    assert calcell.stacked(parts, "MN3") == ["MN3S1", "MN3"]
    assert calcell.stacked(parts, "MN5") == ["MN5"]


def edited(old, new, name="tsens_calcell_a", count=1):
    text = (ROOT / "netlists" / f"{name}.spice").read_text()
    assert old in text
    return netlist.parse(text.replace(old, new, count))[name]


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


@pytest.mark.parametrize("name, prefix", [("tsens_calcell_a", "XMN5_"),
                                          ("tsens_calcell_b", "XMN3_")])
def test_missing_device_is_refused(name, prefix):
    text = (ROOT / "netlists" / f"{name}.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(prefix)]
    with pytest.raises(netlist.NetlistError, match="expected"):
        calcell.devices(netlist.parse("\n".join(lines))[name])


def test_unknown_device_is_refused():
    with pytest.raises(netlist.NetlistError, match="expected"):
        calcell.devices(edited("XMN5_0 ", "XMN7_0 "))


@pytest.mark.parametrize("old, new, count, message", [
    ("XMN3S1_1 mn3_s1 VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42",
     "XMN3S1_1 mn3_s1 VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=0.84", 1,
     "fingers of MN3S1 differ"),
    ("XMN3S1_1 mn3_s1 VCM VSS VSS", "XMN3S1_1 mn3_s1 VCM n2 VSS", 1, "fingers of MN3S1 differ"),
    ("L=8 W=0.42", "L=4 W=0.42", 12, "differ from those of MN3"),
    ("XMN3S1_11 ", "*XMN3S1_11 ", 1, "fingers differ from those of MN3"),
    (" mn3_s1 VCM VSS VSS", " n2 VCM VSS VSS", -1, "not the source mn3_s1 of MN3"),
    ("XMN3S1_", "XMN7S1_", -1, "series level of MN7"),
    ("XMN3S1_", "XMN3S2_", -1, "no MN3S1 above it"),
    ("XMN3S1_", "XMP3S1_", -1, "series level of MP3"),
])
def test_malformed_series_levels_are_refused(old, new, count, message):
    with pytest.raises(netlist.NetlistError, match=message):
        calcell.devices(edited(old, new, "tsens_calcell_b", count))


@pytest.mark.parametrize("name", ["tsens_calcell_a", "tsens_calcell_b"])
def test_cell_ports_are_labelled_on_metal(name, monkeypatch):
    monkeypatch.chdir(ROOT)
    drawing = calcell.calcell(new_layout(), name)
    assert sorted(drawing.ports) == sorted(calcell.PORTS)
    assert all(port.layer == "met3" for ports in drawing.ports.values() for port in ports)


def test_cell_b_fits_its_slot(monkeypatch):
    monkeypatch.chdir(ROOT)
    frame = calcell.calcell(new_layout(), "tsens_calcell_b").bbox()
    assert frame.width <= SLOT[0] and frame.height <= SLOT[1]


def test_series_stack_is_folded_into_rows_of_six_between_dummies(monkeypatch):
    monkeypatch.chdir(ROOT)
    found = rows(fingers(calcell.calcell(new_layout(), "tsens_calcell_b")))
    stack = [row for row in found if any(finger.gate == "VCM" for finger in row)]
    gates = [[finger.gate for finger in row] for row in stack]
    assert gates == [["VSS"] + ["VCM"] * 6 + ["VSS"]] * 4
    assert all(row[0].ends == row[-1].ends == {"VSS"} for row in stack)
    # MN3S1 below, its sources on VSS; MN3 above, between n1 and mn3_s1
    sourced = [all("VSS" in finger.ends for finger in row[1:-1]) for row in stack]
    assert sourced == [True, True, False, False]
