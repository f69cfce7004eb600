import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from javrin.devices.mos import MosParams
from javrin.spice import drain_currents, run

ROOT = Path(__file__).resolve().parents[1]


def finger_ratio(section: str) -> float:
    """One nf=4 instance against four one-finger instances, W 1 um a finger."""
    multi, single = drain_currents([(MosParams("nfet_01v8_lvt", 1.0, 0.15, 4), 0.6, 0.6),
                                    (MosParams("nfet_01v8_lvt", 1.0, 0.15, 1), 0.6, 0.6)],
                                   section=section)
    return multi / (4 * single)


def test_fingers_agree_at_tt():
    assert finger_ratio("tt") == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("section, low, high", [("ss", 1.2, 1.4), ("ff", 0.75, 0.9),
                                                ("sf", 0.65, 0.85), ("fs", 1.3, 1.6)])
def test_kit_corner_shift_follows_instance_width(section, low, high):
    # the reason schematics draw one instance a finger
    ratio = finger_ratio(section)
    assert low < ratio < high, f"{section}: nf=4 over four fingers = {ratio:.4f}"


def test_schematic_current_matches_signoff():
    assert shutil.which("signoff"), "signoff is not on PATH"
    # the wiring bench runs the bare schematic under signoff's own model header
    command = ["signoff", "sim", "signoff/primitives.toml", "nfet_wiring", "--corner", "ss"]
    # the bench runs python3 from PATH, which must be this interpreter
    path = f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}"
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PATH=path))
    match = re.search(r"id_schematic_ua=([-+0-9.eE]+)", done.stdout)
    assert done.returncode == 0 and match, done.stdout + done.stderr
    through_signoff = float(match.group(1))

    body = "\n".join([
        f".include {ROOT / 'netlists/prim_nfet_01v8_lvt.spice'}",
        "Vg g 0 1.2", "Vd d 0 0.1", "Vs s 0 0", "Vb b 0 0",
        "Xdut d g s b prim_nfet_01v8_lvt",
        ".control", "op", "let id_ua = abs(i(Vd)) * 1e6", "print id_ua", ".endc",
    ])
    through_javrin = run(body, section="ss").values["id_ua"]
    assert through_javrin == pytest.approx(through_signoff, rel=1e-3)


def test_corner_directions_of_the_lvt_devices():
    # the library's header reads sf as slow n and fast p; its lvt models do the reverse
    currents = {section: drain_currents([(MosParams("nfet_01v8_lvt", 1.0, 0.15, 1), 0.6, 0.6),
                                         (MosParams("pfet_01v8_lvt", 1.0, 0.35, 1), 0.6, 0.6)],
                                        section=section)
                for section in ("tt", "sf", "fs")}
    nfet = {section: pair[0] / currents["tt"][0] for section, pair in currents.items()}
    pfet = {section: pair[1] / currents["tt"][1] for section, pair in currents.items()}
    figures = f"nfet against tt: {nfet}, pfet against tt: {pfet}"
    assert nfet["sf"] > 2 and nfet["fs"] < 0.5, figures
    assert pfet["sf"] < 0.5 and pfet["fs"] > 1.5, figures


# the kit's delvto for nfet_03v3_nvt is 1.37 sw_vth0 (0.26 / W + 0.974) with W in um, and
# sw_vth0 is +0.02 (ss), -0.02 (ff), -0.0426 (sf) and +0.0426 (fs) in parameters_fet_*.spice
NATIVE_SHIFT = {section: 1.37 * shift * (0.26 / 4 + 0.974)
                for section, shift in (("tt", 0.0), ("ss", 0.02), ("ff", -0.02), ("sf", -0.0426),
                                       ("fs", 0.0426))}


def native_points(section: str) -> dict:
    """Current and threshold of one native finger of W 4 um at L 0.5 and 0.9 um, V_GS 0, V_DS 0.6 V."""
    lines = ["Vg g 0 0"]
    prints = []
    for index, length in enumerate((0.5, 0.9)):
        lines += [f"Vd{index} d{index} 0 0.6",
                  f"XM{index} d{index} g 0 0 sky130_fd_pr__nfet_03v3_nvt L={length} W=4 nf=1"]
        prints += [f"let id{index} = abs(i(Vd{index}))", f"print id{index}",
                   f"let vth{index} = @m.xm{index}.msky130_fd_pr__nfet_03v3_nvt[vth]",
                   f"print vth{index}"]
    values = run("\n".join(lines + [".control", "op"] + prints + [".endc"]), section=section).values
    return {length: (values[f"id{index}"], values[f"vth{index}"])
            for index, length in enumerate((0.5, 0.9))}


def test_corner_directions_of_the_native():
    # the native follows the lvt nfet: sf is its fast corner and fs its slow one
    points = {section: native_points(section) for section in NATIVE_SHIFT}
    for length in (0.5, 0.9):
        current = {section: points[section][length][0] for section in points}
        figures = f"L {length}: {current}"
        assert current["fs"] < current["ss"] < current["tt"] < current["ff"] < current["sf"], figures

    # at L 0.9 um the threshold moves by the card's delvto alone
    for section, shift in NATIVE_SHIFT.items():
        moved = points[section][0.9][1] - points["tt"][0.9][1]
        assert moved == pytest.approx(shift, abs=1e-3), f"{section}: {moved:.4f} V, card {shift:.4f} V"


def native_finger_ratio(section: str) -> float:
    """One nf=4 native instance against four one-finger instances, W 2 um, L 0.9 um, V_GS 0."""
    multi, single = drain_currents([(MosParams("nfet_03v3_nvt", 2.0, 0.9, 4), 0.0, 0.6),
                                    (MosParams("nfet_03v3_nvt", 2.0, 0.9, 1), 0.0, 0.6)],
                                   section=section)
    return multi / (4 * single)


@pytest.mark.parametrize("section, low, high", [("tt", 1.02, 1.08), ("ss", 1.07, 1.17),
                                                ("ff", 0.97, 1.0), ("sf", 0.9, 0.97),
                                                ("fs", 1.15, 1.3)])
def test_native_corner_shift_follows_instance_width(section, low, high):
    # the card's delvto has a 0.0058 / W term and its sheet resistance 89.1 nf / W, so nf=4
    # differs even at tt
    ratio = native_finger_ratio(section)
    assert low < ratio < high, f"{section}: nf=4 over four fingers = {ratio:.4f}"
