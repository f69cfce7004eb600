import klayout.db as kdb
import pytest

from javrin import gdsdiff
from javrin.layout import LayoutReadError


def write(path, boxes, labels=(), top="cell"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(kdb.Box(*box))
    for (layer, datatype), text, x, y in labels:
        cell.shapes(layout.layer(layer, datatype)).insert(kdb.Text(text, x, y))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


MET1 = (68, 20)
POLY = (66, 20)


def test_one_shape_drawn_as_two_is_the_same(tmp_path):
    first = write(tmp_path / "a" / "c.gds", [(MET1, (0, 0, 1000, 500))])
    second = write(tmp_path / "b" / "c.gds", [(MET1, (0, 0, 500, 500)), (MET1, (500, 0, 1000, 500))])
    assert gdsdiff.differences(first, second) == []


@pytest.mark.parametrize("order", [0, 1])
def test_a_shape_one_grid_step_longer_differs_in_either_order(tmp_path, order):
    paths = [write(tmp_path / "a" / "c.gds", [(POLY, (0, 0, 150, 1000))]),
             write(tmp_path / "b" / "c.gds", [(POLY, (0, 0, 150, 1005))])]
    found = gdsdiff.differences(paths[order], paths[1 - order])
    assert found == ["layer 66/20: 1 shapes in the XOR"]


def test_a_shape_on_another_layer_differs(tmp_path):
    first = write(tmp_path / "a" / "c.gds", [(MET1, (0, 0, 100, 100))])
    second = write(tmp_path / "b" / "c.gds", [((69, 20), (0, 0, 100, 100))])
    assert len(gdsdiff.differences(first, second)) == 2


def test_a_moved_label_differs(tmp_path):
    box = [(MET1, (0, 0, 1000, 500))]
    first = write(tmp_path / "a" / "c.gds", box, [((68, 5), "D", 100, 100)])
    second = write(tmp_path / "b" / "c.gds", box, [((68, 5), "D", 100, 105)])
    found = gdsdiff.differences(first, second)
    assert len(found) == 2 and all(line.startswith("label D") for line in found)


def test_a_renamed_top_cell_differs(tmp_path):
    box = [(MET1, (0, 0, 10, 10))]
    first = write(tmp_path / "a" / "c.gds", box, top="one")
    second = write(tmp_path / "b" / "c.gds", box, top="two")
    assert gdsdiff.differences(first, second)[0].startswith("top cell one")


def test_a_missing_or_garbled_layout_fails(tmp_path):
    first = write(tmp_path / "a" / "c.gds", [(MET1, (0, 0, 10, 10))])
    with pytest.raises(LayoutReadError, match="no layout"):
        gdsdiff.differences(first, tmp_path / "b" / "c.gds")
    garbled = tmp_path / "b" / "c.gds"
    garbled.parent.mkdir()
    garbled.write_bytes(b"not a layout")
    with pytest.raises(LayoutReadError):
        gdsdiff.differences(first, garbled)


def test_main_reports_each_cell_and_fails_on_a_difference(tmp_path, capsys):
    write(tmp_path / "a" / "x.gds", [(MET1, (0, 0, 10, 10))])
    write(tmp_path / "a" / "y.gds", [(MET1, (0, 0, 10, 10))])
    write(tmp_path / "b" / "x.gds", [(MET1, (0, 0, 10, 10))])
    write(tmp_path / "b" / "y.gds", [(MET1, (0, 0, 10, 20))])
    assert gdsdiff.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 1
    assert capsys.readouterr().out.splitlines()[:2] == ["x: same", "y: differs"]
    assert gdsdiff.main([str(tmp_path / "a"), str(tmp_path / "a")]) == 0
    assert gdsdiff.main([str(tmp_path / "empty"), str(tmp_path / "a")]) == 2
