import math
import os
import subprocess
from pathlib import Path

import pytest

from javrin import spice
from javrin.devices.mos import FINGER_MAX, FLAVOURS, MosParams, SizeError

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        pytest.fail(f"ngspice was started: {args}")

    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(subprocess, "Popen", refuse)


# legal sizes

@pytest.mark.parametrize("model", MODELS)
def test_corners_of_legal_range(model, tmp_path):
    flavour = FLAVOURS[model]
    sizes = [(l, w) for l in (flavour.l_min, flavour.l_max) for w in (flavour.w_min, FINGER_MAX)]
    biases = [(MosParams(model, w, l), 1.8, 1.8) for l, w in sizes]
    currents = spice.drain_currents(biases, folder=tmp_path)
    for (l, w), current in zip(sizes, currents):
        assert math.isfinite(current) and current > 0, f"{model} L={l} W={w}: {current}"


# refused sizes

@pytest.mark.parametrize("model, w, l, nf", [
    ("nfet_01v8_lvt", 1.0, 0.145, 1),
    ("pfet_01v8_lvt", 1.0, 0.345, 1),
    ("nfet_01v8_lvt", 0.415, 0.15, 1),
    ("pfet_01v8_lvt", 0.415, 0.35, 1),
    ("nfet_01v8_lvt", 1.0, 20.05, 1),
    ("pfet_01v8_lvt", 1.0, 20.05, 1),
    ("nfet_01v8_lvt", FINGER_MAX + 0.005, 0.15, 1),
    ("nfet_03v3_nvt", 1.0, 0.495, 1),
    ("nfet_03v3_nvt", 1.0, 0.905, 1),
    ("nfet_03v3_nvt", 0.415, 0.5, 1),
    ("nfet_03v3_nvt", FINGER_MAX + 0.005, 0.9, 1),
    ("nfet_01v8_lvt", 1.0, 0.15, 0),
    ("nfet_01v8_lvt", 1.0, 0.15, -1),
    ("nokit_fet", 1.0, 0.15, 1),
    ("nfet_01v8_lvt", "1.0", 0.15, 1),
])
def test_illegal_size_is_refused_before_ngspice(model, w, l, nf, no_ngspice, tmp_path):
    with pytest.raises(SizeError):
        spice.operating_point(model, w, l, nf, 1.8, 1.8, folder=tmp_path)


def test_unknown_section_is_refused_before_ngspice(no_ngspice, tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.run("R1 a 0 1k\n", section="nokit", folder=tmp_path)


def test_mismatch_section_needs_seed(no_ngspice, tmp_path):
    with pytest.raises(spice.SpiceError, match="seed"):
        spice.run("R1 a 0 1k\n", section="tt_mm", folder=tmp_path)


def test_unset_pdk_root(monkeypatch, no_ngspice, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.run("R1 a 0 1k\n", folder=tmp_path)


def test_missing_ngspice(monkeypatch, no_ngspice, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run("R1 a 0 1k\n", folder=tmp_path)


# log scanning

def test_values_are_read(tmp_path):
    log = "Circuit: * javrin\nid0 = 8.6185955902e-04\nvmax                =  1.000000e+00 at=  1.595000e-08\n"
    assert spice.scan(tmp_path / "deck.log", log) == {"id0": 8.6185955902e-04, "vmax": 1.0}


@pytest.mark.parametrize("line", ["id0 = failed", "id0 = nan"])
def test_bad_value_raises(line, tmp_path):
    with pytest.raises(spice.SpiceError, match="deck.log:2"):
        spice.scan(tmp_path / "deck.log", f"Circuit: * javrin\n{line}\n")


# ngspice errors

def test_garbled_line(tmp_path):
    body = "V1 a 0 1\nR1 a 0 1k\ngarbled line here\n.control\nop\n.endc\n"
    with pytest.raises(spice.SpiceError, match=r"deck\.(log|err)"):
        spice.run(body, folder=tmp_path)


def test_device_without_model_bin(tmp_path):
    body = ("V1 a 0 1.8\nXM1 a a 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.3 nf=1\n"
            ".control\nop\n.endc\n")
    with pytest.raises(spice.SpiceError, match="valid modelname"):
        spice.run(body, folder=tmp_path)


def test_missing_include(tmp_path):
    body = "V1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n"
    with pytest.raises(spice.SpiceError, match="include"):
        spice.run(body, folder=tmp_path, includes=[tmp_path / "nowhere.spice"])


def test_failed_measure(tmp_path):
    body = ("V1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 a 0 1k\n.tran 0.1n 20n\n"
            ".meas tran cross when v(a)=2 rise=1\n")
    with pytest.raises(spice.SpiceError, match="measure"):
        spice.run(body, folder=tmp_path)


# finger binning

def test_fingers_bin_by_finger_width(monkeypatch, tmp_path):
    params = MosParams("nfet_01v8_lvt", 0.42, 0.15, nf=4)
    single = MosParams("nfet_01v8_lvt", 0.42, 0.15)
    body = "\n".join(
        ["Vg g 0 1.8", "Vd d 0 1.8", "Vp p 0 1.8",
         spice.instance("M0", params, "d", "g", "0", "0")]
        + [spice.instance(f"M{index}", single, "p", "g", "0", "0") for index in range(1, 5)]
        + [".control", "op", "let fingers = abs(i(Vd))", "let parallel = abs(i(Vp))",
           "print fingers parallel", ".endc"])
    with_hsa = spice.run(body, folder=tmp_path / "hsa").values

    monkeypatch.setattr(spice, "SPICEINIT", tuple(line for line in spice.SPICEINIT
                                                   if "ngbehavior" not in line))
    without_hsa = spice.run(body, folder=tmp_path / "plain").values

    figures = (f"nf=4: {with_hsa['fingers']:.6e} A, 4 x nf=1: {with_hsa['parallel']:.6e} A, "
               f"nf=4 without hsa: {without_hsa['fingers']:.6e} A")
    assert with_hsa["fingers"] == pytest.approx(with_hsa["parallel"], rel=0.01), figures
    assert without_hsa["fingers"] != pytest.approx(with_hsa["parallel"], rel=0.01), figures


# hand checks

def test_fingers_scale_current(tmp_path):
    one = spice.operating_point("nfet_01v8_lvt", 0.42, 0.15, 1, 1.8, 1.8, folder=tmp_path / "one")
    four = spice.operating_point("nfet_01v8_lvt", 0.42, 0.15, 4, 1.8, 1.8, folder=tmp_path / "four")
    assert four == pytest.approx(4 * one, rel=0.02), f"nf=1: {one:.6e} A, nf=4: {four:.6e} A"


def test_square_law(tmp_path):
    nfet = MosParams("nfet_01v8_lvt", 2.0, 4.0)
    pfet = MosParams("pfet_01v8_lvt", 2.0, 4.0)
    longer = MosParams("nfet_01v8_lvt", 2.0, 8.0)
    wider = MosParams("nfet_01v8_lvt", 4.0, 4.0)
    currents = spice.drain_currents(
        [(nfet, 1.8, 1.8), (pfet, 1.8, 1.8), (longer, 1.8, 1.8), (wider, 1.8, 1.8),
         (nfet, 1.2, 1.8), (nfet, 1.8, 0.05)],
        folder=tmp_path)
    base, hole, long_channel, wide, low_drive, triode = currents
    figures = ", ".join(f"{current:.4e}" for current in currents)

    # saturation current goes as W/L in a long channel
    assert long_channel == pytest.approx(base / 2, rel=0.1), figures
    assert wide == pytest.approx(2 * base, rel=0.1), figures

    # holes are slower than electrons, by two to four in this process
    assert 2 < base / hole < 4, figures

    # threshold extrapolated from sqrt(Id) at two gate voltages
    root = math.sqrt(base / low_drive)
    threshold = (root * 1.2 - 1.8) / (root - 1)
    assert 0.2 < threshold < 0.6, f"{threshold:.3f} V from {figures}"

    # deep triode at 50 mV is a small fraction of saturation
    assert triode < base / 5, figures


# the section's own includes against the library's .lib

@pytest.mark.parametrize("section", ["ss", "fs_mm"])
def test_section_includes_match_the_library(section, tmp_path):
    body = ("Vg g 0 0.7\nVd d 0 0.6\n"
            "X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1\n"
            ".control\nop\nlet id = abs(i(Vd))\nprint id\n.endc\n")
    fast = spice.run(body, section=section, seed=7, folder=tmp_path / "fast")
    whole = spice.simulate(f"* whole library\n.lib {spice.library()} {section}\n.temp 27\n"
                           f".option seed=7\n{body}.end\n", tmp_path / "whole")
    assert fast.values["id"] == pytest.approx(whole.values["id"], rel=1e-9)
    assert not any(line.startswith(".lib") for line in spice.section_lines(section))


def test_missing_section_is_an_error(monkeypatch, tmp_path):
    short = tmp_path / "sky130.lib.spice"
    short.write_text(".lib tt\n.include continuous/models_fet.spice\n")
    monkeypatch.setattr(spice, "library", lambda: short)
    with pytest.raises(spice.SpiceError, match="no complete section tt"):
        spice.section_lines("tt")


# a header that signoff 1.6c wrote for the primitives' ss corner (res and cap high), with the
# kit's root written as $PDK_ROOT
SIGNOFF_SS_HIGH = Path(__file__).resolve().parent / "fixtures" / "signoff_header_ss_high.spice"


def test_corner_lines_match_signoffs_header_with_passives_set():
    expected = [line.replace("$PDK_ROOT", os.environ["PDK_ROOT"]) for line in
                SIGNOFF_SS_HIGH.read_text().splitlines()
                if line.startswith((".include", ".param MC", ".param corner", ".param process",
                                    ".param mismatch"))]
    assert spice.corner_lines("ss", "high", "high") == expected


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_corner_lines_with_typical_passives_are_the_librarys_section(process):
    assert sorted(spice.corner_lines(process)) == sorted(spice.section_lines(process))
    assert sorted(spice.corner_lines(process, mismatch=True)) == \
        sorted(spice.section_lines(f"{process}_mm"))


@pytest.mark.parametrize("arguments", [("nokit",), ("ss", "hot"), ("ss", "high", "typ"),
                                       ("ff", "typ", "low"), ("tt", "HIGH", "HIGH")])
def test_corner_lines_refuse_unknown_settings(arguments):
    with pytest.raises(spice.SpiceError):
        spice.corner_lines(*arguments)


def test_res_high_raises_the_resistor(tmp_path):
    body = "\n".join(["V1 p 0 1e-3", "XR1 p 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=3.5",
                      ".control", "op", "let r = 1e-3 / (-i(V1))", "print r", ".endc"])
    values = {}
    for setting in ("typ", "high", "low"):
        lines = spice.corner_lines("tt", setting, setting) + [".temp 27", body, ".end"]
        values[setting] = spice.simulate("* r\n" + "\n".join(lines) + "\n", tmp_path / setting).values["r"]
    assert values["high"] / values["typ"] == pytest.approx(1.15, abs=0.005)
    assert values["low"] / values["typ"] == pytest.approx(0.85, abs=0.005)
