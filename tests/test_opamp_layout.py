import re
from pathlib import Path

import pytest

from javrin import netlist, opamp
from javrin.cells import opamp as cell
from javrin.composites.matched import PatternError
from javrin.devices.mos import FINGER_MAX
from javrin.layout import new_layout

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["tsens_opamp", "tsens_buffer"]


def text_of(name):
    return (ROOT / "netlists" / f"{name}.spice").read_text()


def read(name):
    return netlist.parse(text_of(name))[name]


def edited(old, new, name="tsens_buffer"):
    text = text_of(name)
    assert old in text
    return netlist.parse(text.replace(old, new, 1))[name]


def without(prefix, name="tsens_buffer"):
    lines = [line for line in text_of(name).splitlines() if not line.startswith(prefix)]
    return netlist.parse("\n".join(lines))[name]


def line_of(prefix, name="tsens_buffer"):
    return next(line for line in text_of(name).splitlines() if line.startswith(prefix))


@pytest.mark.parametrize("name", CELLS)
def test_devices_join_their_fingers(name):
    subcircuit = read(name)
    parts = cell.devices(subcircuit)
    assert sorted(parts) == sorted(opamp.TOPOLOGY)
    fingers = [instance for instance in subcircuit.instances if cell.FINGER.match(instance.name)]
    assert sum(part.params.nf for part in parts.values()) == len(fingers)
    plus, minus = opamp.INPUTS[name]
    assert parts["M2"].nets == {"D": "x2", "G": minus, "S": "tail", "B": "VSS"}
    assert parts["M1"].nets["G"] == plus


@pytest.mark.parametrize("name", CELLS)
def test_passives_are_read(name):
    subcircuit = read(name)
    zero, (w, l, count) = cell.passives(subcircuit)
    resistor = subcircuit.instance("XRZ")
    capacitors = subcircuit.devices("cap_mim_m3_1")
    assert (zero.w, zero.l) == (0.69, resistor.number("l"))
    assert (w, l, count) == (capacitors[0].number("w"), capacitors[0].number("l"),
                             len(capacitors))


@pytest.mark.parametrize("old, new, message", [
    (" x2 OUT tail VSS", " x1 OUT tail VSS", "expected x2 OUT tail VSS"),
    ("XMC2_1 y2 vbc x2 VDD", "XMC2_1 y2 vbc x2 VSS", "expected y2 vbc x2 VDD"),
    ("XMP3_1 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt",
     "XMP3_1 vbp vbp VDD VDD sky130_fd_pr__nfet_01v8_lvt", "not pfet_01v8_lvt"),
    (" L=6 W=4 nf=1 m=1", " L=6 W=4.5 nf=1 m=1", "differ in W or L"),
    (" L=6 W=4 nf=1 m=1", " L=6 W=4 nf=1 m=2", "m must be 1"),
    (" L=6 W=4 nf=1 m=1", " L=6 W=4 nf=2 m=1", "nf = 2"),
])
def test_wrong_fingers_are_refused(old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        cell.devices(edited(old, new))


@pytest.mark.parametrize("prefix", ["XM5_", "XMC1_", "XMB4_"])
def test_missing_device_is_refused(prefix):
    with pytest.raises(netlist.NetlistError, match="expected"):
        cell.devices(without(prefix))


def test_unknown_device_is_refused():
    line = line_of("XM5_0")
    with pytest.raises(netlist.NetlistError, match="expected"):
        cell.devices(edited(line, f"{line}\n{line.replace('XM5_0', 'XM7_0')}"))


@pytest.mark.parametrize("old, new, message", [
    ("XRZ y1 cz VSS", "XRZ y1 OUT VSS", "expected cz y1 on VSS"),
    ("XRZ y1 cz VSS", "XRZ y1 cz VDD", "expected cz y1 on VSS"),
    ("XCC2 cz OUT", "XCC2 OUT cz", "expected cz \\(top\\) and OUT"),
    ("XCC2 cz OUT", "XCC2 cz y1", "expected cz \\(top\\) and OUT"),
    ("XCC3 cz OUT sky130_fd_pr__cap_mim_m3_1 W=24.5", "XCC3 cz OUT sky130_fd_pr__cap_mim_m3_1 W=24",
     "differ in size"),
    ("XCC1 cz OUT sky130_fd_pr__cap_mim_m3_1 W=24.5 L=30 m=1",
     "XCC1 cz OUT sky130_fd_pr__cap_mim_m3_1 W=24.5 L=30 m=2", "m must be 1"),
    ("XCC0 cz OUT sky130_fd_pr__cap_mim_m3_1", "XCC0 cz OUT sky130_fd_pr__cap_mim_m3_2",
     "no part of"),
])
def test_wrong_passives_are_refused(old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        cell.passives(edited(old, new))


def test_missing_resistor_is_refused():
    with pytest.raises(netlist.NetlistError, match="0 zero resistors"):
        cell.passives(without("XRZ"))


@pytest.mark.parametrize("columns, per_row, expected", [
    (2, 2, "AB/BA"), (4, 2, "AB/BA/AB/BA"), (4, 4, "ABBA/BAAB"), (8, 4, "ABBA/BAAB/ABBA/BAAB"),
])
def test_patterns_share_a_centre(columns, per_row, expected):
    assert cell.pattern(columns, per_row) == expected


@pytest.mark.parametrize("columns, per_row", [(3, 2), (2, 4), (3, 3)])
def test_patterns_without_a_common_centre_are_refused(columns, per_row):
    with pytest.raises(PatternError):
        cell.pattern(columns, per_row)


def test_finger_wider_than_the_generator_draws_is_refused(monkeypatch):
    wide = re.sub(r"^(XM[12]_\d+ .*) W=\S+ ", rf"\1 W={FINGER_MAX + 2:g} ", text_of("tsens_buffer"),
                  flags=re.MULTILINE)
    monkeypatch.setattr(netlist, "read_cell", lambda name: netlist.parse(wide)[name])
    with pytest.raises(ValueError, match="wider than"):
        cell.opamp_cell(new_layout(), "tsens_buffer")


DRAWN = ["tsens_buffer", "tsens_opamp"]


@pytest.mark.parametrize("name", DRAWN)
def test_cell_ports_are_labelled_on_metal(name, monkeypatch):
    monkeypatch.chdir(ROOT)
    drawing = cell.opamp_cell(new_layout(), name)
    assert sorted(drawing.ports) == sorted(port for port, _ in opamp.PORTS[name])
    assert all(port.layer == "met3" for ports in drawing.ports.values() for port in ports)
