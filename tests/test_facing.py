import pytest

from tidegen.geometry.array import FACING, facing_gap
from tidegen.geometry.canvas import Canvas, GeometryError, Rect
from tidegen.tech.sky130 import RULES


def canvas(*shapes):
    drawn = Canvas()
    for layer, box in shapes:
        drawn.add(layer, box)
    return drawn


def test_gap_holds_the_rule_exactly():
    below = canvas(("met1", Rect(0, 0, 1, 1.0)))
    above = canvas(("met1", Rect(0, 0, 1, 0.5)))
    assert facing_gap(below, above) == pytest.approx(1.0 + RULES["m1.2"])


def test_gap_is_taken_from_the_lowest_shape_of_each_layer():
    below = canvas(("met1", Rect(0, 0, 1, 1.0)))
    above = canvas(("met1", Rect(0, 0.2, 1, 0.5)), ("met1", Rect(2, -0.3, 3, 0.5)))
    assert facing_gap(below, above) == pytest.approx(1.0 + RULES["m1.2"] + 0.3)


@pytest.mark.parametrize("li1_top, met1_top, binding", [(1.0, 0.5, "li1"), (0.5, 1.0, "met1")])
def test_worst_layer_sets_the_gap(li1_top, met1_top, binding):
    below = canvas(("li1", Rect(0, 0, 1, li1_top)), ("met1", Rect(0, 0, 1, met1_top)))
    above = canvas(("li1", Rect(0, 0, 1, 0.5)), ("met1", Rect(0, 0, 1, 0.5)))
    spaces = {"li1": RULES["li.3"], "met1": RULES["m1.2"]}
    assert facing_gap(below, above) == pytest.approx(max(li1_top, met1_top) + spaces[binding])


@pytest.mark.parametrize("low, high", [("diff", "tap"), ("tap", "diff")])
def test_pairs_of_two_layers_count_in_both_orders(low, high):
    below = canvas((low, Rect(0, 0, 1, 1.0)))
    above = canvas((high, Rect(0, 0, 1, 0.5)))
    assert facing_gap(below, above) == pytest.approx(1.0 + RULES["difftap.3"])


def test_gap_stays_on_the_grid():
    below = canvas(("met1", Rect(0, 0, 1, 1.0)))
    above = canvas(("met1", Rect(0, -0.005, 1, 0.5)))
    gap = facing_gap(below, above)
    assert gap == pytest.approx(1.0 + RULES["m1.2"] + 0.005)
    assert round(gap * 1000) % 5 == 0 and abs(gap * 1000 - round(gap * 1000)) < 1e-6


def test_npc_faces_the_contacts_of_a_strip():
    # The cause of the second review's N1: rows spaced by poly alone broke npc.2 and met1.2
    assert FACING[("licon", "npc")] == RULES["licon.13"] and FACING[("npc", "npc")] == RULES["npc.2"]
    below = canvas(("poly", Rect(0, 0, 1, 1.0)), ("npc", Rect(0, 0, 1, 1.1)))
    above = canvas(("poly", Rect(0, 0, 1, 0.5)), ("npc", Rect(0, -0.1, 1, 0.5)))
    assert facing_gap(below, above) == pytest.approx(1.1 + RULES["npc.2"] + 0.1)


def test_layer_without_a_facing_rule_is_refused():
    below = canvas(("met1", Rect(0, 0, 1, 1.0)), ("met5", Rect(0, 0, 1, 1.0)))
    with pytest.raises(GeometryError, match="met5"):
        facing_gap(below, canvas(("met1", Rect(0, 0, 1, 0.5))))


def test_parts_with_no_layers_that_face_are_refused():
    with pytest.raises(GeometryError, match="no facing layers"):
        facing_gap(canvas(("met2", Rect(0, 0, 1, 1.0))), canvas(("li1", Rect(0, 0, 1, 0.5))))
    with pytest.raises(GeometryError):
        facing_gap(Canvas(), canvas(("li1", Rect(0, 0, 1, 0.5))))
