from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from tidegen.tech import sky130
from tidegen.units import GRID_NM, snap, snap_down, snap_up

GRID = GRID_NM / 1000.0


class GeometryError(RuntimeError):
    """A derived shape that breaks a rule after snapping."""


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def grow(self, dx: float, dy: float | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def _dbu(value: float) -> int:
    return int(round(value * 1000.0))


ORIENTATIONS = ("R0", "MY", "MX", "R180")     # MY turns x into -x, MX turns y into -y


@dataclass(frozen=True)
class Transform:
    """An orientation about the origin, then a shift."""

    x: float = 0.0
    y: float = 0.0
    orientation: str = "R0"

    def __post_init__(self) -> None:
        if self.orientation not in ORIENTATIONS:
            raise GeometryError(f"orientation {self.orientation!r} is not one of {', '.join(ORIENTATIONS)}")

    def point(self, x: float, y: float) -> tuple[float, float]:
        if self.orientation in ("MY", "R180"):
            x = -x
        if self.orientation in ("MX", "R180"):
            y = -y
        return snap(x + self.x), snap(y + self.y)

    def rect(self, box: "Rect") -> "Rect":
        (x0, y0), (x1, y1) = self.point(box.x0, box.y0), self.point(box.x1, box.y1)
        return Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def moved(self, dx: float, dy: float) -> "Transform":
        return Transform(snap(self.x + dx), snap(self.y + dy), self.orientation)

    def trans(self) -> kdb.Trans:
        codes = {"R0": kdb.Trans.R0, "MY": kdb.Trans.M90, "MX": kdb.Trans.M0, "R180": kdb.Trans.R180}
        return kdb.Trans(codes[self.orientation], _dbu(self.x), _dbu(self.y))


@dataclass(frozen=True)
class Port:
    """A pin of a cell: its net, the metal it lies on, its box and its direction."""

    name: str
    layer: str
    box: Rect
    direction: str = "INOUT"


@dataclass
class Placed:
    """A cell drawn once and placed in another with a transform."""

    name: str
    cell: str
    canvas: "Canvas"                # the child's shapes, without its labels and pin shapes
    transform: Transform
    pins: list[tuple[str, str, "Rect"]] = field(default_factory=list)     # the child's pins, for the parent's wiring

    def ports(self, name: str | None = None) -> list[Port]:
        """The child's pins, moved into the parent; with a name, that port's pins only."""
        return [Port(text, layer, self.transform.rect(box)) for layer, text, box in self.pins if name is None or text == name]


@dataclass
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass
class Canvas:
    """Shapes of one cell by layer, on the 5 nm grid, merged when written."""

    boxes: dict[str, list[Rect]] = field(default_factory=dict)
    labels: list[Label] = field(default_factory=list)
    pins: list[tuple[str, str, Rect]] = field(default_factory=list)
    places: list[tuple[str, Rect]] = field(default_factory=list)    # unit islands by letter, never written
    placed: list[Placed] = field(default_factory=list)

    # SHAPES
    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> Rect:
        if layer not in sky130.LAYERS:
            raise GeometryError(f"unknown layer {layer}")
        box = Rect(snap_down(min(x0, x1)), snap_down(min(y0, y1)), snap_up(max(x0, x1)), snap_up(max(y0, y1)))
        if box.width <= 0 or box.height <= 0:
            raise GeometryError(f"empty {layer} shape at ({x0:.3f}, {y0:.3f})")
        self.boxes.setdefault(layer, []).append(box)
        return box

    def add(self, layer: str, box: Rect) -> Rect:
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def cut(self, layer: str, x: float, y: float) -> Rect:
        """One square cut whose lower left corner is at (x, y), snapped to the grid."""
        size = sky130.CUTS[layer][0]
        x, y = snap(x), snap(y)
        box = Rect(x, y, x + size, y + size)
        self.boxes.setdefault(layer, []).append(box)
        return box

    def cut_row(self, layer: str, area: Rect, enclosure_x: float, enclosure_y: float) -> list[Rect]:
        """As many cuts as fit in area less the enclosures, centred and then snapped.

        A centred cut can land half a grid step off (W = 0.425 um puts a licon at
        0.1275 um), so each cut is snapped and then held inside the usable area.
        """
        size, space = sky130.CUTS[layer][0], sky130.CUTS[layer][1]
        usable = Rect(area.x0 + enclosure_x, area.y0 + enclosure_y, area.x1 - enclosure_x, area.y1 - enclosure_y)
        columns = int(math.floor((usable.width + space + 1e-9) / (size + space)))
        rows = int(math.floor((usable.height + space + 1e-9) / (size + space)))
        if columns < 1 or rows < 1:
            raise GeometryError(f"no {layer} fits in {area.width:.3f} x {area.height:.3f} um")
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        start_x = snap_down(usable.x0 + (usable.width - span_x) / 2)
        start_y = snap_down(usable.y0 + (usable.height - span_y) / 2)
        start_x = max(start_x, snap_up(usable.x0))
        start_y = max(start_y, snap_up(usable.y0))
        cuts = []
        for column in range(columns):
            for row in range(rows):
                cuts.append(self.cut(layer, start_x + column * (size + space), start_y + row * (size + space)))
        last = cuts[-1]
        if last.x1 > usable.x1 + 1e-9 or last.y1 > usable.y1 + 1e-9:
            raise GeometryError(f"{layer} array leaves its enclosure after snapping")
        return cuts

    def label(self, layer: str, text: str, box: Rect) -> None:
        """A port: text and pin shape on the metal, drawn in the top cell."""
        self.labels.append(Label(layer, text, snap(box.cx), snap(box.cy)))
        self.pins.append((layer, text, box))

    def text(self, layer: str, text: str, x: float, y: float) -> None:
        """A label that names a net of the top cell without making it a port."""
        self.labels.append(Label(layer, text, snap(x), snap(y)))

    def place(self, name: str, cell: str, canvas: "Canvas", transform: Transform) -> Placed:
        """Place a cell drawn apart. Its labels and pin shapes stay out, so that only the parent's ports are named."""
        child = Canvas(boxes=canvas.boxes, placed=canvas.placed)
        if any(item.cell == cell and item.canvas.boxes is not canvas.boxes for item in self.all_placed()):
            raise GeometryError(f"two different cells are named {cell}")
        if any(item.name == name for item in self.placed):
            raise GeometryError(f"two instances are named {name}")
        placed = Placed(name, cell, child, transform, list(canvas.pins))
        self.placed.append(placed)
        return placed

    def all_placed(self) -> list[Placed]:
        found = []
        for item in self.placed:
            found += [item, *item.canvas.all_placed()]
        return found

    def layers(self) -> set[str]:
        found = {layer for layer, boxes in self.boxes.items() if boxes}
        for item in self.placed:
            found |= item.canvas.layers()
        return found

    # BOUNDS
    def bbox(self, layers: tuple[str, ...] | None = None) -> Rect:
        boxes = [b for layer, items in self.boxes.items() if layers is None or layer in layers for b in items]
        for item in self.placed:
            try:
                boxes.append(item.transform.rect(item.canvas.bbox(layers)))
            except GeometryError:
                continue
        if not boxes:
            raise GeometryError("empty canvas")
        return Rect(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def region(self, layer: str) -> kdb.Region:
        region = kdb.Region()
        for box in self.boxes.get(layer, []):
            region.insert(kdb.Box(_dbu(box.x0), _dbu(box.y0), _dbu(box.x1), _dbu(box.y1)))
        for item in self.placed:
            region += item.canvas.region(layer).transformed(item.transform.trans())
        return region.merged()

    def move_to_origin(self) -> None:
        bounds = self.bbox()
        dx, dy = -bounds.x0, -bounds.y0
        self.boxes = {layer: [box.moved(dx, dy) for box in items] for layer, items in self.boxes.items()}
        self.labels = [Label(item.layer, item.text, snap(item.x + dx), snap(item.y + dy)) for item in self.labels]
        self.pins = [(layer, text, box.moved(dx, dy)) for layer, text, box in self.pins]
        self.places = [(letter, box.moved(dx, dy)) for letter, box in self.places]
        for item in self.placed:
            item.transform = item.transform.moved(dx, dy)

    # OUTPUT
    def to_cell(self, layout: kdb.Layout, name: str) -> kdb.Cell:
        cell = layout.create_cell(name)
        for item in self.placed:
            child = layout.cell(item.cell) or item.canvas.to_cell(layout, item.cell)
            cell.insert(kdb.CellInstArray(child.cell_index(), item.transform.trans()))
        for layer in self.boxes:
            number, datatype = sky130.LAYERS[layer]
            index = layout.layer(number, datatype)
            if layer in ("licon", "mcon", "via", "via2", "via3"):
                for box in self.boxes[layer]:
                    cell.shapes(index).insert(kdb.Box(_dbu(box.x0), _dbu(box.y0), _dbu(box.x1), _dbu(box.y1)))
            else:
                cell.shapes(index).insert(self.region(layer))
        for layer, text, box in self.pins:
            number, _ = sky130.LAYERS[layer]
            pin = layout.layer(number, sky130.PIN_PURPOSE)
            cell.shapes(pin).insert(kdb.Box(_dbu(box.x0), _dbu(box.y0), _dbu(box.x1), _dbu(box.y1)))
        for item in self.labels:
            number, _ = sky130.LAYERS[item.layer]
            index = layout.layer(number, sky130.LABEL_PURPOSE)
            cell.shapes(index).insert(kdb.Text(item.text, kdb.Trans(_dbu(item.x), _dbu(item.y))))
        return cell
