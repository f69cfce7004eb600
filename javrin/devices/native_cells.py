from javrin.devices.mos_cells import mos_cell


def native_cell(layout, name: str):
    return mos_cell(layout, name, "nfet_03v3_nvt")


# primitive test cells of nfet_03v3_nvt, by cell name
CELLS = {
    name: (lambda layout, name=name: native_cell(layout, name))
    for name in ("prim_nfet_03v3_nvt_short", "prim_nfet_03v3_nvt_long")
}
