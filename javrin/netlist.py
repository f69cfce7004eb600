import re
from dataclasses import dataclass, field
from pathlib import Path

# the committed netlists, relative to the project's root
NETLISTS = Path("netlists")

KIT_PREFIX = "sky130_fd_pr__"
ABSOLUTE = re.compile(r"(^|[\s'\"=])/[A-Za-z]")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: list[str]
    model: str
    params: dict[str, str]

    def number(self, key: str) -> float:
        if key not in self.params:
            raise NetlistError(f"{self.name}: no {key} on the instance")
        try:
            return float(self.params[key])
        except ValueError:
            raise NetlistError(f"{self.name}: {key}={self.params[key]!r} is not a number") from None

    @property
    def shorted(self) -> bool:
        """A dummy: every terminal on one net."""
        return len(set(self.nets)) == 1


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)

    def instance(self, name: str) -> Instance:
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise NetlistError(f"{self.name} has no instance {name}")

    def devices(self, model: str | None = None) -> list[Instance]:
        return [instance for instance in self.instances
                if model is None or instance.model == KIT_PREFIX + model]


def check_finger(device: Instance, model: str) -> Instance:
    """One finger as the schematics draw it: four nets, nf = 1, and no m or mult above 1."""
    if len(device.nets) != 4:
        raise NetlistError(f"{device.name}: {len(device.nets)} nets; a {model} has four, D G S B")
    if device.number("nf") != 1:
        raise NetlistError(f"{device.name}: nf = {device.params['nf']}; draw each "
                           f"finger as its own instance with nf=1")
    for key in ("m", "mult"):
        if key in device.params and device.number(key) != 1:
            raise NetlistError(f"{device.name}: {key} must be 1; repeat the instance")
    return device


def logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text: str) -> dict[str, Subcircuit]:
    """Subcircuits of a SPICE netlist, with their X instances."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("x"):
            if current is None:
                continue
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"instance line too short: {line}")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value.strip("'\"")
            current.instances.append(Instance(words[0], positional[:-1], positional[-1], params))
        elif keyword.startswith("."):
            continue
        elif current is not None:
            raise NetlistError(f"{current.name}: element {words[0]} is not a subcircuit instance")
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subcircuits


def ports(path: str | Path, cell: str, expected=None) -> list[str]:
    """The port order of one subcircuit, read from its .subckt line alone.

    Extracted netlists hold R and C elements that parse refuses, so the
    benches read only the header. With expected, the ports must be exactly
    those names in any order.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    for line in logical_lines(path.read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            found = [word for word in words[2:] if "=" not in word]
            if expected is not None and sorted(found) != sorted(expected):
                raise NetlistError(f"{path}: {cell} has ports {' '.join(found)}, "
                                   f"not {' '.join(expected)}")
            return found
    raise NetlistError(f"{path}: no subcircuit {cell}")


def read(path: str | Path, cell: str | None = None) -> Subcircuit:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    subcircuits = parse(path.read_text())
    name = cell or path.stem
    if name not in subcircuits:
        raise NetlistError(f"{path} has no .subckt {name}")
    return subcircuits[name]


def read_cell(name: str) -> Subcircuit:
    """A cell's subcircuit from its committed netlist, which every layout reads."""
    return read(NETLISTS / f"{name}.spice", name)


def normalise(text: str, source: str) -> str:
    """xschem output without machine paths, marked as generated."""
    if ABSOLUTE.search(source):
        raise NetlistError(f"absolute path given as the source: {source}")
    lines = [f"** generated by xschem from {source}; do not edit, run make netlists"]
    for line in text.splitlines():
        if line.startswith("** sch_path:"):
            continue
        if ABSOLUTE.search(line):
            raise NetlistError(f"absolute path left in netlist line: {line}")
        lines.append(line)
    return "\n".join(lines) + "\n"
