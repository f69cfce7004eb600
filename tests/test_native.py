import math
from pathlib import Path

import klayout.db as kdb
import pytest

from javrin import primitives, tech
from javrin.devices import native_cells
from javrin.devices.mos import FINGER_MAX, FLAVOURS, MosParams, SizeError, check, mos
from javrin.layout import new_layout

from drawn_devices import fingers

ROOT = Path(__file__).resolve().parents[1]
NATIVE = "nfet_03v3_nvt"
FLAVOUR = FLAVOURS[NATIVE]
THICK = ("hvi", "lvid", "hvntm")


def region(drawing, layer: str) -> kdb.Region:
    info = tech.LAYERS[layer]
    index = drawing.layout.find_layer(info.gds, info.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(drawing.cell.begin_shapes_rec(index))


def dbu(value: float) -> int:
    return tech.dbu(value)


def encloses(outer: kdb.Region, inner: kdb.Region, margin: float) -> bool:
    return (inner.sized(dbu(margin)) - outer).is_empty()


LEGAL = [MosParams(NATIVE, w, l, nf, dummies)
         for w, l, nf, dummies in ((FLAVOUR.w_min, FLAVOUR.l_min, 1, 0),
                                   (FINGER_MAX, FLAVOUR.l_max, 1, 1),
                                   (2.0, FLAVOUR.l_min, 4, 1),
                                   (0.42, FLAVOUR.l_max, 3, 2))]


# markers that make Magic read nnfet

@pytest.mark.parametrize("params", LEGAL, ids=str)
def test_markers_cover_the_device(params):
    drawing = mos(new_layout(), "device", params)
    diff, tap, poly = region(drawing, "diff"), region(drawing, "tap"), region(drawing, "poly")
    gate = poly & diff
    assert gate.count() == params.nf + 2 * params.dummies
    assert gate.area() * 1e-6 == pytest.approx(gate.count() * params.w * params.l, abs=1e-6)

    assert encloses(region(drawing, "nsdm"), diff, tech.RULES["nsdm.enclosure"])
    assert encloses(region(drawing, "lvtn"), gate, tech.RULES["lvtn.4b"])
    assert encloses(region(drawing, "lvid"), gate, tech.RULES["lvid.enclosure"])
    assert encloses(region(drawing, "hvntm"), diff, tech.RULES["hvntm.enclosure"])

    # the tie sits inside the thick-oxide marker with the islands, and clear of hvntm
    hvi = region(drawing, "hvi")
    assert encloses(hvi, diff + tap, tech.RULES["hvi.enclosure"])
    assert hvi.merged().count() == 1
    assert (tap.sized(dbu(tech.RULES["hvntm.enclosure"]) - 1) & region(drawing, "hvntm")).is_empty()

    for layer in ("hvi", "hvntm"):
        shapes = region(drawing, layer).merged()
        assert shapes.width_check(dbu(tech.WIDTH[layer])).is_empty(), layer


@pytest.mark.parametrize("model", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_thin_devices_carry_no_thick_marker(model):
    drawing = mos(new_layout(), "device", MosParams(model, 1.0, 0.5, 2, 1))
    for layer in THICK:
        assert region(drawing, layer).is_empty(), layer


# legal sizes

def test_range_is_the_model_bins():
    assert (FLAVOUR.l_min, FLAVOUR.l_max, FLAVOUR.w_min) == (0.5, 0.9, 0.42)
    assert FLAVOUR.channel == "n" and FLAVOUR.thick_oxide


@pytest.mark.parametrize("w, l, nf", [
    (1.0, 0.495, 1),
    (1.0, 0.905, 1),
    (1.0, 0.15, 1),
    (1.0, 1.0, 1),
    (0.415, 0.5, 1),
    (FINGER_MAX + 0.005, 0.5, 1),
    (1.0, 0.502, 1),
    (1.0, 0.5, 0),
    (1.0, math.nan, 1),
], ids=["l below", "l above", "l of the lvt", "l far above", "w below", "w above", "l off grid",
        "nf 0", "l nan"])
def test_illegal_size_is_refused(w, l, nf):
    params = MosParams(NATIVE, w, l, nf)
    with pytest.raises(SizeError, match=NATIVE):
        check(params)
    layout = new_layout()
    with pytest.raises(SizeError):
        mos(layout, "device", params)
    assert layout.cells() == 0


# the test cells

@pytest.mark.parametrize("name, length", [("prim_nfet_03v3_nvt_short", FLAVOUR.l_min),
                                          ("prim_nfet_03v3_nvt_long", FLAVOUR.l_max)])
def test_test_cell_from_its_schematic(monkeypatch, name, length):
    monkeypatch.chdir(ROOT)
    assert name in primitives.BUILDERS
    drawing = native_cells.CELLS[name](new_layout())
    assert set(drawing.ports) == {"D", "G", "S", "B"}
    gate = region(drawing, "poly") & region(drawing, "diff")
    assert gate.area() * 1e-6 == pytest.approx(6 * 2.0 * length, abs=1e-6)

    found = fingers(drawing)
    working = [finger for finger in found if finger.gate == "G"]
    dummies = [finger for finger in found if finger.gate == "B"]
    assert len(found) == 6 and len(working) == 4 and len(dummies) == 2
    assert all(finger.ends == {"D", "S"} for finger in working)
    assert all(finger.ends == {"B"} for finger in dummies)
