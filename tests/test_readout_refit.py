import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from javrin import readout

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlists" / "tsens.spice"
CHAIN = ROOT / "design" / "chain.toml"


def refit(job):
    netlist, folder = job
    return readout.fit_netlist(netlist, CHAIN, folder)


def test_the_kept_readout_holds_and_a_retuned_feedback_resistor_is_found(tmp_path):
    # Rf 3 % long: each of its twelve units drawn 3 % longer
    retuned = tmp_path / "tsens.spice"
    text = NETLIST.read_text()
    changed, count = re.subn(r"^(XCRF_\d+ .* L=)15\.2 ", r"\g<1>15.656 ", text, flags=re.MULTILINE)
    assert count == 12
    retuned.write_text(changed)

    with ProcessPoolExecutor(2) as pool:
        fresh, moved = pool.map(refit, [(NETLIST, tmp_path / "kept"), (retuned, tmp_path / "retuned")])
    kept = readout.read(ROOT / "design" / "readout.toml")
    assert readout.stale(kept, fresh) == []
    assert any(item.startswith("S ") for item in readout.stale(kept, moved))
