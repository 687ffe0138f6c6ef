import subprocess
import sys
from dataclasses import replace

import klayout.db as kdb
import pytest

from tidegen.cells.reference import CELLS, REFERENCE
from tidegen.checks import CheckError
from tidegen.checks.pins import check_pins, main, parse_pin_options
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.primitives.mim_array import MimArray
from tidegen.primitives.mirror_array import MirrorArray
from tidegen.primitives.mosfet import Mosfet
from tidegen.tech.sky130 import LABEL_PURPOSE, LAYERS, PIN_PURPOSE
from tidegen.units import um

NAME = "pair_nfet_f2"
MET2_LABEL = (69, 5)
MET3 = (70, 20)
MET3_LABEL = (70, 5)


# HELPERS
@pytest.fixture
def pair(tmp_path):
    """GDS and LEF paths of the reference pair with GA and GB on met3 and DA and DB on met4."""
    gds, _, lef, _ = REFERENCE[NAME].write(tmp_path)
    return gds, lef


def edit_gds(path, edit, name=None):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    edit(layout, top)
    if name:
        top.name = name
    layout.write(str(path))


def label(layout, top, layer, text):
    shapes = top.shapes(layout.layer(*layer))
    found = [shape for shape in shapes.each(kdb.Shapes.STexts) if shape.text.string == text]
    assert len(found) == 1
    return shapes, found[0]


def move_label(path, text, source, target, point=None):
    def edit(layout, top):
        shapes, shape = label(layout, top, source, text)
        position = point or (shape.text.x, shape.text.y)
        shapes.erase(shape)
        top.shapes(layout.layer(*target)).insert(kdb.Text(text, kdb.Trans(*position)))

    edit_gds(path, edit)


def metal(path, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def pin_lines(lines, port):
    start = lines.index(f"  PIN {port}")
    return start, lines.index(f"  END {port}", start) + 1


def edit_lef(path, edit):
    lines = path.read_text().split("\n")
    path.write_text("\n".join(edit(lines)))


def faults(gds, **options):
    report = check_pins(gds, **options)
    return report.faults


# REFERENCE CELLS
def test_every_reference_cell_passes(tmp_path, capsys):
    paths = [cell.write(tmp_path)[0] for cell in CELLS]
    for cell, path in zip(CELLS, paths):
        report = check_pins(path)
        assert report.passed, report.faults
        assert report.pins == len(cell.declared_pins())

    assert main([str(path) for path in paths]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(CELLS)
    assert f"{NAME}: 6 pins on their declared layers" in lines


def test_module_runs_from_the_command_line(pair):
    gds, _ = pair
    result = subprocess.run([sys.executable, "-m", "tidegen.checks.pins", str(gds)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == f"{NAME}: 6 pins on their declared layers\n"

    gds.unlink()
    result = subprocess.run([sys.executable, "-m", "tidegen.checks.pins", str(gds)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stdout


# GDS
def test_label_on_another_metal_fails(pair):
    gds, _ = pair
    move_label(gds, "GA", MET3_LABEL, MET2_LABEL)
    assert faults(gds) == ("GDS label GA is on met2, but the port is declared on met3", "GDS has no label GA on met3")


def test_label_on_the_declared_metal_and_another_fails(pair):
    gds, _ = pair

    def edit(layout, top):
        _, shape = label(layout, top, MET3_LABEL, "GB")
        top.shapes(layout.layer(*MET2_LABEL)).insert(shape.text)

    edit_gds(gds, edit)
    assert faults(gds) == ("GDS label GB is on met2, but the port is declared on met3",)


def test_missing_label_fails(pair):
    gds, _ = pair

    def edit(layout, top):
        shapes, shape = label(layout, top, (71, 5), "DB")
        shapes.erase(shape)

    edit_gds(gds, edit)
    assert faults(gds) == ("GDS has no label DB on met4",)


def test_label_with_no_shape_under_it_fails(pair):
    gds, _ = pair
    drawn = metal(gds, MET3)
    empty = kdb.Point(100, 100)
    assert not drawn.interacting(kdb.Region(kdb.Box(empty.x - 1, empty.y - 1, empty.x + 1, empty.y + 1))).count()
    move_label(gds, "GA", MET3_LABEL, MET3_LABEL, (empty.x, empty.y))
    assert faults(gds) == ("GDS label GA at (0.100, 0.100) lies on no drawn met3",)


@pytest.mark.parametrize("offset, passed", [(0, True), (1, False)])
def test_label_on_the_edge_of_its_shape(pair, offset, passed):
    gds, _ = pair
    layout = kdb.Layout()
    layout.read(str(gds))
    _, shape = label(layout, layout.top_cell(), MET3_LABEL, "GA")
    point = kdb.Point(shape.text.x, shape.text.y)
    under = [polygon for polygon in metal(gds, MET3).each() if polygon.inside(point)]
    assert len(under) == 1 and under[0].is_box()
    edge = under[0].bbox().right
    assert metal(gds, MET3).interacting(kdb.Region(kdb.Box(edge + 1, point.y, edge + 2, point.y + 1))).count() == 0

    move_label(gds, "GA", MET3_LABEL, MET3_LABEL, (edge + offset, point.y))
    assert check_pins(gds).passed == passed


def test_label_in_a_child_cell_only_fails(pair):
    gds, _ = pair

    def edit(layout, top):
        shapes, shape = label(layout, top, MET3_LABEL, "GA")
        child = layout.create_cell("pins_child")
        child.shapes(layout.layer(*MET3_LABEL)).insert(shape.text)
        shapes.erase(shape)
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))

    edit_gds(gds, edit)
    assert faults(gds) == ("GDS has no label GA on met3",)


def test_labels_of_inner_nets_are_allowed(pair):
    gds, _ = pair

    def edit(layout, top):
        top.shapes(layout.layer(*MET2_LABEL)).insert(kdb.Text("probe", kdb.Trans(100, 100)))

    edit_gds(gds, edit)
    assert check_pins(gds).passed


# VIA ACCESS
CASE = "pins_case"


def um_box(x0, y0, x1, y1, scale=1000):
    return kdb.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale))


def access_case(tmp_path, layer, pin, others=(), drawn=None, dbu=0.001):
    """Faults of a cell with one port P on layer, its pin box pin in um, and other drawn shapes (layer, box) beside it."""
    layout = kdb.Layout()
    layout.dbu = dbu
    scale = 1 / dbu
    top = layout.create_cell(CASE)
    number, datatype = LAYERS[layer]
    top.shapes(layout.layer(number, datatype)).insert(um_box(*(drawn or pin), scale))
    top.shapes(layout.layer(number, PIN_PURPOSE)).insert(um_box(*pin, scale))
    centre = kdb.Point(round((pin[0] + pin[2]) / 2 * scale), round((pin[1] + pin[3]) / 2 * scale))
    top.shapes(layout.layer(number, LABEL_PURPOSE)).insert(kdb.Text("P", kdb.Trans(centre)))
    for other, box in others:
        shapes = top.shapes(layout.layer(*LAYERS[other]))
        shapes.insert(box if isinstance(box, kdb.Polygon) else um_box(*box, scale))
    gds = tmp_path / "gds" / f"{CASE}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    lef = tmp_path / "lef" / f"{CASE}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    rect = " ".join(f"{value:.3f}" for value in pin)
    lef.write_text("\n".join(["VERSION 5.7 ;", f"MACRO {CASE}", "  CLASS BLOCK ;", "  SIZE 10 BY 10 ;", "  PIN P",
                              "    DIRECTION INOUT ;", "    PORT", f"      LAYER {layer} ;", f"        RECT {rect} ;", "    END",
                              "  END P", f"END {CASE}", "END LIBRARY", ""]))
    return check_pins(gds, declared={"P": layer}).faults


def test_pin_covered_by_its_own_track_fails(tmp_path):
    pin = (1.0, 1.0, 1.32, 1.32)
    track = (0.0, 1.02, 3.0, 1.30)
    cut = ("via", (1.085, 1.085, 1.235, 1.235))
    assert access_case(tmp_path, "met1", pin, [("met2", track), cut]) == (
        "GDS pin P on met1 at (1.000, 1.000) to (1.320, 1.320) takes no via: every landing comes within 0.140 um of "
        "met2 at (0.000, 1.020) to (3.000, 1.300)",)


# The free landing is 0.32 um wide, centred at x = 1.16, and its met2 keeps 0.13 + 0.14 um to the left
@pytest.mark.parametrize("end, passed", [(0.89, True), (0.895, False)])
def test_pin_beside_the_end_of_a_track(tmp_path, end, passed):
    pin = (1.0, 1.0, 1.32, 1.26)
    assert (access_case(tmp_path, "met1", pin, [("met2", (0.0, 1.0, end, 1.28))]) == ()) == passed


@pytest.mark.parametrize("layer, width, height, passed", [
    ("met1", 0.26, 0.32, True), ("met1", 0.32, 0.26, True),
    ("met1", 0.255, 0.32, False), ("met1", 0.26, 0.315, False),
    ("met1", 0.32, 0.255, False), ("met1", 0.315, 0.26, False), ("met1", 0.30, 0.30, False),
    ("met2", 0.28, 0.37, True), ("met2", 0.37, 0.28, True), ("met2", 0.275, 0.37, False), ("met2", 0.37, 0.275, False),
    ("met3", 0.32, 0.38, True), ("met3", 0.38, 0.32, True), ("met3", 0.315, 0.38, False), ("met3", 0.38, 0.315, False),
    ("met4", 1.18, 1.18, True), ("met4", 1.175, 1.18, False), ("met4", 1.18, 1.175, False),
])
def test_pin_too_small_for_its_cut_fails(tmp_path, layer, width, height, passed):
    faults = access_case(tmp_path, layer, (1.0, 1.0, 1.0 + width, 1.0 + height))
    assert (faults == ()) == passed
    if not passed:
        assert len(faults) == 1 and f"has no room on drawn {layer} for a" in faults[0]


def test_pin_larger_than_its_metal_fails(tmp_path):
    assert access_case(tmp_path, "met1", (1.0, 1.0, 1.4, 1.4), drawn=(1.0, 1.0, 1.2, 1.4)) == (
        "GDS pin P on met1 at (1.000, 1.000) to (1.400, 1.400) has no room on drawn met1 for a via landing of "
        "0.260 by 0.320 um in either orientation",)


# A met1 pin of exactly one via landing, 0.26 by 0.32 um, fixes its cut at (1.13, 1.16). The met2 landing may
# take its 0.085 um on either pair of sides, so a neighbour at 0.13 + 0.14 um fits on one side but not on two.
@pytest.mark.parametrize("right, above, passed", [
    (0.27, None, True), (0.265, None, False),
    (None, 0.27, True), (None, 0.265, False),
    (0.27, 0.27, False),
    (0.30, 0.27, True), (0.295, 0.27, False),
    (0.27, 0.30, True), (0.27, 0.295, False),
])
def test_upper_landing_beside_a_neighbour(tmp_path, right, above, passed):
    x, y = 1.13, 1.16
    others = []
    if right is not None:
        others.append(("met2", (x + right, y - 1.0, x + right + 0.5, y + 1.0)))
    if above is not None:
        others.append(("met2", (x - 1.0, y + above, x + 1.0, y + above + 0.5)))
    faults = access_case(tmp_path, "met1", (1.0, 1.0, 1.26, 1.32), others)
    assert (faults == ()) == passed
    if not passed:
        assert faults[0].startswith("GDS pin P on met1 at (1.000, 1.000) to (1.260, 1.320) takes no via: every landing "
                                    "comes within 0.140 um of met2 at")


# Cut centred at (1.5, 1.5) in each case: via2 and via3 land 0.33 um of met3 and met4 with 0.3 um spacing,
# and via4 lands met5 widened to its 1.6 um width with 1.6 um spacing
@pytest.mark.parametrize("layer, pin, upper, reach", [
    ("met2", (1.36, 1.315, 1.64, 1.685), "met3", 0.465),
    ("met3", (1.34, 1.31, 1.66, 1.69), "met4", 0.465),
    ("met4", (0.91, 0.91, 2.09, 2.09), "met5", 2.4),
])
@pytest.mark.parametrize("shift, passed", [(0.0, True), (-0.005, False)])
def test_upper_spacing_of_each_via(tmp_path, layer, pin, upper, reach, shift, passed):
    edge = 1.5 + reach + shift
    faults = access_case(tmp_path, layer, pin, [(upper, (edge, 0.0, edge + 2.0, 3.0))])
    assert (faults == ()) == passed


def test_met4_pin_of_a_cell_passes_and_fails_when_shrunk(tmp_path, monkeypatch):
    cell = Mosfet(name="pins_mosfet_met4", device="nfet_01v8", width=um(1), length=um(0.5), fingers=2, ring="ptap",
                  pin_layers={"D": "met4", "G": "met4", "S": "met4", "B": "met4"})
    monkeypatch.setitem(REFERENCE, cell.name, cell)
    gds = cell.write(tmp_path)[0]
    assert check_pins(gds).faults == ()

    def shrink(layout, top):
        shapes = top.shapes(layout.layer(71, PIN_PURPOSE))
        text = label(layout, top, (71, 5), "G")[1].text
        pin = next(shape for shape in shapes.each() if shape.box.contains(kdb.Point(text.x, text.y)))
        pin.box = pin.box.enlarged(-3, 0)

    edit_gds(gds, shrink)
    faults = check_pins(gds).faults
    assert len(faults) == 1 and faults[0].startswith("GDS pin G on met4") and "via4 landing of 1.180 by 1.180 um" in faults[0]


def test_gds_without_pin_shapes_fails(tmp_path):
    cell = REFERENCE["mirror_pfet_1124"]
    gds = cell.write(tmp_path)[0]

    def erase(layout, top):
        for layer in ("met1", "met2", "met3", "met4"):
            top.shapes(layout.layer(LAYERS[layer][0], PIN_PURPOSE)).clear()

    edit_gds(gds, erase)
    assert check_pins(gds).faults == tuple(f"GDS has no pin shape under label {port} on {layer}"
                                           for port, layer in cell.declared_pins().items())


def test_pin_shape_away_from_its_label_fails(tmp_path):
    assert access_case(tmp_path, "met1", (1.0, 1.0, 1.4, 1.4)) == ()

    def move(layout, top):
        shapes = top.shapes(layout.layer(68, PIN_PURPOSE))
        for shape in shapes.each():
            shape.box = shape.box.moved(2000, 0)
        top.shapes(layout.layer(68, 20)).insert(kdb.Box(3000, 1000, 3400, 1400))

    edit_gds(tmp_path / "gds" / f"{CASE}.gds", move)
    assert check_pins(tmp_path / "gds" / f"{CASE}.gds", declared={"P": "met1"}).faults == ("GDS has no pin shape under label P on met1",)


# A slanted met1 piece makes part of the pin, or a slanted met2 piece lies over it
@pytest.mark.parametrize("metal, drawn", [("met1", (1.0, 1.0, 1.26, 1.32)), ("met2", None)])
def test_slanted_metal_cannot_be_judged(tmp_path, metal, drawn):
    slant = kdb.Polygon([kdb.Point(1260, 1000), kdb.Point(1600, 1000), kdb.Point(1260, 1320)])
    faults = access_case(tmp_path, "met1", (1.0, 1.0, 1.6, 1.32), [(metal, slant)], drawn=drawn)
    assert faults == ("GDS pin P on met1 at (1.000, 1.000) to (1.600, 1.320) or the met2 beside it is not Manhattan, "
                      "which this check cannot judge",)


@pytest.mark.parametrize("right, passed", [(0.27, True), (0.265, False)])
def test_database_unit_of_half_a_nanometre(tmp_path, right, passed):
    others = [("met2", (1.13 + right, 0.0, 2.0, 2.0))]
    assert (access_case(tmp_path, "met1", (1.0, 1.0, 1.26, 1.32), others, dbu=0.0005) == ()) == passed


# Every pin layer on each kind of cell, the ring's body pin included
@pytest.mark.parametrize("layer", ["met1", "met2", "met3", "met4"])
@pytest.mark.parametrize("cell", [
    Mosfet(name="pins_mosfet", device="pfet_01v8", width=um(1.5), length=um(0.5), fingers=4, ring="ntap"),
    MirrorArray(name="pins_mirror", device="nfet_01v8", width=um(1), length=um(0.5), ratios=(2, 2, 4), rows=2, ring="ptap"),
    MimArray(name="pins_mim", ratios=(1, 2), units=2, unit_size=um(4)),
], ids=["mosfet", "mirror", "mim"])
def test_every_pin_layer_takes_a_via(tmp_path, monkeypatch, cell, layer):
    cell = replace(cell, name=f"{cell.name}_{layer}", pin_layers={port: layer for port in cell.declared_pins()})
    monkeypatch.setitem(REFERENCE, cell.name, cell)
    assert check_pins(cell.write(tmp_path)[0]).faults == ()


# LEF
def test_lef_pin_on_another_metal_fails(pair):
    gds, lef = pair

    def edit(lines):
        start, end = pin_lines(lines, "GA")
        return lines[:start] + [line.replace("LAYER met3", "LAYER met2") for line in lines[start:end]] + lines[end:]

    edit_lef(lef, edit)
    assert faults(gds) == ("LEF PIN GA is on met2, but the port is declared on met3",)


def test_lef_pin_with_one_port_on_another_metal_fails(pair):
    gds, lef = pair

    def edit(lines):
        start, end = pin_lines(lines, "DA")
        extra = ["    PORT", "      LAYER met3 ;", "        RECT 1.175 5.055 1.675 5.555 ;", "    END"]
        return lines[:end - 1] + extra + lines[end - 1:]

    edit_lef(lef, edit)
    assert faults(gds) == ("LEF PIN DA is on met3, but the port is declared on met4",)


def test_port_missing_from_lef_fails(pair):
    gds, lef = pair

    def edit(lines):
        start, end = pin_lines(lines, "S")
        return lines[:start] + lines[end:]

    edit_lef(lef, edit)
    assert faults(gds) == ("LEF has no PIN S",)


def test_extra_lef_pin_fails(pair):
    gds, lef = pair

    def edit(lines):
        start, _ = pin_lines(lines, "S")
        extra = ["  PIN X", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT", "      LAYER met2 ;",
                 "        RECT 0.000 0.000 0.500 0.500 ;", "    END", "  END X"]
        return lines[:start] + extra + lines[start:]

    edit_lef(lef, edit)
    assert faults(gds) == ("LEF PIN X is not a declared port",)


@pytest.mark.parametrize("rect, fault", [
    (None, "LEF PIN GB has no RECT"),
    ("        RECT 3.875 1.685 3.875 2.185 ;", "LEF PIN GB holds 1 RECT of no area"),
])
def test_lef_pin_without_a_rect_fails(pair, rect, fault):
    gds, lef = pair

    def edit(lines):
        start, end = pin_lines(lines, "GB")
        kept = [line for line in lines[start:end] if "RECT" not in line]
        if rect:
            kept.insert(kept.index("      LAYER met3 ;") + 1, rect)
        return lines[:start] + kept + lines[end:]

    edit_lef(lef, edit)
    assert fault in faults(gds)


def test_lef_pin_with_a_via_fails(pair):
    gds, lef = pair

    def edit(lines):
        start, end = pin_lines(lines, "GB")
        return lines[:end - 2] + ["      VIA 4.000 2.000 M2M3_PR ;"] + lines[end - 2:]

    edit_lef(lef, edit)
    assert faults(gds) == ("LEF PIN GB holds a VIA, whose layers this check cannot confirm",)


def replace_line(old, new):
    def edit(lines):
        index = lines.index(old)
        return lines[:index] + new + lines[index + 1:]
    return edit


def replace_text(old, new):
    return lambda lines: [line.replace(old, new) for line in lines]


def replace_ga_rect(last):
    """Replace what follows the third number of the RECT of PIN GA by last."""
    def edit(lines):
        start, end = pin_lines(lines, "GA")
        index = next(number for number in range(start, end) if lines[number].strip().startswith("RECT"))
        words = lines[index].split()
        lines[index] = lines[index].replace(" ".join(words), " ".join(words[:4] + last.split()))
        return lines
    return edit


NOT_LEF = "this line is not LEF"
THREE = "[-0-9.]+ [-0-9.]+ [-0-9.]+"
GARBLED = {
    "cut_in_half": (lambda lines: lines[:len(lines) // 2], "the file ends inside OBS"),
    "cut_before_end_library": (lambda lines: lines[:lines.index("END LIBRARY")], "the file ends inside the library"),
    "line_in_library": (replace_line("VERSION 5.7 ;", ["VERSION 5.7 ;", NOT_LEF]), "unknown statement this in the library"),
    "line_in_macro": (replace_line("  CLASS BLOCK ;", ["  CLASS BLOCK ;", NOT_LEF]), f"unknown statement this in MACRO {NAME}"),
    "line_in_pin": (replace_line("  PIN GA", ["  PIN GA", NOT_LEF]), "unknown statement this in PIN GA"),
    "line_in_port": (replace_line("      LAYER met4 ;", ["      LAYER met4 ;", NOT_LEF]), "unknown statement this in PORT of PIN DA"),
    "line_in_obs": (replace_line("  OBS", ["  OBS", NOT_LEF]), "unknown statement this in OBS"),
    "port_without_end": (lambda lines: lines[:pin_lines(lines, "S")[1] - 2] + lines[pin_lines(lines, "S")[1] - 1:],
                         "unknown statement S in PIN S"),
    "pin_without_end": (lambda lines: [line for line in lines if line != "  END GA"], "unknown statement PIN in PIN GA"),
    "macro_without_end": (lambda lines: [line for line in lines if line != f"END {NAME}"], f"END LIBRARY closes MACRO {NAME}"),
    "end_of_another_pin": (replace_line("  END GA", ["  END GB"]), "END GB closes PIN GA"),
    "unterminated_use": (replace_line("    USE GROUND ;", ["    USE GROUND"]), "USE in PIN B .* is not terminated by ;"),
    "unterminated_layer": (replace_text("LAYER met3 ;", "LAYER met3"), "LAYER in PORT of PIN GA .* is not terminated by ;"),
    "semicolon_joined": (replace_line("    USE GROUND ;", ["    USE GROUND;"]), "USE in PIN B .* is not terminated by ;"),
    "rect_of_three_numbers": (replace_ga_rect(";"), f"RECT {THREE} of PORT of PIN GA .* count"),
    "rect_with_a_word": (replace_ga_rect("top ;"), f"RECT {THREE} top holds a word where a number"),
    "rect_before_layer": (replace_line("      LAYER met1 ;", []), "RECT of PORT of PIN B .* before any LAYER"),
    "unclosed_string": (replace_line('DIVIDERCHAR "/" ;', ['DIVIDERCHAR "/ ;']), "a string is not closed"),
    "unknown_direction": (replace_line("    DIRECTION INOUT ;", ["    DIRECTION SIDEWAYS ;"]), "DIRECTION SIDEWAYS .* is no direction"),
    "pin_twice": (lambda lines: lines[:pin_lines(lines, "S")[1]] + lines[slice(*pin_lines(lines, "S"))]
                  + lines[pin_lines(lines, "S")[1]:], "PIN S is defined twice"),
    "text_after_end_library": (lambda lines: lines + [NOT_LEF], "text follows END LIBRARY"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_lef_fails(pair, case):
    gds, lef = pair
    edit, reason = GARBLED[case]
    edit_lef(lef, edit)
    with pytest.raises(CheckError, match=f"garbled LEF, {reason}"):
        check_pins(gds)


@pytest.mark.parametrize("content, reason", [
    (b"", "garbled LEF, the file ends inside the library"),
    (b"\xff\xfe\x00MACRO", "not a readable LEF"),
])
def test_empty_or_binary_lef_fails(pair, content, reason):
    gds, lef = pair
    lef.write_bytes(content)
    with pytest.raises(CheckError, match=reason):
        check_pins(gds)


def test_lef_without_the_macro_fails(pair):
    gds, lef = pair
    lef.write_text(lef.read_text().replace(f"MACRO {NAME}", "MACRO other").replace(f"END {NAME}", "END other"))
    with pytest.raises(CheckError, match=f"no MACRO {NAME} \\(found: other\\)"):
        check_pins(gds)


def test_missing_lef_fails(pair):
    gds, lef = pair
    lef.unlink()
    with pytest.raises(CheckError, match="no such file"):
        check_pins(gds)


def test_lef_found_from_a_relative_path(pair, monkeypatch):
    gds, lef = pair
    monkeypatch.chdir(gds.parent)
    assert check_pins(gds.name).passed
    lef.unlink()
    with pytest.raises(CheckError, match=f"^\\.\\./lef/{NAME}.lef: no such file"):
        check_pins(gds.name)


def test_lef_given_by_option(pair, tmp_path):
    gds, lef = pair
    moved = tmp_path / "elsewhere.lef"
    lef.rename(moved)
    assert check_pins(gds, lef=moved).passed
    assert main([str(gds), "--lef", str(moved)]) == 0


# GDS FILES
def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_pins(tmp_path / "gds" / f"{NAME}.gds")


@pytest.mark.parametrize("garble", ["cut", "text"])
def test_garbled_gds_fails(pair, garble):
    gds, _ = pair
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2] if garble == "cut" else b"this file is not GDS\n")
    with pytest.raises(CheckError, match="not a readable GDS"):
        check_pins(gds)


# DECLARATIONS
def renamed(gds, lef, name):
    edit_gds(gds, lambda layout, top: None, name)
    target = lef.parent / f"{name}.lef"
    target.write_text(lef.read_text().replace(f"MACRO {NAME}", f"MACRO {name}").replace(f"END {NAME}", f"END {name}"))
    return target


def test_cell_without_declaration_fails(pair, capsys):
    gds, lef = pair
    renamed(gds, lef, "unknown_pair")
    with pytest.raises(CheckError, match="no reference cell named unknown_pair"):
        check_pins(gds)
    assert main([str(gds)]) == 1
    assert "no reference cell named unknown_pair" in capsys.readouterr().out


def test_reference_cell_that_declares_nothing_fails(pair, monkeypatch):
    gds, _ = pair

    class Silent:
        def declared_pins(self):
            raise NotImplementedError

    class Empty:
        def declared_pins(self):
            return {}

    monkeypatch.setitem(REFERENCE, NAME, Silent())
    with pytest.raises(CheckError, match="declares no pin layers"):
        check_pins(gds)
    monkeypatch.setitem(REFERENCE, NAME, Empty())
    with pytest.raises(CheckError, match="no pinned port is declared"):
        check_pins(gds)


# Without a ring, B is pinned on the open tap rails of the pair and of the Mosfet alike
@pytest.mark.parametrize("cell", [
    DifferentialPair(name="pins_pair_no_ring", device="nfet_01v8", width=um(1), length=um(0.5), pattern="DABBAD/DBAABD", ring="none"),
    Mosfet(name="pins_mosfet_no_ring", device="pfet_01v8", width=um(1), length=um(0.5), fingers=2, ring="none"),
], ids=["pair", "mosfet"])
def test_cells_without_ring_pass(tmp_path, monkeypatch, cell):
    monkeypatch.setitem(REFERENCE, cell.name, cell)
    gds = cell.write(tmp_path)[0]
    assert check_pins(gds).faults == ()


def test_pins_declared_by_option(pair):
    gds, lef = pair
    renamed(gds, lef, "unknown_pair")
    options = ["DA:met4", "DB:met4", "GA:met3", "GB:met3", "S:met2", "B:met1"]
    assert check_pins(gds, declared=parse_pin_options(options)).passed
    assert main([str(gds)] + [f"--pin={option}" for option in options]) == 0

    wrong = [option.replace("S:met2", "S:met3") for option in options]
    assert check_pins(gds, declared=parse_pin_options(wrong)).faults == (
        "GDS label S is on met2, but the port is declared on met3", "GDS has no label S on met3",
        "LEF PIN S is on met2, but the port is declared on met3")
    assert main([str(gds)] + [f"--pin={option}" for option in wrong]) == 1

    assert check_pins(gds, declared=parse_pin_options(options[1:])).faults == ("LEF PIN DA is not a declared port",)


@pytest.mark.parametrize("option, message", [
    ("GA:met5", "names layer 'met5'"),
    ("GA:li1", "names layer 'li1'"),
    ("GA", "must read PORT:LAYER"),
    (":met2", "must read PORT:LAYER"),
])
def test_bad_pin_option_fails(pair, option, message, capsys):
    gds, _ = pair
    with pytest.raises(CheckError, match=message):
        parse_pin_options([option])
    with pytest.raises(SystemExit) as stop:
        main([str(gds), f"--pin={option}"])
    assert stop.value.code != 0


def test_pin_option_edges():
    assert parse_pin_options(["A:met1", "B:met4"]) == {"A": "met1", "B": "met4"}
    with pytest.raises(CheckError, match="declares port A a second time"):
        parse_pin_options(["A:met1", "A:met2"])


# COMMAND LINE
def test_one_failing_cell_fails_the_run(tmp_path, capsys):
    paths = [REFERENCE[name].write(tmp_path)[0] for name in ("pair_nfet_ota", NAME)]
    move_label(paths[1], "GA", MET3_LABEL, MET2_LABEL)
    for order in (paths, paths[::-1]):
        assert main([str(path) for path in order]) == 1
        lines = capsys.readouterr().out.splitlines()
        assert "pair_nfet_ota: 6 pins on their declared layers" in lines
        assert f"{NAME}: 2 faults in 6 declared pins" in lines
        assert f"{NAME}: GDS label GA is on met2, but the port is declared on met3" in lines


def test_lef_option_needs_a_single_gds(tmp_path):
    paths = [REFERENCE[name].write(tmp_path)[0] for name in ("pair_nfet_ota", NAME)]
    with pytest.raises(SystemExit) as stop:
        main([str(path) for path in paths] + ["--lef", str(tmp_path / "lef" / f"{NAME}.lef")])
    assert stop.value.code != 0
