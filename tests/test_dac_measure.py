import dataclasses
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tidegen.design import kept
from tidegen.measure.dac import CODES, FULL_CODE, NODE_CODES, figures, full_scale, least_step, run, tail_currents
from tidegen.measure.figures import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dac"
DECK = ROOT / "benches" / "trim_dac.sp"
LIMITS = ROOT / "signoff" / "trim_dac.limits.toml"
OTA_LIMITS = ROOT / "signoff" / "ota.limits.toml"
SIZING = kept.read()
UNIT = SIZING.tail_step


def limits() -> dict[str, dict]:
    with LIMITS.open("rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def ideal(share: float = 0.9) -> list[float]:
    """Tail currents (A) of a DAC that steps by share of a unit at every code."""
    return [share * SIZING.tail(code) for code in CODES]


def log_of(currents: list[float], corner: str = "tt", nodes: dict[int, float] | None = None) -> str:
    nodes = nodes or {code: 1e3 * SIZING.tail_node[f"{corner}_code{code}"] for code in NODE_CODES}
    lines = ["Circuit: trim dac bench", *(f"tail_node_mv_code{code} = {value:.1f}" for code, value in nodes.items())]
    for code, current in enumerate(currents):
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"tail_ua_code{code} = {1e6 * current:.9g}"]
    return "\n".join(lines) + "\n"


def with_step(step_units: float, code: int, currents: list[float] | None = None) -> list[float]:
    """The currents with the step from code to code + 1 set to step_units, every later code moved with it."""
    currents = list(currents or ideal())
    change = step_units * UNIT - (currents[code + 1] - currents[code])
    return currents[:code + 1] + [current + change for current in currents[code + 1:]]


# LEAST STEP
@pytest.mark.parametrize("step, passes", [(0.4999, False), (0.5001, True)], ids=["under", "over"])
@pytest.mark.parametrize("code", [0, 15, 30])
def test_step_at_the_limit(step, passes, code):
    found = figures(log_of(with_step(step, code)), SIZING, "tt")
    assert found["step_units"] == pytest.approx(step, abs=1e-6)
    assert found["step_code"] == code
    assert (found["step_units"] >= limits()["step"]["min"]) == passes


def test_a_falling_step_reads_negative():
    # The half-width MSB: code 16 gives 8 units less than code 15
    currents = ideal(1.0)
    currents = currents[:16] + [current - 8 * UNIT for current in currents[16:]]
    step, code = least_step(currents, UNIT)
    assert step == pytest.approx(-7.0)
    assert code == 15
    assert step < limits()["step"]["min"]


@pytest.mark.parametrize("first, second", [(0.6, 0.55), (0.55, 0.6)])
def test_least_step_in_both_orders(first, second):
    currents = with_step(second, 20, with_step(first, 3))
    step, code = least_step(currents, UNIT)
    assert step == pytest.approx(min(first, second))
    assert code == (3 if first < second else 20)


def test_flat_currents_step_zero():
    step, _ = least_step([20e-6] * len(CODES), UNIT)
    assert step == 0.0


def test_no_unit_is_refused():
    with pytest.raises(MeasureError, match="unit"):
        least_step(ideal(), 0.0)


# FULL SCALE
@pytest.mark.parametrize("ratio, passes", [(0.8999, False), (0.9001, True), (1.0999, True), (1.1001, False)])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_full_scale_at_the_limits(ratio, passes, corner):
    row = limits()["full_scale"]
    wanted = SIZING.tail(FULL_CODE) * SIZING.delivered[f"{corner}_code{FULL_CODE}"]
    currents = ideal()
    currents[FULL_CODE] = ratio * wanted
    found = figures(log_of(currents, corner), SIZING, corner)
    assert found["full_scale_ratio"] == pytest.approx(ratio, rel=1e-6)
    assert found["full_scale_table_ratio"] == pytest.approx(ratio * SIZING.delivered[f"{corner}_code{FULL_CODE}"], rel=1e-6)
    assert (row["min"] <= found["full_scale_ratio"] <= row["max"]) == passes


def test_full_scale_is_the_sizing_table_times_its_share():
    found = full_scale(40e-6, SIZING, "ss_hot")
    assert found["full_scale_table_ratio"] == pytest.approx(40e-6 / (SIZING.tail_step * (SIZING.base + 31)))
    assert found["full_scale_ratio"] == pytest.approx(found["full_scale_table_ratio"] / SIZING.delivered["ss_hot_code31"])


# KEPT SIZING
def test_a_corner_missing_from_the_kept_sizing_fails():
    delivered = {key: value for key, value in SIZING.delivered.items() if key != "ss_hot_code31"}
    short = dataclasses.replace(SIZING, delivered=delivered)
    with pytest.raises(MeasureError, match="ss_hot_code31"):
        figures(log_of(ideal(), "ss_hot"), short, "ss_hot")
    with pytest.raises(MeasureError, match="ff_hot_code0"):
        figures(log_of(ideal(), "tt"), SIZING, "ff_hot")


def test_a_kept_sizing_file_without_the_corner_fails(tmp_path):
    (tmp_path / "run.log").write_text(log_of(ideal(), "ss_hot"))
    with pytest.raises(MeasureError, match="ss_hot_code31"):
        run(tmp_path, "ss_hot", CASES / "no_delivered_ss_hot.toml")


def test_a_tail_node_other_than_the_sizing_fails():
    nodes = {0: 1e3 * SIZING.tail_node["ss_hot_code0"], 31: 1e3 * SIZING.tail_node["tt_code31"]}
    with pytest.raises(MeasureError, match="code 31"):
        figures(log_of(ideal(), nodes=nodes), SIZING, "ss_hot")


# RUN LOG
def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="run.log"):
        run(tmp_path, "tt")


@pytest.mark.parametrize("case, message", [("garbled.txt", "tail_ua_code7 is '1.2.3e'"),
                                           ("truncated.txt", "tail_ua_code21 is printed 0 times")])
def test_garbled_or_truncated_log_fails(tmp_path, case, message):
    (tmp_path / "run.log").write_text((CASES / case).read_text())
    with pytest.raises(MeasureError, match=re.escape(message)):
        run(tmp_path, "tt")


def test_a_code_printed_twice_fails():
    log = log_of(ideal()) + "tail_ua_code4 = 20.0\n"
    with pytest.raises(MeasureError, match="tail_ua_code4 is printed 2 times"):
        tail_currents(log)


def command(folder: Path, corner: str | None = "tt") -> subprocess.CompletedProcess:
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT / "src"))
    if corner:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, "-m", "tidegen.measure.dac"], capture_output=True, text=True, timeout=60, env=environment)


def test_command(tmp_path):
    (tmp_path / "run.log").write_text(log_of(with_step(0.7, 9), "ff_cold"))
    done = command(tmp_path, "ff_cold")
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert set(printed) == {"step_units", "step_code", "full_scale_ratio", "full_scale_table_ratio"}
    assert printed["step_units"] == pytest.approx(0.7, rel=1e-5)
    assert printed["step_code"] == 9


def test_command_fails_without_its_corner_or_log(tmp_path):
    done = command(tmp_path)
    assert done.returncode == 2 and "run.log" in done.stderr and done.stdout == ""
    (tmp_path / "run.log").write_text(log_of(ideal()))
    done = command(tmp_path, None)
    assert done.returncode == 2 and "SIGNOFF_CORNER" in done.stderr and done.stdout == ""


# DECK AND CORNERS AGAINST THE KEPT SIZING
def test_deck_tail_is_the_kept_tail_unit():
    text = DECK.read_text()
    values = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", text))
    assert float(values["tail_w"]) == SIZING.parts["tail"].width
    assert float(values["tail_l"]) == SIZING.parts["tail"].length
    assert len(re.findall(r"(?m)^Xtail\d+ tail nb 0 0 sky130_fd_pr__nfet_01v8 w=\{tail_w\} l=\{tail_l\}$", text)) == 16
    assert " m=" not in text


def test_deck_sweeps_every_code_once():
    loops = [line.split()[2:] for line in DECK.read_text().splitlines() if line.split()[:2] == ["foreach", "code"]]
    assert loops == [[str(code) for code in CODES]]


def test_corners_are_the_filters_with_the_kept_tail_nodes():
    with LIMITS.open("rb") as handle:
        corners = tomllib.load(handle)["corner"]
    with OTA_LIMITS.open("rb") as handle:
        filters = tomllib.load(handle)["corner"]
    assert [{key: value for key, value in corner.items() if key != "params"} for corner in corners] == filters
    for corner in corners:
        for code in NODE_CODES:
            assert corner["params"][f"tail_node_code{code}_mv"] == pytest.approx(
                1e3 * SIZING.tail_node[f"{corner['name']}_code{code}"], abs=1e-6)
