from pathlib import Path

import pytest

from javrin import netlist
from javrin.composites import resistor_cells
from javrin.layout import new_layout

ROOT = Path(__file__).resolve().parents[1]
MODEL = "sky130_fd_pr__res_xhigh_po"


def test_committed_schematics_are_the_generators():
    for cell, text in resistor_cells.schematics().items():
        assert (ROOT / "xschem" / f"{cell}.sch").read_text() == text, cell


def build(tmp_path, monkeypatch, cell: str, ports: str, lines):
    monkeypatch.setattr(netlist, "NETLISTS", tmp_path)
    (tmp_path / f"{cell}.spice").write_text("\n".join([f".subckt {cell} {ports}", *lines,
                                                       ".ends", ""]))
    return resistor_cells.CELLS[cell](new_layout())


def unit(name: str, first: str, second: str, body: str = "VSS", l: float = 20) -> str:
    return f"X{name} {first} {second} {body} {MODEL}_1p41 L={l} mult=1 m=1"


ARRAY = [unit("RA1", "A2", "A1"), unit("RA2", "A1", "A2"), unit("RB1", "BM", "B1"),
         unit("RB2", "B2", "BM"), unit("RD1", "VSS", "VSS"), unit("RD2", "VSS", "VSS")]


def test_array_from_a_netlist_in_any_order(tmp_path, monkeypatch):
    drawing = build(tmp_path, monkeypatch, "prim_res_array", "A1 A2 B1 B2 VSS", ARRAY[::-1])
    assert sorted(drawing.ports) == ["A1", "A2", "B1", "B2", "VSS"]


@pytest.mark.parametrize("lines, message", [
    (ARRAY[:1] + ARRAY[2:], "resistor A has 1"),
    (ARRAY + [unit("RB3", "B2", "BX")], "besides the resistors"),
    (ARRAY[:4] + ARRAY[5:], "one dummy at each end"),
    (ARRAY + [unit("RD3", "VSS", "VSS")], "one dummy at each end"),
    (ARRAY[:3] + [unit("RB2", "B2", "BM", "B2")] + ARRAY[4:], "substrate VSS"),
    (ARRAY[:5] + [unit("RD2", "VSS", "VSS", l=21)], "every segment is 1.41 x 20"),
    (ARRAY[:5] + ["XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1"], "no res_xhigh_po"),
])
def test_array_netlist_refused(tmp_path, monkeypatch, lines, message):
    with pytest.raises(netlist.NetlistError, match=message):
        build(tmp_path, monkeypatch, "prim_res_array", "A1 A2 B1 B2 VSS", lines)


@pytest.mark.parametrize("cell, lines, message", [
    ("prim_res_xhigh_po_min", [unit("R1", "M", "P", "B"), unit("R2", "M", "P", "B")],
     "one segment"),
    ("prim_res_xhigh_po_min", [unit("R1", "M", "Q", "B")], "one segment"),
    ("prim_res_xhigh_po_chain", [unit("R1", "N1", "P", "B"), unit("R2", "M", "N2", "B")],
     "0 segments end on net N1"),
    ("prim_res_xhigh_po_chain", [unit("R1", "M", "P", "B"), unit("R2", "N1", "N2", "B")],
     "every segment is in the chain"),
    ("prim_res_xhigh_po_chain", [unit("R1", "M", "P", "VSS")], "on substrate B"),
])
def test_two_terminal_netlist_refused(tmp_path, monkeypatch, cell, lines, message):
    with pytest.raises(netlist.NetlistError, match=message):
        build(tmp_path, monkeypatch, cell, "P M B", lines)
