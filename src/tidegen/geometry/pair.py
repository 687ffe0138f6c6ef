from __future__ import annotations

from dataclasses import dataclass, field

from tidegen.geometry.array import (CONTACT, END, POLY_CONTACT_GAP, RING_MARGIN, RING_WIDTH, SOURCE_DRAIN, TRACK, TRACK_PITCH, draw_implants,
                                    draw_ring, draw_tap, facing_gap, far_from_taps, min_area, stack_up, tap_kind, via1)
from tidegen.geometry.canvas import Canvas, GeometryError, Rect
from tidegen.tech.sky130 import CUTS, RULES
from tidegen.units import echo, snap, snap_down, snap_up

# ROW GEOMETRY (um)
STRAP_HALF = 0.16               # gate strap half height, holding a via1 landing
BAR_HALF = CONTACT / 2 + RULES["licon.8a"]
VIA2_PAD = CUTS["via2"][0] + 2 * 0.085          # met3 around via2, 0.085 um on every side (via2.5 asks it on two adjacent ones)
STRAP_PITCH = snap_up(VIA2_PAD + RULES["m3.2"])
CENTROID_TOLERANCE = 0.005      # um, one grid step

# PIN PADS (um)
PAD = {"met2": 0.5, "met3": 0.5, "met4": 1.2}
PIN_PITCH = 0.9                 # pin columns, each pad with room for a via from above beside its neighbour's
MET4_PIN_PITCH = 1.6
MET1_PIN = 0.36                 # the free part of a met1 pin pad, one via1 landing with slack


def swap(net: str) -> str:
    return {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA", "A": "B", "B": "A"}.get(net, net)


@dataclass
class Island:
    """One diffusion: its source and drain columns left to right, and the unit letter of each gate between them."""

    columns: list[str] = field(default_factory=list)
    gates: list[tuple[str, int]] = field(default_factory=list)     # (letter, unit index in the row)


# PLANNING
def unit_columns(letter: str, fingers: int, source_left: bool) -> list[str]:
    drain = "S" if letter == "D" else f"D{letter}"
    columns = ["S" if column % 2 == 0 else drain for column in range(fingers + 1)]
    return columns if source_left else columns[::-1]


def plan_row(letters: str, fingers: int) -> list[Island]:
    """Islands of a row, sharing every source column that two neighbours can share and no drain.

    A unit of an odd finger count has a source end and a drain end. After a break it turns its drain
    to the break, so that every drain end of the row faces a gap and every unit sees one shared source
    side and one drain side at an island edge. Dummies are sources throughout.
    """
    islands: list[Island] = []
    for index, letter in enumerate(letters):
        shares = bool(islands) and islands[-1].columns[-1] == "S"
        columns = unit_columns(letter, fingers, source_left=shares)
        if shares:
            islands[-1].columns += columns[1:]
        else:
            islands.append(Island(columns))
        islands[-1].gates += [(letter, index)] * fingers
    return islands


def image(islands: list[Island], letters: int) -> list[Island]:
    """A row of so many letters turned half a turn, with A and B exchanged."""
    return [Island([swap(net) for net in reversed(island.columns)],
                   [(swap(letter), letters - 1 - unit) for letter, unit in reversed(island.gates)]) for island in reversed(islands)]


def shape(islands: list[Island]) -> list[tuple[tuple[str, ...], tuple[str, ...]]]:
    return [(tuple(island.columns), tuple(letter for letter, _ in island.gates)) for island in islands]


def plan_pattern(pattern: str, fingers: int) -> list[list[Island]]:
    """Islands of every row, planned so that the array maps onto itself when turned half a turn with A and B exchanged.

    Under that turn every A wire lands on a B wire of the same shape, so A and B see the same neighbours,
    crossings and lengths. A pattern without that symmetry is refused.
    """
    rows = pattern.split("/")
    count = len(rows)
    images = ["".join(swap(letter) for letter in reversed(row)) for row in reversed(rows)]
    if images != rows:
        raise GeometryError(f"pattern = {echo(pattern)} cannot be wired with A and B alike: turned half a turn with A and B exchanged it reads "
                            f"{echo('/'.join(images))}; allowed: patterns that read the same, such as 'DABBAD/DBAABD' or 'DABBABAABD'")
    plans: list[list[Island]] = [[] for _ in rows]
    for index in range(count):
        mirror = count - 1 - index
        if mirror < index:
            plans[index] = image(plans[mirror], len(rows[index]))
            continue
        plans[index] = plan_row(rows[index], fingers)
        if mirror == index and shape(image(plans[index], len(rows[index]))) != shape(plans[index]):
            raise GeometryError(f"pattern = {echo(pattern)} at {fingers} finger(s) leaves the middle row without a diffusion plan that reads "
                                "the same turned half a turn; allowed: an even finger count, or an even number of rows")
    return plans


def contact_sides(letters: str) -> dict[int, str]:
    """Side of the gate contacts of each unit: A below the row, B above. Dummies take both."""
    return {index: ("low" if letter == "A" else "high") for index, letter in enumerate(letters) if letter != "D"}


# DRAWING
@dataclass
class RowFrame:
    """Heights of one row, from the bottom of its diffusion (um)."""

    width: float
    column_low: float
    column_high: float
    contact_low: float          # centre of the gate contacts below the row, and of the GA track
    contact_high: float

    @classmethod
    def make(cls, width: float) -> "RowFrame":
        # Column met1 reaches the DA and DB tracks, which sit one pitch either side of the row's middle
        # The first mcon can sit 0.02 um below the diffusion, where the li1 of the first licon ends
        middle = width / 2
        column_low = min(RULES["licon.5c"] - RULES["li.5"] - RULES["m1.5"], snap_down(middle - TRACK_PITCH - 0.16))
        contact = min(-(POLY_CONTACT_GAP + CONTACT / 2), column_low - RULES["m1.2"] - STRAP_HALF, middle - 2 * TRACK_PITCH)
        contact = snap_down(contact)
        return cls(width, column_low, snap(width - column_low), contact, snap(width - contact))

    def track(self, net: str) -> float:
        middle = snap(self.width / 2)
        return {"GA": self.contact_low, "DA": snap(middle - TRACK_PITCH), "S": middle, "DB": snap(middle + TRACK_PITCH),
                "GB": self.contact_high}[net]


def island_width(island: Island, length: float) -> float:
    return 2 * END + len(island.gates) * length + (len(island.gates) - 1) * SOURCE_DRAIN


def draw_island(canvas: Canvas, x: float, y: float, island: Island, frame: RowFrame, length: float, sides: dict[int, str],
                gates: list[tuple[str, Rect]]) -> tuple[list[tuple[float, str]], list[tuple[float, float]]]:
    """Diffusion, poly, contacts and columns of one island.

    Returns the column centres with their nets, and the place of each unit's via1 onto its gate track.
    """
    width = frame.width
    right = x + island_width(island, length)
    canvas.rect("diff", x, y, right, y + width)
    pitch = length + SOURCE_DRAIN

    # SOURCE AND DRAIN COLUMNS
    columns = []
    for number, net in enumerate(island.columns):
        column_x = x + RULES["licon.5a"] + number * pitch
        contacts = canvas.cut_row("licon", Rect(column_x, y, column_x + CONTACT, y + width), 0.0, RULES["licon.5c"])
        li_box = min_area("li1", Rect(column_x, contacts[0].y0 - RULES["li.5"], column_x + CONTACT, contacts[-1].y1 + RULES["li.5"]))
        canvas.add("li1", li_box)
        canvas.cut_row("mcon", li_box, 0.0, 0.0)
        centre = snap(column_x + CONTACT / 2)
        canvas.rect("met1", centre - 0.13, y + frame.column_low, centre + 0.13, y + frame.column_high)
        columns.append((centre, net))

    # GATES
    runs: list[list[int]] = []
    for number, (letter, unit) in enumerate(island.gates):
        gate_x = x + END + number * pitch
        gates.append((letter, Rect(gate_x, y, gate_x + length, y + width)))
        same = runs and island.gates[runs[-1][-1]][1] == unit
        # Neighbouring units of one letter share one bar, since their npc and at short lengths their poly could not keep apart
        joined = runs and letter != "D" and island.gates[runs[-1][-1]][0] == letter
        if same or joined:
            runs[-1].append(number)
        else:
            runs.append([number])
    bars = []
    for run in runs:
        if island.gates[run[0]][0] == "D":
            draw_dummy_gates(canvas, x, y, island, run, columns, frame, length)
            continue
        units = sorted({island.gates[number][1] for number in run})
        side = sides[units[0]]
        low_x = x + END + run[0] * pitch
        high_x = x + END + run[-1] * pitch + length
        centre_y = y + (frame.contact_low if side == "low" else frame.contact_high)
        for number in run:
            gate_x = x + END + number * pitch
            if side == "low":
                canvas.rect("poly", gate_x, centre_y - BAR_HALF, gate_x + length, y + width + RULES["poly.8"])
            else:
                canvas.rect("poly", gate_x, y - RULES["poly.8"], gate_x + length, centre_y + BAR_HALF)
        centres = [snap(x + END + number * pitch + length / 2) for number in run]
        contact_y = centre_y - CONTACT / 2
        cuts = [canvas.cut("licon", centre - CONTACT / 2, contact_y) for centre in centres]
        left, right_cut = cuts[0].x0, cuts[-1].x1
        canvas.rect("poly", min(left - RULES["licon.8"], low_x), centre_y - BAR_HALF, max(right_cut + RULES["licon.8"], high_x), centre_y + BAR_HALF)
        canvas.rect("npc", left - RULES["licon.15"], contact_y - RULES["licon.15"], right_cut + RULES["licon.15"], contact_y + CONTACT + RULES["licon.15"])
        canvas.add("li1", min_area("li1", Rect(left - RULES["li.5"], contact_y, right_cut + RULES["li.5"], contact_y + CONTACT)))
        for centre in centres:
            canvas.cut("mcon", centre - CONTACT / 2, contact_y)
        canvas.add("met1", min_area("met1", Rect(left - RULES["m1.5"], centre_y - STRAP_HALF, right_cut + RULES["m1.5"], centre_y + STRAP_HALF)))
        for unit in units:
            unit_gates = [number for number in run if island.gates[number][1] == unit]
            unit_x = snap((x + END + unit_gates[0] * pitch + x + END + unit_gates[-1] * pitch + length) / 2)
            bars.append((unit_x, centre_y))
    return columns, bars


def draw_dummy_gates(canvas: Canvas, x: float, y: float, island: Island, run: list[int], columns: list[tuple[float, str]], frame: RowFrame,
                     length: float) -> None:
    """A dummy's gates, contacted below and above the row and joined on li1 to its own source columns.

    Its bars stay flush with its gates on every side that a unit shares, and so keep poly spacing to
    that unit's bar at any length. The li1 pad encloses its contact above and below, for the same reason.
    The contact above is the half-turn image of the one below.
    """
    pitch = length + SOURCE_DRAIN
    free_left, free_right = run[0] == 0, run[-1] == len(island.gates) - 1
    flush = CONTACT + 2 * RULES["licon.8"] <= length

    def centred(finger: int) -> float:
        return snap(x + END + finger * pitch + length / 2 - CONTACT / 2)

    if free_left and not free_right:
        gate_x = x + END + run[0] * pitch
        cut_x = min(centred(run[0]), snap_down(gate_x + length - RULES["licon.8"] - CONTACT))
        places = [(cut_x, columns[run[0]][0])] * 2
    elif free_right and not free_left:
        gate_x = x + END + run[-1] * pitch
        cut_x = max(centred(run[-1]), snap_up(gate_x + RULES["licon.8"]))
        places = [(cut_x, columns[run[-1] + 1][0])] * 2
    elif free_left:
        places = [(centred(run[0]), columns[run[0]][0]), (centred(run[-1]), columns[run[-1] + 1][0])]
    elif len(run) >= 3 or (len(run) == 2 and flush):
        # Between two units the dummy joins a column of its own, clear of the neighbours' pads
        middle = (len(run) - 1) // 2
        places = [(centred(run[middle]), columns[run[middle] + 1][0]), (centred(run[-1 - middle]), columns[run[-1 - middle]][0])]
    elif len(run) == 1 and flush:
        # One finger has only shared columns: each contact joins the column whose neighbour is contacted on the other side
        left, right = island.gates[run[0] - 1][0], island.gates[run[0] + 1][0]
        places = []
        for facing in ("A", "B"):
            if left == facing and right == facing:
                raise GeometryError(f"a dummy of one finger between two units of {facing} has no column clear of both their gate pads; "
                                    "allowed: two or more fingers, or a pattern with the dummy at the row ends")
            column = columns[run[0] + 1][0] if left == facing else columns[run[0]][0]
            places.append((centred(run[0]), column))
    else:
        raise GeometryError(f"a dummy of {len(run)} finger(s) between two units at length {length:g} um has no room for its gate "
                            f"contact; allowed: dummies at the row ends, three or more fingers, or length {CONTACT + 2 * RULES['licon.8']:g} um or more")

    low_x = x + END + run[0] * pitch
    high_x = x + END + run[-1] * pitch + length
    for number in run:
        gate_x = x + END + number * pitch
        canvas.rect("poly", gate_x, y + frame.contact_low - BAR_HALF, gate_x + length, y + frame.contact_high + BAR_HALF)
    for centre_y, (cut_x, column) in zip((y + frame.contact_low, y + frame.contact_high), places):
        contact_y = centre_y - CONTACT / 2
        cut = canvas.cut("licon", cut_x, contact_y)
        canvas.rect("poly", min(cut.x0 - RULES["licon.8"], low_x), centre_y - BAR_HALF, max(cut.x1 + RULES["licon.8"], high_x), centre_y + BAR_HALF)
        npc_low, npc_high = cut.x0 - RULES["licon.15"], cut.x1 + RULES["licon.15"]
        # npc closer than npc.2 to a neighbour's must merge with it
        neighbour = CONTACT / 2 + RULES["licon.15"] - length / 2
        if not free_left and low_x - SOURCE_DRAIN + neighbour > npc_low - RULES["npc.2"]:
            npc_low = low_x - SOURCE_DRAIN + neighbour
        if not free_right and high_x + SOURCE_DRAIN - neighbour < npc_high + RULES["npc.2"]:
            npc_high = high_x + SOURCE_DRAIN - neighbour
        canvas.rect("npc", npc_low, cut.y0 - RULES["licon.15"], npc_high, cut.y1 + RULES["licon.15"])
        # The pad runs to the column at its full height, so that no notch is left between them
        canvas.rect("li1", min(cut.x0, column - CONTACT / 2), cut.y0 - RULES["li.5"], max(cut.x1, column + CONTACT / 2), cut.y1 + RULES["li.5"])
        canvas.rect("li1", column - CONTACT / 2, min(y + frame.width / 2, centre_y), column + CONTACT / 2, max(y + frame.width / 2, centre_y))


@dataclass
class PairLayout:
    canvas: Canvas
    gates: list[tuple[str, Rect]]


def draw_pair(device: str, pattern: str, width: float, length: float, fingers: int, ring: str, pin_layers: dict[str, str]) -> PairLayout:
    rows = pattern.split("/")
    plans = plan_pattern(pattern, fingers)
    sides = [contact_sides(letters) for letters in rows]
    frame = RowFrame.make(width)
    canvas = Canvas()
    gates: list[tuple[str, Rect]] = []

    # ROWS
    spans = [sum(island_width(island, length) for island in plan) + (len(plan) - 1) * RULES["difftap.3"] for plan in plans]
    span = max(spans)
    taps = tap_kind(device)

    def draw_row(target: Canvas, index: int, y: float, drawn: list[tuple[str, Rect]]) -> None:
        vias = []
        x = snap((span - spans[index]) / 2)
        for island in plans[index]:
            columns, bars = draw_island(target, x, y, island, frame, length, sides[index], drawn)
            for centre, net in columns:
                vias.append((centre, y + frame.track(net)))
            vias += bars
            x += island_width(island, length) + RULES["difftap.3"]
        for via_x, via_y in vias:
            via1(target, via_x, via_y)

    # ROW PITCH
    # Every ring option keeps a tap strip between rows, so the rows and their wiring are alike in all.
    # The strip and the next row sit as low as every layer at their facing edges allows, over all rows.
    pitch = 0.0
    from_strip = 0.0
    if len(plans) > 1:
        alone = []
        for index in range(len(plans)):
            scratch = Canvas()
            draw_row(scratch, index, 0.0, [])
            for net in ("GA", "DA", "S", "DB", "GB"):
                scratch.rect("met2", 0.0, frame.track(net) - TRACK / 2, span, frame.track(net) + TRACK / 2)
            alone.append(scratch)
        strip_alone = Canvas()
        draw_tap(strip_alone, Rect(0.0, 0.0, snap(span), RING_WIDTH), taps)
        from_strip = max(facing_gap(strip_alone, row) for row in alone)
        to_row = max(facing_gap(low, high) for low in alone for high in alone)
        pitch = max(max(facing_gap(row, strip_alone) for row in alone) + from_strip, to_row)
    bases = [index * pitch for index in range(len(plans))]
    strips = [Rect(0.0, snap(base - from_strip), snap(span), snap(base - from_strip + RING_WIDTH)) for base in bases[1:]]
    for index, base in enumerate(bases):
        draw_row(canvas, index, base, gates)

    # TRACK EXTENT
    # Every track of every row runs the same length, so that A and B nets see the same wire
    multirow = len(rows) > 1
    strap_zone = 3 * STRAP_PITCH if multirow else 0.0
    stacked = [port for port in ("GA", "DA", "S", "DB", "GB") if pin_layers[port] != "met1"]
    pitch = MET4_PIN_PITCH if any(pin_layers[port] == "met4" for port in stacked) else PIN_PITCH
    pad = max((PAD[pin_layers[port]] for port in stacked), default=0.0)
    centre = snap(span / 2)
    half = span / 2
    if stacked:
        half = max(half, 2 * pitch + pad / 2 + (strap_zone + RULES["m3.2"] if multirow else 0.0))
    if any(layer == "met1" for port, layer in pin_layers.items() if port != "B"):
        half = max(half, span / 2 + 0.5)
    low, high = snap_down(centre - half), snap_up(centre + half)

    # STRAPS BETWEEN ROWS ON MET3
    if multirow:
        for number, (left_net, right_net) in enumerate((("GA", "GB"), ("DA", "DB"), ("S", "S"))):
            inset = CUTS["via2"][0] / 2 + RULES["via2.5"]
            for net, strap_x in ((left_net, snap(low + inset + number * STRAP_PITCH)), (right_net, snap(high - inset - number * STRAP_PITCH))):
                ys = [base + frame.track(net) for base in bases]
                canvas.rect("met3", strap_x - VIA2_PAD / 2, min(ys) - VIA2_PAD / 2, strap_x + VIA2_PAD / 2, max(ys) + VIA2_PAD / 2)
                for track_y in ys:
                    size = CUTS["via2"][0]
                    canvas.cut("via2", strap_x - size / 2, track_y - size / 2)

    # PINS
    # met1 pins hang off the track ends, A nets at the left and B nets at the right; the others stand on their tracks
    last = bases[-1]
    places = {"GA": (-2, bases[0]), "DA": (-1, bases[0]), "S": (0, bases[0]), "DB": (1, last), "GB": (2, last)}
    pins: list[tuple[str, str, Rect]] = []
    for port in ("GA", "DA", "S", "DB", "GB"):
        layer = pin_layers[port]
        slot, base = places[port]
        track_y = base + frame.track(port)
        targets = [(slot, track_y)]
        # S stands on both its images: the last row's track, and for met1 the other end
        if port == "S" and (multirow or layer == "met1"):
            targets.append((0, last + frame.track("S")))
        for number, (slot_now, y_now) in enumerate(targets):
            if layer == "met1":
                at_left = port in ("GA", "DA") or (port == "S" and number == 0)
                pins.append((layer, port, met1_pin(canvas, low, high, y_now, at_left)))
            else:
                pins.append((layer, port, pin_pad(canvas, snap(centre + slot_now * pitch), y_now, layer)))

    # TRACKS
    for base in bases:
        for net in ("GA", "DA", "S", "DB", "GB"):
            track_y = base + frame.track(net)
            canvas.rect("met2", low, track_y - TRACK / 2, high, track_y + TRACK / 2)

    draw_implants(canvas, device)

    for layer, port, box in pins:
        canvas.label(layer, port, box)

    # RING OR RAILS, AND STRIPS
    inside = canvas.bbox()
    for strip in strips:
        strip = Rect(low, strip.y0, high, strip.y1)
        draw_tap(canvas, strip, taps)
    inner = Rect(snap(inside.x0 - RING_MARGIN), snap(inside.y0 - RING_MARGIN), snap(inside.x1 + RING_MARGIN), snap(inside.y1 + RING_MARGIN))
    outer = draw_ring(canvas, inner, taps, closed=ring != "none")
    for strip in strips:
        canvas.rect("met1", inner.x0, strip.y0, inner.x1, strip.y1)
        implant_box = strip.grow(RULES["nsd.5a"])
        canvas.rect("psdm" if taps == "ptap" else "nsdm", inner.x0, implant_box.y0, inner.x1, implant_box.y1)
    # Body pins at the middle of the bottom and top sides, so that both gate tracks see the same
    # Their met3 and met4 pads hang outward, clear of the ring's inside
    bottom, top = snap(outer.y0 + RING_WIDTH / 2), snap(outer.y1 - RING_WIDTH / 2)
    for box in (stack_up(canvas, snap(inner.cx), bottom, pin_layers["B"], high=bottom),
                stack_up(canvas, snap(inner.cx), top, pin_layers["B"], low=top)):
        canvas.label(pin_layers["B"], "B", box)
    if far_from_taps(canvas):
        reach = "about 27.4 um without a ring" if ring == "none" else "about 29 um"
        raise GeometryError(f"width = {width:g} um leaves diffusion 15 um or more from every tap (LU.2, LU.3); allowed: width up to "
                            f"{reach}, so split the device over more units or rows")

    canvas.add("boundary", canvas.bbox())
    return PairLayout(canvas, gates)


def pin_pad(canvas: Canvas, x: float, y: float, layer: str) -> Rect:
    """A pin on a met2 track at (x, y), with vias up to its layer and a pad that takes a via from the layer above."""
    if layer == "met2":
        return Rect(snap(x - PAD["met2"] / 2), snap(y - TRACK / 2), snap(x + PAD["met2"] / 2), snap(y + TRACK / 2))
    size = CUTS["via2"][0]
    canvas.cut("via2", x - size / 2, y - size / 2)
    box = Rect(snap(x - PAD["met3"] / 2), snap(y - PAD["met3"] / 2), snap(x + PAD["met3"] / 2), snap(y + PAD["met3"] / 2))
    canvas.add("met3", box)
    if layer == "met3":
        return box
    if layer != "met4":
        raise GeometryError(f"no pin pad for {layer}")
    size = CUTS["via3"][0]
    canvas.cut("via3", x - size / 2, y - size / 2)
    box = Rect(snap(x - PAD["met4"] / 2), snap(y - PAD["met4"] / 2), snap(x + PAD["met4"] / 2), snap(y + PAD["met4"] / 2))
    canvas.add("met4", box)
    return box


def met1_pin(canvas: Canvas, low: float, high: float, y: float, at_left: bool) -> Rect:
    """A met1 pad past one end of a track, with a via1 under the track and a free part beyond it.

    The pad is one via landing high, turned along the track, because pads of neighbouring tracks
    stand only one track pitch apart.
    """
    size = CUTS["via"][0]
    half = size / 2 + RULES["via.4a"]
    reach = size + 2 * RULES["via.5a"]
    if at_left:
        canvas.cut("via", low + RULES["via.5a"], y - size / 2)
        pad = Rect(snap(low - RULES["m2.2"] - MET1_PIN), snap(y - half), snap(low + reach), snap(y + half))
        pin = Rect(pad.x0, pad.y0, snap(low - RULES["m2.2"]), pad.y1)
    else:
        canvas.cut("via", high - RULES["via.5a"] - size, y - size / 2)
        pad = Rect(snap(high - reach), snap(y - half), snap(high + RULES["m2.2"] + MET1_PIN), snap(y + half))
        pin = Rect(snap(high + RULES["m2.2"]), pad.y0, pad.x1, pad.y1)
    canvas.add("met1", pad)
    return pin


def centroid_error(gates: list[tuple[str, Rect]]) -> str | None:
    """Where the drawn gates of A and B centre apart by more than a grid step, or None."""
    means = {}
    for letter in "AB":
        boxes = [box for name, box in gates if name == letter]
        if not boxes:
            return f"no gate of {letter} is drawn"
        means[letter] = (sum(box.cx for box in boxes) / len(boxes), sum(box.cy for box in boxes) / len(boxes))
    (ax, ay), (bx, by) = means["A"], means["B"]
    if abs(ax - bx) > CENTROID_TOLERANCE + 1e-9 or abs(ay - by) > CENTROID_TOLERANCE + 1e-9:
        return f"the gates of A centre at ({ax:.3f}, {ay:.3f}) um and those of B at ({bx:.3f}, {by:.3f}) um"
    return None
