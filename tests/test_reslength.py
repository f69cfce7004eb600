import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from javrin import primitives, reslength
from javrin.devices import contacts
from javrin.devices.capacitor import cap_mim_m3_1
from javrin.devices.resistor import HEAD, Segment, chain, draw_segment, head_to_met1, implants
from javrin.layout import Box, new_drawing, new_layout, write_gds

ROOT = Path(__file__).resolve().parents[1]
MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
PITCH = 3.0


def layout_of(bodies, name: str = "cell", unlabelled=()):
    """A flat cell of vertical bodies side by side, each (w, l, bottom net, top net).

    A net's first head carries its label, unless the net is unlabelled; a
    later head of the same net is joined to it by one met1 box over both,
    and whatever lies between.
    """
    top = new_drawing(new_layout(), name)
    first = {}
    for index, (w, l, bottom, upper) in enumerate(bodies):
        x = index * PITCH
        low, high = draw_segment(top, Segment(w, l), x, 0.0)
        implants(top, Box(x, -HEAD, x + w, l + HEAD))
        for net, head in ((bottom, low), (upper, high)):
            box = head_to_met1(top, head)
            if net is None:
                continue
            if net in first:
                top.box("met1", first[net].union(box))
            else:
                first[net] = box
                if net not in unlabelled:
                    top.port(net, "met1", box)
    top.label_ports()
    return top


def subcircuit(ports: str, lines, name: str = "cell") -> str:
    return "\n".join([f".subckt {name} {ports}", *lines, ".ends", ""])


def resistor(name: str, first: str, second: str, l: float, model: str = MODEL,
             extra: str = "") -> str:
    return f"X{name} {first} {second} B {model} L={l} mult=1 m=1 {extra}".rstrip()


def check(tmp_path, capsys, drawing, text: str, cell: str = "cell"):
    gds = tmp_path / "cell.gds"
    write_gds(drawing, str(gds))
    spice = tmp_path / "cell.spice"
    spice.write_text(text)
    code = reslength.main([str(gds), str(spice), cell])
    output = capsys.readouterr()
    return code, output.out, output.err


def differing(out: str) -> list[str]:
    return [line.split()[0] for line in out.splitlines() if "differs" in line]


# a drawing that matches

def test_matching_segment_passes(tmp_path, capsys):
    code, out, _ = check(tmp_path, capsys, layout_of([(0.35, 3.5, "P", "M")]),
                         subcircuit("P M B", [resistor("R1", "M", "P", 3.5)]))
    assert code == 0
    assert out.splitlines() == ["XR1 M P: drawn L 3.5 W 0.35, netlist L 3.5 W 0.35",
                                "1 resistors, 0 differ by more than 0.01 um"]


# the limit, in L and in W, either side

@pytest.mark.parametrize("drawn, code", [(3.51, 0), (3.49, 0), (3.515, 1), (3.485, 1)])
def test_length_limit(tmp_path, capsys, drawn, code):
    found, out, _ = check(tmp_path, capsys, layout_of([(0.35, drawn, "P", "M")]),
                          subcircuit("P M B", [resistor("R1", "P", "M", 3.5)]))
    assert found == code
    assert differing(out) == (["XR1"] if code else [])


@pytest.mark.parametrize("drawn, code", [(0.70, 0), (0.68, 0), (0.705, 1), (0.675, 1)])
def test_width_limit(tmp_path, capsys, drawn, code):
    line = resistor("R1", "P", "M", 3.5, "sky130_fd_pr__res_xhigh_po_0p69")
    found, out, _ = check(tmp_path, capsys, layout_of([(drawn, 3.5, "P", "M")]),
                          subcircuit("P M B", [line]))
    assert found == code
    assert differing(out) == (["XR1"] if code else [])


def test_generic_model_takes_its_width(tmp_path, capsys):
    text = subcircuit("P M B", [resistor("R1", "P", "M", 3.5, "sky130_fd_pr__res_xhigh_po",
                                         "W=0.69")])
    code, out, _ = check(tmp_path, capsys, layout_of([(0.35, 3.5, "P", "M")]), text)
    assert code == 1 and "netlist L 3.5 W 0.69" in out


# two resistors, one wrong, in both orders; and two wrong at once

@pytest.mark.parametrize("wrong", [0, 1])
def test_one_of_two_resistors_differs(tmp_path, capsys, wrong):
    lengths = [5.0, 5.0]
    lengths[wrong] = 5.1
    drawing = layout_of([(0.35, lengths[0], "P1", "M1"), (0.35, lengths[1], "P2", "M2")])
    text = subcircuit("P1 M1 P2 M2 B", [resistor("R1", "P1", "M1", 5.0),
                                        resistor("R2", "P2", "M2", 5.0)])
    code, out, _ = check(tmp_path, capsys, drawing, text)
    assert code == 1
    assert differing(out) == [f"XR{wrong + 1}"]
    assert out.splitlines()[-1] == "2 resistors, 1 differ by more than 0.01 um"


def test_swapped_lengths_both_differ(tmp_path, capsys):
    drawing = layout_of([(0.35, 10.0, "P1", "M1"), (0.35, 5.0, "P2", "M2")])
    text = subcircuit("P1 M1 P2 M2 B", [resistor("R1", "P1", "M1", 5.0),
                                        resistor("R2", "P2", "M2", 10.0)])
    code, out, _ = check(tmp_path, capsys, drawing, text)
    assert code == 1 and differing(out) == ["XR1", "XR2"]


# pairing

@pytest.mark.parametrize("drawn", [(5.0, 10.0), (10.0, 5.0)])
def test_parallel_resistors_pair_by_length(tmp_path, capsys, drawn):
    drawing = layout_of([(0.35, drawn[0], "P", "M"), (0.35, drawn[1], "P", "M")])
    text = subcircuit("P M B", [resistor("R1", "P", "M", 10.0), resistor("R2", "M", "P", 5.0)])
    code, out, _ = check(tmp_path, capsys, drawing, text)
    assert code == 0, out


def chain_cell(count: int = 3):
    drawing = chain(new_layout(), "cell", Segment(0.35, 2.0), count)
    drawing.label_ports()
    return drawing


def chain_netlist(lengths) -> str:
    nets = ["P"] + [f"N{index}" for index in range(1, len(lengths))] + ["M"]
    return subcircuit("P M B", [resistor(f"R{index + 1}", nets[index + 1], nets[index], l)
                                for index, l in enumerate(lengths)])


def test_chain_is_followed_from_its_labelled_ends(tmp_path, capsys):
    code, out, _ = check(tmp_path, capsys, chain_cell(), chain_netlist([2.0, 2.0, 2.0]))
    assert code == 0, out
    assert len(out.splitlines()) == 4


@pytest.mark.parametrize("wrong", [0, 1, 2])
def test_chain_names_the_segment_that_differs(tmp_path, capsys, wrong):
    lengths = [2.0, 2.0, 2.0]
    lengths[wrong] = 2.5
    code, out, _ = check(tmp_path, capsys, chain_cell(), chain_netlist(lengths))
    assert code == 1 and differing(out) == [f"XR{wrong + 1}"]


def test_subcircuits_are_flattened(tmp_path, capsys):
    text = "\n".join([
        subcircuit("A C S", [resistor("R1", "A", "C", 3.5).replace(" B ", " S ")], "leg"),
        subcircuit("P M B", ["Xleft P M B leg"]),
    ])
    code, out, _ = check(tmp_path, capsys, layout_of([(0.35, 3.5, "P", "M")]), text)
    assert code == 0 and out.startswith("Xleft/XR1 P M:")


@pytest.mark.parametrize("nets", ["P M", "P M B B"])
def test_subcircuit_with_the_wrong_net_count(tmp_path, capsys, nets):
    text = "\n".join([
        subcircuit("A C S", [resistor("R1", "A", "C", 3.5).replace(" B ", " S ")], "leg"),
        subcircuit("P M B", [f"Xleft {nets} leg"]),
    ])
    code, out, err = check(tmp_path, capsys, layout_of([(0.35, 3.5, "P", "M")]), text)
    assert code == 2 and out == ""
    assert f"Xleft: {len(nets.split())} nets on leg, which has 3 ports" in err


def test_branches_to_unlabelled_nets_are_not_guessed(tmp_path, capsys):
    # two chains from P to M in the netlist, whose middles the layout joins into one net
    drawing = layout_of([(0.35, 3.5, "P", "X"), (0.35, 3.5, "P", "X"),
                         (0.35, 3.5, "M", "X"), (0.35, 3.5, "M", "X")], unlabelled={"X"})
    text = subcircuit("P M B", [resistor("R1", "P", "N1", 3.5), resistor("R2", "N1", "M", 3.5),
                                resistor("R3", "P", "N2", 3.5), resistor("R4", "N2", "M", 3.5)])
    code, out, err = check(tmp_path, capsys, drawing, text)
    assert code == 2 and out == ""
    assert err.startswith("error: cannot pair XR1 (P N1), XR2 (N1 M), XR3 (P N2), XR4 (N2 M), ")
    assert err.count("the body at") == 4


def test_capacitor_keeps_its_plates_apart(tmp_path, capsys):
    # the resistor's top end on a MIM's met4 plate, whose met3 plate carries another label
    drawing = layout_of([(0.35, 3.5, "P", "M")])
    plates = drawing.place(cap_mim_m3_1(drawing.layout, "mim", 5.0, 5.0), 3.0, 0.0)
    head = drawing.ports["M"][0].box
    side = contacts.stack_footprint("met1", "met4")
    stack = Box(head.x0, head.y0, head.x0 + side, head.y0 + side)
    contacts.via_stack(drawing, "met1", "met4", stack)
    drawing.rect("met4", stack.x0, stack.y0, plates["TOP"][0].box.x0 + 1.0, stack.y1)
    bottom = plates["BOTTOM"][0].box
    drawing.cell.shapes(drawing.layer_index("met3", "label")).insert(
        kdb.DText("Q", *bottom.center))
    text = subcircuit("P M Q B", [resistor("R1", "P", "M", 3.5),
                                  "XC1 M Q sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1"])
    code, out, err = check(tmp_path, capsys, drawing, text)
    assert code == 0, err
    assert "XR1 P M: drawn L 3.5 W 0.35" in out


def test_horizontal_body_is_measured_along_its_heads(tmp_path, capsys):
    inner = layout_of([(0.35, 3.5, None, None)], "inner")
    top = new_drawing(inner.layout, "cell")
    rotation = kdb.DTrans(kdb.DTrans.R90, kdb.DVector(0, 0))
    top.cell.insert(kdb.DCellInstArray(inner.cell.cell_index(), rotation))
    for name, y in (("P", -1.0), ("M", 4.5)):
        point = rotation * kdb.DPoint(0.175, y)
        top.cell.shapes(top.layer_index("met1", "label")).insert(kdb.DText(name, point.x, point.y))
    code, out, _ = check(tmp_path, capsys, top, subcircuit("P M B", [resistor("R1", "P", "M", 3.5)]))
    assert code == 0, out
    assert "drawn L 3.5 W 0.35" in out


# what cannot be paired or measured

@pytest.mark.parametrize("bodies, lines, message", [
    ([(0.35, 3.5, "P", "M")], [resistor("R1", "P", "M", 3.5), resistor("R2", "P", "M", 3.5)],
     "2 resistors in the netlist and 1 drawn"),
    ([(0.35, 3.5, "P", "M"), (0.35, 3.5, None, None)], [resistor("R1", "P", "M", 3.5)],
     "cannot pair the body at"),
    ([(0.35, 3.5, "P", "M")], [resistor("R1", "P", "M", 3.5), resistor("R2", "Q", "N", 3.5)],
     "cannot pair XR2"),
    ([(0.35, 3.5, "P", "M")], [resistor("R1", "P", "Q", 3.5)], "cannot pair XR1"),
    ([], ["XM1 P M B B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1"], "holds no res_xhigh_po"),
])
def test_unpairable(tmp_path, capsys, bodies, lines, message):
    drawing = layout_of(bodies) if bodies else new_drawing(new_layout(), "cell")
    code, out, err = check(tmp_path, capsys, drawing, subcircuit("P M Q N B", lines))
    assert code == 2 and out == ""
    assert message in err


def test_bent_body_cannot_be_measured(tmp_path, capsys):
    drawing = layout_of([(0.35, 3.5, "P", "M")])
    drawing.rect("poly", 0.35, 1.0, 2.0, 1.35)
    drawing.rect("polyres", 0.35, 1.0, 2.0, 1.35)
    code, _, err = check(tmp_path, capsys, drawing,
                         subcircuit("P M B", [resistor("R1", "P", "M", 3.5)]))
    assert code == 2 and "not a rectangle" in err


def test_poly_body_without_urpm_is_no_resistor(tmp_path, capsys):
    drawing = layout_of([(0.35, 3.5, "P", "M")])
    drawing.cell.shapes(drawing.layer_index("urpm")).clear()
    code, out, err = check(tmp_path, capsys, drawing,
                           subcircuit("P M B", [resistor("R1", "P", "M", 3.5)]))
    assert code == 2 and out == ""
    assert "cannot pair XR1 (P M)" in err and "the body at" not in err


def test_body_without_heads_cannot_be_measured(tmp_path, capsys):
    drawing = new_drawing(new_layout(), "cell")
    for layer in ("poly", "polyres"):
        drawing.rect(layer, 0.0, 0.0, 0.35, 3.5)
    drawing.rect("urpm", -0.5, -0.5, 0.85, 4.0)
    code, _, err = check(tmp_path, capsys, drawing,
                         subcircuit("P M B", [resistor("R1", "P", "M", 3.5)]))
    assert code == 2 and "heads on no side" in err


def test_two_labels_on_one_net(tmp_path, capsys):
    drawing = layout_of([(0.35, 3.5, "P", "M")])
    port = drawing.ports["P"][0].box
    drawing.cell.shapes(drawing.layer_index("met1", "label")).insert(
        kdb.DText("Q", *port.center))
    code, _, err = check(tmp_path, capsys, drawing,
                         subcircuit("P M B", [resistor("R1", "P", "M", 3.5)]))
    assert code == 2 and "sit on one net" in err


def test_illegal_netlist_size_is_an_error(tmp_path, capsys):
    code, _, err = check(tmp_path, capsys, layout_of([(0.35, 3.5, "P", "M")]),
                         subcircuit("P M B", [resistor("R1", "P", "M", 3.5, extra="m=2")]))
    assert code == 2 and "m must be 1" in err


# missing or unreadable input

def written(tmp_path):
    gds = tmp_path / "good.gds"
    write_gds(layout_of([(0.35, 3.5, "P", "M")]), str(gds))
    spice = tmp_path / "good.spice"
    spice.write_text(subcircuit("P M B", [resistor("R1", "P", "M", 3.5)]))
    return gds, spice


@pytest.mark.parametrize("which", ["gds", "spice"])
def test_missing_file(tmp_path, capsys, which):
    gds, spice = written(tmp_path)
    (gds if which == "gds" else spice).unlink()
    assert reslength.main([str(gds), str(spice), "cell"]) == 2
    assert ("no layout file" if which == "gds" else "no netlist file") in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02"],
                         ids=["empty", "text", "cut short"])
def test_unreadable_layout(tmp_path, capsys, content):
    gds, spice = written(tmp_path)
    gds.write_bytes(content)
    assert reslength.main([str(gds), str(spice), "cell"]) == 2
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("content", [
    b"\xff\xfe\x00garbage",
    b".subckt cell P M B\nXR1 M P B " + MODEL.encode() + b" L=3.5\n",
    b".subckt cell P M B\nXR1 M P B " + MODEL.encode() + b" L=three\n.ends\n",
    b".subckt cell P M B\nR1 M P 1k\n.ends\n",
    b"",
], ids=["binary", "no ends", "length not a number", "bare R", "empty"])
def test_garbled_netlist(tmp_path, capsys, content):
    gds, spice = written(tmp_path)
    spice.write_bytes(content)
    assert reslength.main([str(gds), str(spice), "cell"]) == 2
    assert "error" in capsys.readouterr().err


def test_missing_cell_and_subcircuit(tmp_path, capsys):
    gds, spice = written(tmp_path)
    spice.write_text(spice.read_text().replace(".subckt cell", ".subckt other"))
    assert reslength.main([str(gds), str(spice), "cell"]) == 2
    assert "no subcircuit cell" in capsys.readouterr().err
    gds, spice = written(tmp_path)
    spice.write_text(spice.read_text().replace(".subckt cell", ".subckt other"))
    assert reslength.main([str(gds), str(spice), "other"]) == 2
    assert "no cell other" in capsys.readouterr().err


def test_command_line(tmp_path):
    gds, spice = written(tmp_path)
    command = [sys.executable, "-m", "javrin.reslength", str(gds), str(spice), "cell"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "1 resistors, 0 differ" in done.stdout
    spice.write_text(spice.read_text().replace("L=3.5", "L=3.6"))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "differs" in done.stdout
    done = subprocess.run(command[:-1], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2


def test_built_cells_pass(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for name in ("prim_res_xhigh_po_min", "prim_res_xhigh_po_chain", "prim_res_array"):
        path = primitives.build(name, tmp_path)
        assert reslength.main([str(path), str(ROOT / "netlists" / f"{name}.spice"), name]) == 0
