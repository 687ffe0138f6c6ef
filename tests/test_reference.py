import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tidegen.cells.reference import CELLS, REFERENCE
from tidegen.geometry.canvas import Rect
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.primitives.mim_array import MimArray
from tidegen.primitives.mirror_array import MirrorArray
from tidegen.primitives.mosfet import Mosfet
from tidegen.primitives.transistor_array import TransistorArray

ROOT = Path(__file__).resolve().parents[1]


def test_signoff_lists_every_reference_cell():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == [cell.name for cell in CELLS]


def test_reference_cells_cover_both_devices_and_patterns():
    transistors = [cell for cell in CELLS if isinstance(cell, TransistorArray)]
    assert len(transistors) >= 8
    assert {cell.device for cell in transistors} == {"nfet_01v8", "pfet_01v8"}
    patterns = {cell.pattern for cell in CELLS if isinstance(cell, DifferentialPair)}
    assert any("/" in pattern for pattern in patterns) and any("/" not in pattern for pattern in patterns)
    assert {cell.fingers for cell in transistors} >= {1, 4}
    assert any(float(cell.width) == 0.425 and float(cell.length) == 0.155 for cell in transistors)


def test_reference_cells_cover_every_ring_option_of_each_kind():
    for kind in (Mosfet, DifferentialPair, MirrorArray):
        cells = [cell for cell in CELLS if type(cell) is kind or (kind is Mosfet and isinstance(cell, Mosfet))]
        options = {(cell.device, cell.ring) for cell in cells}
        assert {("nfet_01v8", "ptap"), ("pfet_01v8", "ntap")} <= options, kind.__name__
        assert any(ring == "none" for _, ring in options), kind.__name__
    ringless = {cell.device for cell in CELLS if isinstance(cell, TransistorArray) and cell.ring == "none"}
    assert ringless == {"nfet_01v8", "pfet_01v8"}


def test_reference_mirrors_cover_both_devices_and_placements():
    mirrors = [cell for cell in CELLS if isinstance(cell, MirrorArray)]
    assert len(mirrors) >= 2
    assert {cell.device for cell in mirrors} == {"nfet_01v8", "pfet_01v8"}
    assert {cell.placement for cell in mirrors} == {"common_centroid", "interdigitated"}
    assert {cell.diode for cell in mirrors} == {True, False}
    assert any(cell.ratios == (1, 6) for cell in mirrors) and any(len(cell.ratios) >= 4 for cell in mirrors)


def test_reference_mirrors_hold_the_grids_of_the_second_review():
    grids = {(cell.ratios, cell.rows, cell.placement) for cell in CELLS if isinstance(cell, MirrorArray)}
    assert {((2, 4), 3, "common_centroid"), ((1, 4), 3, "common_centroid")} <= grids


@pytest.mark.parametrize("cell", [cell for cell in CELLS if isinstance(cell, (TransistorArray, DifferentialPair)) and len(cell.unit_rows()) > 1],
                         ids=lambda cell: cell.name)
def test_rows_face_a_tap_strip_and_never_each_other(cell):
    # Every band between two rows of units holds a tap strip across the rows' whole span
    canvas = cell.canvas
    rows = sorted({(round(place.y0, 3), round(place.y1, 3)) for _, place in canvas.places})
    assert len(rows) == len(cell.unit_rows())
    left = round(min(place.x0 for _, place in canvas.places), 3)
    right = round(max(place.x1 for _, place in canvas.places), 3)
    taps = []
    for polygon in canvas.region("tap").each():
        bounds = polygon.bbox()
        taps.append(Rect(bounds.left / 1000, bounds.bottom / 1000, bounds.right / 1000, bounds.top / 1000))
    for (_, top), (bottom, _) in zip(rows, rows[1:]):
        assert any(top < box.y0 and box.y1 < bottom and box.x0 <= left and box.x1 >= right for box in taps)


def test_reference_mim_arrays_hold_a_small_one_and_the_filter_size():
    arrays = [cell for cell in CELLS if isinstance(cell, MimArray)]
    assert len(arrays) >= 2
    assert any(cell.ratios == (1, 2) and cell.units == 6 and cell.split for cell in arrays)
    assert min(cell.units * sum(cell.ratios) for cell in arrays) <= 6


def test_reference_pair_has_the_ota_gate_area():
    pair = REFERENCE["pair_nfet_ota"]
    area = sum(d.width * d.length for d in pair.devices() if d.drain == "DA")
    assert area == pytest.approx(8.0)


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_spice_is_the_logical_view(cell):
    text = cell.spice()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == len(cell.devices())
    assert text.splitlines()[1] == f".subckt {cell.name} {' '.join(cell.ports)}"
    assert " m=" not in text.lower()
    for line, device in zip(lines, cell.devices()):
        assert f"w={device.width:g} l={device.length:g}" in line


def test_views_are_rebuilt_byte_for_byte(tmp_path):
    cell = REFERENCE["pair_nfet_f2"]
    first = [path.read_bytes() for path in cell.write(tmp_path / "one")]
    second = [path.read_bytes() for path in type(cell)(**{f: getattr(cell, f) for f in cell.__dataclass_fields__}).write(tmp_path / "two")]
    assert first == second


def test_lef_pins_follow_declared_layers():
    text = REFERENCE["pair_nfet_f2"].lef()
    pin_ga = text.split("PIN GA")[1].split("END GA")[0]
    assert "LAYER met3 ;" in pin_ga
    pin_b = text.split("PIN B")[1].split("END B")[0]
    assert "LAYER met1 ;" in pin_b


def _run(command, **env):
    environment = dict(os.environ, **env)
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def test_build_fails_without_the_kit(tmp_path):
    result = _run([sys.executable, "-m", "tidegen.cli", "build", "--out", str(tmp_path / "out")], PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "sky130A" in result.stderr and "nokit" in result.stderr
    assert not (tmp_path / "out").exists()


def test_make_names_a_missing_kit_file(tmp_path):
    kit = tmp_path / "sky130A" / "libs.tech" / "klayout" / "drc"
    kit.mkdir(parents=True)
    (kit / "sky130A_mr.drc").write_text("")
    result = _run(["make", "--no-print-directory", "kit", f"PDK_ROOT={tmp_path}"])
    assert result.returncode != 0
    assert "sky130A.tech" in result.stderr


def test_make_names_a_missing_tool():
    result = _run(["make", "--no-print-directory", "tools", "TOOLS=signoff nokit_simulator"])
    assert result.returncode != 0
    assert "nokit_simulator" in result.stderr
