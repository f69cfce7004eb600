from javrin import netlist
from javrin.composites import resistor_cells
from javrin.devices import capacitor


def mim_cell(layout, name: str):
    return capacitor.from_netlist(layout, netlist.read_cell(name))


# primitive test cells of res_xhigh_po, the resistor array and the MIM capacitor, by cell name
CELLS = {
    **resistor_cells.CELLS,
    "prim_cap_mim": lambda layout: mim_cell(layout, "prim_cap_mim"),
}
