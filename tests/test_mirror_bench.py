import math
import re
import statistics
from pathlib import Path

import pytest

from tidegen.cells.reference import REFERENCE
from tidegen.design.mirror import (IIN_UA, RATIO_LIMIT, VDD, branches, error_name, hand_figure, judged_gm_id, monte_carlo_deck,
                                   ratio_error_sigma, read_figures, read_monte_carlo)
from tidegen.design.pelgrom import KitError, SimulationError, mean_centred, run_ngspice, sample_sigma, section_cards, sigma_agrees

ROOT = Path(__file__).resolve().parents[1]
MIRROR = REFERENCE["mirror_nfet_matched"]
PORTS = ("D2", "D3", "D4")
BENCH_FIGURES = ["ratio_error_d2_pct", "ratio_error_d3_pct", "ratio_error_d4_pct", "ratio_error_pct"]
COPIES = 40
SEED = 1


@pytest.fixture(scope="module")
def cell():
    return MIRROR.spice()


@pytest.fixture(scope="module")
def hand(library, tmp_path_factory):
    return hand_figure(MIRROR, library, tmp_path_factory.mktemp("operating_point"))


@pytest.fixture(scope="module")
def errors(library, cell, tmp_path_factory):
    log = run_ngspice(monte_carlo_deck(MIRROR, cell, library, COPIES, SEED), tmp_path_factory.mktemp("monte_carlo"))
    return read_monte_carlo(log, MIRROR, COPIES)


def bench_deck(library, cell, section="tt"):
    """benches/mirror.sp with the models and the cell put in ahead of its body, as signoff does."""
    title, *body = (ROOT / "benches/mirror.sp").read_text().splitlines()
    return "\n".join([title, *section_cards(library, section), cell.strip(), *body]) + "\n"


def resized(cell, unit, width):
    changed, count = re.subn(rf"(?m)^(X{unit} .*) w=4 ", rf"\1 w={width} ", cell)
    assert count == 1, f"{unit} is not in the cell"
    return changed


# BENCH
def test_bench_bias_is_the_hand_figure_bias():
    text = (ROOT / "benches/mirror.sp").read_text()
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", text))
    assert float(params["iin_ua"]) == IIN_UA
    assert float(params["vdd"]) == VDD
    assert re.search(r"(?m)^Xdut g d2 d3 d4 s b mirror_nfet_matched$", text)
    assert MIRROR.ports == ("G", "D2", "D3", "D4", "S", "B")


def test_bench_nominal(library, cell, tmp_path):
    # Every unit is the same device at the same gate and drain voltage, so the currents agree to rounding (about 1e-11 %).
    figures = read_figures(run_ngspice(bench_deck(library, cell), tmp_path), BENCH_FIGURES)
    assert all(abs(value) < 1e-6 for value in figures.values()), figures
    assert figures["ratio_error_pct"] == figures["ratio_error_d2_pct"]


# One unit drawn 2 % wider moves the current of its port by its share of that port's units, and a wider input unit
# lowers every output alike. At the bench's bias the kit's models give the wider device 2.33 % more current, not 2 %,
# so the measured errors lie between 1.0 and 1.3 times the drawn share.
@pytest.mark.parametrize("unit, expected", [
    ("M2U1F1", {"D2": 1.0}),
    ("M3U1F1", {"D3": 0.5}),
    ("M4U1F1", {"D4": 0.25}),
    ("M1U1F1", {"D2": -1.0, "D3": -1.0, "D4": -1.0}),
])
@pytest.mark.parametrize("width", [4.08, 3.92], ids=["wider", "narrower"])
def test_bench_reads_a_resized_unit(library, cell, tmp_path, unit, expected, width):
    sign = 1 if width > 4 else -1
    figures = read_figures(run_ngspice(bench_deck(library, resized(cell, unit, width)), tmp_path), BENCH_FIGURES)
    for port in PORTS:
        value = figures[f"ratio_error_{port.lower()}_pct"]
        if port in expected:
            assert 1.0 <= value / (sign * expected[port]) <= 1.3, f"{port} reads {value:.4f} %, where {sign * expected[port]} % is drawn"
        else:
            assert abs(value) < 1e-6, f"{port} reads {value:.4g} % with {unit} resized"


def broken(cell, pattern, replacement):
    changed, count = re.subn(pattern, replacement, cell, flags=re.M)
    assert count
    return changed


# The input's diode units on an inner net leave G to the gates alone, and the outputs on an inner net leave their port open.
@pytest.mark.parametrize("pattern, replacement", [
    (r"^(XM1U\dF1) G G", r"\1 inner inner"),
    (r"^(XM\dU\dF1) (\w+) G S B", r"\1 \2 inner S B"),
    (r"^(XM2U\dF1) D2 G", r"\1 inner G"),
    (r"^(XM3U\dF1) D3 G", r"\1 inner G"),
    (r"^(XM4U\dF1) D4 G", r"\1 inner G"),
], ids=["input_unconnected", "gate_open", "d2_open", "d3_open", "d4_open"])
def test_bench_fails_on_a_broken_cell(library, cell, tmp_path, pattern, replacement):
    with pytest.raises(SimulationError):
        run_ngspice(bench_deck(library, broken(cell, pattern, replacement)), tmp_path)
    with pytest.raises(SimulationError):
        read_figures((tmp_path / "deck.log").read_text(), BENCH_FIGURES)


# One open unit of eight leaves its port live, so it reads as an error and does not void the run.
def test_bench_reads_one_open_unit(library, cell, tmp_path):
    deck = bench_deck(library, broken(cell, r"^(XM4U1F1) D4 G", r"\1 inner G"))
    figures = read_figures(run_ngspice(deck, tmp_path), BENCH_FIGURES)
    assert figures["ratio_error_d4_pct"] == pytest.approx(-12.5, abs=1e-6)
    assert abs(figures["ratio_error_d2_pct"]) < 1e-6 and abs(figures["ratio_error_d3_pct"]) < 1e-6


# Both units of D2 resized, to either side of the 50 % at which the bench voids the run.
@pytest.mark.parametrize("width, live", [(5.6, True), (5.8, False), (2.2, True), (2.1, False)])
def test_bench_ratio_limit(library, cell, tmp_path, width, live):
    deck = bench_deck(library, resized(resized(cell, "M2U1F1", width), "M2U2F1", width))
    if live:
        value = read_figures(run_ngspice(deck, tmp_path), BENCH_FIGURES)["ratio_error_d2_pct"]
        assert 40 < abs(value) < 50 and (value > 0) == (width > 4)
    else:
        with pytest.raises(SimulationError):
            run_ngspice(deck, tmp_path)


# READING FIGURES
def test_read_figures():
    log = "ratio_error_d2_pct  =  1.16677e+00\nratio_error_pct     =  -2.5e-11\nTotal analysis time (seconds) = 0.001\n"
    assert read_figures(log, ["ratio_error_d2_pct", "ratio_error_pct"]) == {"ratio_error_d2_pct": 1.16677, "ratio_error_pct": -2.5e-11}


@pytest.mark.parametrize("log", [
    "ratio_error_d2_pct = 1.0\n",
    "ratio_error_d2_pct = 1.0\nratio_error_pct = 1.0\nratio_error_pct = 1.0\n",
    "ratio_error_d2_pct = 1.0\nratio_error_pct =   failed\n",
    "ratio_error_d2_pct = 1.0\nratio_error_pct = nan\n",
    "ratio_error_d2_pct = 1.0\nratio_error_pct = 1.0e+0.5\n",
    "ratio_error_d2_pct = 1.0\nratio_error_pct = 1.0 %\n",
    "",
], ids=["missing", "repeated", "failed", "nan", "garbled", "trailing_text", "empty"])
def test_read_figures_refuses_missing_repeated_or_garbled(log):
    with pytest.raises(SimulationError):
        read_figures(log, ["ratio_error_d2_pct", "ratio_error_pct"])


def monte_carlo_log(gates, errors):
    lines = [f"gate_v{copy} = {value}" for copy, value in enumerate(gates)]
    lines += [f"{error_name(port, copy)} = {value}" for port in PORTS for copy, value in enumerate(errors)]
    return "\n".join(lines) + "\n"


def test_read_monte_carlo_limits():
    assert read_monte_carlo(monte_carlo_log([0.79, 0.8], [49.99, -49.99]), MIRROR, 2)["D3"] == [49.99, -49.99]
    for gates, values in (([0.79, 0.8], [50.01, 1.0]), ([0.79, 0.8], [1.0, -50.01]), ([0.0, 0.8], [1.0, 1.0]),
                          ([0.79, VDD], [1.0, 1.0])):
        with pytest.raises(SimulationError):
            read_monte_carlo(monte_carlo_log(gates, values), MIRROR, 2)
    assert RATIO_LIMIT == 50.0


@pytest.mark.parametrize("log", [
    monte_carlo_log([0.79], [1.0]),
    monte_carlo_log([0.79, 0.8], [1.0, 1.0]) + "ratio_error_d4_pct1 = 2.0\n",
    monte_carlo_log([0.79, 0.8], [1.0, "failed"]),
    "",
], ids=["short", "repeated", "failed", "empty"])
def test_read_monte_carlo_refuses_short_or_garbled_logs(log):
    with pytest.raises(SimulationError):
        read_monte_carlo(log, MIRROR, 2)


# HAND FIGURE
def test_ratio_error_sigma_known_numbers():
    assert ratio_error_sigma(8.0, 1.25e-3, 2, 2) == pytest.approx(1.0 * math.sqrt(1), rel=1e-12)
    assert ratio_error_sigma(10.0, 1e-3, 8, 2) == pytest.approx(math.sqrt(0.625), rel=1e-12)
    assert ratio_error_sigma(10.0, 1e-3, 2, 8) == pytest.approx(math.sqrt(0.625), rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.0, 1e-3, 2, 2), (-8.0, 1e-3, 2, 2), (math.nan, 1e-3, 2, 2), (math.inf, 1e-3, 2, 2),
    (8.0, 0.0, 2, 2), (8.0, -1e-3, 2, 2), (8.0, math.nan, 2, 2), (8.0, math.inf, 2, 2),
    (8.0, 1e-3, 0, 2), (8.0, 1e-3, 2, 0), (8.0, 1e-3, 2.5, 2), (8.0, 1e-3, 2, True), ("8", 1e-3, 2, 2),
])
def test_ratio_error_sigma_refuses_bad_inputs(arguments):
    with pytest.raises(ValueError):
        ratio_error_sigma(*arguments)


def test_branches_of_the_reference_mirror():
    parts = branches(MIRROR)
    assert parts.input_units == 2 and parts.output_units == {"D2": 2, "D3": 4, "D4": 8}
    assert [parts.ratio(port) for port in PORTS] == [1, 2, 4]


def test_mirror_without_a_diode_is_refused():
    with pytest.raises(ValueError):
        branches(REFERENCE["mirror_pfet_1124"])


def test_hand_figure_of_the_reference_mirror(hand):
    # The delvto scaling of sky130_fd_pr__nfet_01v8 at W = 4 um and L = 2.5 um.
    geometry = (0.008 * 8 / 2.5 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 10 + 0.999)
    assert hand.unit_sigma_vt == pytest.approx(3.356e-3 * geometry / math.sqrt(10), rel=1e-9)
    assert 6 < hand.gm_id < 10, "the units should sit in strong inversion at the bench's bias"
    for port, units in zip(PORTS, (2, 4, 8)):
        assert hand.sigmas[port] == pytest.approx(ratio_error_sigma(hand.gm_id, hand.unit_sigma_vt, units, 2), rel=1e-12)
    print(f"gm/ID {hand.gm_id:.3f} /V, sigma_VT {1e3 * hand.unit_sigma_vt:.4f} mV, "
          + ", ".join(f"{port} {sigma:.3f} %" for port, sigma in hand.sigmas.items()))


def test_operating_point_limits():
    # Two input units share 28 uA, so each carries 14 uA within 1 %.
    good = {"unit_gm": 1.15e-4, "unit_id": 14e-6, "gate_v": 0.79}
    assert judged_gm_id(good, 2) == pytest.approx(1.15e-4 / 14e-6)
    assert judged_gm_id({**good, "unit_id": 14e-6 * 1.0099}, 2) > 0
    assert judged_gm_id({**good, "unit_id": 14e-6 * 0.9901}, 2) > 0
    for change in ({"unit_id": 14e-6 * 1.0101}, {"unit_id": 14e-6 * 0.9899}, {"gate_v": 0.0}, {"gate_v": VDD}, {"gate_v": -0.1},
                   {"unit_gm": 0.0}, {"unit_gm": -1e-4}):
        with pytest.raises(SimulationError):
            judged_gm_id({**good, **change}, 2)


def test_missing_kit_fails(cell, tmp_path):
    library = tmp_path / "nokit/sky130.lib.spice"
    with pytest.raises(KitError):
        hand_figure(MIRROR, library, tmp_path / "run")
    with pytest.raises(KitError):
        monte_carlo_deck(MIRROR, cell, library, 2, SEED)


# MONTE CARLO AGAINST THE HAND FIGURE
@pytest.mark.parametrize("port", PORTS)
def test_ratio_error_sigma_agrees_with_hand_figure(hand, errors, port):
    simulated = sample_sigma(errors[port])
    print(f"{port}: hand sigma {hand.sigmas[port]:.3f} %, simulated sigma {simulated:.3f} % over {COPIES} copies, seed {SEED}")
    assert sigma_agrees(simulated, hand.sigmas[port]), f"simulated {simulated:.3f} % against {hand.sigmas[port]:.3f} % from the hand calculation"


@pytest.mark.parametrize("port", PORTS)
def test_ratio_errors_are_centred(hand, errors, port):
    assert mean_centred(errors[port], hand.sigmas[port]), f"mean error {statistics.fmean(errors[port]):.3f} %"


def test_copies_differ(errors):
    for values in errors.values():
        assert len(set(values)) == COPIES and all(math.isfinite(value) for value in values)
