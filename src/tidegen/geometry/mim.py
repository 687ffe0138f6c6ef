from __future__ import annotations

from dataclasses import dataclass

from tidegen.geometry.array import MET4_PAD, PIN_PITCH, TRACK, TRACK_PITCH, VIA3_CLEAR, VIA_PAD, pin_stack, stack_up, via1
from tidegen.geometry.canvas import Canvas, Rect
from tidegen.tech.sky130 import CUTS, RULES
from tidegen.units import snap

# ARRAY GEOMETRY (um)
ENCLOSURE = RULES["capm.3"]
PLATE_GAP = max(RULES["capm.2b"], RULES["capm.11"] - RULES["capm.3"])
KEEP_OUT = RULES["capm.11"]         # from a capm to met3 that is not its own plate
STUB = 0.5                          # width of the plate stubs, and side of the met3 landings
STUB_OFFSET = 0.5                   # of each stub from the centre of its column
STRAP_CLEAR = RULES["capm.2b_a"] + STUB / 2 + 0.15     # keeps the met3 pin pads on the straps clear of the plates


@dataclass(frozen=True)
class Plate:
    """One unit of the array with the nets of its top (met4) and bottom (met3) plates."""

    name: str
    top: str
    bottom: str


def channel_height(buses: int) -> float:
    """Space between the capm of two rows, which holds the met2 buses and keeps their met3 clear of both rows."""
    return 2 * KEEP_OUT + STUB + (buses - 1) * TRACK_PITCH


def draw_mim(grid: list[list[Plate]], size: float, buses: list[str], pin_layers: dict[str, str]) -> Canvas:
    """Square units in rows, row 0 at the bottom, with a channel of buses below every row and above the top one.

    buses names the net of each bus of a channel from the bottom up, and a net may have several.
    A unit's bottom plate runs down on met3 to the highest bus of its net in the channel below, and
    its top plate up on met4 to the lowest in the channel above, where via3 and via2 take it to the
    bus. Every bus meets each met1 strap of its net at the left, and each port is pinned on its
    outermost strap: on met2 and met3 at its lowest bus, on met1 and met4 below every bus.
    """
    canvas = Canvas()
    rows, columns = len(grid), len(grid[0])
    gap = channel_height(len(buses))
    pitch_x = size + 2 * ENCLOSURE + PLATE_GAP
    pitch_y = size + gap
    nets = list(pin_layers)
    lowest = {net: buses.index(net) for net in nets}
    highest = {net: len(buses) - 1 - buses[::-1].index(net) for net in nets}

    def bus_y(channel: int, track: int) -> float:
        return snap(channel * pitch_y + KEEP_OUT + STUB / 2 + track * TRACK_PITCH)

    # UNITS
    for row, units in enumerate(grid):
        for column, unit in enumerate(units):
            x0 = snap(column * pitch_x + ENCLOSURE)
            y0 = snap(gap + row * pitch_y)
            capm = canvas.rect("capm", x0, y0, x0 + size, y0 + size)
            plate = canvas.add("met3", capm.grow(ENCLOSURE))
            canvas.cut_row("via3", capm, RULES["capm.4"], RULES["capm.4"])
            canvas.add("met4", capm)
            centre = snap(capm.cx)

            # Top plate up to the channel above
            x, y = centre + STUB_OFFSET, bus_y(row + 1, lowest[unit.top])
            canvas.rect("met4", x - STUB / 2, capm.y1 - STUB, x + STUB / 2, y + STUB / 2)
            canvas.rect("met3", x - STUB / 2, y - STUB / 2, x + STUB / 2, y + STUB / 2)
            canvas.cut("via3", x - CUTS["via3"][0] / 2, y - CUTS["via3"][0] / 2)
            canvas.cut("via2", x - CUTS["via2"][0] / 2, y - CUTS["via2"][0] / 2)

            # Bottom plate down to the channel below
            x, y = centre - STUB_OFFSET, bus_y(row, highest[unit.bottom])
            canvas.rect("met3", x - STUB / 2, y - STUB / 2, x + STUB / 2, plate.y0 + STUB)
            canvas.cut("via2", x - CUTS["via2"][0] / 2, y - CUTS["via2"][0] / 2)

    # BUSES AND STRAPS
    # The straps stand in the order of the buses, the first one nearest the array
    right = snap(columns * pitch_x - PLATE_GAP)
    straps = [snap(-STRAP_CLEAR - index * PIN_PITCH) for index in range(len(buses))]

    # Pins on met1 and met4 stand below the lowest bus, clear of the via3 keep-out of a met3 pin on
    # it. Neighbouring pads of 1.18 um do not fit beside straps 0.9 um apart, so they alternate
    # between two levels.
    below = sorted((net for net in nets if pin_layers[net] in ("met1", "met4")), key=lambda net: -straps[highest[net]])
    level = snap(bus_y(0, 0) - VIA3_CLEAR - MET4_PAD / 2)
    pin_y = {net: snap(level - (index % 2) * (MET4_PAD + RULES["m4.2"])) for index, net in enumerate(below)}

    for net in nets:
        tracks = [track for track, name in enumerate(buses) if name == net]
        low, high = bus_y(0, tracks[0]), bus_y(rows, tracks[-1])
        for x in (straps[track] for track in tracks):
            canvas.rect("met1", x - VIA_PAD / 2, low - 0.16, x + VIA_PAD / 2, high + 0.16)
        outer = straps[tracks[-1]]
        for channel in range(rows + 1):
            for track in tracks:
                y = bus_y(channel, track)
                canvas.rect("met2", outer - STUB / 2, y - TRACK / 2, right, y + TRACK / 2)
                for x in (straps[track] for track in tracks):
                    via1(canvas, x, y)

        # PIN
        layer = pin_layers[net]
        if net in pin_y:
            y = pin_y[net]
            landing = CUTS["via"][0] / 2 + RULES["via.5a"]
            canvas.rect("met1", outer - VIA_PAD / 2, y - landing, outer + VIA_PAD / 2, low)
            if layer == "met1":
                box = Rect(outer - VIA_PAD / 2, y - landing, outer + VIA_PAD / 2, y + landing)
            else:
                box = stack_up(canvas, outer, y, layer)
        else:
            box = pin_stack(canvas, outer, low, layer)
        canvas.label(layer, net, box)

    # The boundary holds the capm keep-out, so that met3 of a neighbour at the boundary is clear of every capm
    canvas.add("boundary", canvas.bbox().union(canvas.bbox(("capm",)).grow(KEEP_OUT)))
    return canvas
