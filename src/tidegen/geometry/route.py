from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field

import klayout.db as kdb

from tidegen.geometry.canvas import Canvas, GeometryError, Rect
from tidegen.tech.sky130 import CUTS, METAL_AREA, METAL_SPACE, METAL_WIDTH, VIA_ABOVE, VIA_BELOW
from tidegen.units import on_grid, snap, snap_up

METALS = ("met1", "met2", "met3", "met4")
CUT_LAYERS = tuple(VIA_ABOVE[metal][0] for metal in METALS[:-1])


def _nm(value: float) -> int:
    return int(round(value * 1000.0))


def _nm2(area: float) -> int:
    return int(round(area * 1e6))


def _landing(cut: str, metal: str) -> float:
    """Half side of a square of metal around one cut, with the larger of its two enclosures on every side."""
    size, _, below, above = CUTS[cut]
    enclosure = below if VIA_ABOVE[metal][0] == cut else above
    return size / 2 + max(enclosure)


def _cuts_on(metal: str) -> list[str]:
    return [cut for cut in (VIA_BELOW[metal][0], VIA_ABOVE[metal][0]) if cut in CUT_LAYERS]


# Wide enough for a via from above or below to land anywhere along it, ends included
ROUTE_WIDTH = {metal: max(METAL_WIDTH[metal], 2 * snap_up(max(_landing(cut, metal) for cut in _cuts_on(metal))))
               for metal in METALS}


# VIA STACKS
def _span(bottom: str, top: str, net: str | None) -> list[str]:
    owner = f" of net {net}" if net is not None else ""
    for metal in (bottom, top):
        if metal not in METALS:
            raise GeometryError(f"via stack{owner} names {metal!r}, which is not one of {', '.join(METALS)}")
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise GeometryError(f"via stack{owner} runs from {bottom} to {top}; its bottom must lie below its top")
    return list(METALS[low:high + 1])


def _pad_half(metal: str, cuts: list[str]) -> float:
    half = snap_up(max([METAL_WIDTH[metal] / 2] + [_landing(cut, metal) for cut in cuts]))
    if _nm(2 * half) ** 2 < _nm2(METAL_AREA[metal]):
        half = snap_up(math.sqrt(METAL_AREA[metal]) / 2)
    return half


def _draw_stack(canvas: Canvas, x: float, y: float, bottom: str, top: str,
                net: str | None) -> tuple[dict[str, Rect], dict[str, Rect]]:
    metals = _span(bottom, top, net)
    x, y = snap(x), snap(y)

    cuts = {}
    for metal in metals[:-1]:
        cut = VIA_ABOVE[metal][0]
        size = CUTS[cut][0]
        cuts[cut] = canvas.cut(cut, x - size / 2, y - size / 2)

    pads = {}
    for metal in metals:
        half = _pad_half(metal, [cut for cut in _cuts_on(metal) if cut in cuts])
        pads[metal] = canvas.rect(metal, x - half, y - half, x + half, y + half)
    return pads, cuts


def via_stack(canvas: Canvas, x: float, y: float, bottom: str, top: str, net: str | None = None) -> dict[str, Rect]:
    """One cut per via level from bottom to top, centred on (x, y) snapped to the grid; returns the pad of each metal.

    Every pad is a square that holds the larger enclosure of each of its cuts on all four sides,
    so that a wire may leave it in any direction, and it is grown to the metal's minimum area.
    """
    pads, _ = _draw_stack(canvas, x, y, bottom, top, net)
    return pads


def tracks(layer: str, start: float, count: int) -> list[float]:
    """Centre lines of count parallel wires of the layer's route width, at its pitch from start."""
    if layer not in METALS:
        raise GeometryError(f"no tracks on {layer!r}; routes run on {', '.join(METALS)}")
    pitch = ROUTE_WIDTH[layer] + METAL_SPACE[layer]
    return [snap(start + index * pitch) for index in range(count)]


# ROUTER
@dataclass(frozen=True)
class Shape:
    net: str | None
    box: Rect
    routed: bool                    # drawn by the router, not taken as an obstacle


def _net_name(net: str | None) -> str:
    return "(no net)" if net is None else net


def _check_net(net: object) -> str:
    if not isinstance(net, str) or not net:
        raise GeometryError(f"a route needs a net name, not {net!r}")
    return net


@dataclass
class Router:
    """Wires and via stacks of the nets of one block on met1 to met4, with the shapes already there."""

    canvas: Canvas
    shapes: dict[str, list[Shape]] = field(default_factory=dict)

    def _record(self, layer: str, net: str | None, box: Rect, routed: bool) -> None:
        self.shapes.setdefault(layer, []).append(Shape(net, box, routed))

    def wire(self, net: str, layer: str, x0: float, y0: float, x1: float, y1: float, width: float | None = None) -> Rect:
        """A straight wire along the centre line from (x0, y0) to (x1, y1), its ends extended by half its width."""
        _check_net(net)
        if layer not in METALS:
            raise GeometryError(f"net {net}: no wire on {layer!r}; routes run on {', '.join(METALS)}")
        if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
            raise GeometryError(f"net {net}: the {layer} wire from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) is diagonal")
        width = ROUTE_WIDTH[layer] if width is None else width
        if _nm(width) < _nm(METAL_WIDTH[layer]):
            raise GeometryError(f"net {net}: a {layer} wire {width:.3f} um wide is under the {METAL_WIDTH[layer]} um minimum")

        half = width / 2
        box = self.canvas.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        self._record(layer, net, box, True)
        return box

    def via(self, net: str, x: float, y: float, bottom: str, top: str) -> dict[str, Rect]:
        _check_net(net)
        pads, cuts = _draw_stack(self.canvas, x, y, bottom, top, net)
        for layer, box in (*pads.items(), *cuts.items()):
            self._record(layer, net, box, True)
        return pads

    def obstacle(self, net: str | None, layer: str, box: Rect) -> None:
        """A shape drawn by others; a net of None marks metal that no route may touch."""
        if net is not None:
            _check_net(net)
        if layer not in METALS + CUT_LAYERS:
            raise GeometryError(f"obstacle of {_net_name(net)} on {layer!r}, which is neither a route metal nor a via layer")
        if box.width <= 0 or box.height <= 0:
            raise GeometryError(f"obstacle of {_net_name(net)} on {layer} is empty ({box})")
        if not all(on_grid(value) for value in (box.x0, box.y0, box.x1, box.y1)):
            raise GeometryError(f"obstacle of {_net_name(net)} on {layer} is off the grid ({box})")
        self._record(layer, net, box, False)

    def check(self) -> None:
        """Raise on spacing and short faults between nets, cuts that crowd each other, and small metal of one net.

        Pairs of two obstacles are not judged, because the primitives that drew them are signed off alone.
        """
        if not any(shape.routed for shapes in self.shapes.values() for shape in shapes):
            raise GeometryError("nothing has been routed, so there is nothing to check")
        faults = []
        for layer in sorted(self.shapes):
            faults += _spacing_faults(layer, self.shapes[layer])
            if layer in METALS:
                faults += _area_faults(layer, self.shapes[layer])
        if faults:
            raise GeometryError(f"{len(faults)} routing fault(s): " + "; ".join(faults))


# CHECKS
def _pair_fault(layer: str, first: Shape, second: Shape, space: int) -> str | None:
    a, b = first.box, second.box
    dx = max(_nm(b.x0) - _nm(a.x1), _nm(a.x0) - _nm(b.x1))
    dy = max(_nm(b.y0) - _nm(a.y1), _nm(a.y0) - _nm(b.y1))
    x = (max(a.x0, b.x0) + min(a.x1, b.x1)) / 2
    y = (max(a.y0, b.y0) + min(a.y1, b.y1)) / 2
    if first.net == second.net:
        who = f"two {layer} cuts of net {first.net}"
    else:
        names = sorted((first.net, second.net), key=lambda net: (net is None, net or ""))
        who = f"nets {_net_name(names[0])} and {_net_name(names[1])}"
    place = f"on {layer} at ({x:.4f}, {y:.4f})"

    if dx < 0 and dy < 0:
        return f"{who} overlap {place}"
    if dx <= 0 and dy <= 0:
        return f"{who} touch {place}"
    if dx > 0 and dy > 0:
        if dx * dx + dy * dy >= space * space:
            return None
        gap = math.hypot(dx, dy)
    else:
        gap = max(dx, dy)
        if gap >= space:
            return None
    return f"{who} stand {gap / 1000:.4f} um apart {place}, under the {space / 1000:.3f} um spacing"


def _spacing_faults(layer: str, shapes: list[Shape]) -> list[str]:
    # Cuts keep their spacing within one net too, and only a cut drawn twice in one place may overlap
    is_cut = layer in CUT_LAYERS
    space = _nm(CUTS[layer][1] if is_cut else METAL_SPACE[layer])
    order = sorted(shapes, key=lambda shape: (shape.box.x0, shape.box.y0))
    starts = [_nm(shape.box.x0) for shape in order]
    ends = [_nm(shape.box.x1) for shape in order]

    # Pairs of two obstacles are never judged, so each shape is held only against the routed shapes that start in
    # its reach, and each routed shape also against the obstacles there
    routed = [index for index, shape in enumerate(order) if shape.routed]
    obstacles = [index for index, shape in enumerate(order) if not shape.routed]
    found = []
    for first, second in _near(starts, ends, space, range(len(order)), routed) + _near(starts, ends, space, routed, obstacles):
        one, other = order[first], order[second]
        if one.net == other.net and (not is_cut or one.box == other.box):
            continue
        fault = _pair_fault(layer, one, other, space)
        if fault:
            found.append((first, second, fault))
    return [fault for _, _, fault in sorted(found)]


def _near(starts: list[int], ends: list[int], space: int, firsts, seconds: list[int]) -> list[tuple[int, int]]:
    """Pairs of a first and a later second whose left edge lies less than space right of the first's right edge."""
    keys = [starts[index] for index in seconds]
    pairs = []
    for first in firsts:
        position = bisect.bisect_left(keys, starts[first])
        while position < len(seconds) and keys[position] - ends[first] < space:
            second = seconds[position]
            if second > first:
                pairs.append((first, second))
            position += 1
    return pairs


def _area_faults(layer: str, shapes: list[Shape]) -> list[str]:
    limit = _nm2(METAL_AREA[layer])
    faults = []
    for net in sorted({shape.net for shape in shapes if shape.routed}):
        merged, routed = kdb.Region(), kdb.Region()
        for shape in shapes:
            if shape.net == net:
                box = kdb.Box(_nm(shape.box.x0), _nm(shape.box.y0), _nm(shape.box.x1), _nm(shape.box.y1))
                merged.insert(box)
                if shape.routed:
                    routed.insert(box)

        # Metal made of obstacles alone belongs to its primitive
        for polygon in merged.merged().interacting(routed).each():
            if polygon.area() < limit:
                centre = polygon.bbox().center()
                faults.append(f"net {net} has {polygon.area() / 1e6:.4f} um2 of {layer} at ({centre.x / 1000:.3f}, "
                              f"{centre.y / 1000:.3f}), under the {METAL_AREA[layer]} um2 minimum area")
    return faults
