import math
import re
import statistics
from pathlib import Path

import pytest

from tidegen.cells.reference import REFERENCE
from tidegen.design.pelgrom import (KitError, SimulationError, hand_sigma, mean_centred, monte_carlo_deck, read_offsets,
                                    run_ngspice, sample_sigma, section_cards, section_terms, sigma_agrees)

ROOT = Path(__file__).resolve().parents[1]
DEVICE = "sky130_fd_pr__nfet_01v8"
COPIES = 40
SEED = 1
OPEN_CELL = """.subckt pair_nfet_ota DA DB GA GB S B
R1 DA B 1meg
R2 DB B 1meg
.ends
"""
LOOP_CELL = """.subckt pair_nfet_ota DA DB GA GB S B
V1 DA B 1
R1 DA S 1k
R2 DB S 1k
.ends
"""


@pytest.fixture(scope="module")
def cell():
    return REFERENCE["pair_nfet_ota"].spice()


@pytest.fixture(scope="module")
def offsets(library, cell, tmp_path_factory):
    log = run_ngspice(monte_carlo_deck(cell, library, COPIES, SEED), tmp_path_factory.mktemp("monte_carlo"))
    return read_offsets(log, COPIES)


def bench_deck(library, cell, section="tt"):
    """benches/pair.sp with the models and the cell put in ahead of its body, as signoff does."""
    title, *body = (ROOT / "benches/pair.sp").read_text().splitlines()
    return "\n".join([title, *section_cards(library, section), cell.strip(), *body]) + "\n"


def bench_figures(log):
    return {name: value for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", log)}


# MONTE CARLO AGAINST THE HAND FIGURE
def test_offset_sigma_agrees_with_pelgrom(library, offsets):
    hand = 1e3 * hand_sigma(library, DEVICE, width=2, length=1, units=4)
    simulated = sample_sigma(offsets)
    print(f"hand sigma {hand:.3f} mV, simulated sigma {simulated:.3f} mV over {COPIES} copies, seed {SEED}")
    assert sigma_agrees(simulated, hand), f"simulated {simulated:.3f} mV against {hand:.3f} mV from the hand calculation"


def test_offsets_are_centred(library, offsets):
    hand = 1e3 * hand_sigma(library, DEVICE, width=2, length=1, units=4)
    assert mean_centred(offsets, hand), f"mean offset {statistics.fmean(offsets):.3f} mV"


def test_copies_differ(offsets):
    assert len(set(offsets)) == COPIES and all(math.isfinite(value) for value in offsets)


# BENCH
def test_bench_nominal(library, cell, tmp_path):
    figures = bench_figures(run_ngspice(bench_deck(library, cell), tmp_path))
    assert abs(float(figures["offset_mv"])) < 1e-3
    assert float(figures["drain_ua"]) == pytest.approx(28, rel=1e-3)
    assert 100 < float(figures["gm_us"]) < 400


def planted_device(library, name, delvto_mv):
    """The kit's nfet_01v8 subcircuit under another name, with delvto raised by a fixed amount."""
    _, files = section_terms(library, "tt")
    for path in files:
        found = re.search(rf"(?ims)^\.subckt\s+{DEVICE}\s.*?^\.ends\b[^\n]*", path.read_text())
        if found:
            break
    else:
        pytest.fail(f"no file of section tt defines {DEVICE}")
    text = re.sub(rf"(?i)^(\.subckt\s+){DEVICE}\b", rf"\g<1>{name}", found[0], count=1)
    text, count = re.subn(r"(?im)^(\+\s*delvto\s*=\s*\{)([^}]*)\}", rf"\g<1>\g<2>+{delvto_mv * 1e-3}}}", text)
    assert count == 1, f"{DEVICE} holds {count} delvto cards"
    return text


def test_bench_reads_a_higher_threshold_on_a_as_positive_offset(library, cell, tmp_path):
    planted_mv = 1.0
    lines = [planted_device(library, "planted_nfet", planted_mv)]
    for line in cell.splitlines():
        if line.startswith("XA"):
            line = line.replace(DEVICE, "planted_nfet")
        lines.append(line)
    figures = bench_figures(run_ngspice(bench_deck(library, "\n".join(lines)), tmp_path))
    assert float(figures["offset_mv"]) == pytest.approx(planted_mv, rel=0.02)


def test_bench_sample_draws_an_offset(library, cell, tmp_path):
    deck = bench_deck(library, cell, section="tt_mm").replace("\n.param vdd=", "\n.option seed=3\n.param vdd=", 1)
    figures = bench_figures(run_ngspice(deck, tmp_path))
    assert 0.01 < abs(float(figures["offset_mv"])) < 20


# The open cell leaves the tail current nowhere to go, and the loop cell has no operating point.
@pytest.mark.parametrize("broken", [OPEN_CELL, LOOP_CELL], ids=["open", "loop"])
def test_bench_fails_without_an_operating_point(library, tmp_path, broken):
    with pytest.raises(SimulationError):
        run_ngspice(bench_deck(library, broken), tmp_path)
    figures = bench_figures((tmp_path / "deck.log").read_text())
    assert figures.get("offset_mv", "failed") == "failed"


# FAILURES OF THE MONTE CARLO RUN
def test_missing_library_fails(cell, tmp_path):
    with pytest.raises(KitError):
        monte_carlo_deck(cell, tmp_path / "nokit/sky130.lib.spice", 2, SEED)


def test_missing_model_file_fails(cell, library, tmp_path):
    # A copy of the library beside no model files, so each of its includes is missing.
    copy = tmp_path / "sky130.lib.spice"
    copy.write_text(library.read_text())
    with pytest.raises(SimulationError):
        run_ngspice(monte_carlo_deck(cell, copy, 2, SEED), tmp_path / "run")


def test_failed_run_fails(library, tmp_path):
    with pytest.raises(SimulationError):
        run_ngspice(monte_carlo_deck(OPEN_CELL, library, 2, SEED), tmp_path)


def test_missing_ngspice_fails(cell, library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        run_ngspice(monte_carlo_deck(cell, library, 2, SEED), tmp_path)


def figure_log(offsets, drains):
    return "\n".join([f"offset_mv{copy} = {value}" for copy, value in enumerate(offsets)]
                     + [f"drain_ua{copy} = {value}" for copy, value in enumerate(drains)]) + "\n"


def test_read_offsets_limits():
    assert read_offsets(figure_log(["1.5e+00", "-2.0e+00"], ["28.27", "27.73"]), 2) == [1.5, -2.0]
    for drains in (["28.29", "28.0"], ["28.0", "27.71"]):
        with pytest.raises(SimulationError):
            read_offsets(figure_log(["1.0", "1.0"], drains), 2)


@pytest.mark.parametrize("log", [
    figure_log(["1.0"], ["28.0"]),
    figure_log(["1.0", "nan"], ["28.0", "28.0"]),
    figure_log(["1.0", "failed"], ["28.0", "28.0"]),
    figure_log(["1.0", "1.0"], ["28.0", "28.0"]) + "offset_mv1 = 2.0\n",
    "",
])
def test_read_offsets_refuses_short_or_garbled_logs(log):
    with pytest.raises(SimulationError):
        read_offsets(log, 2)
