import contextlib
import os
import subprocess
import sys
from pathlib import Path

import pytest
from pydantic import ValidationError

from tidegen.cli import main
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.primitives.guard_ring import GuardRing
from tidegen.primitives.mim_array import MimArray
from tidegen.primitives.mirror_array import MirrorArray
from tidegen.primitives.mosfet import Mosfet
from tidegen.units import ECHO_LIMIT, Micrometres, ParameterError, nm, um
from tidegen.writers import files, gds
from tidegen.writers.files import WriteError

from case_files import case_tables

CASES = Path(__file__).parent / "cases" / "inputs"
KINDS = {kind.__name__: kind for kind in (Mosfet, GuardRing, DifferentialPair, MirrorArray, MimArray)}
TRANSISTORS = dict(name="probe", device="nfet_01v8", width=um(1), length=um(0.15))
BASE = {
    "Mosfet": TRANSISTORS,
    "GuardRing": TRANSISTORS,
    "DifferentialPair": TRANSISTORS,
    "MirrorArray": dict(TRANSISTORS, ratios=(1, 2)),
    "MimArray": dict(name="probe", ratios=(1, 2), units=2, unit_size=um(4)),
}
CASE_KEYS = {"refused": {"id", "kind", "arguments", "says", "omits"}, "accepted": {"id", "kind", "arguments", "stored", "spice"}}


# CASE FILES
def value_of(raw):
    """A case value: { um = x } and { nm = x } are lengths, { set = [...] } a set, { repeat, times, before, after } a long value, the rest as read."""
    if isinstance(raw, dict):
        if set(raw) == {"set"}:
            return {tuple(item) if isinstance(item, list) else item for item in raw["set"]}
        if set(raw) == {"um"}:
            return um(raw["um"])
        if set(raw) == {"nm"}:
            return nm(raw["nm"])
        if "repeat" in raw:
            empty = [] if isinstance(raw["repeat"], list) else ""
            return raw.get("before", empty) + raw["repeat"] * raw["times"] + raw.get("after", empty)
        return {key: value_of(item) for key, item in raw.items()}
    if isinstance(raw, list):
        return [value_of(item) for item in raw]
    return raw


def check_case(outcome, case, source):
    if not {"id", "kind", "arguments"} <= set(case) or not set(case) <= CASE_KEYS[outcome]:
        raise ValueError(f"{source}: case {case.get('id')!r} holds {sorted(case)} (allowed: {sorted(CASE_KEYS[outcome])})")
    if case["kind"] not in KINDS:
        raise ValueError(f"{source}: case {case['id']!r} names kind {case['kind']!r} (allowed: {', '.join(KINDS)})")
    if outcome == "refused" and not case.get("says"):
        raise ValueError(f"{source}: refused case {case['id']!r} says nothing the refusal must hold")
    if outcome == "accepted" and not case.get("stored"):
        raise ValueError(f"{source}: accepted case {case['id']!r} stores nothing to compare")


def load_cases(outcome):
    cases = []
    for source, table in case_tables(CASES, CASE_KEYS):
        for case in table.get(outcome, []):
            check_case(outcome, case, source.name)
            cases.append(pytest.param(case, id=f"{source.stem}: {case['id']}"))
    return cases


def build(case):
    arguments = {key: value_of(item) for key, item in case["arguments"].items()}
    return KINDS[case["kind"]](**{**BASE[case["kind"]], **arguments})


def texts(value):
    """Every text of a case's arguments, keywords too."""
    if isinstance(value, str):
        yield value
    elif isinstance(value, dict):
        for key, item in value.items():
            yield key
            yield from texts(item)
    elif isinstance(value, list):
        for item in value:
            yield from texts(item)


REFUSED = load_cases("refused")
ACCEPTED = load_cases("accepted")


def test_every_case_file_is_read():
    sources = {path.stem for path in CASES.glob("*.toml")}
    assert len(sources) == 7
    for cases in (REFUSED, ACCEPTED):
        assert {param.id.split(":")[0] for param in cases} == sources
    assert len({param.id for param in REFUSED + ACCEPTED}) == len(REFUSED) + len(ACCEPTED)


@pytest.mark.parametrize("case", [dict(id="no kind", arguments={}, says=["x"]), dict(id="x", kind="Nfet", arguments={}, says=["x"]),
                                  dict(id="x", kind="Mosfet", arguments={}), dict(id="x", kind="Mosfet", arguments={}, says=["x"], says_not=[])])
def test_garbled_case_is_refused(case):
    with pytest.raises(ValueError):
        check_case("refused", case, "probe.toml")


# REFUSALS
@pytest.mark.parametrize("case", REFUSED)
def test_refused_when_made(case, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValidationError) as refused:
        build(case)
    details = refused.value.errors()
    assert len(details) == 1, refused.value
    assert isinstance(details[0].get("ctx", {}).get("error"), ParameterError), details[0]
    text = ".".join(str(part) for part in details[0]["loc"]) + ": " + details[0]["msg"]
    for fragment in case["says"]:
        assert fragment in text
    for fragment in case.get("omits", []):
        assert fragment not in text

    # Long texts are echoed only in part
    for value in texts({key: value_of(item) for key, item in case["arguments"].items()}):
        if len(value) > ECHO_LIMIT:
            assert value[:ECHO_LIMIT + 1] not in text
            assert f"({len(value)} characters)" in text
    assert list(tmp_path.iterdir()) == []


# GOOD NEIGHBOURS
@pytest.mark.parametrize("case", ACCEPTED)
def test_accepted_and_stored(case):
    cell = build(case)
    for field, raw in case["stored"].items():
        expected = value_of(raw)
        stored = getattr(cell, field)
        if field == "pin_layers":
            expected = tuple(tuple(pair) for pair in (expected.items() if isinstance(expected, dict) else expected))
        elif isinstance(expected, list):
            expected = tuple(expected)
        assert stored == expected, field
    for value in vars(cell).values():
        if isinstance(value, Micrometres):
            assert float(value) == value.nm / 1000
    text = cell.spice()
    for fragment in case.get("spice", []):
        assert fragment in text


# WRITING
CELL = Mosfet(name="probe", device="nfet_01v8", width=um(1), length=um(0.15), ring="ptap")
VIEWS = ["gds/probe.gds", "spice/probe.spice", "lef/probe.lef", "decl/probe.toml"]


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


@contextlib.contextmanager
def locked(folder):
    """A folder that cannot be written, for root too, which chmod alone does not stop."""
    if os.geteuid() == 0:
        subprocess.run(["chattr", "+i", str(folder)], check=True)
        try:
            yield
        finally:
            subprocess.run(["chattr", "-i", str(folder)], check=True)
    else:
        folder.chmod(0o555)
        try:
            yield
        finally:
            folder.chmod(0o755)


def test_write_into_a_new_folder(tmp_path):
    paths = CELL.write(tmp_path / "out")
    assert paths == [tmp_path / "out" / view for view in VIEWS]
    assert listing(tmp_path) == sorted(["out", "out/decl", "out/gds", "out/lef", "out/spice", *("out/" + view for view in VIEWS)])
    again = CELL.write(tmp_path / "out")
    assert [path.read_bytes() for path in again] == [path.read_bytes() for path in paths]
    assert len(listing(tmp_path)) == 9


def test_build_that_is_a_file(tmp_path):
    (tmp_path / "out").write_text("")
    with pytest.raises(WriteError, match=str(tmp_path / "out")):
        CELL.write(tmp_path / "out")
    assert listing(tmp_path) == ["out"]


def test_build_below_a_file(tmp_path):
    (tmp_path / "out").write_text("")
    with pytest.raises(WriteError, match=str(tmp_path / "out")):
        CELL.write(tmp_path / "out" / "cells")
    assert listing(tmp_path) == ["out"]


def test_lef_folder_that_is_a_file(tmp_path):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "lef").write_text("")
    with pytest.raises(WriteError, match=str(tmp_path / "out" / "lef")):
        CELL.write(tmp_path / "out")
    assert listing(tmp_path) == ["out", "out/lef"]


def test_view_that_is_a_folder(tmp_path):
    (tmp_path / "out" / "spice" / "probe.spice").mkdir(parents=True)
    with pytest.raises(WriteError, match=str(tmp_path / "out" / "spice" / "probe.spice")):
        CELL.write(tmp_path / "out")
    assert listing(tmp_path) == ["out", "out/spice", "out/spice/probe.spice"]


def test_build_that_cannot_be_written(tmp_path):
    (tmp_path / "out").mkdir()
    with locked(tmp_path / "out"):
        with pytest.raises(WriteError, match=str(tmp_path / "out")):
            CELL.write(tmp_path / "out")
    assert listing(tmp_path) == ["out"]


def test_lef_folder_that_cannot_be_written(tmp_path):
    (tmp_path / "out" / "lef").mkdir(parents=True)
    with locked(tmp_path / "out" / "lef"):
        with pytest.raises(WriteError, match=str(tmp_path / "out" / "lef")):
            CELL.write(tmp_path / "out")
    assert listing(tmp_path) == ["out", "out/lef"]


def fail_on_lef(monkeypatch):
    move = files.move

    def failing(source, target):
        if target.suffix == ".lef":
            raise OSError(28, "No space left on device", str(target))
        move(source, target)

    monkeypatch.setattr(files, "move", failing)


def test_failed_last_move_takes_back_the_others(tmp_path, monkeypatch):
    fail_on_lef(monkeypatch)
    with pytest.raises(WriteError, match=str(tmp_path / "out" / "lef" / "probe.lef")):
        CELL.write(tmp_path / "out")
    assert listing(tmp_path) == []


def test_failed_last_move_keeps_the_old_views(tmp_path, monkeypatch):
    CELL.write(tmp_path / "out")
    for view in VIEWS:
        (tmp_path / "out" / view).write_text(f"old {view}")
    fail_on_lef(monkeypatch)
    with pytest.raises(WriteError, match=str(tmp_path / "out" / "lef" / "probe.lef")):
        CELL.write(tmp_path / "out")
    assert [(tmp_path / "out" / view).read_text() for view in VIEWS] == [f"old {view}" for view in VIEWS]
    assert len(listing(tmp_path)) == 9


def test_failed_gds_leaves_nothing(tmp_path, monkeypatch):
    def failing(name, canvas, path):
        raise RuntimeError(f"Unable to open file: {path}")

    monkeypatch.setattr(gds, "write", failing)
    with pytest.raises(WriteError, match=str(tmp_path / "out" / "gds" / "probe.gds")):
        CELL.write(tmp_path / "out")
    assert listing(tmp_path) == []


# COMMAND LINE
def test_cli_lef_folder_that_is_a_file(tmp_path, capsys):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "lef").write_text("")
    assert main(["build", "--out", str(tmp_path / "out"), "ring_ptap_nfet"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("tidegen: ") and str(tmp_path / "out" / "lef") in error
    assert listing(tmp_path) == ["out", "out/lef"]


def test_cli_folder_that_cannot_be_written(tmp_path, capsys):
    (tmp_path / "out").mkdir()
    with locked(tmp_path / "out"):
        assert main(["build", "--out", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("tidegen: ") and str(tmp_path / "out") in error
    assert listing(tmp_path) == ["out"]


@pytest.mark.parametrize("out", ["", " "])
def test_cli_empty_out_is_refused(out, tmp_path):
    result = subprocess.run([sys.executable, "-m", "tidegen.cli", "build", "--out", out], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("tidegen: --out") and "Traceback" not in result.stderr
    assert listing(tmp_path) == []


def test_cli_out_that_is_a_file_has_no_traceback(tmp_path):
    (tmp_path / "out").write_text("")
    result = subprocess.run([sys.executable, "-m", "tidegen.cli", "build", "--out", "out"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("tidegen: ") and "out" in result.stderr and "Traceback" not in result.stderr
    assert listing(tmp_path) == ["out"]


def test_ringless_body_is_pinned_on_its_given_layer():
    cell = Mosfet(name="probe", device="nfet_01v8", width=um(1), length=um(0.15), ring="none", pin_layers={"B": "met3"})
    lef = cell.lef()
    body = lef[lef.index("PIN B"):lef.index("END B")]
    assert "LAYER met3 ;" in body
