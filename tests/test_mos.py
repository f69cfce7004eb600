import math

import klayout.db as kdb
import pytest

from javrin.devices.mos import MosParams, SizeError, check, mos
from javrin.layout import new_layout

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

GDS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "met1": (68, 20),
    "met2": (69, 20),
}

L_MIN = {NFET: 0.15, PFET: 0.35}

# difftap.8 and difftap.10, in dbu
NWELL_ENCLOSURE = 180


def draw(params: MosParams):
    return mos(new_layout(), "device", params)


def region(drawing, layer: str) -> kdb.Region:
    index = drawing.layout.find_layer(*GDS[layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(drawing.cell.begin_shapes_rec(index))


def area(shapes: kdb.Region) -> float:
    return shapes.area() * 1e-6


def dbu_box(box) -> kdb.Box:
    return kdb.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(0.001)


def legal(model):
    l_min = L_MIN[model]
    return [
        MosParams(model, 0.42, l_min, 1, 0),
        MosParams(model, 10.0, 20.0, 1, 1),
        MosParams(model, 0.42, 20.0, 2, 0),
        MosParams(model, 10.0, l_min, 1, 0),
    ]


def illegal(model):
    l_min = L_MIN[model]
    cases = {
        "l below": MosParams(model, 1.0, round(l_min - 0.005, 3)),
        "w below": MosParams(model, 0.415, l_min),
        "l above": MosParams(model, 1.0, 20.005),
        "w above": MosParams(model, 10.005, l_min),
        "l off grid": MosParams(model, 1.0, round(l_min + 0.001, 3)),
        "w off grid": MosParams(model, 0.421, l_min),
        "l half grid": MosParams(model, 1.0, round(l_min + 0.0025, 4)),
        "nf 0": MosParams(model, 1.0, l_min, 0),
        "nf -1": MosParams(model, 1.0, l_min, -1),
        "nf float": MosParams(model, 1.0, l_min, 2.0),
        "dummies -1": MosParams(model, 1.0, l_min, 1, -1),
        "w bool": MosParams(model, True, l_min),
        "w string": MosParams(model, "1.0", l_min),
        "w none": MosParams(model, None, l_min),
        "l nan": MosParams(model, 1.0, math.nan),
    }
    return [pytest.param(params, id=f"{model}-{name}") for name, params in cases.items()]


# legal and illegal sizes

@pytest.mark.parametrize("params", legal(NFET) + legal(PFET), ids=str)
def test_legal_size_draws(params):
    assert check(params) is params
    drawing = draw(params)
    gate = region(drawing, "poly") & region(drawing, "diff")
    expected = (params.nf + 2 * params.dummies) * params.w * params.l
    assert area(gate) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("params", illegal(NFET) + illegal(PFET))
def test_illegal_size_is_refused(params):
    with pytest.raises(SizeError):
        check(params)
    layout = new_layout()
    with pytest.raises(SizeError):
        mos(layout, "device", params)
    assert layout.cells() == 0


def test_pfet_refuses_nfet_minimum_length():
    with pytest.raises(SizeError):
        check(MosParams(PFET, 1.0, 0.15))


def test_unknown_model_is_refused():
    with pytest.raises(SizeError, match="nokit_fet"):
        check(MosParams("nokit_fet", 1.0, 0.15))


# gate area and contacts

@pytest.mark.parametrize("model, w, l, nf, dummies, gate_area", [
    (NFET, 1.0, 0.15, 4, 1, 0.9),
    (NFET, 2.0, 0.3, 2, 0, 1.2),
    (PFET, 2.5, 0.5, 2, 2, 7.5),
    (PFET, 0.42, 0.35, 3, 1, 0.735),
])
def test_gate_area(model, w, l, nf, dummies, gate_area):
    drawing = draw(MosParams(model, w, l, nf, dummies))
    gate = region(drawing, "poly") & region(drawing, "diff")
    assert area(gate) == pytest.approx(gate_area, abs=1e-6)
    assert gate.count() == nf + 2 * dummies


# per column: floor((w - 0.12 - 0.17) / 0.34) + 1, so 3 for w = 1 and 7 for w = 2.5
@pytest.mark.parametrize("model, w, l, nf, dummies, columns, per_column, count", [
    (NFET, 1.0, 0.15, 4, 1, 5, 3, 15),
    (PFET, 2.5, 0.5, 2, 2, 3, 7, 21),
])
def test_licons_on_active_island(model, w, l, nf, dummies, columns, per_column, count):
    drawing = draw(MosParams(model, w, l, nf, dummies))
    diff = region(drawing, "diff")
    gate = region(drawing, "poly") & diff
    licon = region(drawing, "licon")

    islands = [kdb.Region(polygon) for polygon in diff.merged().each()]
    assert len(islands) == 1 + 2 * dummies
    active = max(islands, key=lambda island: gate.interacting(island).count())
    assert gate.interacting(active).count() == nf

    on_active = licon.interacting(active)
    assert on_active.count() == count
    assert licon.inside(active).count() == on_active.count()
    assert on_active.interacting(region(drawing, "poly")).is_empty()
    assert on_active.interacting(region(drawing, "tap")).is_empty()

    xs = sorted({polygon.bbox().left for polygon in on_active.each()})
    assert len(xs) == columns
    for x in xs:
        column = [polygon for polygon in on_active.each() if polygon.bbox().left == x]
        assert len(column) == per_column

    # dummy islands carry two columns each
    on_diff = licon.inside(diff).count()
    assert on_diff == (columns + 4 * dummies) * per_column


# wells and taps

@pytest.mark.parametrize("w, l, nf, dummies", [(0.42, 0.35, 1, 0), (2.5, 0.5, 2, 2), (10.0, 1.0, 3, 1)])
def test_pfet_well_encloses_diffusion(w, l, nf, dummies):
    drawing = draw(MosParams(PFET, w, l, nf, dummies))
    well = region(drawing, "nwell").merged()
    assert not well.is_empty()
    shapes = list(region(drawing, "diff").merged().each())
    shapes += list(region(drawing, "tap").merged().each())
    assert len(shapes) == 1 + 2 * dummies + 1
    for polygon in shapes:
        grown = kdb.Region(polygon.bbox().enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE))
        assert (grown - well).is_empty(), f"nwell encloses {polygon.bbox()} by less than 0.18 um"


@pytest.mark.parametrize("w, l, nf, dummies", [(0.42, 0.15, 1, 0), (2.5, 0.5, 2, 2)])
def test_nfet_has_no_well(w, l, nf, dummies):
    drawing = draw(MosParams(NFET, w, l, nf, dummies))
    assert region(drawing, "nwell").is_empty()
    assert not region(drawing, "tap").is_empty()


# ports

@pytest.mark.parametrize("params", [MosParams(NFET, 1.0, 0.15, 4, 1), MosParams(NFET, 0.42, 0.15, 1, 0),
                                    MosParams(PFET, 2.5, 0.5, 2, 2), MosParams(PFET, 0.42, 0.35, 1, 0)],
                         ids=str)
def test_ports_on_their_layers(params):
    drawing = draw(params)
    assert {name: [port.layer for port in ports] for name, ports in drawing.ports.items()} == {
        "D": ["met2"], "G": ["met1"], "S": ["met1"], "B": ["met1"]}
    for ports in drawing.ports.values():
        for port in ports:
            box = dbu_box(port.box)
            assert box.area() > 0
            assert (kdb.Region(box) - region(drawing, port.layer)).is_empty(), port
