import re
from collections import Counter

import klayout.db as kdb
import pytest
from pydantic import ValidationError

from tidegen.primitives.mim_array import MAX_AREA, MimArray, choose_grid, interleave
from tidegen.tech import sky130
from tidegen.units import um

SMALL = dict(name="mim_1to2_small", ratios=(1, 2), units=2, unit_size=um(4))
FILTER = dict(name="mim_c1c2", ratios=(1, 2), units=6, unit_size=um(9.6))
SHAPES = [
    SMALL,
    FILTER,
    dict(name="mim_2to1", ratios=(2, 1), units=2, unit_size=um(2)),
    dict(name="mim_four", ratios=(1, 1, 2, 4), units=2, unit_size=um(2.005), pin_layers={"P1": "met1", "N1": "met3", "DUM": "met4"}),
    dict(name="mim_three", ratios=(3, 5, 16), units=2, unit_size=um(2)),
    dict(name="mim_whole_odd", ratios=(1, 2), units=3, unit_size=um(3), split=False),
    dict(name="mim_whole_even", ratios=(2, 3), units=2, unit_size=um(2), split=False),
]
GRID = 0.005


def refusal(**overrides) -> str:
    """The message of a refused instance, with the field that pydantic names in front of it."""
    with pytest.raises(ValidationError) as caught:
        MimArray(**{**SMALL, **overrides})
    details = caught.value.errors()
    assert len(details) == 1, caught.value
    location = ".".join(str(part) for part in details[0]["loc"])
    return f"{location}: {details[0]['msg']}"


# LOGICAL VIEW
X_LINE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")


def spice_units(cell: MimArray) -> list[tuple[str, str, str, str, str, str]]:
    lines = [line for line in cell.spice().splitlines() if line.startswith("X")]
    parsed = [X_LINE.match(line) for line in lines]
    assert all(parsed), lines
    return [match.groups() for match in parsed]


@pytest.mark.parametrize("shape", SHAPES, ids=lambda shape: shape["name"])
def test_spice_holds_one_line_per_unit(shape):
    cell = MimArray(**shape)
    text = cell.spice()
    units = spice_units(cell)
    grid = cell.placement()
    assert len(units) == len(grid) * len(grid[0])
    assert " m=" not in text.lower()
    assert text.splitlines()[1] == f".subckt {cell.name} {' '.join(cell.ports)}"
    assert len({name for name, *_ in units}) == len(units)

    size = f"{float(shape['unit_size']):g}"
    pairs = Counter()
    for name, top, bottom, model, width, length in units:
        assert model == "sky130_fd_pr__cap_mim_m3_1"
        assert (width, length) == (size, size)
        pairs[(top, bottom)] += 1

    for index, ratio in enumerate(shape["ratios"], start=1):
        count = shape["units"] * ratio
        forward, reverse = pairs.pop((f"P{index}", f"N{index}"), 0), pairs.pop((f"N{index}", f"P{index}"), 0)
        if shape.get("split", True):
            assert forward == reverse == count // 2
        else:
            assert (forward, reverse) == (count, 0)
    assert list(pairs) == [("DUM", "DUM")]


def test_device_names_give_capacitor_half_and_unit():
    names = {name: (top, bottom) for name, top, bottom, *_ in spice_units(MimArray(**SMALL))}
    assert names["C1A1"] == ("P1", "N1")
    assert names["C1B1"] == ("N1", "P1")
    assert names["C2B2"] == ("N2", "P2")
    assert names["D1"] == ("DUM", "DUM")
    whole = {name for name, *_ in spice_units(MimArray(**{**SMALL, "split": False}))}
    assert {"C1_1", "C1_2", "C2_4"} <= whole


def test_lef_marks_the_dummies_as_ground():
    text = MimArray(**SMALL).lef()
    uses = dict(re.findall(r"PIN (\S+)\n\s+DIRECTION \S+ ;\n\s+USE (\S+) ;", text))
    assert uses == {"P1": "SIGNAL", "N1": "SIGNAL", "P2": "SIGNAL", "N2": "SIGNAL", "DUM": "GROUND"}


# GEOMETRY READ BACK FROM THE GDS
def read_units(path) -> list[tuple[kdb.DBox, str, str]]:
    """Every capm rectangle with the nets of its top and bottom plates, traced from the pin labels."""
    layout = kdb.Layout()
    layout.read(str(path))
    top_cell = layout.top_cells()[0]
    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top_cell, []))

    def layer(name):
        return netlist.make_layer(layout.layer(*sky130.LAYERS[name]), name)

    metals = {name: layer(name) for name in ("met1", "met2", "met3", "met4")}
    capm, via3 = layer("capm"), layer("via3")
    cuts = {"via": ("met1", "met2"), "via2": ("met2", "met3")}
    for name, (below, above) in cuts.items():
        cut = layer(name)
        netlist.connect(metals[below], cut)
        netlist.connect(cut, metals[above])
    contact = via3 & capm
    plain = via3 - capm
    netlist.register(contact, "mimcc")
    netlist.register(plain, "via3_plain")
    netlist.connect(capm, contact)
    netlist.connect(contact, metals["met4"])
    netlist.connect(metals["met3"], plain)
    netlist.connect(plain, metals["met4"])
    for name, metal in metals.items():
        netlist.connect(metal)
        text = netlist.make_text_layer(layout.layer(sky130.LAYERS[name][0], sky130.LABEL_PURPOSE), f"{name}_label")
        netlist.connect(metal, text)
    netlist.connect(capm)
    netlist.extract_netlist()

    units = []
    for shape in top_cell.shapes(layout.layer(*sky130.LAYERS["capm"])).each():
        box = shape.dbox
        centre = box.center()
        top = netlist.probe_net(capm, centre)
        bottom = netlist.probe_net(metals["met3"], centre)
        units.append((box, top.name if top else "", bottom.name if bottom else ""))
    return units


def centre_of(boxes) -> tuple[float, float]:
    return (sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes))


def doubled_centre(box: kdb.DBox) -> tuple[int, int]:
    return round((box.left + box.right) * 1000), round((box.bottom + box.top) * 1000)


@pytest.fixture(scope="module", params=SHAPES, ids=lambda shape: shape["name"])
def drawn(request, tmp_path_factory):
    cell = MimArray(**request.param)
    paths = cell.write(tmp_path_factory.mktemp(cell.name))
    return request.param, read_units(paths[0])


def test_every_unit_is_drawn_at_its_size_and_traced_to_ports(drawn):
    shape, units = drawn
    size = float(shape["unit_size"])
    cell = MimArray(**shape)
    expected = Counter((device.top, device.bottom) for device in cell.devices())
    assert Counter((top, bottom) for _, top, bottom in units) == expected
    for box, _, _ in units:
        assert box.width() == pytest.approx(size, abs=1e-9) and box.height() == pytest.approx(size, abs=1e-9)


def test_every_capacitor_is_centred_on_the_array(drawn):
    shape, units = drawn
    bounds = kdb.DBox()
    for box, _, _ in units:
        bounds += box
    middle = bounds.center()
    for index in range(1, len(shape["ratios"]) + 1):
        nets = {f"P{index}", f"N{index}"}
        boxes = [box for box, top, bottom in units if {top, bottom} == nets]
        assert len(boxes) == shape["units"] * shape["ratios"][index - 1]
        x, y = centre_of(boxes)
        assert abs(x - middle.x) <= GRID and abs(y - middle.y) <= GRID, (index, x, y, middle)


def test_each_half_a_is_the_point_mirror_of_half_b(drawn):
    shape, units = drawn
    if not shape.get("split", True):
        assert not [1 for _, top, bottom in units if top.startswith("N")]
        return
    bounds = kdb.DBox()
    for box, _, _ in units:
        bounds += box
    # Centres doubled and in nm, so that a unit of an odd size in nm still compares exactly
    span = (round((bounds.left + bounds.right) * 1000), round((bounds.bottom + bounds.top) * 1000))
    for index in range(1, len(shape["ratios"]) + 1):
        half_a = [doubled_centre(box) for box, top, bottom in units if (top, bottom) == (f"P{index}", f"N{index}")]
        half_b = [doubled_centre(box) for box, top, bottom in units if (top, bottom) == (f"N{index}", f"P{index}")]
        assert half_a and sorted((2 * span[0] - x, 2 * span[1] - y) for x, y in half_a) == sorted(half_b)


def test_every_edge_slot_is_a_dummy(drawn):
    shape, units = drawn
    left = min(box.left for box, _, _ in units)
    right = max(box.right for box, _, _ in units)
    bottom = min(box.bottom for box, _, _ in units)
    top = max(box.top for box, _, _ in units)
    edge = [(box, upper, lower) for box, upper, lower in units
            if GRID > min(abs(box.left - left), abs(box.right - right), abs(box.bottom - bottom), abs(box.top - top))]
    assert edge and all((upper, lower) == ("DUM", "DUM") for _, upper, lower in edge)
    columns = len({round(box.left, 3) for box, _, _ in units})
    rows = len({round(box.bottom, 3) for box, _, _ in units})
    assert len(edge) == 2 * (rows + columns) - 4


# PLACEMENT
@pytest.mark.parametrize(
    "count, odd, grid",
    [(6, False, (2, 3)), (18, False, (3, 6)), (36, False, (6, 6)), (24, False, (5, 5)), (2, False, (1, 2)), (9, True, (3, 3)),
     (5, True, (1, 5)), (15, True, (3, 5))],
)
def test_grid_is_near_square_with_few_empty_slots(count, odd, grid):
    rows, columns = choose_grid(count, odd)
    assert (rows, columns) == grid
    if odd:
        assert rows % 2 and columns % 2


@pytest.mark.parametrize("pairs", [[3, 6, 0], [6, 3, 0], [1, 8, 0], [8, 1, 0], [2, 2, 4, 8, 0], [12, 6, 6]])
def test_interleave_fills_mirrored_pairs_with_the_asked_counts(pairs):
    rows, columns = choose_grid(2 * sum(pairs), False)
    grid = interleave(pairs, rows, columns)
    for row in range(rows):
        for column in range(columns):
            assert grid[row][column] == grid[rows - 1 - row][columns - 1 - column]
    counts = Counter(label for line in grid for label in line)
    assert [counts[label] for label in range(len(pairs))] == [2 * count for count in pairs]


def test_no_capacitor_fills_a_whole_row_of_the_filter_array():
    grid = interleave([3, 6, 0], 3, 6)
    assert [Counter(line)[0] for line in grid] == [2, 2, 2]
    assert [Counter(grid[row][column] for row in range(3))[0] for column in range(6)] == [1] * 6


# REFUSALS
@pytest.mark.parametrize(
    "overrides, words",
    [
        (dict(units=3), ["units = 3", "C1 3 units", "split", "allowed"]),
        (dict(ratios=(2, 1), units=3), ["units = 3", "C2 3 units", "split", "allowed"]),
        (dict(ratios=(1, 1), units=1, split=False), ["units = 1", "C1 (1) and C2 (1)", "allowed"]),
        (dict(ratios=(0, 2)), ["ratios", "(0, 2)", "holds 0", "allowed 2 to 4 whole numbers, each 1 to 16"]),
        (dict(ratios=(1, 17)), ["ratios", "(1, 17)", "holds 17", "allowed 2 to 4 whole numbers, each 1 to 16"]),
        (dict(ratios=(2,)), ["ratios", "(2,)", "1 entries", "allowed 2 to 4"]),
        (dict(ratios=(1, 1, 1, 1, 1)), ["ratios", "(1, 1, 1, 1, 1)", "5 entries", "allowed 2 to 4"]),
        (dict(ratios=(1, True)), ["ratios", "True", "not a whole number", "allowed"]),
        (dict(ratios=(1, 2.0)), ["ratios", "2.0", "not a whole number", "allowed"]),
        (dict(ratios="1:2"), ["ratios", "'1:2'", "allowed"]),
        (dict(ratios=None), ["ratios", "None", "allowed"]),
        (dict(units=0), ["units", "0", "allowed range 1 to 32"]),
        (dict(units=33), ["units", "33", "allowed range 1 to 32"]),
        (dict(unit_size=um(4.002)), ["unit_size", "4.002 um", "grid", "allowed 2 to 30 um"]),
        (dict(unit_size=um(1.995)), ["unit_size", "1.995 um", "allowed range 2 to 30 um"]),
        (dict(unit_size=um(30.005)), ["unit_size", "30.005 um", "allowed range 2 to 30 um"]),
        (dict(unit_size=4), ["unit_size", "no unit", "allowed 2 to 30 um"]),
        (dict(ratios=(4, 16), units=25, unit_size=um(10.005)), ["units = 25", "(4, 16)", "10.005 um", "allowed at most 50000 um2"]),
        (dict(split="yes"), ["split = 'yes'", "allowed: True, False"]),
        (dict(split=1), ["split = 1", "allowed: True, False"]),
        (dict(pin_layers={"P1": "met5"}), ["pin_layers", "'met5'", "P1", "allowed: met1, met2, met3, met4"]),
        (dict(pin_layers={"P3": "met3"}), ["pin_layers", "'P3'", "ports: P1 N1 P2 N2 DUM"]),
        (dict(pin_layers={"B": "met1"}), ["pin_layers", "'B'", "ports: P1 N1 P2 N2 DUM"]),
        (dict(name="1mim"), ["name", "'1mim'", "letters, digits and _"]),
    ],
)
def test_refusal_names_field_value_and_range(overrides, words):
    text = refusal(**overrides)
    for word in words:
        assert word in text, (word, text)


@pytest.mark.parametrize(
    "overrides",
    [dict(ratios=(1, 16)), dict(ratios=(16, 16, 16, 16), units=1, unit_size=um(2)), dict(units=32, unit_size=um(2)),
     dict(unit_size=um(2)), dict(unit_size=um(30)), dict(ratios=(1, 2), units=1, split=False, unit_size=um(2))],
)
def test_value_at_the_limit_is_accepted(overrides):
    cell = MimArray(**{**SMALL, **overrides})
    assert sum(device.top != "DUM" for device in cell.devices()) == cell.units * sum(cell.ratios)


def test_area_at_the_limit_is_accepted():
    cell = MimArray(name="mim_largest", ratios=(4, 16), units=25, unit_size=um(10))
    assert sum(cell.counts()) * float(cell.unit_size) ** 2 == MAX_AREA


# REBUILT VIEWS
def test_views_are_rebuilt_byte_for_byte(tmp_path):
    first = [path.read_bytes() for path in MimArray(**FILTER).write(tmp_path / "one")]
    second = [path.read_bytes() for path in MimArray(**FILTER).write(tmp_path / "two")]
    assert first == second
