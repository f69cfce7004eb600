from dataclasses import dataclass, field
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}"

# pin offsets of the kit's MOS symbols, from sky130_fd_pr/*.sym
MOS_PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
# pin offsets of the kit's resistor and MIM capacitor symbols
RESISTOR_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAPACITOR_PINS = {"c0": (0, -30), "c1": (0, 30)}
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}


@dataclass
class Mos:
    name: str
    model: str
    nets: dict
    w: float
    l: float
    params: dict = field(default_factory=dict)

    @property
    def channel(self) -> str:
        return self.model[:4]


@dataclass
class Part:
    """A kit device other than a MOS: its symbol, pin offsets, nets by pin and properties."""
    name: str
    symbol: str
    pins: dict
    nets: dict
    params: dict = field(default_factory=dict)


def _pin_label(index: int, x: float, y: float, net: str, left: bool) -> str:
    flip = "0 0" if left else "0 1"
    return f"C {{devices/lab_pin.sym}} {x:g} {y:g} {flip} {{name=l{index} lab={net}}}"


def schematic_text(ports, devices, note: str, columns: int = 8) -> str:
    """An xschem schematic: iopins for the ports, each MOS tied to its nets by labels."""
    lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{note}}} 0 -400 0 0 0.3 0.3 {{}}"]
    for index, (name, direction) in enumerate(ports):
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} 40 {-300 + 30 * index} 0 0 "
                     f"{{name=p{index + 1} lab={name}}}")
    label = 0
    for index, device in enumerate(devices):
        x = 200 + 160 * (index % columns)
        y = -100 + 160 * (index // columns)
        if isinstance(device, Part):
            body = "\n".join([f"name={device.name}"] +
                             [f"{key}={value}" for key, value in device.params.items()])
            symbol, pins = device.symbol, device.pins
        else:
            body = "\n".join([f"name={device.name}", f"L={device.l:g}", f"W={device.w:g}",
                              "nf=1", "mult=1", f"model={device.model}", "spiceprefix=X"])
            symbol, pins = device.model, MOS_PINS[device.channel]
        lines.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{{body}\n}}")
        for pin, (dx, dy) in pins.items():
            label += 1
            lines.append(_pin_label(label, x + dx, y + dy, device.nets[pin], dx < 0))
    return "\n".join(lines) + "\n"


def symbol_text(ports, note: str) -> str:
    """A box symbol with inputs on the left and the rest on the right."""
    left = [port for port in ports if port[1] == "in"]
    right = [port for port in ports if port[1] != "in"]
    height = 20 * max(len(left), len(right), 1) + 20
    lines = [HEADER,
             'G {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 -20 60 -20 {{}}", f"L 4 -60 {height - 20} 60 {height - 20} {{}}",
             f"L 4 -60 -20 -60 {height - 20} {{}}", f"L 4 60 -20 60 {height - 20} {{}}",
             f"T {{@symname}} -50 {height - 15} 0 0 0.3 0.3 {{}}",
             f"T {{@name}} -50 -40 0 0 0.3 0.3 {{}}",
             f"T {{{note}}} -50 {height + 5} 0 0 0.15 0.15 {{}}"]
    for side, group, x in (("left", left, -80), ("right", right, 80)):
        for index, (name, direction) in enumerate(group):
            y = 20 * index
            end = -60 if side == "left" else 60
            lines.append(f"L 7 {x} {y} {end} {y} {{}}")
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                         f"{{name={name} dir={direction}}}")
            offset = -55 if side == "left" else 25
            lines.append(f"T {{{name}}} {x + offset} {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write(folder: Path, cell: str, ports, devices, note: str) -> tuple[Path, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{cell}.sch"
    symbol = folder / f"{cell}.sym"
    schematic.write_text(schematic_text(ports, devices, note))
    symbol.write_text(symbol_text(ports, note))
    return schematic, symbol
