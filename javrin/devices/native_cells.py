# primitive test cells of nfet_03v3_nvt, by cell name
CELLS = {}
