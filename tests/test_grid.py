import itertools

import pytest

from javrin import tech
from javrin.devices import contacts
from javrin.devices.mos import MosParams, mos
from javrin.layout import Box, new_drawing, new_layout

STEP = round(tech.GRID / tech.DBU)


def off_grid(layout, cell) -> list[str]:
    faults = []
    for index in layout.layer_indexes():
        for item in cell.begin_shapes_rec(index):
            box = item.shape().bbox().transformed(item.trans())
            if any(value % STEP for value in (box.left, box.bottom, box.right, box.top)):
                faults.append(f"{layout.get_info(index)} {box}")
    return faults


# odd sizes on the 5 nm grid, which halve to 2.5 nm if a centre is not snapped
@pytest.mark.parametrize("model, w, l, nf", [
    (model, w, l, nf)
    for model, l_min in (("nfet_01v8_lvt", 0.15), ("pfet_01v8_lvt", 0.35))
    for w, l, nf in itertools.product([0.42, 0.455, 0.615, 2.905], [l_min, l_min + 0.005, 1.005], [1, 3])
])
def test_mos_on_grid(model, w, l, nf):
    layout = new_layout()
    drawing = mos(layout, "device", MosParams(model, w, l, nf))
    assert off_grid(layout, drawing.cell) == []


@pytest.mark.parametrize("width, height", [(0.5, 0.5), (0.505, 0.745), (1.235, 0.615)])
def test_via_stack_on_grid(width, height):
    layout = new_layout()
    drawing = new_drawing(layout, "stack")
    contacts.via_stack(drawing, "li1", "met4", Box(0.0, 0.0, width, height))
    assert off_grid(layout, drawing.cell) == []
