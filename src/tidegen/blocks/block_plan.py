from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from tidegen.blocks.floorplan import PORT_LENGTH, RISER, RISER_PITCH, TRACK, TRACK_PITCH, _pad, obstacles
from tidegen.geometry.array import draw_ring
from tidegen.geometry.canvas import Canvas, GeometryError, Rect, Transform
from tidegen.geometry.route import ROUTE_WIDTH, Router, via_stack
from tidegen.tech.sky130 import METAL_SPACE
from tidegen.units import snap, snap_up

FACE = 1.0                  # um from a cell's left or right edge within which a pin faces the gap beside it
CLEAR = 1.5                 # um from a cell's edge to the nearest wire of a gap or of the bus
EMPTY_GAP = 2.0             # um between two cells with no wire between them
RING_CLEAR = 2.0            # um from everything in the block to its ring


@dataclass(frozen=True)
class Pin:
    instance: str
    net: str
    box: Rect                   # in the block
    face: str                   # left or right of its cell, or riser for a pin reached from below or above


@dataclass
class Vertical:
    """A met4 wire of one net: in a gap, joining the pins that face it, or a riser from one pin."""

    net: str
    x: float
    low: float
    high: float
    row: int


@dataclass
class BlockPlan:
    """Cells of a block in two rows with one bus channel between them.

    A cell drawn by a floorplan has its ports at its left and right edges. Each gap between two cells holds a met4
    vertical for every net whose pins face it, and the pins reach it on short met3 stubs, so a wire from one cell's
    outputs to the next cell's inputs stays within the gap. A net that joins more than one vertical and every port
    also take a met3 track in the bus. Cells named in risers (a primitive, whose pins lie inside it) are
    joined by a riser from each pin to the bus. One p-tap ring surrounds the block.
    """

    name: str
    rows: list[list[str]]                   # instance names, the row below the bus first, each left to right
    cells: dict[str, tuple[str, Canvas]]
    nets: dict[str, dict[str, str]]
    ports: tuple[str, ...]
    labels: tuple[str, ...] = ()            # inner nets that carry a text label on their bus track
    shifts: dict[str, float] = field(default_factory=dict)     # um of extra space left of an instance
    risers: tuple[str, ...] = ()

    # PINS
    def pins(self, name: str, origin: tuple[float, float]) -> list[Pin]:
        canvas = self.cells[name][1]
        bounds = canvas.bbox()
        found = []
        for port, net in self.nets[name].items():
            boxes = [box.moved(*origin) for _, text, box in canvas.pins if text == port]
            if not boxes:
                raise GeometryError(f"{self.name}: instance {name} has no pin for port {port}")
            if name in self.risers:
                found.append(Pin(name, net, boxes[0], "riser"))
                continue
            for box in boxes:
                if box.x0 - origin[0] - bounds.x0 < FACE:
                    face = "left"
                elif bounds.x1 + origin[0] - box.x1 < FACE:
                    face = "right"
                else:
                    raise GeometryError(f"{self.name}: pin {port} of instance {name} lies on neither edge of its cell")
                found.append(Pin(name, net, box, face))
        return found

    def facing(self, name: str, face: str) -> set[str]:
        return {pin.net for pin in self.pins(name, (0.0, 0.0)) if pin.face == face} if name not in self.risers else set()

    # GAPS
    def gap_nets(self, row: list[str]) -> list[tuple[list[str], list[str], list[str]]]:
        """For the gap left of each cell and the one right of the last: nets of the left cell only, of both, of the right only."""
        gaps, rank = [], self._rank
        for index in range(len(row) + 1):
            before = self.facing(row[index - 1], "right") if index > 0 else set()
            after = self.facing(row[index], "left") if index < len(row) else set()
            gaps.append((sorted(before - after, key=rank), sorted(before & after, key=rank), sorted(after - before, key=rank)))
        return gaps

    def _rank(self, net: str) -> tuple[int, str]:
        return (self.ports.index(net) if net in self.ports else len(self.ports), net)

    @staticmethod
    def gap_width(count: int) -> float:
        return EMPTY_GAP if count == 0 else snap_up(2 * CLEAR + (count - 1) * RISER_PITCH)

    # PLACEMENT
    def place(self) -> tuple[dict[str, Transform], list[list[tuple[float, list[str]]]]]:
        """Transforms of the instances, and for each row the left edge and the nets of each gap, left to right."""
        transforms: dict[str, Transform] = {}
        gaps_of_rows = []
        bus_tracks = len(self.bus_nets())
        first = snap_up(CLEAR + _pad(TRACK) / 2)
        top_base = snap_up(first + (bus_tracks - 1) * TRACK_PITCH + _pad(TRACK) / 2 + CLEAR)
        for index, row in enumerate(self.rows):
            x = 0.0
            gaps = []
            contents = self.gap_nets(row)
            for position, name in enumerate(row + [None]):
                left, both, right = contents[position]
                x = snap_up(x + self.shifts.get(name, 0.0)) if name else x
                gaps.append((x, left + both + right))
                x = snap_up(x + self.gap_width(len(left + both + right)))
                if name is None:
                    break
                bounds = self.cells[name][1].bbox()
                y = -bounds.y1 if index == 0 else top_base - bounds.y0
                transforms[name] = Transform(snap(x - bounds.x0), snap(y))
                x = snap_up(x + bounds.width)
            gaps_of_rows.append(gaps)
        return transforms, gaps_of_rows

    def bus_nets(self) -> list[str]:
        counts: dict[str, int] = {}
        for row in self.rows:
            for contents in self.gap_nets(row):
                for net in (*contents[0], *contents[1], *contents[2]):
                    counts[net] = counts.get(net, 0) + 1
            for name in row:
                if name in self.risers:
                    for net in self.nets[name].values():
                        counts[net] = counts.get(net, 0) + 1
        chosen = {net for net, count in counts.items() if count > 1} | set(self.ports)
        missing = [net for net in (*self.ports, *self.labels) if net not in counts]
        if missing:
            raise GeometryError(f"{self.name}: {' '.join(missing)} joins no pin")
        return sorted(chosen, key=self._rank)

    # DRAWING
    def draw(self) -> Canvas:
        if len(self.rows) != 2:
            raise GeometryError(f"{self.name}: a block plan holds two rows, one each side of its bus")
        transforms, gaps_of_rows = self.place()
        canvas = Canvas()
        for row in self.rows:
            for name in row:
                cell, child = self.cells[name]
                canvas.place(name, cell, child, transforms[name])

        # OBSTACLES
        router = obstacles(canvas, self.nets)

        # BUS TRACKS
        bus = self.bus_nets()
        first = snap_up(CLEAR + _pad(TRACK) / 2)
        track_y = {net: snap(first + index * TRACK_PITCH) for index, net in enumerate(bus)}

        # GAPS
        verticals: list[Vertical] = []
        for index, row in enumerate(self.rows):
            pins = [pin for name in row for pin in self.pins(name, (transforms[name].x, transforms[name].y))]
            for position, (edge, nets) in enumerate(gaps_of_rows[index]):
                left_cell = row[position - 1] if position > 0 else None
                right_cell = row[position] if position < len(row) else None
                facing = [pin for pin in pins if (pin.instance == left_cell and pin.face == "right")
                          or (pin.instance == right_cell and pin.face == "left")]
                verticals += self._gap(router, index, edge, nets, facing, track_y)
            for pin in pins:
                if pin.face == "riser":
                    verticals.append(self._riser(router, index, pin, track_y))
        self._check_verticals(verticals)

        # TRACKS AND PORTS
        left = min(canvas.bbox().x0, 0.0)
        port_x = snap(left - CLEAR - PORT_LENGTH)
        half = ROUTE_WIDTH[TRACK] / 2
        for net, y in track_y.items():
            xs = [vertical.x for vertical in verticals if vertical.net == net and (vertical.low <= y <= vertical.high)]
            if net in self.ports:
                xs.append(port_x)
            if len(xs) < 2 and net not in self.ports:
                raise GeometryError(f"{self.name}: net {net} reaches its bus track at one place only")
            router.wire(net, TRACK, min(xs), y, max(xs), y)
            if net in self.ports:
                canvas.label(TRACK, net, Rect(snap(port_x - half), snap(y - half), snap(port_x + PORT_LENGTH), snap(y + half)))
            elif net in self.labels:
                canvas.text(TRACK, net, snap((min(xs) + max(xs)) / 2), y)

        # A labelled net that keeps to one gap carries its label on its vertical
        for net in self.labels:
            if net not in track_y:
                vertical = next(vertical for vertical in verticals if vertical.net == net)
                canvas.text(RISER, net, vertical.x, snap((vertical.low + vertical.high) / 2))
        router.check()

        # RING
        inner = canvas.bbox().grow(RING_CLEAR)
        outer = draw_ring(canvas, inner, "ptap")
        if "VSS" not in self.ports:
            raise GeometryError(f"{self.name}: the ring needs a VSS port to tie to")
        ring_x = snap((outer.x0 + inner.x0) / 2)
        y = track_y["VSS"]
        canvas.rect(TRACK, ring_x - half, y - half, port_x, y + half)
        via_stack(canvas, ring_x, y, "met1", TRACK)
        bounds = canvas.bbox()
        canvas.rect("boundary", bounds.x0, bounds.y0, bounds.x1, bounds.y1)
        return canvas

    def _gap(self, router: Router, row: int, edge: float, nets: list[str], facing: list[Pin],
             track_y: dict[str, float]) -> list[Vertical]:
        if not nets:
            return []
        from_left = {pin.net for pin in facing if pin.face == "right"}
        from_right = {pin.net for pin in facing if pin.face == "left"}
        both = [net for net in nets if net in from_left and net in from_right]
        fixed_left = [net for net in nets if net in from_left and net not in from_right]
        fixed_right = [net for net in nets if net in from_right and net not in from_left]

        # Two nets that face the gap from both sides must not have a stub from the left reach past one from the right
        def clashes(order: tuple[str, ...]) -> bool:
            place = {net: position for position, net in enumerate(order)}
            for first in facing:
                for second in facing:
                    if first.face != "right" or second.face != "left" or first.net == second.net:
                        continue
                    if first.net in place and second.net in place and place[first.net] >= place[second.net] \
                            and abs(first.box.cy - second.box.cy) < TRACK_PITCH - 1e-9:
                        return True
            return False

        order = next((order for order in itertools.permutations(both) if not clashes(order)), None)
        if order is None:
            raise GeometryError(f"{self.name}: the nets {' '.join(both)} face the gap at x = {edge:.3f} from both sides with "
                                "stubs that cross in every order")
        chosen = fixed_left + list(order) + fixed_right
        xs = {net: snap(edge + CLEAR + position * RISER_PITCH) for position, net in enumerate(chosen)}

        found = []
        for net in chosen:
            ys = [pin.box.cy for pin in facing if pin.net == net]
            x = xs[net]
            for pin in facing:
                if pin.net != net:
                    continue
                start = pin.box.x1 if pin.face == "right" else pin.box.x0
                router.wire(net, TRACK, start, pin.box.cy, x, pin.box.cy)
                router.via(net, x, pin.box.cy, TRACK, RISER)
            if net in track_y:
                ys.append(track_y[net])
                router.via(net, x, track_y[net], TRACK, RISER)
            if max(ys) > min(ys):
                router.wire(net, RISER, x, min(ys), x, max(ys))
            found.append(Vertical(net, x, min(ys), max(ys), row))
        return found

    def _riser(self, router: Router, row: int, pin: Pin, track_y: dict[str, float]) -> Vertical:
        if pin.net not in track_y:
            raise GeometryError(f"{self.name}: {pin.net} of {pin.instance} has no bus track to rise to")
        x, y, track = snap(pin.box.cx), snap(pin.box.cy), track_y[pin.net]
        router.via(pin.net, x, y, TRACK, RISER)
        router.wire(pin.net, RISER, x, y, x, track)
        router.via(pin.net, x, track, TRACK, RISER)
        return Vertical(pin.net, x, min(y, track), max(y, track), row)

    def _check_verticals(self, verticals: list[Vertical]) -> None:
        for first, second in itertools.combinations(verticals, 2):
            if first.net == second.net or abs(first.x - second.x) >= RISER_PITCH - 1e-9:
                continue
            if first.low < second.high + RISER_PITCH and second.low < first.high + RISER_PITCH:
                raise GeometryError(f"{self.name}: the met4 of {first.net} and {second.net} meet near x = {first.x:.3f}")
