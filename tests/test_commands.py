import os
import shlex
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = sorted((ROOT / "signoff").glob("*.toml"))
INTERPRETER = "build/venv/bin/python"


def commands(path: Path) -> list[tuple[str, str]]:
    data = tomllib.loads(path.read_text())
    found = [(f"bench {bench['name']}", bench["command"])
             for bench in data.get("bench", []) if "command" in bench]
    for fault in data.get("fault", []):
        found += [(f"fault {fault['name']} {key}", fault[key]) for key in ("build", "command")
                  if key in fault]
    return found


def without_venv() -> dict[str, str]:
    """The caller's environment as a newcomer has it: no venv on PATH, no PYTHONPATH."""
    venv = ROOT / "build" / "venv"
    path = [entry for entry in os.environ.get("PATH", "").split(os.pathsep)
            if entry and not Path(entry).resolve().is_relative_to(venv.resolve())]
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("VIRTUAL_ENV", "PYTHONPATH", "PYTHONHOME")
                   and not key.startswith("SIGNOFF_")}
    environment["PATH"] = os.pathsep.join(path)
    return environment


def test_configurations_are_found():
    names = {path.stem for path in CONFIGURATIONS}
    assert {"primitives", "tsens"} <= names


@pytest.mark.parametrize("path", [path for path in CONFIGURATIONS if commands(path)],
                         ids=lambda path: path.stem)
def test_every_python_command_names_the_venv_interpreter(path):
    for label, command in commands(path):
        program = shlex.split(command)[0]
        if "python" in program:
            assert program == INTERPRETER, f"{path.name} {label}: {command}"


@pytest.mark.parametrize("path", [path for path in CONFIGURATIONS if commands(path)],
                         ids=lambda path: path.stem)
def test_a_bench_runs_from_the_root_without_the_venv_on_path(path):
    label, command = next(item for item in commands(path) if item[0].startswith("bench"))
    assert (ROOT / INTERPRETER).is_file(), "make creates build/venv first"
    result = subprocess.run(shlex.split(command), cwd=ROOT, env=without_venv(),
                            capture_output=True, text=True, timeout=120)
    # with no SIGNOFF_ environment the bench stops at its own check, after its imports
    assert "ModuleNotFoundError" not in result.stderr, f"{label}: {result.stderr}"
    assert result.returncode == 2 and "SIGNOFF_" in result.stderr, f"{label}: {result.stderr}"
