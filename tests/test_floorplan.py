import klayout.db as kdb
import pytest

from tidegen.blocks.floorplan import RISER_PITCH, Floorplan
from tidegen.geometry.canvas import Canvas, GeometryError, Rect, Transform
from tidegen.primitives.mosfet import Mosfet
from tidegen.units import um

PINS = {"D": "met3", "G": "met3", "S": "met3", "B": "met3"}


def mosfet(name):
    return Mosfet(name=name, device="nfet_01v8", width=um(1), length=um(0.5), fingers=2, ring="ptap", pin_layers=PINS)


def stand_in(pins, width=4.0, height=4.0, half=0.245):
    """A cell of nothing but its boundary and met3 pins, (port, x, y) with the pin centred there."""
    canvas = Canvas()
    canvas.rect("boundary", 0.0, 0.0, width, height)
    for port, x, y in pins:
        box = canvas.rect("met3", x - half, y - half, x + half, y + half)
        canvas.label("met3", port, box)
    return canvas


def two_rows(lower, upper, nets_lower, nets_upper, ports=("A",)):
    cells = {"low": ("low_cell", lower), "high": ("high_cell", upper)}
    return Floorplan("plan", [["low"], ["high"]], cells, {"low": nets_lower, "high": nets_upper}, ports)


def test_a_mosfet_between_two_rows_is_joined_and_the_ports_pinned_at_the_left():
    # G and B of the Mosfet share a column, so it needs a channel on each side
    middle = mosfet("middle")
    lower, upper = stand_in([("P", 1.0, 1.0)]), stand_in([("R", 1.0, 3.0)])
    plan = Floorplan("plan", [["low"], ["mid"], ["high"]], {"low": ("l", lower), "mid": ("middle", middle.canvas), "high": ("h", upper)},
                     {"low": {"P": "IN"}, "mid": dict(D="OUT", G="IN", S="VSS", B="VSS"), "high": {"R": "OUT"}},
                     ("IN", "OUT", "VSS"))
    canvas = plan.draw()
    assert sorted(text for _, text, _ in canvas.pins) == ["IN", "OUT", "VSS"]
    left = canvas.bbox().x0
    assert all(box.x0 == pytest.approx(left) and layer == "met3" for layer, _, box in canvas.pins)
    assert [item.name for item in canvas.placed] == ["low", "mid", "high"]


def test_rows_are_centred_on_one_axis():
    wide, narrow = stand_in([("P", 1.0, 1.0)], width=10.0), stand_in([("P", 1.0, 3.0)], width=4.0)
    plan = two_rows(wide, narrow, {"P": "A"}, {"P": "A"})
    columns = plan.columns()
    assert columns["low"] + 5.0 == pytest.approx(0.0)
    assert columns["high"] + 2.0 == pytest.approx(0.0)


@pytest.mark.parametrize("width", [4.035, 4.045, 4.04])
def test_centring_a_row_keeps_the_gaps_between_its_cells(width):
    # Rows 8.035 um and 8.045 um wide have their centre on the half grid, where each cell rounded on its own can lose 5 nm
    left, right = stand_in([("P", 1.0, 1.0)], width=width), stand_in([("Q", 1.0, 1.0)])
    upper = stand_in([("R", 1.0, 3.0)], width=8.0)
    cells = {"left": ("a", left), "right": ("b", right), "high": ("h", upper)}
    plan = Floorplan("plan", [["left", "right"], ["high"]], cells, {"left": {"P": "A"}, "right": {"Q": "B"}, "high": {"R": "A"}},
                     ("A", "B"))
    columns = plan.columns()
    assert round(columns["right"] - columns["left"], 6) == width
    assert abs(columns["left"] + (width + 4.0) / 2) <= 0.0025 + 1e-9


def test_a_pin_that_must_cross_another_nets_riser_is_refused():
    # Both pins sit in one column and can only leave upwards, so the lower one's riser crosses the upper pin
    lower = stand_in([("P", 1.0, 1.0), ("Q", 1.0, 3.0)])
    upper = stand_in([("R", 1.0, 1.0)])
    with pytest.raises(GeometryError, match="cannot all reach a channel"):
        two_rows(lower, upper, {"P": "A", "Q": "B"}, {"R": "A"}, ports=("A", "B")).draw()


def test_a_port_with_a_second_pin_takes_the_one_that_crosses_nothing():
    lower = stand_in([("P", 1.0, 1.0), ("Q", 2.0, 1.0)])
    middle = stand_in([("S", 1.0, 1.0), ("B", 1.0, 0.5), ("B", 1.0, 3.5)])
    upper = stand_in([("R", 1.0, 3.0)])
    plan = Floorplan("plan", [["low"], ["mid"], ["high"]],
                     {"low": ("l", lower), "mid": ("m", middle), "high": ("h", upper)},
                     {"low": {"P": "T", "Q": "V"}, "mid": {"S": "T", "B": "V"}, "high": {"R": "V"}}, ("T", "V"), {"T": 0, "V": 0})
    chosen = {riser.net: riser for riser in plan.risers(plan.columns()) if riser.instance == "mid"}
    assert chosen["T"].channel == 0 and not chosen["T"].upward
    assert chosen["V"].channel == 1 and chosen["V"].upward


def side_by_side(left_pin, right_pin, half):
    left = stand_in([("P", left_pin, 1.0)], half=half)
    right = stand_in([("Q", right_pin, 1.0)], half=half)
    upper = stand_in([("R", 1.0, 3.0)], width=8.0)
    cells = {"left": ("a", left), "right": ("b", right), "high": ("h", upper)}
    return Floorplan("plan", [["left", "right"], ["high"]], cells, {"left": {"P": "A"}, "right": {"Q": "B"}, "high": {"R": "A"}}, ("A", "B"))


def test_risers_of_two_nets_closer_than_the_pitch_from_one_side_are_refused():
    # Narrow pins at the facing edges of two cells stand closer than two via landings may
    with pytest.raises(GeometryError, match="from the same side"):
        side_by_side(4.0 - 0.2, 0.2, half=0.2).draw()


def test_risers_at_the_pitch_pass():
    plan = side_by_side(4.0 - 0.245, 0.245, half=0.245)
    risers = {riser.net: riser.x for riser in plan.risers(plan.columns()) if riser.instance != "high"}
    assert risers["B"] - risers["A"] == pytest.approx(RISER_PITCH)
    plan.draw()


def test_a_net_on_both_sides_of_one_channel_is_linked_at_its_own_riser():
    lower = stand_in([("P", 1.0, 1.0)])
    upper = stand_in([("R", 3.0, 1.0)])
    canvas = two_rows(lower, upper, {"P": "A"}, {"R": "A"}).draw()
    tracks = [box for box in canvas.boxes["met3"] if box.width > 1.5]
    assert len(tracks) == 2
    cells = min(item.transform.rect(item.canvas.bbox()).x0 for item in canvas.placed)
    assert not [box for box in canvas.boxes["met4"] if box.x1 <= cells], "a spine left of the cells joins the two tracks of A"
    link = [box for box in canvas.boxes["met4"] if box.y0 <= min(t.cy for t in tracks) and box.y1 >= max(t.cy for t in tracks)]
    assert link, "no met4 link joins the two tracks of A"


def test_a_net_in_two_channels_gets_a_spine():
    lower, middle, upper = stand_in([("P", 1.0, 1.0)]), stand_in([("Q", 2.0, 2.0)]), stand_in([("R", 3.0, 1.0)])
    plan = Floorplan("plan", [["low"], ["mid"], ["high"]], {"low": ("l", lower), "mid": ("m", middle), "high": ("h", upper)},
                     {"low": {"P": "A"}, "mid": {"Q": "B"}, "high": {"R": "A"}}, ("A", "B"), {"A": 0, "B": 0})
    canvas = plan.draw()
    cells = min(item.transform.rect(item.canvas.bbox()).x0 for item in canvas.placed)
    assert [box for box in canvas.boxes["met4"] if box.x1 <= cells and box.height > 3.0], "no spine joins the channels of A"


def test_a_port_pinned_at_the_right_ends_at_the_right_edge():
    lower = stand_in([("P", 1.0, 1.0)])
    upper = stand_in([("R", 3.0, 1.0)])
    cells = {"low": ("low_cell", lower), "high": ("high_cell", upper)}
    canvas = Floorplan("plan", [["low"], ["high"]], cells, {"low": {"P": "A"}, "high": {"R": "A"}}, ("A",), right=("A",)).draw()
    (_, _, pin), = canvas.pins
    assert pin.x1 == pytest.approx(canvas.bbox().x1)


def test_a_right_port_with_tracks_in_two_channels_is_refused():
    lower, middle, upper = stand_in([("P", 1.0, 1.0)]), stand_in([("Q", 2.0, 2.0)]), stand_in([("R", 3.0, 1.0)])
    plan = Floorplan("plan", [["low"], ["mid"], ["high"]], {"low": ("l", lower), "mid": ("m", middle), "high": ("h", upper)},
                     {"low": {"P": "A"}, "mid": {"Q": "B"}, "high": {"R": "A"}}, ("A", "B"), {"A": 0, "B": 0}, right=("A",))
    with pytest.raises(GeometryError, match="can't be pinned at the right"):
        plan.draw()


def test_a_port_that_joins_no_pin_is_refused():
    lower, upper = stand_in([("P", 1.0, 1.0)]), stand_in([("R", 1.0, 1.0)])
    with pytest.raises(GeometryError, match="port Z joins no pin"):
        two_rows(lower, upper, {"P": "A"}, {"R": "A"}, ports=("A", "Z")).draw()


def test_a_placed_cell_is_written_once_as_a_moved_instance():
    unit = mosfet("unit")
    parent = Canvas()
    parent.place("left", "unit", unit.canvas, Transform(0.0, 0.0))
    parent.place("right", "unit", unit.canvas, Transform(20.0, 0.0, "MY"))
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = parent.to_cell(layout, "parent")
    assert top.child_instances() == 2
    assert sum(1 for _ in layout.each_cell()) == 2
    assert not list(layout.cell("unit").each_shape(layout.layer(68, 5))), "the placed cell keeps no met1 label"
    flat = kdb.Region(top.begin_shapes_rec(layout.layer(68, 20))).merged()
    assert (flat ^ parent.region("met1")).is_empty()
    moved = Transform(20.0, 0.0, "MY").rect(unit.canvas.bbox())
    assert parent.bbox() == Rect(0.0, 0.0, 0.0, 0.0).union(unit.canvas.bbox()).union(moved)


def test_two_cells_of_one_name_are_refused():
    parent = Canvas()
    parent.place("first", "unit", mosfet("a").canvas, Transform())
    with pytest.raises(GeometryError, match="two different cells are named unit"):
        parent.place("second", "unit", mosfet("b").canvas, Transform(20.0, 0.0))
