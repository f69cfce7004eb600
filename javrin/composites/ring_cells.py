from javrin import netlist
from javrin.composites.rings import MET1_WIDTH, nwell_ring, ptap_ring
from javrin.devices.mos import mos, on_grid
from javrin.devices.mos_cells import device_params
from javrin.layout import Box, Drawing, new_drawing


def ringed_mos(layout, name: str, model: str, ring) -> Drawing:
    """The test cell's one device inside a guard ring on its body net B.

    The device's own body tie stays, and a met1 strap joins it to the ring.
    """
    subcircuit = netlist.read_cell(name)
    device = mos(layout, f"{name}_device", device_params(subcircuit, model))
    guard = ring(layout, f"{name}_ring", device.bbox(), "B")
    top = new_drawing(layout, name)
    inside = top.place(device, 0.0, 0.0)
    around = top.place(guard, 0.0, 0.0)

    # body tie down to the ring's bottom side
    tie = inside["B"][0].box
    side = around["B"][0].box
    x0 = on_grid(tie.center[0] - MET1_WIDTH / 2)
    top.box("met1", Box(x0, side.y0, x0 + MET1_WIDTH, tie.y1))

    top.ports = {"D": inside["D"], "G": inside["G"], "S": inside["S"], "B": around["B"]}
    top.label_ports()
    return top


# primitive test cells of the guard rings, by cell name: a function of the layout
CELLS = {
    "prim_nfet_ptap_ring":
        lambda layout: ringed_mos(layout, "prim_nfet_ptap_ring", "nfet_01v8_lvt", ptap_ring),
    "prim_pfet_nwell_ring":
        lambda layout: ringed_mos(layout, "prim_pfet_nwell_ring", "pfet_01v8_lvt", nwell_ring),
}
