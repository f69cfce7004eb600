import math
import subprocess

import pytest

from javrin import coefficients, spice
from javrin.coefficients import CoefficientError, Resistor, Size
from javrin.devices.mos import SizeError

# the kit's nominal sheet resistance, from parameters_res_nom.spice
SHEET = 2000.0


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        pytest.fail(f"ngspice was started: {args}")

    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(subprocess, "Popen", refuse)


def fake_run(monkeypatch, values, sweep=None):
    def run(body, section="tt", folder=None, temp=27, **kwargs):
        folder = spice.new_folder() if folder is None else folder
        folder.mkdir(parents=True, exist_ok=True)
        if sweep is not None:
            (folder / "sweep.txt").write_text(sweep)
        return spice.Result(folder, "", dict(values))

    monkeypatch.setattr(spice, "run", run)


# fits against hand values

def test_fit_recovers_resistor_coefficients():
    for r27, v, v2 in ((25e3, -1.913e-4, 1.993e-6), (5e3, 2.5e-3, -3e-6)):
        resistances = [r27 * (1 + v * (t - 27) + v2 * (t - 27) ** 2)
                       for t in coefficients.TEMPERATURES]
        fit = coefficients.resistance_fit(coefficients.TEMPERATURES, resistances)
        assert fit.r0 == pytest.approx(r27, rel=1e-12)
        assert fit.v == pytest.approx(v, rel=1e-9)
        assert fit.v2 == pytest.approx(v2, rel=1e-7)


def test_fit_recovers_alpha():
    thresholds = [0.45 - 0.85e-3 * (t - 27) + 0.3e-6 * (t - 27) ** 2
                  for t in coefficients.TEMPERATURES]
    fit = coefficients.threshold_fit(coefficients.TEMPERATURES, thresholds)
    assert fit.vth27 == pytest.approx(0.45, rel=1e-12)
    assert fit.alpha == pytest.approx(0.85, rel=1e-9)
    assert fit.beta == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("curvature", [1e-5, -1e-5])
@pytest.mark.parametrize("order", [1, -1])
def test_straight_line_residual(curvature, order):
    # y = c x^2 at x = -10, 0, 10: the line is flat at 200c/3, so the residuals
    # are 100c/3, -200c/3, 100c/3 and the largest is the middle one
    temperatures = [17, 27, 37][::order]
    values = [curvature * (t - 27) ** 2 for t in temperatures]
    fit = coefficients.quadratic_fit(temperatures, values)
    assert fit.linear_residual == pytest.approx(-200 * curvature / 3, rel=1e-9)


def test_card_restated_about_27_matches_a_refit():
    tc1, tc2, tnom = -2.47e-3, 2.7e-6, 25.0
    resistances = [1e4 * (1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2)
                   for t in coefficients.TEMPERATURES]
    fit = coefficients.resistance_fit(coefficients.TEMPERATURES, resistances)
    v, v2 = coefficients.shift_reference(tc1, tc2, tnom)
    assert fit.v == pytest.approx(v, rel=1e-9)
    assert fit.v2 == pytest.approx(v2, rel=1e-7)


# refused fits

@pytest.mark.parametrize("temperatures, values, message", [
    ([25, 27], [1.0, 2.0], "three different"),
    ([25, 25, 27], [1.0, 1.1, 2.0], "three different"),
    ([-40, 27, 125], [1.0, math.nan, 2.0], "finite"),
    ([-40, 27, 125], [1.0, "1.5", 2.0], "finite"),
    ([-40, 27, 125], [1.0, None, 2.0], "finite"),
    ([-40, 27, 125], [1.0, 2.0], "3 temperatures but 2 values"),
])
def test_bad_fit_input_is_refused(temperatures, values, message):
    with pytest.raises(CoefficientError, match=message):
        coefficients.quadratic_fit(temperatures, values)


def test_negative_resistance_is_refused():
    with pytest.raises(CoefficientError, match="fitted resistance"):
        coefficients.resistance_fit([-40, 27, 125], [-1.0, -1.0, -1.0])


# threshold crossing

def test_crossing_interpolates_log_current():
    # 100 nA is halfway between 10 nA and 1 uA on a log scale
    voltages = [0.2, 0.3, 0.4, 0.5]
    currents = [1e-9, 1e-8, 1e-6, 1e-5]
    assert coefficients.crossing(voltages, currents, 1e-7) == pytest.approx(0.35, abs=1e-12)


@pytest.mark.parametrize("currents", [
    [1e-9, 1e-8, 2e-8, 5e-8],
    [2e-7, 3e-7, 1e-6, 1e-5],
    [1e-9, 2e-7, 5e-8, 1e-6],
])
def test_crossing_without_one_answer_is_refused(currents):
    with pytest.raises(CoefficientError, match="exactly once"):
        coefficients.crossing([0.2, 0.3, 0.4, 0.5], currents, 1e-7)


# threshold runs

def test_methods_agree_on_alpha(tmp_path):
    sizes = [Size("nfet_01v8_lvt", 2.0, 2.0), Size("pfet_01v8_lvt", 2.0, 2.0)]
    fits = coefficients.threshold_table(sizes, temperatures=(-40, 0, 40, 85, 125), folder=tmp_path)
    for index, size in enumerate(sizes):
        current, bsim = fits["current"][index], fits["bsim"][index]
        figures = f"{size.model}: {current.alpha:.4f} and {bsim.alpha:.4f} mV/C"

        # |Vth| falls as the device warms, by the paper's 0.5 to 3 mV/C
        assert 0.5 < current.alpha < 3 and 0.5 < bsim.alpha < 3, figures

        # the full table puts them within 15 %, and a factor of 2 or a sign is far outside 20 %
        assert current.alpha == pytest.approx(bsim.alpha, rel=0.2), figures


def test_alpha_is_the_fits_slope(tmp_path):
    temperatures = (-40, 27, 125)
    value = coefficients.alpha("nfet_01v8_lvt", 2.0, 2.0, temperatures=temperatures,
                               folder=tmp_path / "alpha")
    run = {t: coefficients.thresholds_at([Size("nfet_01v8_lvt", 2.0, 2.0)], t,
                                         folder=tmp_path / f"check_{t}")["current"][0]
           for t in temperatures}

    # the parabola through three points has this slope at 27 C
    slope = ((run[27] - run[-40]) / 67 * 98 + (run[125] - run[27]) / 98 * 67) / 165
    assert value == pytest.approx(-1e3 * slope, rel=1e-9)


def test_wrong_model_is_refused(no_ngspice, tmp_path):
    with pytest.raises(SizeError, match="nokit"):
        coefficients.alpha("nokit", 2.0, 2.0, folder=tmp_path)


@pytest.mark.parametrize("section, method, message", [
    ("nokit", "current", "unknown corner"),
    ("tt_mm", "current", "unknown corner"),
    ("tt", "nokit", "unknown extraction method"),
])
def test_wrong_section_or_method_is_refused(section, method, message, no_ngspice, tmp_path):
    with pytest.raises(CoefficientError, match=message):
        coefficients.alpha("nfet_01v8_lvt", 2.0, 2.0, section=section, method=method,
                           folder=tmp_path)


SWEEP = " v-sweep i(vs0)\n 0.0 1e-9\n 0.1 1e-8\n 0.2 1e-6\n"


@pytest.mark.parametrize("text, message", [
    (None, "no sweep written"),
    (" v-sweep i(vs0) i(vs1)\n 0.0 1e-9 1e-9\n", "header"),
    (" v-sweep i(vs0)\n 0.0 1e-9\n 0.1 garbled\n", "sweep.txt:3: not a number"),
    (" v-sweep i(vs0)\n 0.0 1e-9\n 0.1 nan\n", "sweep.txt:3: not finite"),
    (" v-sweep i(vs0)\n 0.0 1e-9\n 0.1\n", "sweep.txt:3: 1 fields"),
    (" v-sweep i(vs0)\n 0.1 1e-9\n 0.0 1e-8\n", "does not rise"),
])
def test_garbled_sweep_is_refused(text, message, tmp_path):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CoefficientError, match=message):
        coefficients.read_sweep(path, 1)


def test_missing_vth_is_refused(monkeypatch, tmp_path):
    fake_run(monkeypatch, {}, SWEEP)
    with pytest.raises(CoefficientError, match="no value printed for vth0"):
        coefficients.thresholds_at([Size("nfet_01v8_lvt", 1.0, 1.0)], 27, folder=tmp_path)


# resistor runs

def test_kit_body_has_no_temperature_coefficient(tmp_path):
    row = coefficients.resistor_table([Resistor(0.0, 0.35, 10.0)], temperatures=(-40, 27, 125),
                                      extra=(), folder=tmp_path / "kit")[0]
    figures = f"body {row.body}, whole {row.whole}"
    assert abs(row.body_fit.v) < 1e-8 and abs(row.body_fit.v2) < 1e-10, figures

    # the whole device drifts only by its heads' share of the reshead card
    card = coefficients.card(folder=tmp_path / "card")
    share = (row.whole[27] - row.body[27]) / row.whole[27]
    v, v2 = coefficients.shift_reference(card.head_tc1, card.head_tc2, card.head_tnom)
    assert row.fit.v == pytest.approx(share * v, rel=0.01), figures
    assert row.fit.v2 == pytest.approx(share * v2, rel=0.01), figures


def test_fragment_applies_the_cards_coefficients(tmp_path):
    card = coefficients.card(folder=tmp_path / "card")
    hand = -1.47e-3 - 5e-7 * SHEET
    assert card.tc1 == pytest.approx(hand, rel=1e-9)
    assert (card.tc2, card.tnom) == (pytest.approx(2.7e-6), 25.0)

    row = coefficients.resistor_table([Resistor(0.0, 0.35, 10.0)], temperatures=(-40, 25, 125),
                                      fragment=coefficients.tc_fragment(),
                                      subcircuit=coefficients.TC_SUBCIRCUIT, body_t0=card.tnom,
                                      extra=(), folder=tmp_path / "fragment")[0]
    v, _ = coefficients.shift_reference(card.tc1, card.tc2, card.tnom)
    assert row.body_fit.v == pytest.approx(card.tc1, rel=0.05)
    assert row.fit.v == pytest.approx(v, rel=0.05)


def test_length_gives_target_at_27(tmp_path):
    resistor, = coefficients.lengths([25e3], [1.41], folder=tmp_path / "lengths")
    (whole, _), = coefficients.resistances_at([(resistor.w, resistor.l)], 27,
                                              folder=tmp_path / "check")
    assert whole == pytest.approx(25e3, rel=0.01), f"L={resistor.l}: {whole:.1f} ohm"


def test_chord_and_voltage_coefficient(tmp_path):
    small = coefficients.chord(0.35, 10.0, 0.01, 27, folder=tmp_path / "small")
    (signal, body), = coefficients.resistances_at([(0.35, 10.0)], 27, folder=tmp_path / "ac")
    large = coefficients.chord(0.35, 10.0, 1.0, 27, folder=tmp_path / "large")
    assert small == pytest.approx(signal, rel=1e-4)

    # the card's body factor 1 + bp2 (sqrt(1 + (bq2 V Efac)^2) - 1) at W 0.35, L 10
    leff = 10 - 0.0592
    efac = (1 + -0.2874 / 0.35 + 0.5252 * 0.2 * math.log(leff / 0.35)) / leff
    volts = body / signal
    drop = body * -0.1228 * (math.sqrt(1 + (1.304 * volts * efac) ** 2) - 1)
    assert large - small == pytest.approx(drop, rel=0.1), f"{small:.2f} to {large:.2f} ohm"


@pytest.mark.parametrize("target", [0.0, -5e3, "25k", math.nan])
def test_bad_target_is_refused(target, no_ngspice, tmp_path):
    with pytest.raises(CoefficientError, match="target resistance"):
        coefficients.lengths([target], [1.41], folder=tmp_path)


def test_missing_resistance_is_refused(monkeypatch, tmp_path):
    fake_run(monkeypatch, {"r0": 1e4})
    with pytest.raises(CoefficientError, match="no value printed for body0"):
        coefficients.resistances_at([(0.35, 10.0)], 27, folder=tmp_path)


def test_negative_resistance_reading_is_refused(monkeypatch, tmp_path):
    fake_run(monkeypatch, {"r0": -1e4, "body0": 1e4})
    with pytest.raises(CoefficientError, match="r0 = -10000"):
        coefficients.resistances_at([(0.35, 10.0)], 27, folder=tmp_path)


@pytest.mark.parametrize("w, l", [(0.2, 10.0), (0.35, 0.0), ("0.35", 10.0), (0.35, math.nan)])
def test_bad_resistor_size_is_refused(w, l, no_ngspice, tmp_path):
    with pytest.raises(CoefficientError, match="res_xhigh_po"):
        coefficients.resistances_at([(w, l)], 27, folder=tmp_path)


# kit text

def test_fragment_keeps_the_cards_tnom():
    text = coefficients.tc_fragment()
    assert ".subckt  res_xhigh_po_tc r0 r1 sub mult=1" in text
    assert "(temper-(25))" in text and "resbody" not in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("rbody t1 t2 resbody", "rbody t1 t2 othermodel"), "one body line"),
    (lambda text: text.replace(".model resbody r tc1", ".model resbody r tcx"), "no tc1"),
    (lambda text: text.replace(".ends sky130_fd_pr__res_xhigh_po", ".ends"),
     "no complete subcircuit"),
])
def test_garbled_card_is_refused(edit, message, monkeypatch, tmp_path):
    path = tmp_path / "models_resistors.spice"
    path.write_text(edit(coefficients.resistor_source().read_text()))
    monkeypatch.setattr(coefficients, "resistor_source", lambda: path)
    with pytest.raises(CoefficientError, match=message):
        coefficients.tc_fragment()


def test_command_reports_a_failed_run(monkeypatch, capsys, no_ngspice):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert coefficients.main([]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_design_sizes_of_the_committed_cells():
    from pathlib import Path
    sizes = coefficients.design_sizes(Path(__file__).resolve().parents[1] / "design" / "sizing.toml")
    assert len(sizes) == len(set(sizes)) >= 3
    assert {size.model for size in sizes} == {"nfet_01v8_lvt", "pfet_01v8_lvt"}


def test_design_sizes_missing_or_short(tmp_path):
    with pytest.raises(coefficients.CoefficientError, match="cannot read"):
        coefficients.design_sizes(tmp_path / "nokit.toml")
    short = tmp_path / "sizing.toml"
    short.write_text("[tsens_calcell_a.mn3]\nw = 1\nl = 1\n")
    with pytest.raises(coefficients.CoefficientError, match="mp3"):
        coefficients.design_sizes(short)
