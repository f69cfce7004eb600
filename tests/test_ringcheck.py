import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from javrin import ringcheck
from javrin.composites.rings import SPACE, TAP_WIDTH, guard_ring
from javrin.devices.mos import MosParams, mos
from javrin.layout import Box, new_drawing, new_layout, to_dbox, write_gds

ROOT = Path(__file__).resolve().parents[1]

# a diffusion 4 x 3 um inside each ring; the bottom side's tap runs along y = BOTTOM
INSIDE = Box(0.0, 0.0, 4.0, 3.0)
BOTTOM = round(-SPACE - TAP_WIDTH / 2, 4)
LAYERS = {"tap": (65, 44), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20)}


def ringed(tap_types=("p",), cuts=None, pitch=10.0, inside=INSIDE):
    """A flat cell with a ring for each tap type, side by side, and boxes cut out of named layers."""
    layout = new_layout()
    top = new_drawing(layout, "cell")
    for index, tap_type in enumerate(tap_types):
        box = inside.moved(index * pitch, 0.0)
        top.box("diff", box)
        ring = guard_ring(layout, f"ring{index}", box, tap_type)
        top.place(ring, 0.0, 0.0)
    top.cell.flatten(True)
    for layer, boxes in (cuts or {}).items():
        index = layout.layer(*LAYERS[layer])
        region = kdb.Region(top.cell.shapes(index))
        for box in boxes:
            region -= kdb.Region(to_dbox(box).to_itype(layout.dbu))
        top.cell.shapes(index).clear()
        top.cell.shapes(index).insert(region)
    return top


def write(drawing, tmp_path: Path) -> Path:
    path = tmp_path / "cell.gds"
    write_gds(drawing, str(path))
    return path


def check(drawing, tmp_path: Path, capsys, cell: str = "cell", options=()):
    code = ringcheck.main([*options, str(write(drawing, tmp_path)), cell])
    output = capsys.readouterr()
    return code, output.out, output.err


def places(line: str, layer: str) -> list[tuple[float, float]]:
    return [(float(x), float(y)) for x, y in
            re.findall(rf"{layer} gap at \(([-\d.]+), ([-\d.]+)\)", line)]


def across_bottom(x0: float, x1: float) -> Box:
    """A cut through the whole width of the bottom side, from x0 to x1."""
    return Box(x0, BOTTOM - 1.0, x1, BOTTOM + 1.0)


# closed rings

@pytest.mark.parametrize("tap_type, kind", [("p", "ptap"), ("n", "ntap")])
def test_closed_ring_passes(tmp_path, capsys, tap_type, kind):
    code, out, _ = check(ringed((tap_type,)), tmp_path, capsys)
    assert code == 0
    assert out == f"ring 1 ({kind}) closed\n"


def test_nested_rings_of_both_kinds(tmp_path, capsys):
    layout = new_layout()
    top = new_drawing(layout, "cell")
    top.box("diff", INSIDE)
    inner = guard_ring(layout, "inner", INSIDE, "p")
    outer = guard_ring(layout, "outer", inner.bbox(), "n")
    top.place(inner, 0.0, 0.0)
    top.place(outer, 0.0, 0.0)
    code, out, _ = check(top, tmp_path, capsys)
    assert code == 0
    assert sorted(out.splitlines()) == ["ring 1 (ntap) closed", "ring 2 (ptap) closed"]


# one gap: tap, li1 or met1 alone, then all three

@pytest.mark.parametrize("layers", [("tap",), ("li1",), ("met1",), ("tap", "li1", "met1")],
                         ids=["tap", "li1", "met1", "all"])
def test_gap_is_found_and_placed(tmp_path, capsys, layers):
    cuts = {layer: [across_bottom(1.5, 2.5)] for layer in layers}
    code, out, _ = check(ringed(cuts=cuts), tmp_path, capsys)
    assert code == 1
    assert out.startswith("ring 1 (ptap) open: ")
    for layer in ("tap", "li1", "met1"):
        found = places(out, layer)
        if layer in layers:
            assert len(found) == 1, out
            assert found[0][0] == pytest.approx(2.0, abs=0.01)
            assert found[0][1] == pytest.approx(BOTTOM, abs=0.2)
        else:
            assert found == [], out


@pytest.mark.parametrize("tap_type, kind, own, other",
                         [("p", "ptap", "psdm", "nsdm"), ("n", "ntap", "nsdm", "psdm")])
def test_stretch_of_the_other_implant_is_a_tap_gap(tmp_path, capsys, tap_type, kind, own, other):
    drawing = ringed((tap_type,), cuts={own: [across_bottom(1.5, 2.5)]})
    drawing.box(other, Box(1.5, BOTTOM - 0.33, 2.5, BOTTOM + 0.33))
    code, out, _ = check(drawing, tmp_path, capsys)
    assert code == 1
    assert out.startswith(f"ring 1 ({kind}) open: ")
    (x, y), = places(out, "tap")
    assert (x, y) == (pytest.approx(2.0, abs=0.01), pytest.approx(BOTTOM, abs=0.01))
    assert places(out, "li1") == places(out, "met1") == []


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_gap_round_a_narrow_inside(tmp_path, capsys, layer):
    # closing fills an inside narrower than the limit, so it bridges nothing across
    drawing = ringed(cuts={layer: [Box(-0.2, BOTTOM - 1.0, 0.2, BOTTOM + 1.0)]},
                     inside=Box(0.0, 0.0, 0.5, 0.5))
    code, out, _ = check(drawing, tmp_path, capsys)
    assert code == 1
    assert out.startswith("ring 1 (ptap) open: ")
    (x, y), = places(out, layer)
    assert (x, y) == (pytest.approx(0.0, abs=0.01), pytest.approx(BOTTOM, abs=0.01))


@pytest.mark.parametrize("layer", ["tap", "met1"])
def test_gap_in_a_corner(tmp_path, capsys, layer):
    corner = Box(-SPACE - 1.0, -SPACE - 1.0, -SPACE + 0.3, -SPACE + 0.3)
    code, out, _ = check(ringed(cuts={layer: [corner]}), tmp_path, capsys)
    assert code == 1
    (x, y), = places(out, layer)
    assert -SPACE - TAP_WIDTH - 0.5 < x < 0 and -SPACE - TAP_WIDTH - 0.5 < y < 0


def test_wide_metal_gap_is_placed(tmp_path, capsys):
    # wider than GAP_MAX, so closing does not bridge it
    code, out, _ = check(ringed(cuts={"li1": [across_bottom(0.5, 3.5)]}), tmp_path, capsys)
    assert code == 1
    (x, y), = places(out, "li1")
    assert x == pytest.approx(2.0, abs=0.01)


def test_missing_metal_is_named(tmp_path, capsys):
    code, out, _ = check(ringed(cuts={"met1": [Box(-20.0, -20.0, 20.0, 20.0)]}), tmp_path, capsys)
    assert code == 1
    assert out == "ring 1 (ptap) open: met1 missing\n"


def test_tap_cut_twice_is_one_open_ring(tmp_path, capsys):
    cuts = {"tap": [Box(-5.0, 1.0, 0.0, 2.0), Box(4.0, 1.0, 9.0, 2.0)]}
    code, out, _ = check(ringed(cuts=cuts), tmp_path, capsys)
    assert code == 1
    assert len(out.splitlines()) == 1
    assert sorted(x for x, _ in places(out, "tap")) == [
        pytest.approx(-SPACE - TAP_WIDTH / 2, abs=0.01),
        pytest.approx(4.0 + SPACE + TAP_WIDTH / 2, abs=0.01)]


# the limit of a tap gap, 2 um

def test_tap_gap_just_under_the_limit_is_an_open_ring(tmp_path, capsys):
    code, out, _ = check(ringed(cuts={"tap": [across_bottom(1.0, 1.0 + 1.99)]}), tmp_path, capsys)
    assert code == 1
    assert "tap gap at" in out


def test_tap_gap_just_over_the_limit_is_no_ring(tmp_path, capsys):
    code, out, err = check(ringed(cuts={"tap": [across_bottom(1.0, 1.0 + 2.01)]}), tmp_path,
                           capsys)
    assert code == 2
    assert "no guard ring" in err


# two rings, one open, in both orders

@pytest.mark.parametrize("open_index", [0, 1], ids=["open first", "open second"])
def test_one_open_ring_of_two_fails(tmp_path, capsys, open_index):
    cut = across_bottom(1.5, 2.5).moved(open_index * 10.0, 0.0)
    code, out, _ = check(ringed(("p", "p"), cuts={"met1": [cut]}), tmp_path, capsys)
    assert code == 1
    lines = out.splitlines()
    assert len(lines) == 2
    assert lines[open_index].startswith(f"ring {open_index + 1} (ptap) open: met1 gap at")
    assert lines[1 - open_index] == f"ring {2 - open_index} (ptap) closed"


# the count of rings, where one is cut past the limit in every layer

WIDE_CUT = {layer: [across_bottom(10.75, 13.25)] for layer in ("tap", "li1", "met1")}


def test_ring_cut_past_the_limit_is_not_counted(tmp_path, capsys):
    code, out, _ = check(ringed(("p", "p"), cuts=WIDE_CUT), tmp_path, capsys)
    assert (code, out) == (0, "ring 1 (ptap) closed\n")


def test_missing_ring_fails_the_count(tmp_path, capsys):
    code, out, _ = check(ringed(("p", "p"), cuts=WIDE_CUT), tmp_path, capsys,
                         options=["--rings", "2"])
    assert code == 1
    assert out.splitlines() == [
        "ring 1 (ptap) closed",
        "cell: found 1 ring, expected 2; a ring whose tap is open by more than 2 um is not found"]


def test_no_ring_found_fails_the_count(tmp_path, capsys):
    cuts = {layer: WIDE_CUT[layer] + [across_bottom(0.75, 3.25)] for layer in WIDE_CUT}
    code, out, err = check(ringed(("p", "p"), cuts=cuts), tmp_path, capsys,
                           options=["--rings", "2"])
    assert code == 1 and err == ""
    assert out.startswith("cell: found 0 rings, expected 2;") and "open" in out


@pytest.mark.parametrize("rings, code", [("2", 0), ("1", 1), ("3", 1)])
def test_count_of_closed_rings(tmp_path, capsys, rings, code):
    found, out, _ = check(ringed(("p", "n")), tmp_path, capsys, options=["--rings", rings])
    assert found == code
    assert ("found 2 rings, expected " + rings in out) == bool(code)


@pytest.mark.parametrize("rings", ["0", "-1", "two", "1.5", ""])
def test_bad_ring_count(tmp_path, capsys, rings):
    path = write(ringed(), tmp_path)
    with pytest.raises(SystemExit) as stopped:
        ringcheck.main(["--rings", rings, str(path), "cell"])
    assert stopped.value.code == 2
    assert "--rings" in capsys.readouterr().err


# what is not a ring

def test_mos_body_tie_is_no_ring(tmp_path, capsys):
    layout = new_layout()
    top = new_drawing(layout, "cell")
    for index, model in enumerate(("nfet_01v8_lvt", "pfet_01v8_lvt")):
        device = mos(layout, f"device{index}", MosParams(model, 1.0, 0.5, 2, 1))
        top.place(device, 0.0, index * 4.0)
    code, out, err = check(top, tmp_path, capsys)
    assert code == 2
    assert out == ""
    assert "no guard ring" in err


def test_ring_without_anything_inside_is_no_ring(tmp_path, capsys):
    layout = new_layout()
    top = new_drawing(layout, "cell")
    top.place(guard_ring(layout, "ring", INSIDE, "p"), 0.0, 0.0)
    code, _, err = check(top, tmp_path, capsys)
    assert code == 2
    assert "no guard ring" in err


def test_tie_inside_a_ring_is_not_counted(tmp_path, capsys):
    layout = new_layout()
    top = new_drawing(layout, "cell")
    device = mos(layout, "device", MosParams("nfet_01v8_lvt", 1.0, 0.5, 2, 1))
    top.place(device, 0.0, 0.0)
    top.place(guard_ring(layout, "ring", device.bbox(), "p"), 0.0, 0.0)
    code, out, _ = check(top, tmp_path, capsys)
    assert (code, out) == (0, "ring 1 (ptap) closed\n")


# missing or unreadable input

def test_missing_file(tmp_path, capsys):
    assert ringcheck.main([str(tmp_path / "absent.gds"), "cell"]) == 2
    assert "no layout file" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02"],
                         ids=["empty", "text", "cut short"])
def test_unreadable_file(tmp_path, capsys, content):
    path = tmp_path / "cell.gds"
    path.write_bytes(content)
    assert ringcheck.main([str(path), "cell"]) == 2
    assert "error" in capsys.readouterr().err


def test_missing_cell(tmp_path, capsys):
    code, out, err = check(ringed(), tmp_path, capsys, cell="other")
    assert code == 2
    assert "no cell other" in err


def test_command_line(tmp_path):
    path = write(ringed(cuts={"tap": [across_bottom(1.5, 2.5)]}), tmp_path)
    done = subprocess.run([sys.executable, "-m", "javrin.ringcheck", str(path), "cell"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "open" in done.stdout
    done = subprocess.run([sys.executable, "-m", "javrin.ringcheck", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    done = subprocess.run([sys.executable, "-m", "javrin.ringcheck", "--rings", "none", str(path),
                           "cell"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""
