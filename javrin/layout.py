from dataclasses import dataclass, field

import klayout.db as kdb

from javrin import tech


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box has negative size: {self}")

    @property
    def width(self) -> float:
        return round(self.x1 - self.x0, 4)

    @property
    def height(self) -> float:
        return round(self.y1 - self.y0, 4)

    @property
    def center(self) -> tuple[float, float]:
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: Box


@dataclass
class Drawing:
    """A generated cell: its klayout cell, its ports and its nets by name."""

    layout: kdb.Layout
    cell: kdb.Cell
    ports: dict[str, list[Port]] = field(default_factory=dict)

    def layer_index(self, name: str, datatype: str = "drawing") -> int:
        layer = tech.LAYERS[name]
        number = {"drawing": layer.datatype, "label": layer.label_datatype,
                  "pin": layer.pin_datatype}[datatype]
        if number is None:
            raise ValueError(f"layer {name} has no {datatype} purpose")
        return self.layout.layer(layer.gds, number)

    def box(self, layer: str, box: Box) -> Box:
        self.cell.shapes(self.layer_index(layer)).insert(to_dbox(box))
        return box

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> Box:
        return self.box(layer, Box(x0, y0, x1, y1))

    def port(self, name: str, layer: str, box: Box) -> Port:
        port = Port(name, layer, box)
        self.ports.setdefault(name, []).append(port)
        return port

    def bbox(self) -> Box:
        shape_box = self.cell.dbbox()
        return Box(shape_box.left, shape_box.bottom, shape_box.right, shape_box.top)

    def place(self, other: "Drawing", dx: float, dy: float, prefix: str | None = None):
        """Place another drawing's cell at (dx, dy); its ports are copied, renamed."""
        self.cell.insert(kdb.DCellInstArray(other.cell.cell_index(), kdb.DTrans(dx, dy)))
        placed = {}
        for name, ports in other.ports.items():
            new_name = f"{prefix}{name}" if prefix else name
            for port in ports:
                moved = Port(new_name, port.layer, port.box.moved(dx, dy))
                placed.setdefault(new_name, []).append(moved)
        return placed

    def label_ports(self, names: list[str] | None = None):
        """Write each port's name as text and pin shape on its metal."""
        for name, ports in self.ports.items():
            if names is not None and name not in names:
                continue
            port = ports[0]
            x, y = port.box.center
            text = kdb.DText(name, kdb.DTrans(x, y))
            self.cell.shapes(self.layer_index(port.layer, "label")).insert(text)
            self.cell.shapes(self.layer_index(port.layer, "pin")).insert(to_dbox(port.box))


def to_dbox(box: Box) -> kdb.DBox:
    return kdb.DBox(round(box.x0, 3), round(box.y0, 3), round(box.x1, 3), round(box.y1, 3))


class LayoutReadError(ValueError):
    pass


def read_cell(path, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    """One cell of a GDS file; a missing or unreadable file or cell is an error."""
    if not path.is_file():
        raise LayoutReadError(f"no layout file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutReadError(f"{path}: not a readable layout: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LayoutReadError(f"{path}: no cell {name}")
    return layout, cell


def new_layout() -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def new_drawing(layout: kdb.Layout, name: str) -> Drawing:
    if layout.has_cell(name):
        raise ValueError(f"cell {name} exists already in this layout")
    return Drawing(layout, layout.create_cell(name))


def write_gds(drawing: Drawing, path: str):
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_all_cells()
    drawing.layout.write(path, options)
