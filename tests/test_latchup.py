import klayout.db as kdb
import pytest

from tidegen.geometry.array import LATCHUP_REACH, far_from_taps
from tidegen.geometry.canvas import Canvas, Rect
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.primitives.mosfet import Mosfet
from tidegen.units import um

TAP = (65, 44)
DIFF = (65, 20)


def region(cell, layer):
    layout = cell.layout()
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def farthest_diffusion(cell):
    """The largest distance in um from a point of a diffusion (on a 0.5 um grid) to the nearest tap."""
    taps = region(cell, TAP)
    edges = list(taps.edges().each())
    worst = 0.0
    for polygon in region(cell, DIFF).each():
        box = polygon.bbox()
        xs = list(range(box.left, box.right, 500)) + [box.right]
        ys = list(range(box.bottom, box.top, 500)) + [box.top]
        points = [kdb.Point(x, y) for x in xs for y in ys]
        for point in points:
            if taps.interacting(kdb.Region(kdb.Box(point.x, point.y, point.x + 1, point.y + 1))).count():
                continue
            worst = max(worst, min(edge.euclidian_distance(point) for edge in edges) / 1000)
    return worst


def test_two_rows_get_a_strip_between_them():
    one_row = DifferentialPair(name="one", device="nfet_01v8", width=um(2), length=um(1), pattern="DABBABAABD", ring="ptap")
    two_rows = DifferentialPair(name="two", device="nfet_01v8", width=um(2), length=um(1), pattern="DABBAD/DBAABD", ring="ptap")
    assert region(one_row, TAP).count() == 1
    assert region(two_rows, TAP).count() == 2


def test_tall_fingers_get_bars_and_stay_in_reach():
    cell = Mosfet(name="tall", device="pfet_01v8", width=um(40), length=um(1), fingers=8, units=6, ring="ntap")
    assert region(cell, TAP).count() == 6
    assert farthest_diffusion(cell) < 15.0


def test_short_fingers_need_no_bars():
    cell = Mosfet(name="short", device="nfet_01v8", width=um(12.5), length=um(0.5), fingers=2, units=3, ring="ptap")
    assert region(cell, TAP).count() == 1
    assert farthest_diffusion(cell) < 15.0


@pytest.mark.parametrize("fingers", [16, 64])
def test_units_too_wide_and_tall_are_refused(fingers, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match=r"width = 100 um, length = 2 um and fingers = \d+ .* 15 um or more from every tap \(LU.2, LU.3\)"):
        Mosfet(name="huge", device="nfet_01v8", width=um(100), length=um(2), fingers=fingers, ring="ptap")
    assert list(tmp_path.iterdir()) == []


def test_reach_is_inside_the_rule():
    assert 14.0 <= LATCHUP_REACH < 14.915


def canvas_with_tap(gap, contacted=True):
    canvas = Canvas()
    canvas.rect("tap", 0.0, 0.0, 0.41, 2.0)
    if contacted:
        canvas.cut_row("licon", Rect(0.0, 0.0, 0.41, 2.0), 0.12, 0.1)
    contact_edge = max(box.x1 for box in canvas.boxes.get("licon", [Rect(0, 0, 0.41, 0)]))
    canvas.rect("diff", contact_edge + gap - 1.0, 0.5, contact_edge + gap, 1.5)
    return canvas


@pytest.mark.parametrize("gap, far", [(14.75, False), (14.85, True)])
def test_reach_just_inside_and_just_past(gap, far):
    assert far_from_taps(canvas_with_tap(gap)) is far


def test_uncontacted_tap_reaches_nothing():
    assert far_from_taps(canvas_with_tap(1.0, contacted=False))


# WITHOUT A RING
NWELL = (64, 20)
LICON = (66, 44)


def ring_polygons(cell):
    """Tap polygons that hold a hole, which only a closed ring does."""
    return [polygon for polygon in region(cell, TAP).each() if polygon.holes()]


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_ringless_cells_draw_contacted_rails_and_no_closed_ring(device):
    cells = [
        Mosfet(name="bare", device=device, width=um(1), length=um(0.5), fingers=2, ring="none"),
        DifferentialPair(name="bare_pair", device=device, width=um(1), length=um(0.5), pattern="DABBAD/DBAABD", ring="none"),
    ]
    for cell in cells:
        taps = region(cell, TAP)
        assert ring_polygons(cell) == []
        assert taps.count() >= 2
        assert all(not (region(cell, LICON) & kdb.Region(polygon)).is_empty() for polygon in taps.each())
        assert "B" in cell.declared_pins()
        assert "PIN B" in cell.lef()
        if device == "pfet_01v8":
            assert (taps - region(cell, NWELL)).is_empty()
            assert (region(cell, DIFF) - region(cell, NWELL)).is_empty()
        assert farthest_diffusion(cell) < 15.0


def test_ringed_cell_has_one_closed_ring():
    cell = Mosfet(name="ringed", device="nfet_01v8", width=um(1), length=um(0.5), fingers=2, ring="ptap")
    assert len(ring_polygons(cell)) == 1


def test_ringless_tall_unit_gets_bars_at_both_ends():
    cell = Mosfet(name="tall_bare", device="nfet_01v8", width=um(100), length=um(0.15), ring="none")
    assert region(cell, TAP).count() == 4
    assert farthest_diffusion(cell) < 15.0


def test_ringless_pair_too_wide_is_refused_naming_the_reach():
    DifferentialPair(name="wide", device="nfet_01v8", width=um(27.4), length=um(0.15), pattern="DABBABAABD", ring="none")
    with pytest.raises(ValueError, match=r"width = 27.45 um leaves diffusion .* up to about 27.4 um without a ring"):
        DifferentialPair(name="wide", device="nfet_01v8", width=um(27.45), length=um(0.15), pattern="DABBABAABD", ring="none")
