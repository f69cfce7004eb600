import math
import numbers

from javrin import netlist, tech
from javrin.devices import contacts
from javrin.devices.mos import SizeError
from javrin.layout import Box, Drawing, new_drawing

MODEL = "cap_mim_m3_1"

# The model card declares no range, so the range is that of the kit's own
# generator (wmin, wmax, lmin and lmax in libs.tech/magic/sky130A.tcl).
SIDE_MIN = 2.0
SIDE_MAX = 30.0

# met3 left of the bottom plate's rim, which holds the BOTTOM port
PORT_WIDTH = 0.5


def check(w, l) -> tuple[float, float]:
    """Refuse a capacitor outside the kit's range or off the grid, before anything is drawn."""
    for name, value in (("W", w), ("L", l)):
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or math.isnan(value):
            raise SizeError(f"{MODEL}: {name} must be a number, got {value!r}")
        if value < SIDE_MIN - 1e-9 or value > SIDE_MAX + 1e-9:
            raise SizeError(f"{MODEL}: {name} = {value} um is outside the kit's range "
                            f"({SIDE_MIN} to {SIDE_MAX} um)")
        if abs(value / tech.GRID - round(value / tech.GRID)) > 1e-6:
            raise SizeError(f"{MODEL}: {name} = {value} um is off the {tech.GRID} um grid")
    return float(w), float(l)


def cap_mim_m3_1(layout, name: str, w: float, l: float, top: str = "TOP",
                 bottom: str = "BOTTOM") -> Drawing:
    """A met3-capm-met4 capacitor with W across and L up, named ports on both plates.

    capm is the capacitor's area. The met4 plate stays inside capm, so no
    met4 overlaps bare met3 and the value is capm's alone.
    """
    w, l = check(w, l)
    drawing = new_drawing(layout, name)

    # plates
    capm = Box(0.0, 0.0, w, l)
    rim = tech.RULES["capm.3"]
    plate = Box(-rim - PORT_WIDTH, -rim, w + rim, l + rim)
    drawing.box("met3", plate)
    drawing.box("capm", capm)

    # via3 array on capm, met4 over it
    cuts = contacts.cut_array(drawing, "via3", capm.grow(-tech.RULES["capm.4"]))
    upper = drawing.box("met4", contacts.cut_extent(cuts).grow(tech.CUT_RULES["via3"].above))

    drawing.port(top, "met4", upper)
    drawing.port(bottom, "met3", Box(plate.x0, plate.y0, capm.x0 - rim, plate.y1))
    return drawing


def from_netlist(layout, subcircuit: netlist.Subcircuit) -> Drawing:
    """A test cell's one capacitor, top plate on its first net, ports labelled."""
    capacitors = subcircuit.devices(MODEL)
    if len(subcircuit.instances) != 1 or len(capacitors) != 1:
        raise netlist.NetlistError(f"{subcircuit.name}: a capacitor test cell holds exactly one "
                                   f"{MODEL} and nothing else")
    capacitor = capacitors[0]
    if len(capacitor.nets) != 2 or len(set(capacitor.nets)) != 2:
        raise netlist.NetlistError(f"{capacitor.name}: a {MODEL} has two plates on two nets, "
                                   f"got {' '.join(capacitor.nets)}")
    for key in ("m", "mult", "mf"):
        if key in capacitor.params and capacitor.number(key) != 1:
            raise netlist.NetlistError(f"{capacitor.name}: {key} must be 1; repeat the instance")
    for net in capacitor.nets:
        if net not in subcircuit.ports:
            raise netlist.NetlistError(f"{capacitor.name}: plate net {net} is not a port of "
                                       f"{subcircuit.name}")
    drawing = cap_mim_m3_1(layout, subcircuit.name, capacitor.number("w"), capacitor.number("l"),
                           top=capacitor.nets[0], bottom=capacitor.nets[1])
    drawing.label_ports()
    return drawing
