# primitive test cells of res_xhigh_po, the resistor array and the MIM capacitor, by cell name
CELLS = {}
