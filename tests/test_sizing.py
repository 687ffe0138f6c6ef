import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from tidegen.design import gmid, sizing
from tidegen.design.corners import header
from tidegen.design.pelgrom import run_ngspice

REPORT = Path(__file__).resolve().parents[1] / "doc/sizing_report.rst"


@pytest.fixture(scope="module")
def sized():
    return sizing.default()


# THE SIZING
def test_sizing_meets_every_limit(sized):
    assert sized.failures == ()
    assert sized.total <= sizing.SUPPLY_LIMIT
    assert sized.trims["tt"].code in (13, 14)
    assert min(trim.top for trim in sized.trims.values()) >= 0.05
    assert min(trim.bottom for trim in sized.trims.values()) >= 0.05
    assert max(trim.half_step for trim in sized.trims.values()) <= 0.025
    assert 12 <= sized.base <= 20


def test_corners_trim_in_the_expected_order(sized):
    """The slow corner needs the highest code and the fast corner the lowest."""
    codes = {name: trim.code for name, trim in sized.trims.items()}
    assert codes["ff_cold"] < codes["tt"] < codes["ss_hot"]


def test_fingers_stay_inside_the_tables_bin(sized):
    for device in sized.devices.values():
        assert sizing.FINGER_RANGE[0] <= device.width <= sizing.FINGER_RANGE[1], device


def test_report_in_the_docs_is_current(sized):
    assert REPORT.read_text() == sizing.report(sized, "python -m tidegen.design.sizing")


# G = gm/2, AGAINST A SECOND SIMULATION
def test_g_is_half_the_simulated_pair_gm(sized, library, tmp_path):
    """The sized pair at tt, code 16, in ngspice: gm of one device and the tail node against the sizing's figures."""
    tables = sizing.tables()
    point = sizing.operating(tables, sized.devices, "tt", sized.tail(16))
    pair = sized.devices["pair"]

    lines = ["Sized pair at tt, code 16", *header(library, "tt"),
             f"Vg ga 0 {sizing.VCM - sizing.CM_LOW}", f"Vd d 0 {sizing.VCM}", f"It s 0 {point.tail / 2:.9g}"]
    lines += [f"X{unit} d ga s 0 sky130_fd_pr__nfet_01v8 w={pair.width} l={pair.length} nf={pair.fingers}"
              for unit in range(pair.units)]
    lines += [".control", "set num_threads=1", "op", "let node = v(s)",
              "let gm_sum = " + " + ".join(f"@m.x{unit}.msky130_fd_pr__nfet_01v8[gm]" for unit in range(pair.units)),
              "print node gm_sum", ".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", tmp_path)
    node = float(re.search(r"(?m)^node = (\S+)", log)[1])
    gm = float(re.search(r"(?m)^gm_sum = (\S+)", log)[1])

    assert node == pytest.approx(point.pair.vsb, abs=0.005)
    assert sized.g == pytest.approx(gm / 2, rel=0.02)
    assert not sized.g == pytest.approx(gm, rel=0.2)


# FAILURES THROUGH THE WHOLE SIZING
def quick(**changes) -> sizing.Sizing:
    return sizing.size(replace(sizing.Choices(bases=(20,)), **changes))


def test_supply_just_past_the_limit_fails():
    """7.625 tails and 10 uA: a tail of 38.5 uA at code 16 comes to about 303.6 uA."""
    failed = quick(tail_at_16=38.5e-6)
    assert any("over the 300 uA limit" in failure for failure in failed.failures)
    with pytest.raises(sizing.SizingError, match="over the 300 uA limit"):
        sizing.checked(failed)


def copy_tables(folder: Path) -> Path:
    shutil.copytree(gmid.FOLDER, folder)
    return folder


def test_missing_table_fails(tmp_path):
    folder = copy_tables(tmp_path / "gmid")
    (folder / "pfet_01v8_ss_hot.csv").unlink()
    sizing._table.cache_clear()
    with pytest.raises(sizing.SizingError, match="pfet_01v8_ss_hot.csv can't be read"):
        sizing.size(sizing.Choices(bases=(20,)), folder=folder)


def test_garbled_table_fails(tmp_path):
    folder = copy_tables(tmp_path / "gmid")
    path = folder / "nfet_01v8_tt.csv"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    sizing._table.cache_clear()
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.size(sizing.Choices(bases=(20,)), folder=folder)


def test_unknown_stage_fails():
    with pytest.raises(ValueError, match="stage 'layout'"):
        sizing.size(stage="layout")
