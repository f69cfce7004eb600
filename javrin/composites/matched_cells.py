# primitive test cells of the mirror and the common-centroid pair, by cell name
CELLS = {}
