import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from tidegen.blocks.block import Block, Part
from tidegen.cells.reference import REFERENCE
from tidegen.checks import CheckError, read_declaration
from tidegen.checks.cell import check_cell
from tidegen.checks import pins as pin_check
from tidegen.checks import rings as ring_check
from tidegen.checks.pins import check_pins
from tidegen.checks.rings import check
from tidegen.primitives.base import Guard
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.primitives.mim_array import MimArray
from tidegen.primitives.mosfet import Mosfet
from tidegen.score import choices, draw, judge, own_marks
from tidegen.score import main as score_main
from tidegen.units import um

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "guard_ring_open.patch"

# Seed 2 draws a GuardRing and a DifferentialPair, both in n-tap rings, and a Mosfet without a ring in its first 4 cells
SEED, COUNT = 2, 4

PAIR = DifferentialPair(name="drawn_pair", device="nfet_01v8", width=um(1), length=um(0.5), pattern="DABBAD/DBAABD", ring="ptap",
                        pin_layers={"GA": "met3", "GB": "met3"})
BARE = Mosfet(name="drawn_bare", device="pfet_01v8", width=um(1), length=um(0.5), fingers=2, ring="none", pin_layers={"G": "met3"})
CAPACITORS = MimArray(name="drawn_caps", ratios=(1, 2), units=2, unit_size=um(4))


def run(module: str, *args: str, path: str | None = None) -> subprocess.CompletedProcess:
    environment = dict(os.environ)
    if path:
        environment["PYTHONPATH"] = path
    return subprocess.run([sys.executable, "-m", module, *args], capture_output=True, text=True, timeout=600, env=environment)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("drawn")
    for cell in (PAIR, BARE, CAPACITORS):
        cell.write(build)
    return build


def gds(build: Path, cell) -> Path:
    return build / "gds" / f"{cell.name}.gds"


def declaration_copy(build: Path, tmp_path: Path, cell) -> Path:
    """A copy of a written cell's GDS, LEF and declaration view, for one test to edit."""
    for view, suffix in (("gds", "gds"), ("lef", "lef"), ("decl", "toml")):
        (tmp_path / view).mkdir(exist_ok=True)
        shutil.copy(build / view / f"{cell.name}.{suffix}", tmp_path / view)
    return tmp_path / "decl" / f"{cell.name}.toml"


# THE VIEW
@pytest.mark.parametrize("cell", [PAIR, BARE, CAPACITORS], ids=lambda cell: cell.name)
def test_view_holds_the_objects_declaration(written, cell):
    declared = read_declaration(written / "decl" / f"{cell.name}.toml", cell.name)
    assert list(declared.guards) == cell.guards()
    assert declared.pins == cell.declared_pins()


def test_view_of_a_block_holds_its_parts_rings(tmp_path):
    block = REFERENCE["ota1"]
    block.write(tmp_path)
    declared = read_declaration(tmp_path / "decl" / "ota1.toml", "ota1")
    assert list(declared.guards) == block.guards() and len(declared.guards) == len(block.table) - 1
    assert declared.pins == dict.fromkeys(block.ports, "met3")
    assert check_cell(block, tmp_path).passed


class SchematicOnly(Block):
    """A block drawn in schematic alone, as the biquad was before its layout."""

    name = "schematic_only"
    laid_out = False
    ports = ("D", "G", "S", "B")

    def parts(self):
        return [Part("device", REFERENCE["nfet_f2_none"], dict(D="D", G="G", S="S", B="B"))]


def test_cell_without_layout_writes_no_declaration(tmp_path):
    block = SchematicOnly()
    assert [path.relative_to(tmp_path) for path in block.write(tmp_path)] == [Path("spice/schematic_only.spice")]
    with pytest.raises(CheckError, match="schematic_only is not laid out"):
        check_cell(block, tmp_path)


# CHECKS FROM THE VIEW
def test_drawn_cells_pass_from_their_views(written, capsys):
    paths = [str(gds(written, cell)) for cell in (PAIR, BARE, CAPACITORS)]
    rings = run("tidegen.checks.rings", *paths)
    assert rings.returncode == 0, rings.stdout + rings.stderr
    assert rings.stdout.splitlines() == ["drawn_pair: ptap ring closed, 12 devices inside, 1 inner tap joined on metal",
                                         "drawn_bare: no guard ring declared", "drawn_caps: no guard ring declared"]
    assert pin_check.main(paths) == 0
    assert capsys.readouterr().out.splitlines() == ["drawn_pair: 6 pins on their declared layers", "drawn_bare: 4 pins on their declared layers",
                                        "drawn_caps: 5 pins on their declared layers"]


def test_one_call_on_the_object(written):
    report = check_cell(PAIR, written)
    assert report.passed
    assert report.lines() == ["drawn_pair: ptap ring closed, 12 devices inside, 1 inner tap joined on metal",
                              "drawn_pair: 6 pins on their declared layers"]


def test_declared_pin_layer_other_than_drawn_fails(written, tmp_path, capsys):
    view = declaration_copy(written, tmp_path, BARE)
    view.write_text(view.read_text().replace('G = "met3"', 'G = "met4"'))
    assert pin_check.main([str(tmp_path / "gds" / "drawn_bare.gds")]) == 1
    printed = capsys.readouterr().out
    assert "drawn_bare: GDS label G is on met3, but the port is declared on met4" in printed
    assert "drawn_bare: LEF PIN G is on met3, but the port is declared on met4" in printed

    report = check_cell(replace(BARE, pin_layers={"G": "met4"}), written)
    assert not report.pins.passed and report.rings_passed


def test_declared_ring_count_other_than_drawn_fails(written, tmp_path, capsys):
    view = declaration_copy(written, tmp_path, PAIR)
    view.write_text(view.read_text().replace("devices = 12", "devices = 11"))
    assert ring_check.main([str(tmp_path / "gds" / "drawn_pair.gds")]) == 1
    assert "drawn_pair: ptap ring open" in capsys.readouterr().out


# VIEWS THAT CANNOT BE READ
GARBLED = {
    "empty": ("", "empty declaration view, which declares nothing for drawn_pair"),
    "not_toml": ("cell = drawn_pair\n[pins\n", "garbled declaration view"),
    "not_text": (b"\xff\xfe\x00cell", "not a readable declaration view"),
    "no_guards": ('cell = "drawn_pair"\n[pins]\nB = "met1"\n', "garbled declaration view, no guards"),
    "no_pins": ('cell = "drawn_pair"\nguards = []\n', "garbled declaration view, no pins"),
    "unknown_key": ('cell = "drawn_pair"\nguards = []\nrings = 1\n[pins]\nB = "met1"\n', "unknown keys rings"),
    "other_cell": ('cell = "pair_nfet_ota"\nguards = []\n[pins]\nB = "met1"\n', "declaration view of 'pair_nfet_ota'"),
    "guard_kind": ('cell = "drawn_pair"\nguards = [{ kind = "xtap", devices = 12 }]\n[pins]\nB = "met1"\n', "is not a ring"),
    "guard_count": ('cell = "drawn_pair"\nguards = [{ kind = "ptap", devices = 0 }]\n[pins]\nB = "met1"\n', "is not a ring"),
    "guard_true": ('cell = "drawn_pair"\nguards = [{ kind = "ptap", devices = true }]\n[pins]\nB = "met1"\n', "is not a ring"),
    "guard_text": ('cell = "drawn_pair"\nguards = ["ptap:12"]\n[pins]\nB = "met1"\n', "is not a ring"),
    "guards_table": ('cell = "drawn_pair"\n[guards]\nptap = 12\n[pins]\nB = "met1"\n', "guards is not a list"),
    "pin_layer": ('cell = "drawn_pair"\nguards = []\n[pins]\nB = "poly"\n', "port B is declared on 'poly'"),
    "pins_list": ('cell = "drawn_pair"\nguards = []\npins = ["B"]\n', "pins is not a table"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_unreadable_view_fails_both_checks(written, tmp_path, case, capsys):
    content, message = GARBLED[case]
    view = declaration_copy(written, tmp_path, PAIR)
    view.write_bytes(content if isinstance(content, bytes) else content.encode())
    layout = tmp_path / "gds" / "drawn_pair.gds"
    with pytest.raises(CheckError, match=str(view)) as caught:
        check(layout)
    assert message in str(caught.value)
    with pytest.raises(CheckError, match=str(view)) as caught:
        check_pins(layout)
    assert message in str(caught.value)
    assert ring_check.main([str(layout)]) == 2
    assert message in capsys.readouterr().err
    assert pin_check.main([str(layout)]) == 1
    assert message in capsys.readouterr().out


def test_missing_view_fails_with_the_cells_name(written, tmp_path, capsys):
    declaration_copy(written, tmp_path, PAIR).unlink()
    layout = tmp_path / "gds" / "drawn_pair.gds"
    expected = f"no reference cell named drawn_pair declares what its layout must hold, and it has no declaration view {tmp_path}/decl/drawn_pair.toml"
    result = run("tidegen.checks.rings", str(layout))
    assert result.returncode == 2 and expected in result.stderr
    assert pin_check.main([str(layout)]) == 1
    assert expected in capsys.readouterr().out


def test_view_that_is_a_folder_fails(written, tmp_path):
    view = declaration_copy(written, tmp_path, PAIR)
    view.unlink()
    view.mkdir()
    with pytest.raises(CheckError, match="no declaration view of drawn_pair"):
        check(tmp_path / "gds" / "drawn_pair.gds")


def test_options_stand_in_for_a_garbled_view(written, tmp_path):
    declaration_copy(written, tmp_path, PAIR).write_text("")
    layout = str(tmp_path / "gds" / "drawn_pair.gds")
    assert ring_check.main([layout, "--guard", "ptap:12"]) == 0
    assert check(Path(layout), [Guard("ptap", 12)])[0].passed


# SCORE COLUMNS
def report(cells, failing: dict[str, str] | None = None, left_out: str = "") -> dict:
    """A report.json in the form signoff writes, with every item passed but those named."""
    failing = failing or {}
    checks = {}
    for check_name in ("drc", "lvs", "pex", "lef"):
        names = [f"{cell.name}/{part}" for cell in cells for part in ("cover", "pins", "size")] if check_name == "lef" \
            else [cell.name for cell in cells]
        items = [{"name": name, "status": "fail" if failing.get(check_name) == name else "pass", "text": "probe"}
                 for name in names if not name.startswith(left_out or "\0")]
        checks[check_name] = {"status": "pass", "items": items}
    return {"name": "score", "verdict": "PARTIAL", "checks": checks}


@pytest.fixture(scope="module")
def scored(tmp_path_factory):
    build = tmp_path_factory.mktemp("score")
    cells, _ = draw(SEED, COUNT)
    for cell in cells:
        cell.write(build)
    return cells, build


def columns(lines: list[str], name: str) -> dict[str, str]:
    """The marks of one cell's row by column title; columns stand at least two spaces apart."""
    header = re.split(r"\s{2,}", lines[0].strip())
    row = next(re.split(r"\s{2,}", line.strip()) for line in lines if line.startswith(name + " "))
    return dict(zip(header[2:], row[2:]))


def test_score_table_passes_a_clean_draw(scored, tmp_path):
    cells, build = scored
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report(cells)))
    lines, passed = judge(cells, build, path)
    assert passed, "\n".join(lines)
    assert lines[0].split() == ["cell", "kind", "DRC", "LVS", "extraction", "LEF", "rings", "pins"]
    assert columns(lines, f"score{SEED}_2")["rings"] == "1 closed"
    assert columns(lines, f"score{SEED}_0")["rings"] == "none"
    assert lines[-1] == f"{len(cells)} cells, 2 rings closed"


@pytest.mark.parametrize("check_name, item", [("drc", "score2_3"), ("lef", "score2_0/pins")])
def test_score_table_fails_on_a_signoff_item(scored, tmp_path, check_name, item):
    cells, build = scored
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report(cells, {check_name: item})))
    lines, passed = judge(cells, build, path)
    assert not passed
    title = {"drc": "DRC", "lef": "LEF"}[check_name]
    assert columns(lines, item.split("/")[0])[title] == "FAIL"


def test_score_table_fails_on_a_cell_left_out_of_the_report(scored, tmp_path):
    cells, build = scored
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report(cells, left_out="score2_2")))
    lines, passed = judge(cells, build, path)
    assert not passed
    assert set(columns(lines, "score2_2").values()) >= {"missing"}


@pytest.mark.parametrize("content, message", [
    (None, "no sign-off report"),
    ("", "not a readable sign-off report"),
    ("{\"checks\": ", "not a readable sign-off report"),
    ("[]", "no table of checks"),
    ('{"checks": {"drc": {"items": []}}}', "check lvs was not run"),
])
def test_score_fails_on_an_unreadable_report(scored, tmp_path, content, message, capsys):
    cells, build = scored
    path = tmp_path / "report.json"
    if content is not None:
        path.write_text(content)
    assert score_main(["--seed", str(SEED), "--count", str(COUNT), "--out", str(build), "--judge", "--report", str(path)]) == 2
    assert message in capsys.readouterr().err


def test_score_pin_column_fails_on_a_declared_layer_other_than_drawn(scored):
    cells, build = scored
    cell = next(cell for cell in cells if cell.name == "score2_2")
    assert dict(cell.pin_layers) == {"G": "met4"}
    marks = own_marks(replace(cell, pin_layers={"G": "met3"}), build)
    assert not marks["pins"].passed and marks["rings"].passed
    assert "GDS label G is on met4, but the port is declared on met3" in "\n".join(marks["pins"].reasons)


def test_score_ring_column_fails_on_the_planted_fault(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "src", tree / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=tree, check=True, timeout=60)
    out = tmp_path / "score"
    arguments = ("--seed", str(SEED), "--count", str(COUNT), "--out", str(out))
    drawn = run("tidegen.score", *arguments, path=str(tree / "src"))
    assert drawn.returncode == 0, drawn.stderr

    result = run("tidegen.score", *arguments, "--judge", path=str(tree / "src"))
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["cell", "kind", "rings", "pins"]
    for name in ("score2_2", "score2_3"):
        assert columns(lines, name) == {"rings": "FAIL", "pins": "pass"}
        assert any(line.startswith(f"{name}: {name}: ntap ring open") for line in lines)
    assert columns(lines, "score2_0") == {"rings": "none", "pins": "pass"}

    # The same draw from the product's own tree passes
    clean = tmp_path / "clean"
    assert score_main(["--seed", str(SEED), "--count", str(COUNT), "--out", str(clean)]) == 0
    assert score_main(["--seed", str(SEED), "--count", str(COUNT), "--out", str(clean), "--judge"]) == 0
    assert [choice[1]["name"] for choice in choices(SEED, COUNT)] == [f"score2_{index}" for index in range(COUNT)]
