from functools import lru_cache

import klayout.db as kdb
import pytest

from tidegen.cells.reference import REFERENCE
from tidegen.geometry.canvas import Canvas, GeometryError, Rect
from tidegen.geometry.pair import plan_pattern
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.units import on_grid

GRID_DBU = 5
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
ENCLOSURE_DBU = 40          # licon.5a
OPPOSITE_DBU = 60           # licon.5c


@lru_cache(maxsize=None)
def layout_of(name):
    layout = REFERENCE[name].layout()
    assert layout.dbu == pytest.approx(0.001)
    return layout


def region_of(layout, number_datatype):
    index = layout.find_layer(*number_datatype)
    assert index is not None, f"layer {number_datatype} is missing"
    return kdb.Region(layout.top_cell().begin_shapes_rec(index))


# GRID OF EVERY VERTEX AND TEXT
@pytest.mark.parametrize("name", sorted(name for name, cell in REFERENCE.items() if cell.laid_out))
def test_every_vertex_and_text_is_on_the_grid(name):
    layout = layout_of(name)
    top = layout.top_cell()
    off_grid = []
    vertices = texts = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if shape.is_text():
                point = trans * shape.text.trans.disp
                points = [kdb.Point(point.x, point.y)]
                texts += 1
            else:
                polygon = shape.polygon.transformed(trans)
                points = list(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
            for point in points:
                vertices += 1
                if point.x % GRID_DBU or point.y % GRID_DBU:
                    off_grid.append(f"{info} ({point.x}, {point.y})")
            shapes.next()
    assert vertices > 0 and texts > 0
    assert off_grid == []


# LICON ENCLOSURE AT W = 0.425 UM, L = 0.155 UM
NARROW = sorted(name for name, cell in REFERENCE.items() if hasattr(cell, "device")
                and abs(float(cell.width) - 0.425) < 1e-9 and abs(float(cell.length) - 0.155) < 1e-9)


def source_drain_columns(cell):
    if isinstance(cell, DifferentialPair):
        # Neighbouring units share a source column, so each diffusion has one column more than it has gates
        return sum(len(island.columns) for row in plan_pattern(cell.pattern, cell.fingers) for island in row)
    return cell.units * (cell.fingers + 1)


def test_narrow_reference_instances_exist():
    assert NARROW == ["nfet_w0425_l0155_ring", "pair_pfet_w0425_l0155"]


@pytest.mark.parametrize("name", NARROW)
def test_licon_enclosure_by_diff(name):
    layout = layout_of(name)
    diff = region_of(layout, DIFF)
    poly = region_of(layout, POLY)
    licons = region_of(layout, LICON)
    on_diff = licons.interacting(diff)
    assert on_diff.count() == source_drain_columns(REFERENCE[name])
    assert licons.interacting(poly).interacting(diff).is_empty()

    faults = []
    for licon in on_diff.each():
        box = licon.bbox()
        islands = diff.interacting(kdb.Region(box))
        assert islands.count() == 1
        island = next(islands.each())
        assert island.is_box()
        outer = island.bbox()
        left, right = box.left - outer.left, outer.right - box.right
        bottom, top = box.bottom - outer.bottom, outer.top - box.top
        sides = (left, bottom, right, top)
        if min(sides) < ENCLOSURE_DBU:
            faults.append(f"{box} encloses by {sides} nm, below {ENCLOSURE_DBU}")
        if not (min(left, right) >= OPPOSITE_DBU or min(bottom, top) >= OPPOSITE_DBU):
            faults.append(f"{box} has no two opposite sides at {OPPOSITE_DBU} nm: {sides}")
    assert faults == []


# CUT ROW
@pytest.mark.parametrize("x, y", [(0.0, 0.0), (0.04, 1.3), (-0.455, -0.425), (12.345, 0.005)])
def test_cut_row_in_narrow_column(x, y):
    area = Rect(x, y, x + 0.17, y + 0.425)
    cuts = Canvas().cut_row("licon", area, 0.0, 0.06)
    assert len(cuts) == 1
    cut = cuts[0]
    for edge in (cut.x0, cut.y0, cut.x1, cut.y1):
        assert on_grid(edge), edge
    assert cut.width == pytest.approx(0.17, abs=1e-9)
    assert cut.height == pytest.approx(0.17, abs=1e-9)
    assert cut.x0 >= area.x0 - 1e-9 and cut.x1 <= area.x1 + 1e-9
    assert cut.y0 >= area.y0 + 0.06 - 1e-9 and cut.y1 <= area.y1 - 0.06 + 1e-9


def test_cut_row_refuses_an_area_too_small():
    with pytest.raises(GeometryError):
        Canvas().cut_row("licon", Rect(0.0, 0.0, 0.17, 0.285), 0.0, 0.06)
