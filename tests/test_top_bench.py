import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import top as bench_module  # noqa: E402

NODES = {"vcm": 0.6, "va": 0.78, "vb": 0.89, "vba": 0.7801, "vbb": 0.8898, "vp": 0.8685,
         "fb": 0.8684, "vbref": 0.954, "sel": 0.9541, "gate": 0.81, "vout": 0.66}


def test_op_figures_by_hand():
    found = bench_module.op_figures(NODES, -41.7e-6)
    assert found["idd_ua"] == pytest.approx(41.7)
    assert found["buffer_a_input_mv"] == pytest.approx(0.1)
    assert found["buffer_b_input_mv"] == pytest.approx(-0.2)
    assert found["canceler_input_mv"] == pytest.approx(0.1)
    assert found["driver_input_mv"] == pytest.approx(-0.1)
    assert found["input_worst_mv"] == pytest.approx(0.2)
    assert found["buffers_apart_v"] == pytest.approx(0.1097)
    assert found["output_high_v"] == pytest.approx(0.8898)


@pytest.mark.parametrize("first, second", [("vba", "vbb"), ("vbb", "vba")])
def test_the_highest_output_and_the_gap_in_either_order(first, second):
    nodes = {**NODES, first: 0.95, second: 0.75}
    found = bench_module.op_figures(nodes, -40e-6)
    assert found["output_high_v"] == pytest.approx(0.95)
    assert found["buffers_apart_v"] == pytest.approx(0.2)


def test_a_bad_call_is_refused(capsys):
    assert bench_module.main([]) == 2
    assert bench_module.main(["settle"]) == 2
    assert "usage" in capsys.readouterr().err


def test_a_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench_module.main(["op"]) != 0
    assert "error" in capsys.readouterr().err


def test_refused_points_are_found_wherever_they_sit():
    import numpy as np
    sweep = {name: np.full(5, value) for name, value in NODES.items()}
    assert bench_module.refused(sweep, 1.2) == []
    sweep["fb"][0] = -2.06
    sweep["vba"][4] = 2.33
    assert bench_module.refused(sweep, 1.2) == [0, 4]
