import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PASS = ("SIGNOFF PASS primitives: 7 passed\n", 0)

MAKE = "#!/bin/sh\nexit 0\n"

SIGNOFF = """#!/bin/sh
for config; do :; done
stem=$(basename "$config" .toml)
cat "$FAKE_SIGNOFF/$stem.out"
exit "$(cat "$FAKE_SIGNOFF/$stem.rc")"
"""


def run_stages(tmp_path: Path, primitives: tuple[str, int], tsens: tuple[str, int],
               make: str = MAKE):
    """tests/stages.sh in a copy of the project, with make, pytest and signoff faked."""
    project = tmp_path / "project"
    (project / "tests").mkdir(parents=True)
    (project / "signoff").mkdir()
    shutil.copy(ROOT / "tests" / "stages.sh", project / "tests" / "stages.sh")
    (project / "signoff" / "pending").write_text("# open items\ntsens:spec:slope   not built\n")

    tools = tmp_path / "bin"
    tools.mkdir()
    for name, text in (("make", make), ("signoff", SIGNOFF)):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)

    outputs = tmp_path / "outputs"
    outputs.mkdir()
    for stem, (output, code) in (("primitives", primitives), ("tsens", tsens)):
        (outputs / f"{stem}.out").write_text(output)
        (outputs / f"{stem}.rc").write_text(f"{code}\n")

    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
                       PYTHON="true", FAKE_SIGNOFF=str(outputs))
    done = subprocess.run(["bash", str(project / "tests" / "stages.sh")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert (project / "build" / "tsens.signoff.txt").read_text() == tsens[0], done.stdout
    results = dict(re.findall(r"^(\S+)\s+(passed|open|FAILED)\s+[\d.]+ min$", done.stdout, re.M))
    return done, results


@pytest.mark.parametrize("output, code, result, last", [
    ("drc ok\nSIGNOFF PASS tsens: 4 passed\n", 0, "passed", "7 passed, 0 open, 0 failed"),
    ("drc ok\nSIGNOFF OPEN tsens (not signed off): 1 passed; open: slope\n", 0, "open",
     "6 passed, 1 open, 0 failed"),
    ("SIGNOFF PARTIAL tsens (not signed off): 1 passed; not run: lvs\n", 0, "FAILED",
     "6 passed, 0 open, 1 failed"),
    ("SIGNOFF FAIL tsens (not signed off): 1 passed; failed: drc\n", 1, "FAILED",
     "6 passed, 0 open, 1 failed"),
    ("SIGNOFF ERROR: no layout for tsens\n", 2, "FAILED", "6 passed, 0 open, 1 failed"),
    ("SIGNOFF PASS tsens: 4 passed\n", 1, "FAILED", "6 passed, 0 open, 1 failed"),
    ("SIGNOFF OPEN tsens (not signed off): 1 passed; open: slope\n", 2, "FAILED",
     "6 passed, 0 open, 1 failed"),
], ids=["pass", "open", "partial", "fail", "error", "pass with exit 1", "open with exit 2"])
def test_signoff_verdict(tmp_path, output, code, result, last):
    done, results = run_stages(tmp_path, PASS, (output, code))
    assert results == {"netlists": "passed", "layouts": "passed", "ringcheck": "passed",
                       "reslength": "passed", "pytest": "passed", "signoff-primitives": "passed",
                       "signoff-tsens": result}, done.stdout
    assert done.stdout.splitlines()[-1] == last
    assert done.returncode == (1 if result == "FAILED" else 0), done.stdout


@pytest.mark.parametrize("output", [
    "",
    "drc ok\nlvs ok\n",
    "SIGNOFF PASS tsens: 4 passed\nwarning: cache not written\n",
    "SIGNOFF PASS tsens: 4 passed\n\n",
    "SIGNOFF PASSED tsens\n",
    "SIGNOFF\n",
    "signoff pass tsens\n",
    "SIGNOFF OPEN\x1b[0m tsens\n",
], ids=["empty", "no verdict", "verdict not last", "blank last line", "unknown verdict",
        "bare tag", "lower case", "escape code"])
def test_missing_or_garbled_verdict_fails(tmp_path, output):
    done, results = run_stages(tmp_path, PASS, (output, 0))
    assert results["signoff-tsens"] == "FAILED", done.stdout
    assert done.stdout.splitlines()[-1] == "6 passed, 0 open, 1 failed"
    assert done.returncode == 1


def test_both_signoff_runs_open(tmp_path):
    primitives = ("SIGNOFF OPEN primitives (not signed off): 6 passed; open: rebuilt\n", 0)
    tsens = ("SIGNOFF OPEN tsens (not signed off): 0 passed; open: slope\n", 0)
    done, results = run_stages(tmp_path, primitives, tsens)
    assert results["signoff-primitives"] == results["signoff-tsens"] == "open"
    assert done.stdout.splitlines()[-1] == "5 passed, 2 open, 0 failed"
    assert done.returncode == 0


@pytest.mark.parametrize("target", ["ringcheck", "reslength"])
def test_failed_layout_check_fails_its_stage(tmp_path, target):
    make = f"#!/bin/sh\nfor target; do :; done\n[ \"$target\" != {target} ]\n"
    done, results = run_stages(tmp_path, PASS, ("SIGNOFF PASS tsens: 4 passed\n", 0), make)
    assert results[target] == "FAILED"
    assert results["layouts"] == results["signoff-tsens"] == "passed"
    assert done.stdout.splitlines()[-1] == "6 passed, 0 open, 1 failed"
    assert done.returncode == 1
