# primitive test cells of the guard rings, by cell name: a function of the layout
CELLS = {}
