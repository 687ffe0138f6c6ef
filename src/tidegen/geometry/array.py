from __future__ import annotations

from dataclasses import dataclass

from tidegen.geometry.canvas import Canvas, GeometryError, Rect
from tidegen.tech.sky130 import CUTS, METAL_AREA, RULES
from tidegen.units import snap, snap_up

# ROW GEOMETRY (um)
CONTACT = RULES["licon.1"]
GATE_TO_CONTACT = RULES["licon.11"]
END = RULES["licon.5a"] + CONTACT + GATE_TO_CONTACT
SOURCE_DRAIN = CONTACT + 2 * GATE_TO_CONTACT
POLY_CONTACT_GAP = 0.25         # poly licon to diff, above licon.14 and the 0.235 that Magic asks next to p+ diff
TRACK = 0.28                    # met2 track height, wide enough for a via2 landing
TRACK_PITCH = TRACK + RULES["m2.2"]
VIA_PAD = CUTS["via"][0] + 2 * RULES["via.4a"]
STRAP_PITCH = 0.42
PIN_PITCH = 0.9
PAD = 0.5                       # met2 and met3 pin pads
MET4_PAD = CUTS["via4"][0] + 2 * RULES["via4.4"]            # a via4 landing, so that met5 can reach the pin
VIA3_CLEAR = CUTS["via3"][0] / 2 + RULES["m4.3"] + RULES["m4.2"]   # met4 keep-out of a met3 pin's via3, from its centre
MET1_PIN = 0.4                  # the free part of a met1 pin, beyond the met2 spacing to its track end
RING_WIDTH = 0.41
RING_MARGIN = 0.4
LATCHUP_REACH = 14.8            # from a tap contact, inside the 14.915 um that Magic grows for LU.2 and LU.3
STRIP = 100                     # nm that joins neighbouring contacts of a row before the reach is grown


# FACING LAYERS
# Least distance across a gap between shapes on two layers, for every layer that a row or a tap strip
# holds (um). Poly to tap is Magic's poly.5, and a poly contact keeps POLY_CONTACT_GAP from any diffusion.
POLY_TO_TAP = 0.055
FACING = {
    ("diff", "diff"): RULES["difftap.3"],
    ("diff", "tap"): RULES["difftap.3"],
    ("tap", "tap"): RULES["difftap.3"],
    ("poly", "poly"): RULES["poly.2"],
    ("diff", "poly"): RULES["poly.4"],
    ("poly", "tap"): POLY_TO_TAP,
    ("licon", "licon"): RULES["licon.2"],
    ("diff", "licon"): POLY_CONTACT_GAP,
    ("licon", "tap"): POLY_CONTACT_GAP,
    ("licon", "npc"): RULES["licon.13"],
    ("npc", "npc"): RULES["npc.2"],
    ("li1", "li1"): RULES["li.3"],
    ("mcon", "mcon"): RULES["ct.2"],
    ("met1", "met1"): RULES["m1.2"],
    ("via", "via"): RULES["via.2"],
    ("met2", "met2"): RULES["m2.2"],
    ("via2", "via2"): RULES["via2.2"],
    ("met3", "met3"): RULES["m3.2"],
    ("via3", "via3"): RULES["via3.2"],
    ("met4", "met4"): RULES["m4.2"],
    ("nsdm", "nsdm"): RULES["nsd.2"],
    ("psdm", "psdm"): RULES["nsd.2"],
    ("nsdm", "psdm"): 0.0,
    ("nwell", "nwell"): RULES["nwell.2a"],
    ("diff", "nwell"): RULES["difftap.9"],
    ("nwell", "tap"): RULES["difftap.11"],
    ("capm", "capm"): RULES["capm.2a"],
    ("capm", "met3"): RULES["capm.11"],
}
FACING_LAYERS = {layer for pair in FACING for layer in pair}


def facing_gap(below: Canvas, above: Canvas, axis: str = "y", skip: tuple[str, ...] = ()) -> float:
    """The least shift up (or right, for axis x) of above at which every shape of it clears every shape of below by the
    rule of their layers.

    Only heights (or widths) are compared, so shapes apart along the other axis are held apart as if they faced each other.
    """
    def extent(canvas: Canvas, high: bool) -> dict[str, float]:
        found = {}
        for layer in canvas.layers():
            if layer in skip or layer == "boundary":
                continue
            box = canvas.bbox((layer,))
            if axis == "y":
                found[layer] = box.y1 if high else box.y0
            else:
                found[layer] = box.x1 if high else box.x0
        return found

    if axis not in ("x", "y"):
        raise GeometryError(f"axis {axis!r} is not x or y")
    tops = extent(below, True)
    bottoms = extent(above, False)
    unknown = (set(tops) | set(bottoms)) - FACING_LAYERS
    if unknown:
        raise GeometryError(f"no facing rule for layer {', '.join(sorted(unknown))}")
    need = [top + FACING[tuple(sorted((low, high)))] - bottom for low, top in tops.items() for high, bottom in bottoms.items()
            if tuple(sorted((low, high))) in FACING]
    if not need:
        raise GeometryError("no facing layers between the two parts")
    return snap_up(max(need) - 1e-9)


@dataclass(frozen=True)
class Unit:
    letter: str
    gate: str
    source: str
    drain: str
    fingers: int


@dataclass
class Track:
    net: str
    y: float
    x0: float
    x1: float


def min_area(layer: str, box: Rect) -> Rect:
    """Grow a short metal box along its longer side until it meets the layer's area rule."""
    # Rounded, so that a box exactly at the rule and its mirror image are judged alike
    need = METAL_AREA[layer]
    if round(box.width * box.height, 6) >= need:
        return box
    if box.width >= box.height:
        extra = snap_up((need / box.height - box.width) / 2 + 0.005)
        return Rect(box.x0 - extra, box.y0, box.x1 + extra, box.y1)
    extra = snap_up((need / box.width - box.height) / 2 + 0.005)
    return Rect(box.x0, box.y0 - extra, box.x1, box.y1 + extra)


def unit_width(length: float, fingers: int) -> float:
    return 2 * END + fingers * length + (fingers - 1) * SOURCE_DRAIN


def via1(canvas: Canvas, x: float, y: float) -> None:
    """A via1 centred on (x, y) with its met1 and met2 landings."""
    size = CUTS["via"][0]
    cut = canvas.cut("via", x - size / 2, y - size / 2)
    canvas.rect("met1", cut.x0 - RULES["via.4a"], cut.y0 - RULES["via.5a"], cut.x1 + RULES["via.4a"], cut.y1 + RULES["via.5a"])
    canvas.rect("met2", cut.x0 - RULES["m2.5"], cut.y0 - RULES["m2.4"], cut.x1 + RULES["m2.5"], cut.y1 + RULES["m2.4"])


def draw_unit(canvas: Canvas, x: float, y: float, unit: Unit, width: float, length: float):
    """One diffusion island with its fingers, contacts and local straps, gates contacted below.

    Returns every source and drain column (x, net, bottom of its met1), the gate strap and the island.
    """
    diff_top = y + width
    right = x + unit_width(length, unit.fingers)
    canvas.rect("diff", x, y, right, diff_top)

    gates = [x + END + finger * (length + SOURCE_DRAIN) for finger in range(unit.fingers)]
    bar_low = y - POLY_CONTACT_GAP - CONTACT - RULES["licon.8a"]
    bar_high = y - POLY_CONTACT_GAP + RULES["licon.8a"]
    for gate_x in gates:
        canvas.rect("poly", gate_x, bar_low, gate_x + length, diff_top + RULES["poly.8"])

    # GATE CONTACTS
    contact_low, contact_high = y - POLY_CONTACT_GAP - CONTACT, y - POLY_CONTACT_GAP
    centres = [snap(gate_x + length / 2) for gate_x in gates]
    poly_contacts = [canvas.cut("licon", centre - CONTACT / 2, contact_low) for centre in centres]
    for centre in centres:
        canvas.cut("mcon", centre - CONTACT / 2, contact_low)
    left = min(b.x0 for b in poly_contacts)
    right_contact = max(b.x1 for b in poly_contacts)
    canvas.rect("poly", min(left - RULES["licon.8"], gates[0]), bar_low, max(right_contact + RULES["licon.8"], gates[-1] + length), bar_high)
    canvas.rect("npc", left - RULES["licon.15"], contact_low - RULES["licon.15"], right_contact + RULES["licon.15"], contact_high + RULES["licon.15"])
    canvas.add("li1", min_area("li1", Rect(left - RULES["li.5"], contact_low, right_contact + RULES["li.5"], contact_high)))
    gate_strap = min_area("met1", Rect(left - RULES["m1.5"], contact_low - RULES["m1.4"], right_contact + RULES["m1.5"], contact_high + RULES["m1.4"]))
    canvas.add("met1", gate_strap)

    # SOURCE AND DRAIN COLUMNS
    columns = []
    for column in range(unit.fingers + 1):
        column_x = x + RULES["licon.5a"] + column * (length + SOURCE_DRAIN)
        net = unit.source if column % 2 == 0 else unit.drain
        area = Rect(column_x, y, column_x + CONTACT, diff_top)
        contacts = canvas.cut_row("licon", area, 0.0, RULES["licon.5c"])
        li_box = Rect(column_x, contacts[0].y0 - RULES["li.5"], column_x + CONTACT, contacts[-1].y1 + RULES["li.5"])
        li_box = min_area("li1", li_box)
        canvas.add("li1", li_box)
        cuts = canvas.cut_row("mcon", li_box, 0.0, 0.0)
        columns.append((snap(column_x + CONTACT / 2), net, cuts[0].y0 - RULES["m1.5"]))
    return columns, gate_strap, Rect(x, y, right, diff_top)


@dataclass
class Rows:
    tracks: dict[str, list[Track]]
    strips: list[Rect]              # met1 over the tap strips between rows
    bars: list[tuple[Rect, int]]    # met1 over the tap bars between units, with their row


def draw_implants(canvas: Canvas, device: str) -> None:
    """One source and drain implant box per row, since islands 0.27 um apart would leave slivers between their own implants."""
    implant = "nsdm" if device.startswith("nfet") else "psdm"
    reach = RULES["difftap.3"] / 2 + 0.01
    for polygon in canvas.region("diff").sized(round(reach * 1000)).merged().each():
        bounds = polygon.bbox()
        row = Rect(bounds.left / 1000 + reach, bounds.bottom / 1000 + reach, bounds.right / 1000 - reach, bounds.top / 1000 - reach)
        canvas.add(implant, row.grow(RULES["nsd.5a"]))


def draw_tap(canvas: Canvas, box: Rect, kind: str) -> None:
    """A contacted tap piece with li1 and met1 over its whole length."""
    canvas.add("tap", box)
    canvas.add("li1", box)
    canvas.add("met1", box)
    canvas.add("psdm" if kind == "ptap" else "nsdm", box.grow(RULES["nsd.5a"]))
    if box.width >= box.height:
        canvas.cut_row("licon", box, 0.1, RULES["licon.7"])
        canvas.cut_row("mcon", box, 0.1, 0.12)
    else:
        canvas.cut_row("licon", box, RULES["licon.7"], 0.1)
        canvas.cut_row("mcon", box, 0.12, 0.1)


def draw_rows(canvas: Canvas, rows: list[list[Unit]], width: float, length: float, taps: str, bars: bool, ends: bool = False) -> Rows:
    """Rows of units with their met2 tracks: gate tracks below each row, source and drain tracks above it.

    A tap strip of the kind taps lies between rows, and with bars a tap bar between units, so that
    no diffusion is 15 um or more from a tap (LU.2, LU.3). With ends, bars close every row at both
    ends too, where no ring side lies beside the row.
    """
    tracks: dict[str, list[Track]] = {}
    strips: list[Rect] = []
    bar_boxes: list[tuple[Rect, int]] = []
    gap = 2 * RULES["difftap.3"] + RING_WIDTH if bars else RULES["difftap.3"]
    end = gap - RULES["difftap.3"] if bars and ends else 0.0
    row_width = max(sum(unit_width(length, u.fingers) for u in row) + (len(row) - 1) * gap + 2 * end for row in rows)

    # Every row carries the tracks of all rows, so that rows are drawn alike and at one pitch, and a
    # point-symmetric grid stays common centroid as drawn
    gate_nets = list(dict.fromkeys(u.gate for row in rows for u in row))
    side_nets = list(dict.fromkeys(n for row in rows for u in row for n in (u.source, u.drain)))

    def draw_row(target: Canvas, base: float, index: int, row: list[Unit], bar_boxes: list[tuple[Rect, int]]) -> dict[tuple[str, str], Track]:
        return _draw_row(target, base, index, row, gate_nets, side_nets, width, length, taps, bars, ends, gap, end, row_width, bar_boxes)

    # ROW PITCH
    # The strip and the next row sit as low as every layer at their facing edges allows, taken over all rows
    alone = []
    for index, row in enumerate(rows):
        scratch = Canvas()
        for track in draw_row(scratch, 0.0, index, row, []).values():
            scratch.rect("met2", track.x0, track.y - TRACK / 2, track.x1, track.y + TRACK / 2)
        alone.append(scratch)
    strip_alone = Canvas()
    draw_tap(strip_alone, Rect(0.0, 0.0, snap(row_width), RING_WIDTH), taps)
    to_strip = max(facing_gap(row, strip_alone) for row in alone)
    from_strip = max(facing_gap(strip_alone, row) for row in alone)
    to_row = max(facing_gap(low, high) for low in alone for high in alone)
    pitch = max(to_strip + from_strip, to_row)

    for index, row in enumerate(rows):
        base = index * pitch
        if index:
            strip = Rect(0.0, snap(base - from_strip), snap(row_width), snap(base - from_strip + RING_WIDTH))
            draw_tap(canvas, strip, taps)
            strips.append(strip)
        for track in draw_row(canvas, base, index, row, bar_boxes).values():
            tracks.setdefault(track.net, []).append(track)
    return Rows(tracks, strips, bar_boxes)


def _draw_row(canvas: Canvas, base: float, index: int, row: list[Unit], gate_nets: list[str], side_nets: list[str], width: float,
              length: float, taps: str, bars: bool, ends: bool, gap: float, end: float, row_width: float,
              bar_boxes: list[tuple[Rect, int]]) -> dict[tuple[str, str], Track]:
    """One row of units from base up: its gate tracks, the units with their bars, and its source and drain tracks."""
    strap_half = VIA_PAD / 2
    gate_y = [snap(base + TRACK / 2 + k * TRACK_PITCH) for k in range(len(gate_nets))]
    first_gate_track_top = gate_y[-1] + TRACK / 2
    diff_y = snap_up(first_gate_track_top + 0.35 + POLY_CONTACT_GAP + CONTACT + RULES["m1.4"])
    x = end
    top_of_diff = diff_y + width
    side_y = [snap(top_of_diff + 0.45 + TRACK / 2 + k * TRACK_PITCH) for k in range(len(side_nets))]
    row_tracks: dict[tuple[str, str], Track] = {}
    for number, net in enumerate(gate_nets):
        row_tracks[("g", net)] = Track(net, gate_y[number], 0.0, row_width)
    for number, net in enumerate(side_nets):
        row_tracks[("s", net)] = Track(net, side_y[number], 0.0, row_width)

    def bar_before(x: float) -> None:
        bar = Rect(snap(x - RULES["difftap.3"] - RING_WIDTH), diff_y, snap(x - RULES["difftap.3"]), snap(top_of_diff))
        draw_tap(canvas, bar, taps)
        bar_boxes.append((bar, index))

    for position, unit in enumerate(row):
        if bars and (position or ends):
            bar_before(x)
        columns, gate_strap, island = draw_unit(canvas, x, diff_y, unit, width, length)
        canvas.places.append((unit.letter, island))
        track = row_tracks[("g", unit.gate)]
        centre = snap(gate_strap.cx)
        canvas.rect("met1", centre - strap_half, track.y - VIA_PAD / 2 - 0.03, centre + strap_half, gate_strap.y1)
        via1(canvas, centre, track.y)
        for column_x, net, low in columns:
            track = row_tracks[("s", net)]
            canvas.rect("met1", column_x - VIA_PAD / 2, low, column_x + VIA_PAD / 2, track.y + VIA_PAD / 2 + 0.03)
            via1(canvas, column_x, track.y)
        x = island.x1 + gap
    if bars and ends:
        bar_before(x)
    return row_tracks


def tap_kind(device: str) -> str:
    return "ptap" if device.startswith("nfet") else "ntap"


def draw_ring(canvas: Canvas, inner: Rect, kind: str, closed: bool = True) -> Rect:
    """A closed tap ring around inner, with li1 and met1 straps over the whole ring.

    Open, the tap lies only along the bottom and the top, as rails that a block can join to its
    own ring, and met1 alone runs up the left and right sides to join them. Returns the outer edge.
    """
    outer = inner.grow(RING_WIDTH)
    sides = [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    for index, side in enumerate(sides):
        if index >= 2 and not closed:
            canvas.add("met1", side)
            continue
        canvas.add("tap", side)
        canvas.add("li1", side)
        canvas.add("met1", side)
        canvas.add("psdm" if kind == "ptap" else "nsdm", side.grow(RULES["nsd.5a"]))
        if index < 2:
            area = Rect(side.x0 + RING_WIDTH, side.y0, side.x1 - RING_WIDTH, side.y1)
            canvas.cut_row("licon", area, 0.0, RULES["licon.7"])
            canvas.cut_row("mcon", area, 0.0, 0.12)
        else:
            area = Rect(side.x0, side.y0 + 0.1, side.x1, side.y1 - 0.1)
            canvas.cut_row("licon", area, RULES["licon.7"], 0.0)
            canvas.cut_row("mcon", area, 0.12, 0.0)
    if kind == "ntap":
        canvas.add("nwell", outer.grow(RULES["difftap.10"]))
    return outer


def _pad(y: float, size: float, reach: float, low: float | None, high: float | None) -> tuple[float, float]:
    """Bottom and top of a pad of size over a via that needs reach either side of y, between low and high where the via allows."""
    centre = y
    if high is not None:
        centre = min(centre, high - size / 2)
    if low is not None:
        centre = max(centre, low + size / 2)
    centre = snap(min(max(centre, y + reach - size / 2), y - reach + size / 2))
    return centre - size / 2, centre + size / 2


def pin_stack(canvas: Canvas, x: float, y: float, layer: str, low: float | None = None, high: float | None = None) -> Rect:
    """The pin box of a port on a met2 track at (x, y), with vias up to the declared layer.

    A met4 pin is a whole via4 landing. The met3 and met4 pads stay between low and high where
    their vias allow.
    """
    if layer == "met2":
        return Rect(x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2)
    if layer not in ("met3", "met4"):
        raise GeometryError(f"no pin stack for {layer}")
    size = CUTS["via2"][0]
    canvas.cut("via2", x - size / 2, y - size / 2)
    canvas.rect("met2", x - size / 2 - RULES["via2.5"], y - TRACK / 2, x + size / 2 + RULES["via2.5"], y + TRACK / 2)
    bottom, top = _pad(y, PAD, size / 2 + RULES["m3.4"], low, high)
    box3 = canvas.rect("met3", x - PAD / 2, bottom, x + PAD / 2, top)
    if layer == "met3":
        return box3
    canvas.cut("via3", x - size / 2, y - size / 2)
    bottom, top = _pad(y, MET4_PAD, size / 2 + RULES["m4.3"], low, high)
    return canvas.rect("met4", x - MET4_PAD / 2, bottom, x + MET4_PAD / 2, top)


def stack_up(canvas: Canvas, x: float, y: float, layer: str, low: float | None = None, high: float | None = None) -> Rect:
    """Vias from a met1 shape at (x, y) up to the declared pin layer; returns the pin box."""
    if layer == "met1":
        return Rect(snap(x - 0.2), snap(y - 0.15), snap(x + 0.2), snap(y + 0.15))
    via1(canvas, x, y)
    box = canvas.rect("met2", x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2)
    if layer == "met2":
        return box
    return pin_stack(canvas, x, y, layer, low, high)


def met1_pin(canvas: Canvas, x: float, y: float) -> Rect:
    """A met1 pin hanging right off a met2 track that ends at a via1 centred on (x, y).

    The track must end at the via1 and no other met2 may lie right of it, so that a via1 from
    above lands on the pin clear of met2.
    """
    size = CUTS["via"][0]
    canvas.cut("via", x - size / 2, y - size / 2)
    half = size / 2 + RULES["via.4a"]
    landing = size / 2 + RULES["via.5a"]
    start = x + landing + RULES["m2.2"]
    canvas.rect("met1", x - landing, y - half, start + MET1_PIN, y + half)
    return Rect(snap(start), snap(y - half), snap(start + MET1_PIN), snap(y + half))


def pin_pitch(left: str, right: str) -> float:
    """Centre distance of two neighbouring pin columns, so that each keeps room for a via from above."""
    layers = {left, right}
    if layers == {"met4"}:
        return max(PIN_PITCH, MET4_PAD + RULES["m4.2"])
    if layers == {"met3", "met4"}:
        return max(PIN_PITCH, MET4_PAD / 2 + VIA3_CLEAR)
    return PIN_PITCH


def far_from_taps(canvas: Canvas) -> bool:
    """Some diffusion lies out of reach of every tap contact.

    Magic measures LU.2 and LU.3 from the licons on a tap, not from the tap's edge, and an
    uncontacted tap counts for nothing. Sizing cuts corners at 45 degrees, so it never reaches
    farther than the rule does.
    """
    contacts = canvas.region("licon") & canvas.region("tap")
    reach = round(LATCHUP_REACH * 1000)

    # The cuts are first merged into strips, because a block holds thousands of them and sizing each by the whole
    # reach takes seconds; sizing by 0.1 um and then by the rest gives the same region
    strips = contacts.sized(STRIP).merged()
    return not (canvas.region("diff") - strips.sized(reach - STRIP)).is_empty()


def draw_array(device: str, rows: list[list[Unit]], width: float, length: float, ports: list[str], body: str, ring: str,
               pin_layers: dict[str, str]) -> Canvas:
    """The array in its ring, with tap bars between units only where the ring and the strips between rows reach too little."""
    canvas = Canvas()
    draw_layout(canvas, device, rows, width, length, ports, body, ring, pin_layers, bars=False)
    if not far_from_taps(canvas):
        return canvas
    canvas = Canvas()
    draw_layout(canvas, device, rows, width, length, ports, body, ring, pin_layers, bars=True)
    if far_from_taps(canvas):
        fingers = max(unit.fingers for row in rows for unit in row)
        span = unit_width(length, fingers)
        raise GeometryError(f"width = {width:g} um, length = {length:g} um and fingers = {fingers} give units of {width:g} by {span:.2f} um, "
                            "which leave diffusion 15 um or more from every tap (LU.2, LU.3); allowed: fingers shorter than about "
                            "25 um or units narrower than about 29 um, so split the fingers over more units")
    return canvas


def draw_layout(
    canvas: Canvas,
    device: str,
    rows: list[list[Unit]],
    width: float,
    length: float,
    ports: list[str],
    body: str,
    ring: str,
    pin_layers: dict[str, str],
    bars: bool,
) -> None:
    # Without a ring the cell keeps its strips and draws open tap rails, so its rows and their
    # reach to a tap are those of the ringed cell
    taps = tap_kind(device)
    drawn = draw_rows(canvas, rows, width, length, taps, bars, ends=ring == "none")
    tracks = drawn.tracks
    core = canvas.bbox()

    draw_implants(canvas, device)

    # STRAPS BETWEEN ROWS AND SIDES
    strapped = [net for net in tracks if len(tracks[net]) > 1 and net != body]
    for index, net in enumerate(strapped):
        x = snap(core.x0 - 0.45 - index * STRAP_PITCH)
        ys = [t.y for t in tracks[net]]
        canvas.rect("met1", x - VIA_PAD / 2, min(ys) - 0.16, x + VIA_PAD / 2, max(ys) + 0.16)
        for track in tracks[net]:
            via1(canvas, x, track.y)
            track.x0 = min(track.x0, x - 0.2)

    # PINS
    # Pins above met1 stand on their own tracks, each in its own column, inside the array while they
    # fit and right of it after. A met1 pin hangs off the end of its track, right of every other
    # track, because the risers and straps below leave no room for it inside.
    inside = canvas.bbox()
    columns: list[tuple[str, float]] = []
    hanging: list[str] = []
    for port in ports:
        if port == body:
            continue
        if port not in tracks:
            raise GeometryError(f"port {port} has no wire in the array")
        layer = pin_layers[port]
        if layer == "met1":
            hanging.append(port)
            continue
        half = MET4_PAD / 2 if layer == "met4" else PAD / 2
        x = snap(max(core.x0 + 0.4, inside.x0 + half))
        if columns:
            x = max(x, snap(columns[-1][1] + pin_pitch(pin_layers[columns[-1][0]], layer)))
        if x + half > core.x1 - 0.1:
            x = max(x, snap(core.x1 + 0.6))
        columns.append((port, x))
    right = inside.x1
    for port, x in columns:
        track = tracks[port][0]
        track.x0 = min(track.x0, x - PAD / 2)
        track.x1 = max(track.x1, x + PAD / 2)
        box = pin_stack(canvas, x, track.y, pin_layers[port], inside.y0, inside.y1)
        canvas.label(pin_layers[port], port, box)
        right = max(right, box.x1 + 0.05)
    if hanging:
        x = snap(max(core.x1 + 0.6, columns[-1][1] + PIN_PITCH if columns else 0.0))
        for port in hanging:
            track = tracks[port][0]
            track.x1 = max(track.x1, x + CUTS["via"][0] / 2 + RULES["m2.5"])
            box = met1_pin(canvas, x, track.y)
            canvas.label("met1", port, box)
            right = max(right, box.x1 + 0.05)
    inside = Rect(inside.x0, inside.y0, max(inside.x1, right), inside.y1)

    # RING OR RAILS
    inner = Rect(snap(inside.x0 - RING_MARGIN), snap(inside.y0 - RING_MARGIN), snap(inside.x1 + RING_MARGIN), snap(inside.y1 + RING_MARGIN))
    outer = draw_ring(canvas, inner, taps, closed=ring != "none")
    ring_x = snap(inner.x0 - RING_WIDTH / 2)
    for track in tracks.get(body, []):
        via1(canvas, ring_x, track.y)
        track.x0 = ring_x - 0.2
    for strip in drawn.strips:
        canvas.rect("met1", strip.x0, strip.y0, inner.x1, strip.y1)
        # The strip's implant runs into the ring's, since a short gap between them breaks nsd.2
        implant_box = strip.grow(RULES["nsd.5a"])
        canvas.rect("psdm" if taps == "ptap" else "nsdm", inner.x0, implant_box.y0, inner.x1, implant_box.y1)
    for bar, row in drawn.bars:
        top = drawn.strips[row].y0 if row < len(drawn.strips) else inner.y1
        canvas.rect("met1", bar.x0, bar.y1 - 0.1, bar.x1, top + 0.1)
    x = snap(inner.cx)
    y = snap(outer.y0 + RING_WIDTH / 2)
    # The pads of the body pin hang below the ring, clear of the pads inside it
    box = stack_up(canvas, x, y, pin_layers[body], high=y)
    canvas.label(pin_layers[body], body, box)

    # TRACKS
    for net_tracks in tracks.values():
        for track in net_tracks:
            canvas.rect("met2", track.x0, track.y - TRACK / 2, track.x1, track.y + TRACK / 2)

    bounds = canvas.bbox()
    canvas.add("boundary", bounds)
