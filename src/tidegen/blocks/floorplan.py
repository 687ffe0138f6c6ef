from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from tidegen.geometry.array import facing_gap
from tidegen.geometry.canvas import Canvas, GeometryError, Rect, Transform
from tidegen.geometry.route import ROUTE_WIDTH, Router, via_stack
from tidegen.tech.sky130 import METAL_SPACE
from tidegen.units import snap, snap_up

TRACK = "met3"                  # channel tracks run along x
RISER = "met4"                  # risers and spines run along y
PORT_LENGTH = 1.0               # um of track beyond the spines that carries a port's pin


def _pad(layer: str) -> float:
    """Side of the via3 landing that the router draws on a metal."""
    scratch = Canvas()
    return via_stack(scratch, 0.0, 0.0, TRACK, RISER)[layer].width


TRACK_PITCH = snap_up(max(_pad(TRACK), ROUTE_WIDTH[TRACK]) + METAL_SPACE[TRACK])
RISER_PITCH = snap_up(max(_pad(RISER), ROUTE_WIDTH[RISER]) + METAL_SPACE[RISER])


@dataclass
class Riser:
    """A met4 wire from a pin of an instance to the track of its net in a channel."""

    instance: str
    net: str
    x: float
    pin_y: float                # centre of the pin, in the block
    channel: int
    upward: bool
    span: tuple[float, float]   # the part of the riser inside its own cell, in the cell's y


@dataclass
class Floorplan:
    """Cells in rows with routing channels between them.

    Every pin is joined by a riser to a track of its net in the channel above or below its row. A net with tracks in
    several channels is joined by a spine at the left, and a port's track runs past the spines to its pin.
    """

    name: str
    rows: list[list[str]]                   # instance names, bottom row first, left to right
    cells: dict[str, tuple[str, Canvas]]    # instance name to cell name and drawn cell
    nets: dict[str, dict[str, str]]         # instance name to the block's net on each of the cell's ports
    ports: tuple[str, ...]
    channel_of: dict[str, int] = field(default_factory=dict)     # the channel a net keeps to where it can
    anchors: tuple[str, ...] = ()           # instances centred on the block's axis, each in its row; other rows are centred whole
    right: tuple[str, ...] = ()             # ports pinned at the right edge, for a block that takes them from that side

    # PLACEMENT IN X
    def columns(self) -> dict[str, float]:
        places = {}
        for row in self.rows:
            previous = None
            for name in row:
                canvas = self.cells[name][1]
                if previous is None:
                    places[name] = snap(-canvas.bbox().x0)
                else:
                    before = self.cells[previous][1]
                    shift = max(facing_gap(before, canvas, axis="x"), before.bbox().x1 - canvas.bbox().x0)
                    places[name] = snap_up(places[previous] + shift - 1e-9)
                previous = name

        # Every row is centred on one axis, at x = 0
        # The row moves by one shift on the grid, because a centre on the half grid would round its cells apart and
        # take 5 nm from a gap that the spacing rules set.
        for row in self.rows:
            anchor = next((name for name in row if name in self.anchors), None)
            if anchor is None:
                low = min(places[name] + self.cells[name][1].bbox().x0 for name in row)
                high = max(places[name] + self.cells[name][1].bbox().x1 for name in row)
                centre = (low + high) / 2
            else:
                centre = places[anchor] + self.cells[anchor][1].bbox().cx
            first = anchor or row[0]
            shift = snap(places[first] - centre) - places[first]
            for name in row:
                places[name] = snap(places[name] + shift)
        return places

    # PINS TO CHANNELS
    def risers(self, columns: dict[str, float]) -> list[Riser]:
        last = len(self.rows) - 2
        chosen: list[Riser] = []
        for index, row in enumerate(self.rows):
            channels = [channel for channel in (index - 1, index) if 0 <= channel <= last]
            for name in row:
                canvas = self.cells[name][1]
                bounds = canvas.bbox()
                pins: dict[str, list[Rect]] = {}
                for _, text, box in canvas.pins:
                    pins.setdefault(text, []).append(box)
                for port in self.nets[name]:
                    if port not in pins:
                        raise GeometryError(f"{self.name}: instance {name} has no pin for port {port}")
                chosen += self._choose(name, pins, channels, index, columns[name], bounds)
        return chosen

    def _options(self, name: str, net: str, boxes: list[Rect], channels: list[int], row: int, offset: float,
                 bounds: Rect) -> list[Riser]:
        """Every pin of a port towards every channel beside its row, the net's own channel first, nearest pin first."""
        preferred = self.channel_of.get(net)
        options = []
        for channel in sorted(channels, key=lambda channel: channel != preferred):
            upward = channel == row
            for box in sorted(boxes, key=lambda box: -box.cy if upward else box.cy):
                span = (box.cy, bounds.y1) if upward else (bounds.y0, box.cy)
                options.append(Riser(name, net, snap(offset + box.cx), box.cy, channel, upward, span))
        return options

    def _choose(self, name: str, pins: dict[str, list[Rect]], channels: list[int], row: int, offset: float,
                bounds: Rect) -> list[Riser]:
        """One riser for each port of an instance, none crossing the riser of another net inside the cell.

        The ports are taken in order with their options in order of preference, and a port that finds no free option
        sends the search back to the port before it.
        """
        ports = list(self.nets[name].items())
        options = [self._options(name, net, pins[port], channels, row, offset, bounds) for port, net in ports]

        def crosses(riser: Riser, other: Riser) -> bool:
            return (other.net != riser.net and abs(other.x - riser.x) < RISER_PITCH - 1e-9
                    and other.span[0] < riser.span[1] and riser.span[0] < other.span[1])

        def search(index: int, taken: list[Riser]) -> list[Riser] | None:
            if index == len(ports):
                return taken
            for option in options[index]:
                if not any(crosses(option, other) for other in taken):
                    found = search(index + 1, taken + [option])
                    if found is not None:
                        return found
            return None

        found = search(0, [])
        if found is None:
            raise GeometryError(f"{self.name}: the pins of instance {name} ({', '.join(port for port, _ in ports)}) cannot all reach "
                                "a channel without one riser crossing that of another net")
        return found

    # TRACK ORDER
    def track_order(self, channel: int, risers: list[Riser]) -> list[tuple[str, bool]]:
        """Tracks of a channel from the bottom up: first those of the risers from below, then those from above.

        A riser from below never reaches the upper tracks and one from above never the lower, so the two sides cannot
        cross. A net with risers from both sides gets a track on each, joined at its spine.
        """
        inside = [riser for riser in risers if riser.channel == channel]
        for first in inside:
            for second in inside:
                if first.upward == second.upward and first.net != second.net and abs(first.x - second.x) < RISER_PITCH - 1e-9:
                    raise GeometryError(f"{self.name}: risers of {first.net} and {second.net} enter channel {channel} from the same "
                                        f"side {abs(first.x - second.x):.3f} um apart")

        def rank(net: str) -> tuple[int, str]:
            return (self.ports.index(net) if net in self.ports else len(self.ports), net)

        lower = sorted({riser.net for riser in inside if riser.upward}, key=rank)
        upper = sorted({riser.net for riser in inside if not riser.upward}, key=rank)
        return [(net, True) for net in lower] + [(net, False) for net in upper]

    # LINKS
    def links(self, orders: dict[int, list[tuple[str, bool]]], risers: list[Riser]) -> dict[str, tuple[int, float]]:
        """A met4 link between the two tracks of a net that keeps to one channel, at one of its own risers.

        The link replaces the spine at the left, so the wire stays as short as its pins allow. A riser is taken where
        no riser of another net within a pitch reaches into the span between the two tracks.
        """
        found = {}
        for channel, order in orders.items():
            for net, upward in order:
                if not upward or (net, False) not in order:
                    continue
                if any(key != channel and (net, side) in other for key, other in orders.items() for side in (True, False)):
                    continue
                low, high = order.index((net, True)), order.index((net, False))
                inside = [riser for riser in risers if riser.channel == channel]
                for riser in sorted((riser for riser in inside if riser.net == net), key=lambda riser: riser.x):
                    def blocks(other: Riser) -> bool:
                        if other.net == net or abs(other.x - riser.x) >= RISER_PITCH - 1e-9:
                            return False
                        track = order.index((other.net, other.upward))
                        return track > low if other.upward else track < high
                    if not any(blocks(other) for other in inside):
                        found[net] = (channel, riser.x)
                        break
        return found

    # DRAWING
    def row_canvas(self, row: list[str], columns: dict[str, float]) -> Canvas:
        canvas = Canvas()
        for name in row:
            cell, child = self.cells[name]
            canvas.place(name, cell, child, Transform(columns[name], 0.0))
        return canvas

    def draw(self) -> Canvas:
        if len(self.rows) < 2:
            raise GeometryError(f"{self.name}: a floorplan needs at least two rows, with a channel between them")
        columns = self.columns()
        risers = self.risers(columns)
        channels = range(len(self.rows) - 1)

        # TRACKS PER CHANNEL
        orders = {channel: self.track_order(channel, risers) for channel in channels}
        keys = [(channel, net, upward) for channel in channels for net, upward in orders[channel]]
        linked = self.links(orders, risers)
        spread = {net for _, net, _ in keys if sum(key[1] == net for key in keys) > 1 and net not in linked}
        home = {}
        for port in self.ports:
            found = [key for key in keys if key[1] == port]
            if not found:
                raise GeometryError(f"{self.name}: port {port} joins no pin")
            home[port] = min(found, key=lambda key: (key[0] != self.channel_of.get(port), key[0], not key[2]))

        # ROWS AND TRACKS IN Y
        band = Canvas()
        band.rect(TRACK, 0.0, -_pad(TRACK) / 2, 1.0, _pad(TRACK) / 2)
        band.rect(RISER, 0.0, -_pad(RISER) / 2, 1.0, _pad(RISER) / 2)
        row_canvases = [self.row_canvas(row, columns) for row in self.rows]
        heights = [0.0]
        tracks: dict[int, dict[tuple[str, bool], float]] = {}
        # Channels lie outside the cells, so that no track runs over a matched array
        clear = max(_pad(TRACK), _pad(RISER)) / 2 + METAL_SPACE[TRACK]
        for channel in channels:
            base = heights[channel]
            below = row_canvases[channel]
            first = snap_up(base + max(facing_gap(below, band), below.bbox().y1 + clear) - 1e-9)
            tracks[channel] = {key: snap(first + index * TRACK_PITCH) for index, key in enumerate(orders[channel])}
            top = first + (len(orders[channel]) - 1) * TRACK_PITCH
            above = row_canvases[channel + 1]
            over_tracks = top + max(facing_gap(band, above), clear - above.bbox().y0)
            over_row = base + facing_gap(below, above)
            heights.append(snap_up(max(over_tracks, over_row) - 1e-9))

        # CELLS
        canvas = Canvas()
        for index, row in enumerate(self.rows):
            for name in row:
                cell, child = self.cells[name]
                canvas.place(name, cell, child, Transform(columns[name], heights[index]))

        # OBSTACLES
        router = obstacles(canvas, self.nets)

        # SPINES AND PORTS
        left = min(canvas.bbox().x0, 0.0)
        spines = sorted(spread, key=lambda net: (self.ports.index(net) if net in self.ports else len(self.ports), net))
        spine_x = {net: snap(left - METAL_SPACE[RISER] - RISER_PITCH * (index + 0.5)) for index, net in enumerate(spines)}
        port_x = snap(min([left] + list(spine_x.values())) - RISER_PITCH - PORT_LENGTH)
        right_x = snap(max(canvas.bbox().x1, max((riser.x for riser in risers), default=0.0)) + RISER_PITCH)
        for port in self.right:
            if port not in self.ports:
                raise GeometryError(f"{self.name}: {port} is pinned at the right but is no port")
            if port in spread:
                raise GeometryError(f"{self.name}: port {port} has tracks in several channels, so it can't be pinned at the right")

        # RISERS
        for riser in risers:
            y = tracks[riser.channel][(riser.net, riser.upward)]
            pin_y = riser.pin_y + heights[self._row_of(riser.instance)]
            router.via(riser.net, riser.x, pin_y, TRACK, RISER)
            router.wire(riser.net, RISER, riser.x, pin_y, riser.x, y)
            router.via(riser.net, riser.x, y, TRACK, RISER)

        # Two risers of one net closer than the metal's spacing are filled between, so that no notch is left
        for first in risers:
            for second in risers:
                if (first.net != second.net or first.channel != second.channel or first.upward != second.upward
                        or not 0 < second.x - first.x < RISER_PITCH - 1e-9):
                    continue
                y = tracks[first.channel][(first.net, first.upward)]
                ends = [first.pin_y + heights[self._row_of(first.instance)], second.pin_y + heights[self._row_of(second.instance)]]
                near = min(ends, key=lambda end: abs(end - y))
                router.wire(first.net, RISER, (first.x + second.x) / 2, near, (first.x + second.x) / 2, y,
                            width=second.x - first.x + ROUTE_WIDTH[RISER])

        # TRACKS
        for channel in channels:
            for (net, upward), y in tracks[channel].items():
                xs = [riser.x for riser in risers if riser.channel == channel and riser.net == net and riser.upward == upward]
                if net in spine_x:
                    xs.append(spine_x[net])
                if linked.get(net, (None,))[0] == channel:
                    xs.append(linked[net][1])
                pinned = home.get(net) == (channel, net, upward)
                if pinned:
                    xs.append(right_x + PORT_LENGTH if net in self.right else port_x)
                router.wire(net, TRACK, min(xs), y, max(xs), y)
                half = ROUTE_WIDTH[TRACK] / 2
                if pinned and net in self.right:
                    canvas.label(TRACK, net, Rect(snap(right_x), snap(y - half), snap(right_x + PORT_LENGTH + half), snap(y + half)))
                elif pinned:
                    canvas.label(TRACK, net, Rect(snap(port_x - half), snap(y - half), snap(port_x + PORT_LENGTH), snap(y + half)))
        for net, (channel, x) in linked.items():
            low, high = tracks[channel][(net, True)], tracks[channel][(net, False)]
            router.wire(net, RISER, x, low, x, high)
            for y in (low, high):
                router.via(net, x, y, TRACK, RISER)
        for net, x in spine_x.items():
            ys = [y for channel in channels for (name, _), y in tracks[channel].items() if name == net]
            router.wire(net, RISER, x, min(ys), x, max(ys))
            for y in ys:
                router.via(net, x, y, TRACK, RISER)

        router.check()
        bounds = canvas.bbox()
        canvas.rect("boundary", bounds.x0, bounds.y0, bounds.x1, bounds.y1)
        return canvas

    def _row_of(self, instance: str) -> int:
        return next(index for index, row in enumerate(self.rows) if instance in row)


def obstacles(canvas: Canvas, nets: dict[str, dict[str, str]]) -> Router:
    """A router holding the routing metal of every placed cell, each pin under the block's net on its port."""
    router = Router(canvas)
    for item in canvas.placed:
        ports = item.ports()
        for layer in (TRACK, RISER, "via3"):
            region = item.canvas.region(layer).transformed(item.transform.trans())
            for port in ports:
                if port.layer == layer:
                    router.obstacle(nets[item.name][port.name], layer, port.box)
                    region -= _region(port.box)
            for polygon in region.each():
                for box in _boxes(polygon):
                    router.obstacle(None, layer, box)
    return router


def _region(box: Rect) -> kdb.Region:
    return kdb.Region(kdb.Box(round(box.x0 * 1000), round(box.y0 * 1000), round(box.x1 * 1000), round(box.y1 * 1000)))


def _boxes(polygon: kdb.Polygon) -> list[Rect]:
    pieces = kdb.Region(polygon).decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    found = []
    for piece in pieces.each():
        box = piece.bbox()
        found.append(Rect(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return found
