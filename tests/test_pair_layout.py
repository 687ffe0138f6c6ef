import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from tidegen.cells.reference import REFERENCE
from tidegen.geometry.canvas import Rect
from tidegen.geometry.pair import centroid_error, plan_pattern
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.units import um

CASES = tomllib.loads((Path(__file__).parent / "cases/pair/patterns.toml").read_text())
PAIRS = [name for name, cell in REFERENCE.items() if isinstance(cell, DifferentialPair)]
DRAWN = [(case["pattern"], fingers, case["length"]) for case in CASES["drawn"] for fingers in case["fingers"]]
WIRED = ("poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "diff", "tap")


def pair(pattern, fingers, length, **extra):
    return DifferentialPair(name="case", device="nfet_01v8", width=um(1), length=um(length), fingers=fingers, pattern=pattern,
                            ring="ptap", **extra)


# PATTERN CASES
@pytest.mark.parametrize("pattern, fingers, length", DRAWN)
def test_pattern_is_drawn(pattern, fingers, length):
    cell = pair(pattern, fingers, length)
    assert centroid_error(cell.canvas.places) is None


@pytest.mark.parametrize("case", CASES["refused"], ids=lambda case: f"{case['pattern']}-{case['fingers']}")
def test_pattern_is_refused(case):
    with pytest.raises(ValueError, match=case["says"]):
        pair(case["pattern"], case["fingers"], case["length"])


# DUMMIES
@pytest.mark.parametrize("pattern, fingers, length", DRAWN)
def test_dummies_have_the_fingers_of_the_units(pattern, fingers, length):
    cell = pair(pattern, fingers, length)
    letters = pattern.replace("/", "")
    gates = [letter for letter, _ in cell.canvas.places]
    assert len(gates) == len(letters) * fingers
    assert gates.count("D") == letters.count("D") * fingers


def test_dummies_are_shorted_on_the_source():
    cell = pair("DABBAD/DBAABD", 2, 0.15)
    dummies = [device for device in cell.devices() if device.name.startswith("D")]
    assert len(dummies) == 8
    assert all((device.drain, device.gate, device.source) == ("S", "S", "S") for device in dummies)


# CENTROID ON DRAWN GATES
def gate(letter, x, y=0.0):
    return (letter, Rect(x, y, x + 0.5, y + 1.0))


def test_centroids_apart_in_x_fail_in_both_orders():
    assert centroid_error([gate("A", 0), gate("B", 1), gate("B", 2), gate("A", 3)]) is None
    assert "A centre at (1.760" in centroid_error([gate("A", 0), gate("B", 1), gate("B", 2), gate("A", 3.02)])
    assert "B at (1.760" in centroid_error([gate("A", 0), gate("B", 1), gate("B", 2.02), gate("A", 3)])


def test_centroids_a_grid_step_apart_pass_and_just_past_fail():
    assert centroid_error([gate("A", 0), gate("A", 3.01), gate("B", 1.005), gate("B", 2)]) is None
    assert centroid_error([gate("A", 0), gate("A", 3.012), gate("B", 1), gate("B", 2)]) is not None


def test_centroids_apart_in_y_fail_in_both_orders():
    assert centroid_error([gate("A", 0, 0.0), gate("B", 0, 0.1)]) is not None
    assert centroid_error([gate("A", 0, 0.1), gate("B", 0, 0.0)]) is not None


def test_missing_side_fails():
    assert "no gate of B" in centroid_error([gate("A", 0)])


# SYMMETRY OF THE DRAWN PAIR
def half_turn_faults(cell) -> list[str]:
    """Layers whose shapes do not map onto themselves, within a grid step, when the cell is turned half a turn about its centre.

    A width or length of an odd count of grid steps puts centres half a step off the grid, and they are
    snapped the same way in both halves, so the image can land one step away.
    """
    canvas = cell.canvas
    box = canvas.bbox()
    turn = kdb.Trans(kdb.Trans.R180, round((box.x0 + box.x1) * 1000), round((box.y0 + box.y1) * 1000))
    faults = []
    for layer in WIRED:
        region = canvas.region(layer)
        if not (region ^ region.transformed(turn)).sized(-3).is_empty():
            faults.append(layer)
    return faults


@pytest.mark.parametrize("name", PAIRS)
def test_reference_pair_maps_onto_itself_turned_half_a_turn(name):
    assert half_turn_faults(REFERENCE[name]) == []


@pytest.mark.parametrize("pattern, fingers, length", DRAWN)
def test_pattern_maps_onto_itself_turned_half_a_turn(pattern, fingers, length):
    assert half_turn_faults(pair(pattern, fingers, length)) == []


def test_unequal_pin_layers_of_a_side_are_refused():
    with pytest.raises(ValueError, match="DA on met3 and DB on met2"):
        pair("DABBAD/DBAABD", 1, 0.5, pin_layers={"DA": "met3"})
    with pytest.raises(ValueError, match="GA on met2 and GB on met4"):
        pair("DABBAD/DBAABD", 1, 0.5, pin_layers={"GB": "met4"})


# PLANNING
def test_source_columns_are_shared_and_drains_never():
    islands = plan_pattern("DABBAD/DBAABD", 1)[0]
    assert [island.columns for island in islands] == [["S", "S", "DA"], ["DB", "S", "DB"], ["DA", "S", "S"]]
    assert [island.columns for island in plan_pattern("DABBAD/DBAABD", 2)[0]] == [["S", "S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S", "S"]]
