import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from tidegen.cells.reference import CELLS, REFERENCE
from tidegen.checks import CheckError
from tidegen.checks.rings import check
from tidegen.primitives.base import Guard
from tidegen.primitives.mosfet import Mosfet
from tidegen.tech.sky130 import LAYERS
from tidegen.units import um

WIDTH = 0.41
IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}


# TEST LAYOUTS (um)
class Sketch:
    """A flat layout drawn box by box."""

    def __init__(self, name: str = "sketch") -> None:
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer: str) -> kdb.Shapes:
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.shapes(layer).insert(kdb.DBox(x0, y0, x1, y1))

    def cut(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        shapes = self.shapes(layer)
        region = kdb.Region(shapes) - kdb.Region(kdb.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))
        shapes.clear()
        shapes.insert(region)

    def write(self, folder: Path) -> Path:
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def fingers(sketch: Sketch, x: float, y: float, count: int) -> None:
    """A diffusion with count gates, left edge at x."""
    sketch.box("diff", x, y, x + 0.3 + 0.5 * count, y + 1.0)
    for finger in range(count):
        left = x + 0.3 + 0.5 * finger
        sketch.box("poly", left, y - 0.2, left + 0.15, y + 1.2)


def tap(sketch: Sketch, kind: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """A tap piece with its implant, one contact and li1 and met1 over it."""
    sketch.box("tap", x0, y0, x1, y1)
    sketch.box(IMPLANT[kind], x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sketch.box("li1", x0, y0, x1, y1)
    sketch.box("met1", x0, y0, x1, y1)
    cx, cy = round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)
    sketch.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    sketch.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


def ring(sketch: Sketch, kind: str, x0: float, y0: float, x1: float, y1: float, well: bool = True) -> None:
    """A closed ring whose hole is (x0, y0, x1, y1), in nwell for an n-tap ring."""
    tap(sketch, kind, x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0)
    tap(sketch, kind, x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH)
    tap(sketch, kind, x0 - WIDTH, y0, x0, y1)
    tap(sketch, kind, x1, y0, x1 + WIDTH, y1)
    if kind == "ntap" and well:
        sketch.box("nwell", x0 - WIDTH - 0.18, y0 - WIDTH - 0.18, x1 + WIDTH + 0.18, y1 + WIDTH + 0.18)


def single(kind: str = "ptap", count: int = 1) -> Sketch:
    """count fingers in a ring whose hole spans (0, 0) to (4, 3)."""
    sketch = Sketch()
    fingers(sketch, 1.0, 1.0, count)
    ring(sketch, kind, 0.0, 0.0, 4.0, 3.0)
    return sketch


def with_strip(link: bool = True) -> Sketch:
    """Two rows of fingers with a tap strip between them, joined on met1 to the ring's right side."""
    sketch = Sketch()
    fingers(sketch, 1.0, 0.8, 2)
    fingers(sketch, 1.0, 4.0, 2)
    ring(sketch, "ptap", 0.0, 0.0, 4.0, 5.8)
    tap(sketch, "ptap", 0.8, 2.7, 2.5, 3.11)
    if link:
        sketch.box("met1", 2.5, 2.7, 4.0, 3.11)
    return sketch


def texts(findings) -> list[str]:
    return [str(finding) for finding in findings]


def run(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "tidegen.checks.rings", *args], capture_output=True, text=True, timeout=300)


# CLOSED AND OPEN RINGS
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_closed_ring_passes(kind, tmp_path):
    findings = check(single(kind, 3).write(tmp_path), [Guard(kind, 3)])
    assert texts(findings) == [f"sketch: {kind} ring closed, 3 devices inside"]
    assert findings[0].passed


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("side", [(-WIDTH, 1.5, 0.0, 1.505), (4.0, 1.5, 4.0 + WIDTH, 1.505),
                                  (2.0, -WIDTH, 2.005, 0.0), (2.0, 3.0, 2.005, 3.0 + WIDTH)],
                         ids=["left", "right", "bottom", "top"])
def test_gap_of_one_grid_step_is_open(kind, side, tmp_path):
    sketch = single(kind)
    sketch.cut("tap", *side)
    findings = check(sketch.write(tmp_path), [Guard(kind, 1)])
    assert not findings[0].passed
    assert f"{kind} ring open" in str(findings[0])


def test_gap_bridged_by_li1_and_met1_reads_open(tmp_path):
    sketch = single()
    sketch.cut("tap", -WIDTH, 1.3, 0.0, 1.6)
    sketch.box("li1", -WIDTH, 1.0, 0.0, 2.0)
    sketch.box("met1", -WIDTH, 1.0, 0.0, 2.0)
    layout = kdb.Layout()
    layout.read(str(sketch.write(tmp_path)))
    for layer in ("li1", "met1"):
        metal = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()
        assert [polygon.holes() for polygon in metal.each()] == [1]
    findings = check(tmp_path / "sketch.gds", [Guard("ptap", 1)])
    assert texts(findings) == ["sketch: ptap ring open (no ptap tap polygon with one hole holds the 1 declared device)"]


def test_metal_rail_across_a_closed_ring_reads_closed(tmp_path):
    sketch = single()
    sketch.box("met1", -2.0, 2.2, 6.0, 2.5)
    sketch.box("li1", 2.0, -2.0, 2.3, 5.0)
    sketch.box("met2", -2.0, 0.5, 6.0, 0.8)
    findings = check(sketch.write(tmp_path), [Guard("ptap", 1)])
    assert findings[0].passed


def test_ntap_ring_out_of_its_nwell_is_open(tmp_path):
    sketch = single("ntap")
    sketch.cut("nwell", 3.9, -1.0, 5.0, 4.0)
    findings = check(sketch.write(tmp_path), [Guard("ntap", 1)])
    assert "ntap ring open" in str(findings[0])


def test_ntap_ring_without_any_nwell_fails(tmp_path):
    sketch = Sketch()
    fingers(sketch, 1.0, 1.0, 1)
    ring(sketch, "ntap", 0.0, 0.0, 4.0, 3.0, well=False)
    with pytest.raises(CheckError, match=r"no shapes on nwell \(64/20\)"):
        check(sketch.write(tmp_path), [Guard("ntap", 1)])


def test_ptap_ring_partly_in_nwell_is_open(tmp_path):
    sketch = single()
    sketch.box("nwell", 3.5, -1.0, 6.0, 4.0)
    assert "ptap ring open" in str(check(sketch.write(tmp_path), [Guard("ptap", 1)])[0])


def test_side_without_implant_is_open(tmp_path):
    sketch = single()
    sketch.cut("psdm", 3.9, -1.0, 5.0, 4.0)
    assert "ptap ring open" in str(check(sketch.write(tmp_path), [Guard("ptap", 1)])[0])


def test_ring_of_the_other_kind_is_open(tmp_path):
    sketch = single("ntap")
    sketch.box("psdm", 0.875, 0.875, 1.925, 2.125)
    path = sketch.write(tmp_path)
    assert "ptap ring open" in str(check(path, [Guard("ptap", 1)])[0])


# DEVICES IN THE HOLE
def test_hole_missing_a_dummy_is_open(tmp_path):
    sketch = single(count=2)
    fingers(sketch, 6.0, 1.0, 1)
    findings = check(sketch.write(tmp_path), [Guard("ptap", 3)])
    assert texts(findings) == ["sketch: ptap ring open (no ptap tap polygon with one hole holds the 3 declared devices; "
                               "the one-hole polygons found hold 2)"]


@pytest.mark.parametrize("declared, passed", [(2, False), (3, True), (4, False)])
def test_hole_holds_exactly_the_declared_count(declared, passed, tmp_path):
    findings = check(single(count=3).write(tmp_path), [Guard("ptap", declared)])
    assert findings[0].passed is passed


# SEVERAL RINGS
def two_rings(open_index: int) -> Sketch:
    """A ring of one finger at the left and one of two fingers at the right."""
    sketch = Sketch()
    for index, (x, count) in enumerate(((0.0, 1), (8.0, 2))):
        fingers(sketch, x + 1.0, 1.0, count)
        ring(sketch, "ptap", x, 0.0, x + 4.0, 3.0)
        if index == open_index:
            sketch.cut("tap", x - WIDTH, 1.3, x, 1.6)
    return sketch


@pytest.mark.parametrize("open_index", [0, 1], ids=["left_open", "right_open"])
@pytest.mark.parametrize("order", [(1, 2), (2, 1)], ids=["one_first", "two_first"])
def test_two_rings_with_one_open_fail(open_index, order, tmp_path):
    findings = check(two_rings(open_index).write(tmp_path), [Guard("ptap", count) for count in order])
    failed = [finding for finding in findings if not finding.passed]
    assert len(findings) == 2 and len(failed) == 1
    assert f"holds the {open_index + 1} declared device" in str(failed[0])


def test_two_closed_rings_pass(tmp_path):
    findings = check(two_rings(-1).write(tmp_path), [Guard("ptap", 2), Guard("ptap", 1)])
    assert all(finding.passed for finding in findings)


def test_one_ring_cannot_meet_two_guards(tmp_path):
    findings = check(single().write(tmp_path), [Guard("ptap", 1), Guard("ptap", 1)])
    assert [finding.passed for finding in findings] == [True, False]
    assert "taken by another declared guard" in str(findings[1])


def nested(link: bool) -> Sketch:
    """A ring of one finger inside a ring that also holds two more fingers."""
    sketch = Sketch()
    fingers(sketch, 2.0, 2.0, 1)
    ring(sketch, "ptap", 1.0, 1.0, 4.0, 4.0)
    fingers(sketch, 6.0, 2.0, 2)
    ring(sketch, "ptap", 0.0, 0.0, 9.0, 5.0)
    if link:
        sketch.box("met1", 4.0, 2.5, 9.2, 2.8)
    return sketch


@pytest.mark.parametrize("order", [(1, 3), (3, 1)], ids=["inner_first", "outer_first"])
def test_nested_rings_each_meet_their_guard(order, tmp_path):
    findings = check(nested(link=True).write(tmp_path), [Guard("ptap", count) for count in order])
    assert all(finding.passed for finding in findings), texts(findings)


def test_outer_ring_is_picked_and_needs_the_inner_one_on_metal(tmp_path):
    path = nested(link=False).write(tmp_path)
    finding = check(path, [Guard("ptap", 3)])[0]
    assert not finding.passed
    assert "ptap ring closed, 3 devices inside, but 1 of 1 inner tap not joined to it on metal" in str(finding)


def double(link: bool) -> Sketch:
    """Two concentric rings around the same finger."""
    sketch = Sketch()
    fingers(sketch, 2.0, 2.0, 1)
    ring(sketch, "ptap", 1.0, 1.0, 4.0, 4.0)
    ring(sketch, "ptap", 0.0, 0.0, 5.0, 5.0)
    if link:
        sketch.box("met1", 4.0, 2.5, 5.0, 2.8)
    return sketch


@pytest.mark.parametrize("link", [True, False])
def test_double_ring_takes_the_outer_one(link, tmp_path):
    finding = check(double(link).write(tmp_path), [Guard("ptap", 1)])[0]
    assert finding.passed is link
    assert "1 inner tap" in str(finding)


def test_same_sized_rings_apart_both_pass(tmp_path):
    sketch = Sketch()
    for x in (0.0, 8.0):
        fingers(sketch, x + 1.0, 1.0, 1)
        ring(sketch, "ptap", x, 0.0, x + 4.0, 3.0)
    findings = check(sketch.write(tmp_path), [Guard("ptap", 1), Guard("ptap", 1)])
    assert all(finding.passed for finding in findings)


# INNER STRIPS
def test_strip_joined_on_metal_passes(tmp_path):
    findings = check(with_strip().write(tmp_path), [Guard("ptap", 4)])
    assert texts(findings) == ["sketch: ptap ring closed, 4 devices inside, 1 inner tap joined on metal"]


def test_strip_without_its_metal_link_fails(tmp_path):
    findings = check(with_strip(link=False).write(tmp_path), [Guard("ptap", 4)])
    assert not findings[0].passed
    assert "1 of 1 inner tap not joined to it on metal (at (1.650, 2.905) um)" in str(findings[0])


def test_strip_joined_through_li1_passes(tmp_path):
    sketch = with_strip(link=False)
    sketch.box("li1", 2.5, 2.8, 4.0, 3.0)
    assert check(sketch.write(tmp_path), [Guard("ptap", 4)])[0].passed


def test_strip_without_contacts_fails(tmp_path):
    sketch = with_strip()
    sketch.cut("licon", 0.8, 2.7, 2.5, 3.11)
    assert "1 of 1 inner tap not joined" in str(check(sketch.write(tmp_path), [Guard("ptap", 4)])[0])


def test_strip_across_the_ring_fails(tmp_path):
    sketch = with_strip()
    tap(sketch, "ptap", 0.0, 2.7, 4.0, 3.11)
    findings = check(sketch.write(tmp_path), [Guard("ptap", 4)])
    assert texts(findings) == ["sketch: ptap ring touched by an inner tap (the tap polygon around the 4 declared devices has 2 holes, "
                               "where a ring has one)"]


@pytest.mark.parametrize("piece", [(2.5, 2.7, 4.0, 3.11), (0.0, 2.7, 0.8, 3.11), (3.0, 3.5, 3.41, 5.8)],
                         ids=["strip_right", "strip_left", "bar_from_top"])
def test_tap_touching_the_ring_fails(piece, tmp_path):
    sketch = with_strip()
    tap(sketch, "ptap", *piece)
    findings = check(sketch.write(tmp_path), [Guard("ptap", 4)])
    assert texts(findings) == ["sketch: ptap ring touched by an inner tap (tap runs from the ring into its hole)"]


def test_generated_strip_without_its_link_fails(tmp_path):
    path = REFERENCE["pair_nfet_ota"].write(tmp_path)[0]
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    taps = kdb.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["tap"]))).merged()
    strip = next(polygon.bbox() for polygon in taps.each() if polygon.holes() == 0)
    ring_box = next(polygon.bbox() for polygon in taps.each() if polygon.holes() == 1)
    # The strip reaches the ring on met1 at both ends, so both links are cut
    slot = kdb.Region(kdb.Box(strip.right + 100, strip.bottom - 100, ring_box.right - 410 - 100, strip.top + 100))
    slot.insert(kdb.Box(ring_box.left + 410 + 100, strip.bottom - 100, strip.left - 100, strip.top + 100))
    met1 = top.shapes(layout.find_layer(*LAYERS["met1"]))
    remaining = kdb.Region(met1) - slot
    met1.clear()
    met1.insert(remaining)
    layout.write(str(path))
    finding = check(path)[0]
    assert "ptap ring closed, 12 devices inside, but 1 of 1 inner tap not joined to it on metal" in str(finding)


# INPUTS THAT CANNOT BE JUDGED
def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "none.gds", [Guard("ptap", 1)])
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode != 0 and "no such file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 40)
    with pytest.raises(CheckError, match="not a readable GDS"):
        check(path, [Guard("ptap", 1)])
    assert run(str(path), "--guard", "ptap:1").returncode != 0


def test_layout_without_tap_fails(tmp_path):
    sketch = Sketch()
    fingers(sketch, 1.0, 1.0, 1)
    sketch.box("psdm", 0.0, 0.0, 4.0, 3.0)
    path = sketch.write(tmp_path)
    with pytest.raises(CheckError, match=r"no shapes on tap \(65/44\)"):
        check(path, [Guard("ptap", 1)])
    result = run(str(path), "--guard", "ptap:1")
    assert result.returncode != 0 and "tap (65/44)" in result.stderr


def test_undeclared_cell_fails(tmp_path):
    path = single().write(tmp_path)
    with pytest.raises(CheckError, match="no reference cell named sketch"):
        check(path)
    assert run(str(path)).returncode != 0


def test_cell_without_guard_passes_with_a_line(tmp_path, monkeypatch):
    bare = Mosfet(name="bare", device="nfet_01v8", width=um(1), length=um(0.15), ring="none")
    path = bare.write(tmp_path)[0]
    monkeypatch.setitem(REFERENCE, "bare", bare)
    assert texts(check(path)) == ["bare: no guard ring declared"]
    path.write_bytes(b"garbled")
    with pytest.raises(CheckError):
        check(path)


@pytest.mark.parametrize("guard", ["xtap:1", "ptap:0", "ptap:two", "ptap"])
def test_bad_guard_option_fails(guard, tmp_path):
    result = run(str(single().write(tmp_path)), "--guard", guard)
    assert result.returncode == 2 and "guard" in result.stderr


# REFERENCE CELLS
def test_reference_cells_pass_and_an_opened_one_fails(tmp_path):
    paths = [cell.write(tmp_path)[0] for cell in CELLS]
    for cell, path in zip(CELLS, paths):
        findings = check(path)
        assert len(findings) == max(len(cell.guards()), 1)
        assert all(finding.passed for finding in findings), texts(findings)
    result = run(*map(str, paths))
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(result.stdout.splitlines()) == len(CELLS)

    opened = tmp_path / "ring_ptap_nfet.gds"
    layout = kdb.Layout()
    layout.read(str(paths[0]))
    top = layout.top_cell()
    taps = top.shapes(layout.find_layer(*LAYERS["tap"]))
    ring_box = kdb.Region(taps).bbox()
    middle = ring_box.center().y
    remaining = kdb.Region(taps) - kdb.Region(kdb.Box(ring_box.left, middle - 150, ring_box.left + 410, middle + 150))
    taps.clear()
    taps.insert(remaining)
    layout.write(str(opened))
    result = run(*map(str, paths[1:]), str(opened))
    assert result.returncode == 1
    assert "ring_ptap_nfet: ptap ring open" in result.stdout
