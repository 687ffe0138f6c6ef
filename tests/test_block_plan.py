import pytest

from tidegen.blocks.block_plan import BlockPlan
from tidegen.geometry.canvas import Canvas, GeometryError

HALF = 0.245


def stand_in(pins, width=6.0, height=6.0):
    """A cell of nothing but its boundary and met3 pins, (port, x, y) with the pin centred there."""
    canvas = Canvas()
    canvas.rect("boundary", 0.0, 0.0, width, height)
    for port, x, y in pins:
        box = canvas.rect("met3", x - HALF, y - HALF, x + HALF, y + HALF)
        canvas.label("met3", port, box)
    return canvas


def left(port, y):
    return (port, HALF, y)


def right(port, y, width=6.0):
    return (port, width - HALF, y)


def plan(upper, lower, nets, ports=("VSS",), **options):
    """Cells a and b above the bus and c below it, from pins given per instance."""
    cells = {"a": ("cell_a", stand_in(upper[0])), "b": ("cell_b", stand_in(upper[1])), "c": ("cell_c", stand_in(lower))}
    return BlockPlan("block", [["c"], ["a", "b"]], cells, nets, ports, **options)


def joined():
    # a drives X into b across the gap between them, and every cell ties its G pin to VSS
    upper = ([right("OUT", 3.0), left("G", 1.0)], [left("IN", 4.0), left("G", 2.0)])
    nets = {"a": {"OUT": "X", "G": "VSS"}, "b": {"IN": "X", "G": "VSS"}, "c": {"G": "VSS"}}
    return upper, [left("G", 3.0)], nets


def test_an_output_joins_the_next_cells_input_within_the_gap():
    upper, lower, nets = joined()
    block = plan(upper, lower, nets)
    assert block.bus_nets() == ["VSS"]
    canvas = block.draw()
    assert [text for _, text, _ in canvas.pins] == ["VSS"]
    transforms, _ = block.place()
    gap = (transforms["a"].x + 6.0, transforms["b"].x)
    stubs = [box for box in canvas.boxes["met3"] if 2.5 < box.cy < 4.5 and box.height < 0.5]
    assert stubs and all(gap[0] - 1e-9 <= box.x0 and box.x1 <= gap[1] + 1e-9 for box in stubs if box.x0 >= gap[0] - HALF)


def test_a_net_in_two_gaps_takes_a_bus_track():
    upper, lower, nets = joined()
    lower = lower + [left("D", 4.0)]
    nets["c"]["D"] = "X"
    assert plan(upper, lower, nets).bus_nets() == ["VSS", "X"]


def test_an_inner_label_names_the_net_without_a_pin():
    upper, lower, nets = joined()
    canvas = plan(upper, lower, nets, labels=("X",)).draw()
    assert "X" in [label.text for label in canvas.labels]
    assert "X" not in [text for _, text, _ in canvas.pins]


def test_the_ring_needs_a_vss_port():
    upper, lower, nets = joined()
    nets = {name: {port: ("GND" if net == "VSS" else net) for port, net in table.items()} for name, table in nets.items()}
    with pytest.raises(GeometryError, match="needs a VSS port"):
        plan(upper, lower, nets, ports=("GND",)).draw()


def test_a_pin_on_neither_edge_is_refused():
    upper, lower, nets = joined()
    upper = ([("OUT", 3.0, 3.0), left("G", 1.0)], upper[1])
    with pytest.raises(GeometryError, match="pin OUT of instance a lies on neither edge"):
        plan(upper, lower, nets).draw()


def test_a_port_that_joins_no_pin_is_refused():
    upper, lower, nets = joined()
    with pytest.raises(GeometryError, match="Z joins no pin"):
        plan(upper, lower, nets, ports=("VSS", "Z")).draw()


def test_one_row_is_refused():
    upper, lower, nets = joined()
    block = plan(upper, lower, nets)
    block.rows = [["c", "a", "b"]]
    with pytest.raises(GeometryError, match="two rows"):
        block.draw()


@pytest.mark.parametrize("first", ["P", "Q"])
def test_stubs_that_cross_in_every_order_are_refused(first):
    # P and Q face the gap from both sides, each at the other's height, so one left stub passes a right stub either way
    second = "Q" if first == "P" else "P"
    upper = ([right(first, 2.0), right(second, 3.0), left("G", 1.0)], [left(second, 2.0), left(first, 3.0), left("G", 5.0)])
    nets = {"a": {first: first, second: second, "G": "VSS"}, "b": {first: first, second: second, "G": "VSS"}, "c": {"G": "VSS"}}
    with pytest.raises(GeometryError, match="cross in every order"):
        plan(upper, [left("G", 3.0)], nets).draw()


def test_crossing_stubs_are_ordered_apart():
    # P leaves a at 2 um and enters b at 2 um, Q leaves at 3 um and enters at 3 um, so one order passes
    upper = ([right("P", 2.0), right("Q", 3.0), left("G", 1.0)], [left("P", 2.0), left("Q", 3.0), left("G", 5.0)])
    nets = {"a": {"P": "P", "Q": "Q", "G": "VSS"}, "b": {"P": "P", "Q": "Q", "G": "VSS"}, "c": {"G": "VSS"}}
    plan(upper, [left("G", 3.0)], nets).draw()
