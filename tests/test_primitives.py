from pathlib import Path

import klayout.db as kdb
import pytest

from javrin import netlist, primitives
from javrin.devices import mos_cells
from javrin.devices.mos import MosParams
from javrin.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def subcircuit(*lines: str) -> str:
    return "\n".join([".subckt cell D G S B", *lines, ".ends", ""])


def device(name: str, nets: str = "D G S B", w: str = "1", l: str = "0.15",
           extra: str = "nf=1 m=1", model: str = NFET) -> str:
    return f"{name} {nets} {model} L={l} W={w} {extra}"


def params(text: str, model: str = "nfet_01v8_lvt") -> MosParams:
    return mos_cells.device_params(netlist.parse(text)["cell"], model)


# schematic to device parameters

def test_fingers_and_dummies():
    text = subcircuit(
        device("XM1"), device("XM2"), device("XM3"), device("XM4"),
        device("XM5", "B B B B"), device("XM6", "B B B B"),
    )
    assert params(text) == MosParams("nfet_01v8_lvt", 1.0, 0.15, 4, 1)


def test_pfet_without_dummies():
    text = subcircuit(device("XM1", w="2.5", l="0.5", model=PFET),
                      device("XM2", w="2.5", l="0.5", model=PFET))
    assert params(text, "pfet_01v8_lvt") == MosParams("pfet_01v8_lvt", 2.5, 0.5, 2, 0)


def test_continuation_lines_are_joined():
    text = "\n".join([
        ".subckt cell D G S B",
        f"XM1 D G S B {NFET}",
        "+ L=0.15 W=1",
        "+ nf=1 m=1",
        device("XM2", "B B B B"),
        device("XM3", "B B B B"),
        ".ends",
    ])
    assert params(text) == MosParams("nfet_01v8_lvt", 1.0, 0.15, 1, 1)


REFUSED = [
    ("nf on an instance", "XM1: nf = 4", subcircuit(device("XM1", extra="nf=4 m=1"))),
    ("nf on a dummy", "XM2: nf = 2",
     subcircuit(device("XM1"), device("XM2", "B B B B", extra="nf=2 m=1"), device("XM3", "B B B B"))),
    ("m 2", "XM2: m must be 1", subcircuit(device("XM1"), device("XM2", extra="nf=1 m=2"))),
    ("one dummy", "found 1", subcircuit(device("XM1"), device("XM2"), device("XM3", "B B B B"))),
    ("three dummies", "found 3",
     subcircuit(device("XM1"), *(device(f"XM{index}", "B B B B") for index in (2, 3, 4)))),
    ("first finger wider", "XM2: every finger",
     subcircuit(device("XM1", w="2"), device("XM2"), device("XM3"))),
    ("last finger wider", "XM3: every finger",
     subcircuit(device("XM1"), device("XM2"), device("XM3", w="2"))),
    ("finger longer", "XM2: every finger", subcircuit(device("XM1"), device("XM2", l="0.3"))),
    ("dummy narrower", "XM2: every finger",
     subcircuit(device("XM1"), device("XM2", "B B B B", w="0.5"), device("XM3", "B B B B", w="0.5"))),
    ("finger on other nets", "XM2: fingers", subcircuit(device("XM1"), device("XM2", "D G S2 B"))),
    ("resistor instance", "other than",
     subcircuit(device("XM1"), "XR1 D S B sky130_fd_pr__res_xhigh_po_0p35 L=3.5 mult=1 m=1")),
    ("pfet in nfet cell", "other than", subcircuit(device("XM1"), device("XM2", model=PFET))),
    ("only pfets", "other than", subcircuit(device("XM1", model=PFET))),
    ("empty", "no working", subcircuit()),
    ("only dummies", "no working", subcircuit(device("XM1", "B B B B"), device("XM2", "B B B B"))),
    ("nf missing", "no nf", subcircuit(device("XM1", extra="m=1"))),
    ("w not a number", "not a number", subcircuit(device("XM1", w="wide"))),
]


@pytest.mark.parametrize("reason, text", [pytest.param(reason, text, id=name)
                                          for name, reason, text in REFUSED])
def test_schematic_is_refused(reason, text):
    with pytest.raises(NetlistError, match=reason):
        params(text)


@pytest.mark.parametrize("text", [
    "+ L=0.15 W=1\n" + subcircuit(device("XM1")),
    subcircuit(device("XM1"), "R1 D S 1k"),
    subcircuit(device("XM1"), "M1 D G S B nmos L=0.15u W=1u"),
    ".subckt cell D G S B\n" + device("XM1") + "\n",
    ".ends\n",
    ".subckt cell D G S B\n.subckt inner A\n.ends\n.ends\n",
    subcircuit("XM1 D"),
], ids=["continuation first", "resistor element", "mos element", "no ends", "ends alone",
        "nested subckt", "short instance"])
def test_garbled_netlist_is_refused(text):
    with pytest.raises(NetlistError):
        netlist.parse(text)


# reading and normalising

def test_read_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        netlist.read(tmp_path / "absent.spice")


def test_read_without_named_subckt(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(subcircuit(device("XM1")))
    assert netlist.read(path).name == "cell"
    with pytest.raises(NetlistError, match="other"):
        netlist.read(path, "other")
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(subcircuit(device("XM1")))
    with pytest.raises(NetlistError):
        netlist.read(renamed)


XSCHEM = """** sch_path: /home/designer/javrin/xschem/prim_nfet_01v8_lvt.sch
.subckt prim_nfet_01v8_lvt D G S B
*.PININFO D:B G:I S:B B:B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
.ends
"""


def test_normalise_drops_schematic_path():
    text = netlist.normalise(XSCHEM, "xschem/prim_nfet_01v8_lvt.sch")
    lines = text.splitlines()
    assert lines[0].startswith("** generated by xschem from xschem/prim_nfet_01v8_lvt.sch")
    assert not any("sch_path" in line or "/home" in line for line in lines)
    assert lines[1:] == XSCHEM.splitlines()[1:]
    assert text.endswith(".ends\n")
    assert netlist.parse(text)["prim_nfet_01v8_lvt"].instance("XM1").model == NFET


@pytest.mark.parametrize("line", [
    "XM1 D G S B /home/designer/models/nfet L=0.15 W=1 nf=1 m=1",
    ".include /home/designer/models/nfet.pm3.spice",
    ".lib '/home/designer/models/sky130.lib.spice' tt",
])
def test_normalise_refuses_absolute_path(line):
    with pytest.raises(NetlistError, match="absolute path"):
        netlist.normalise(XSCHEM.replace("*.PININFO D:B G:I S:B B:B", line), "xschem/x.sch")


# test cells from the committed netlists

MOS_LABELS = {"D": 69, "G": 68, "S": 68, "B": 68}
STACK_LABELS = {"D": 71, "G": 71, "S": 71, "B": 71}
MATCHED_LABELS = {
    "prim_nmirror_1to2": {"IN": 68, "OUT": 69, "S": 68, "B": 68},
    "prim_ncc_pair": dict.fromkeys(["DA", "GA", "DB", "GB", "S", "B"], 70),
    "prim_cap_mim": {"TOP": 71, "BOTTOM": 70},
    "prim_res_xhigh_po_min": dict.fromkeys(["P", "M", "B"], 68),
    "prim_res_xhigh_po_chain": dict.fromkeys(["P", "M", "B"], 68),
    "prim_res_array": dict.fromkeys(["A1", "A2", "B1", "B2", "VSS"], 68),
}


def test_three_test_cells_are_built():
    assert {"prim_nfet_01v8_lvt", "prim_pfet_01v8_lvt", "prim_via_stack"} <= set(primitives.BUILDERS)


@pytest.mark.parametrize("name", sorted(primitives.BUILDERS))
def test_build_writes_labelled_cell(name, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = primitives.build(name, tmp_path / "gds")
    assert path == tmp_path / "gds" / f"{name}.gds"

    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == [name]
    top = tops[0]

    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((info.layer, info.datatype,
                                                                 shape.text.trans.disp))
    assert sorted(labels) == sorted(netlist.read(ROOT / "netlists" / f"{name}.spice", name).ports)
    for text, placed in labels.items():
        assert len(placed) == 1, f"{text}: {placed}"
        layer, datatype, point = placed[0]
        assert 67 <= layer <= 71 and datatype == 5, f"{text} on {layer}/{datatype}"
        expected = MATCHED_LABELS.get(name, STACK_LABELS if "via_stack" in name else MOS_LABELS)
        assert layer == expected[text], f"{text} on {layer}/{datatype}"
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(layer, 20)))
        spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert (spot - metal).is_empty(), f"{text} at {point} is not on {layer}/20"
