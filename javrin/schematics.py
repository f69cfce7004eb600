import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from javrin.netlist import NetlistError, normalise


class XschemError(RuntimeError):
    pass


def rcfile() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise XschemError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/xschem/xschemrc"
    if not path.is_file():
        raise XschemError(f"no xschemrc at {path}")
    return path


def netlist(schematic: Path, output: Path) -> Path:
    """Write the LVS-style subcircuit netlist of one schematic, normalised."""
    if shutil.which("xschem") is None:
        raise XschemError("xschem is not on PATH")
    if not schematic.is_file():
        raise XschemError(f"no schematic at {schematic}")
    cell = schematic.stem
    with tempfile.TemporaryDirectory(prefix="javrin-xschem-") as folder:
        # undo_type memory keeps parallel runs from colliding in HOME's .xschem
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile()),
                   "--tcl", "set top_is_subckt 1; set lvs_netlist 1; set undo_type memory",
                   "-o", folder, "-N", f"{cell}.spice", str(schematic.resolve())]
        done = subprocess.run(command, capture_output=True, text=True)
        written = Path(folder) / f"{cell}.spice"
        if done.returncode != 0 or not written.is_file():
            raise XschemError(f"xschem failed on {schematic} (exit {done.returncode}): "
                              f"{done.stderr.strip()[-400:]}")
        text = written.read_text()
    if f".subckt {cell} " not in text:
        raise XschemError(f"xschem wrote no .subckt {cell} for {schematic}")
    # xschem writes a comment in place of an instance whose symbol it cannot find
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise XschemError(f"{schematic}: symbol not found: {missing[0]}")
    try:
        text = normalise(text, Path(os.path.relpath(schematic.resolve())).as_posix())
    except NetlistError as error:
        raise XschemError(str(error)) from None
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m javrin.schematics")
    parser.add_argument("output", help="folder for the netlists")
    parser.add_argument("schematics", nargs="+")
    args = parser.parse_args(argv)
    for schematic in args.schematics:
        path = Path(schematic)
        try:
            netlist(path, Path(args.output) / f"{path.stem}.spice")
        except XschemError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
