import math

import pytest

from tidegen.geometry.canvas import GRID, Canvas, GeometryError, Rect
from tidegen.geometry.route import CUT_LAYERS, METALS, ROUTE_WIDTH, Router, tracks, via_stack
from tidegen.tech.sky130 import CUTS, METAL_AREA, METAL_SPACE, METAL_WIDTH, VIA_ABOVE
from tidegen.units import on_grid


def judged(router, fails, match):
    """The check fails with the message when fails is set, and passes otherwise."""
    if fails:
        with pytest.raises(GeometryError, match=match):
            router.check()
    else:
        router.check()


def margins(outer, inner):
    return (inner.x0 - outer.x0, inner.y0 - outer.y0, outer.x1 - inner.x1, outer.y1 - inner.y1)


# VIA STACKS
@pytest.mark.parametrize("x, y", [(1.0, 2.0), (0.1234, -0.5671)])
def test_full_stack_meets_every_enclosure_and_area(x, y):
    canvas = Canvas()
    pads = via_stack(canvas, x, y, "met1", "met4")
    assert sorted(pads) == sorted(METALS)
    for metal in METALS[:-1]:
        cut_layer, upper = VIA_ABOVE[metal]
        size, _, below, above = CUTS[cut_layer]
        [cut] = canvas.boxes[cut_layer]
        assert cut.width == pytest.approx(size) and cut.height == pytest.approx(size)
        assert min(margins(pads[metal], cut)) >= max(below) - 1e-9
        assert min(margins(pads[upper], cut)) >= max(above) - 1e-9
    for metal, pad in pads.items():
        assert canvas.boxes[metal] == [pad]
        assert all(on_grid(value) for value in (pad.x0, pad.y0, pad.x1, pad.y1))
        assert min(pad.width, pad.height) >= METAL_WIDTH[metal] - 1e-9
        assert round(pad.width * pad.height, 6) >= METAL_AREA[metal]


def test_partial_stack_draws_only_its_own_levels():
    canvas = Canvas()
    pads = via_stack(canvas, 0, 0, "met2", "met3")
    assert sorted(pads) == ["met2", "met3"]
    assert sorted(canvas.boxes) == ["met2", "met3", "via2"]


@pytest.mark.parametrize("bottom, top", [("met3", "met1"), ("met2", "met2"), ("li1", "met2"), ("met2", "met5")])
def test_stack_out_of_order_or_range_is_refused(bottom, top):
    with pytest.raises(GeometryError, match="via stack"):
        via_stack(Canvas(), 0, 0, bottom, top)


# SPACING
@pytest.mark.parametrize("closer, fails", [(0, False), (GRID, True)])
def test_facing_wires_at_the_spacing(closer, fails):
    router = Router(Canvas())
    low = router.wire("a", "met2", 0, 0, 2, 0)
    pitch = low.height + METAL_SPACE["met2"] - closer
    high = router.wire("b", "met2", 0, pitch, 2, pitch)
    assert high.y0 - low.y1 == pytest.approx(METAL_SPACE["met2"] - closer)
    judged(router, fails, "nets a and b stand .* on met2")


@pytest.mark.parametrize("closer, fails", [(0, False), (GRID, True)])
@pytest.mark.parametrize("side", [1, -1])
def test_diagonal_gap_is_euclidean(closer, fails, side):
    space = METAL_SPACE["met2"]
    step = math.ceil(space / math.sqrt(2) / GRID - 1e-6) * GRID
    assert math.hypot(step, step - GRID) < space <= math.hypot(step, step)

    router = Router(Canvas())
    first = router.wire("a", "met2", 0, 0, 1, 0)
    half = first.height / 2
    x = first.x1 + step + half if side > 0 else first.x0 - step - half - 1
    y = first.y1 + step - closer + half
    router.wire("b", "met2", x, y, x + 1, y)
    judged(router, fails, "nets a and b stand")


@pytest.mark.parametrize("closer, fails", [(0, False), (GRID, True)])
@pytest.mark.parametrize("cut_layer", CUT_LAYERS)
@pytest.mark.parametrize("other", ["b", "a"])
def test_cuts_at_their_spacing(closer, fails, cut_layer, other):
    bottom = METALS[CUT_LAYERS.index(cut_layer)]
    size, space = CUTS[cut_layer][0], CUTS[cut_layer][1]
    router = Router(Canvas())
    router.via("a", 0, 0, bottom, VIA_ABOVE[bottom][1])
    x0 = size / 2 + space - closer
    router.obstacle(other, cut_layer, Rect(x0, -size / 2, x0 + size, size / 2))
    if fails:
        with pytest.raises(GeometryError, match=f"on {cut_layer} "):
            router.check()
    else:
        router.check()


def test_cut_drawn_twice_in_one_place_passes():
    router = Router(Canvas())
    router.via("a", 0, 0, "met1", "met2")
    router.via("a", 0, 0, "met1", "met2")
    router.check()


def test_same_net_overlap_passes():
    router = Router(Canvas())
    router.wire("a", "met2", 0, 0, 2, 0)
    router.wire("a", "met2", 1, -1, 1, 1)
    router.wire("a", "met2", 1.5, 0.1, 3, 0.1)
    router.check()


def test_neighbouring_tracks_keep_the_spacing():
    router = Router(Canvas())
    boxes = [router.wire(f"n{index}", "met3", 0, y, 3, y) for index, y in enumerate(tracks("met3", 0.0, 3))]
    router.check()
    assert boxes[1].y0 - boxes[0].y1 == pytest.approx(METAL_SPACE["met3"])
    assert boxes[0].height == pytest.approx(ROUTE_WIDTH["met3"])


# SHORTS
@pytest.mark.parametrize("first, second", [("in", "out"), ("out", "in")])
@pytest.mark.parametrize("offset, word", [(0.2, "overlap"), (None, "touch")])
def test_short_names_both_nets_in_either_order(first, second, offset, word):
    router = Router(Canvas())
    box = router.wire(first, "met1", 0, 0, 2, 0)
    y = box.height if offset is None else offset
    router.wire(second, "met1", 0, y, 2, y)
    with pytest.raises(GeometryError, match=f"nets in and out {word} on met1"):
        router.check()


def test_route_over_an_obstacle_without_a_net_fails():
    router = Router(Canvas())
    router.obstacle(None, "met2", Rect(0.5, -0.5, 1.0, 0.5))
    router.wire("a", "met2", 0, 0, 2, 0)
    with pytest.raises(GeometryError, match=r"nets a and \(no net\) overlap on met2"):
        router.check()


def test_obstacles_of_two_nets_alone_are_not_judged():
    router = Router(Canvas())
    router.obstacle("x", "met2", Rect(0, 0, 1, 1))
    router.obstacle("y", "met2", Rect(0.5, 0.5, 2, 2))
    router.wire("a", "met2", 10, 0, 12, 0)
    router.check()


# AREA
@pytest.mark.parametrize("shorter, fails", [(0, False), (GRID, True)])
def test_short_wire_under_the_area_fails(shorter, fails):
    width, area = ROUTE_WIDTH["met3"], METAL_AREA["met3"]
    length = math.ceil((area / width - width) / GRID - 1e-6) * GRID - shorter
    router = Router(Canvas())
    box = router.wire("a", "met3", 0, 0, length, 0)
    assert (round(box.width * box.height, 6) < area) == fails
    judged(router, fails, "net a has .* of met3 .* minimum area")


def test_short_wire_joined_to_a_large_obstacle_of_its_net_passes():
    router = Router(Canvas())
    router.obstacle("a", "met3", Rect(0, -0.5, 1, 0.5))
    router.wire("a", "met3", 1, 0, 1.1, 0)
    router.check()


# REFUSED INPUT
def test_diagonal_wire_is_refused():
    with pytest.raises(GeometryError, match="diagonal"):
        Router(Canvas()).wire("a", "met2", 0, 0, 1, 1)


@pytest.mark.parametrize("layer", ["li1", "met5", "via", "metal2"])
def test_wire_on_an_unknown_layer_is_refused(layer):
    with pytest.raises(GeometryError, match="no wire on"):
        Router(Canvas()).wire("a", layer, 0, 0, 1, 0)


def test_wire_under_the_minimum_width_is_refused():
    with pytest.raises(GeometryError, match="under the .* minimum"):
        Router(Canvas()).wire("a", "met1", 0, 0, 1, 0, width=METAL_WIDTH["met1"] - GRID)


@pytest.mark.parametrize("net", [None, "", 3])
def test_wire_without_a_net_name_is_refused(net):
    with pytest.raises(GeometryError, match="net name"):
        Router(Canvas()).wire(net, "met1", 0, 0, 1, 0)


@pytest.mark.parametrize("layer, box", [("met6", Rect(0, 0, 1, 1)), ("met2", Rect(1, 0, 1, 1)), ("met2", Rect(0, 0, 1.0001, 1))])
def test_garbled_obstacle_is_refused(layer, box):
    with pytest.raises(GeometryError, match="obstacle"):
        Router(Canvas()).obstacle("a", layer, box)


def test_check_with_nothing_routed_fails():
    router = Router(Canvas())
    router.obstacle("a", "met1", Rect(0, 0, 1, 1))
    with pytest.raises(GeometryError, match="nothing has been routed"):
        router.check()
