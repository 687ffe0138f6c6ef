import sys
from collections import Counter
from pathlib import Path

import pytest
from pydantic import ValidationError

from tidegen.cells.reference import REFERENCE
from tidegen.geometry.canvas import Rect
from tidegen.primitives.mirror_array import MirrorArray, centroid_offset, centroid_slots, interdigitated_slots
from tidegen.units import um

from case_files import case_tables

NFET = dict(name="probe", device="nfet_01v8", width=um(1), length=um(0.5), ring="ptap")


def mirror(**overrides):
    return MirrorArray(**{**NFET, **overrides})


def refusal(**overrides):
    with pytest.raises((ValidationError, ValueError)) as caught:
        mirror(**overrides)
    return str(caught.value)


def centroid(grid, entry):
    spots = [(row, column) for row, line in enumerate(grid) for column, item in enumerate(line) if item == entry]
    return sum(r for r, _ in spots) / len(spots), sum(c for _, c in spots) / len(spots)


# PLACEMENT
def test_tail_ratio_puts_the_input_at_the_centre():
    assert mirror(ratios=(1, 6)).drawn_pattern == "D2221222D"


def test_load_ratio_interleaves_both_outputs():
    assert mirror(ratios=(1, 4, 4)).drawn_pattern == "D323212323D"


@pytest.mark.parametrize("counts, rows", [([1, 6], 1), ([1, 4, 4], 1), ([2, 2, 4, 8], 2), ([4, 4], 2), ([2, 6], 4), ([3, 2, 2], 1),
                                          ([2, 2, 2, 2, 2, 6], 2), ([1, 2, 2, 4], 3)])
def test_common_centroid_grids_are_point_symmetric(counts, rows):
    grid = centroid_slots(counts, rows)
    assert len(grid) == rows
    assert Counter(item for line in grid for item in line if item) == {entry + 1: count for entry, count in enumerate(counts)}
    for row, line in enumerate(grid):
        for column, item in enumerate(line):
            assert grid[rows - 1 - row][len(line) - 1 - column] == item
    middle = ((rows - 1) / 2, (len(grid[0]) - 1) / 2)
    for entry in range(1, len(counts) + 1):
        assert centroid(grid, entry) == pytest.approx(middle)


def test_interdigitated_grid_holds_every_unit_once():
    grid = interdigitated_slots([1, 1, 2, 4], 2)
    assert Counter(item for line in grid for item in line) == {1: 1, 2: 1, 3: 2, 4: 4}
    assert mirror(ratios=(1, 1, 2, 4), placement="interdigitated").drawn_pattern == "D43412434D"


def test_given_pattern_is_drawn_as_given():
    cell = mirror(ratios=(1, 6), pattern="D2221222D")
    assert cell.drawn_pattern == "D2221222D"
    assert mirror(ratios=(1, 6), pattern="D1222222D", placement="interdigitated").drawn_pattern == "D1222222D"


# REFUSALS
def test_odd_counts_name_the_entries_and_the_remedy():
    text = refusal(ratios=(1, 1, 2, 4))
    assert "entry 1, entry 2" in text and "interdigitated" in text


def test_pattern_that_is_not_common_centroid_is_refused():
    assert "not common centroid" in refusal(ratios=(1, 6), pattern="D1222222D")


# PATTERN CASES
CASES = Path(__file__).parent / "cases" / "mirror"
CASE_KEYS = {"drawn": {"id", "arguments", "pattern"}, "refused": {"id", "arguments", "says", "omits"}}


def load_cases(outcome):
    cases = []
    for source, table in case_tables(CASES, CASE_KEYS):
        for case in table.get(outcome, []):
            if not set(case) <= CASE_KEYS[outcome] or not {"id", "arguments"} <= set(case) or len(case) < 3:
                raise ValueError(f"{source.name}: case {case.get('id')!r} holds {sorted(case)} (allowed: {sorted(CASE_KEYS[outcome])})")
            cases.append(pytest.param(case, id=case["id"]))
    return cases


def case_mirror(case):
    arguments = dict(case["arguments"])
    for field in ("width", "length"):
        if field in arguments:
            arguments[field] = um(arguments[field])
    if "ratios" in arguments:
        arguments["ratios"] = tuple(arguments["ratios"])
    return mirror(**arguments)


def row_pitches(cell):
    """The distances between the drawn rows, taken from the bottoms of their islands."""
    bottoms = sorted({round(island.y0, 3) for _, island in cell.canvas.places})
    return [round(high - low, 3) for low, high in zip(bottoms, bottoms[1:])]


def test_every_case_is_read():
    assert len(load_cases("drawn")) >= 10 and len(load_cases("refused")) >= 4


@pytest.mark.parametrize("case", load_cases("drawn"))
def test_pattern_case_is_drawn(case):
    cell = case_mirror(case)
    assert cell.drawn_pattern == case["pattern"]
    assert cell.rows == case["pattern"].count("/") + 1
    assert len(set(row_pitches(cell))) <= 1
    if cell.placement == "common_centroid":
        assert centroid_offset(cell.canvas.places) is None


@pytest.mark.parametrize("case", load_cases("refused"))
def test_pattern_case_is_refused(case):
    with pytest.raises((ValidationError, ValueError)) as caught:
        case_mirror(case)
    for words in case["says"]:
        assert words in str(caught.value)
    for words in case.get("omits", []):
        assert words not in str(caught.value)


def test_rows_of_other_nets_are_drawn_at_one_pitch():
    # The middle row holds entry 3 alone, and it carries the tracks of entries 1 and 2 all the same
    cell = mirror(ratios=(2, 2, 2), pattern="D12D/D33D/D21D")
    assert len(row_pitches(cell)) == 2 and row_pitches(cell)[0] == row_pitches(cell)[1]


def test_garbled_pattern_case_is_refused(tmp_path, monkeypatch):
    (tmp_path / "bad.toml").write_text('[[drawn]]\nid = "no pattern"\narguments = { ratios = [1, 6] }\n')
    monkeypatch.setattr(sys.modules[__name__], "CASES", tmp_path)
    with pytest.raises(ValueError, match="no pattern"):
        load_cases("drawn")


def islands(shift_x, shift_y, moved):
    """Entries M1U and M2U about x = 0, with one unit of the entry named moved shifted, and a stray dummy."""
    places = [("D", Rect(-9, 0, -8, 1))]
    for letter, xs in (("M1U", (-1, 1)), ("M2U", (-2, 2))):
        for number, x in enumerate(xs):
            dx, dy = (shift_x, shift_y) if letter == moved and number == 0 else (0, 0)
            places.append((letter, Rect(x - 0.5 + dx, dy, x + 0.5 + dx, 1 + dy)))
    return places


# A unit shift of s moves its entry's centroid by s/2, so 0.01 um is one grid step and 0.012 um just past it
@pytest.mark.parametrize("moved", ["M1U", "M2U"])
@pytest.mark.parametrize("shift_x, shift_y, offset", [(0.01, 0, False), (0.012, 0, True), (0, 0.01, False), (0, -0.012, True)])
def test_centroid_offset_of_one_grid_step(moved, shift_x, shift_y, offset):
    found = centroid_offset(islands(shift_x, shift_y, moved))
    assert (found is not None) == offset
    if offset:
        assert {found[0], found[2]} == {"M1U", "M2U"}


@pytest.mark.parametrize("overrides, words", [
    (dict(ratios=(1,)), "1 entries (allowed 2 to 9)"),
    (dict(ratios=tuple([1] * 10)), "10 entries (allowed 2 to 9)"),
    (dict(ratios=(0, 2)), "holds 0 (allowed whole numbers 1 to 64)"),
    (dict(ratios=(1, 65)), "holds 65 (allowed whole numbers 1 to 64)"),
    (dict(ratios=(32, 33)), "add up to 65 units (allowed at most 64)"),
    (dict(ratios=(1, True)), "holds True"),
    (dict(ratios=(1, 2.0)), "holds 2.0"),
    (dict(ratios="16"), "must be a tuple or list of whole numbers"),
    (dict(ratios=(1, 6), placement="centroid"), "allowed: common_centroid, interdigitated"),
    (dict(ratios=(1, 6), rows=0), "outside the allowed range 1 to 8"),
    (dict(ratios=(1, 6), rows=9), "outside the allowed range 1 to 8"),
    (dict(ratios=(1, 2), rows=4), "rows = 4 exceeds the 3 units"),
    (dict(ratios=(1, 6), pattern="D2221223D"), "allowed letters: D, 1, 2"),
    (dict(ratios=(1, 6), pattern="D222122D"), "holds 5 units of entry 2"),
    (dict(ratios=(1, 6), pattern="2221222"), "dummy D at both ends"),
    (dict(ratios=(2, 2), pattern="D12D/D2112D"), "unequal length"),
    (dict(ratios=(1, 6), pattern=7), "must be text"),
    (dict(ratios=(1, 6), diode="yes"), "diode"),
    (dict(ratios=(1, 6), pin_layers={"D1": "met3"}), "port 'D1', which the cell does not have"),
    (dict(), "ratios must be given"),
])
def test_bad_values_are_refused(overrides, words):
    assert words in refusal(**overrides)


# LOGICAL VIEW
def test_diode_input_drives_the_gate():
    cell = mirror(ratios=(1, 4, 4), fingers=2)
    assert cell.ports == ("G", "D2", "D3", "S", "B")
    drains = Counter(device.drain for device in cell.devices())
    assert drains == {"G": 2, "D2": 8, "D3": 8, "B": 4}
    assert all(device.gate == "G" for device in cell.devices() if device.drain != "B")


def test_without_diode_every_entry_is_an_output():
    cell = mirror(ratios=(1, 6), diode=False)
    assert cell.ports == ("G", "D1", "D2", "S", "B")
    assert Counter(device.drain for device in cell.devices()) == {"D1": 1, "D2": 6, "B": 2}


def test_dummies_have_the_fingers_of_the_units():
    cell = mirror(ratios=(1, 6), fingers=3)
    assert Counter(device.name[:2] for device in cell.devices() if device.drain == "B") == {"D1": 3, "D2": 3}


def test_ring_and_pins_are_declared():
    cell = REFERENCE["mirror_pfet_1124"]
    assert [(guard.kind, guard.devices) for guard in cell.guards()] == [("ntap", 2 * (8 + 4))]
    assert cell.declared_pins()["G"] == "met3" and cell.declared_pins()["D1"] == "met4" and cell.declared_pins()["B"] == "met1"


@pytest.mark.parametrize("name", ["mirror_nfet_1to6", "mirror_nfet_matched"])
def test_reference_mirrors_are_common_centroid_as_drawn(name):
    cell = REFERENCE[name]
    assert cell.placement == "common_centroid"
    centres = {}
    for letter, island in cell.canvas.places:
        centres.setdefault(letter, []).append((island.cx, island.cy))
    means = [(sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots)) for letter, spots in centres.items() if letter != "D"]
    assert len(means) == len(cell.ratios)
    for x, y in means:
        assert x == pytest.approx(means[0][0], abs=0.005) and y == pytest.approx(means[0][1], abs=0.005)


def test_case_file_with_an_unknown_table_is_refused(tmp_path, monkeypatch):
    (tmp_path / "bad.toml").write_text('[[accepted]]\nid = "x"\narguments = {}\n')
    monkeypatch.setattr(sys.modules[__name__], "CASES", tmp_path)
    with pytest.raises(ValueError, match="bad.toml: tables"):
        load_cases("drawn")


def test_odd_grid_of_tall_units_takes_bars_and_keeps_one_pitch():
    cell = mirror(device="pfet_01v8", ring="ntap", width=um(27.5), length=um(4), fingers=4, ratios=(1, 4), rows=3)
    bars = [box for box in cell.canvas.boxes["tap"] if box.height > box.width]
    assert len(bars) > 2
    assert len(set(row_pitches(cell))) == 1
