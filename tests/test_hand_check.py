import math
from pathlib import Path

import pytest

from tidegen.cells.reference import REFERENCE
from tidegen.design import formulas, hand_check, kept, sizing
from tidegen.design.corners import header, mim_capacitance, mim_terms
from tidegen.design.hand_check import HandCheckError
from tidegen.design.pelgrom import SimulationError, run_ngspice
from tidegen.measure.figures import read_figures
from tidegen.design.extraction import NodeError, series

CASES = Path(__file__).resolve().parent / "cases"
IDEAL_OTAS = CASES / "hand_check/ideal_otas.sp"
IDEAL_BLOCK = CASES / "hand_check/ideal_block.sp"
IDEAL_BIQUAD = CASES / "biquad/ideal_biquad.sp"
EXTRACTED = CASES / "nodes/filter.spice"
FF = 1e-15
KEPT = kept.read()


def log_of(**figures) -> str:
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


GOOD_G = dict(g_one_pair_us="1.093e+02", g_pair1_us="1.092e+02", g_pair2_us="1.092e+02")


# FORMULA
def test_formula_of_equal_otas_and_the_plan_ratio():
    f0, q = hand_check.f0_and_q(100e-6, 100e-6, 100e-6, 100e-6, 1e-12, 2e-12)
    assert f0 == pytest.approx(11.25395e6, rel=1e-6)
    assert q == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_formula_of_unequal_otas_agrees_with_the_derivation():
    g = (90e-6, 110e-6, 100e-6, 120e-6)
    c1, c2 = 0.94e-12, 2.53e-12
    f0, q = hand_check.f0_and_q(*g, c1, c2)

    # The derivation takes gm of one pair device, twice G
    values = {f"gm{index}": 2 * value for index, value in enumerate(g, 1)} | {"C1": c1, "C2": c2}
    w0, derived_q = formulas.w0_and_q(formulas.transfer_functions()["lowpass"])
    assert f0 == pytest.approx(formulas.value_of(w0, values) / (2 * math.pi), rel=1e-9)
    assert q == pytest.approx(formulas.value_of(derived_q, values), rel=1e-9)


def test_g_taken_as_gm_doubles_f0():
    right, _ = hand_check.f0_and_q(100e-6, 100e-6, 100e-6, 100e-6, 0.94e-12, 2.53e-12)
    wrong, _ = hand_check.f0_and_q(200e-6, 200e-6, 200e-6, 200e-6, 0.94e-12, 2.53e-12)
    assert wrong / right == pytest.approx(2, rel=1e-9)


def test_swapped_capacitors_keep_f0_and_invert_q():
    f0, q = hand_check.f0_and_q(100e-6, 100e-6, 100e-6, 100e-6, 0.94e-12, 2.53e-12)
    swapped_f0, swapped_q = hand_check.f0_and_q(100e-6, 100e-6, 100e-6, 100e-6, 2.53e-12, 0.94e-12)
    assert swapped_f0 == pytest.approx(f0, rel=1e-12)
    assert q < 1 < swapped_q
    assert swapped_q == pytest.approx(1 / q, rel=1e-12)


@pytest.mark.parametrize("values", [(0.0, 1e-4, 1e-4, 1e-4, 1e-12, 2e-12), (1e-4, 1e-4, 1e-4, 1e-4, -1e-12, 2e-12),
                                    (1e-4, 1e-4, math.nan, 1e-4, 1e-12, 2e-12), (1e-4, 1e-4, 1e-4, 1e-4, 1e-12, math.inf)],
                         ids=["zero_g", "negative_c1", "nan_g3", "infinite_c2"])
def test_formula_refuses_a_value_that_is_no_conductance_or_capacitance(values):
    with pytest.raises(HandCheckError):
        hand_check.f0_and_q(*values)


def test_short_form_holds_only_for_c2_twice_c1():
    g, c1 = 100e-6, 1e-12
    assert hand_check.short_f0(g, c1) == pytest.approx(hand_check.f0_and_q(g, g, g, g, c1, 2 * c1)[0], rel=1e-12)
    assert hand_check.short_f0(g, c1) / hand_check.f0_and_q(g, g, g, g, c1, 3 * c1)[0] == pytest.approx(math.sqrt(1.5))


# PAIRS OF THE TWO-PAIR FORM
@pytest.mark.parametrize("ratio", [1.0095, 1 / 1.0095], ids=["pair1_high", "pair2_high"])
def test_pairs_just_inside_the_limit_pass(ratio):
    hand_check.check_pairs(100e-6 * ratio, 100e-6)


@pytest.mark.parametrize("ratio", [1.0105, 1 / 1.0105], ids=["pair1_high", "pair2_high"])
def test_pairs_just_past_the_limit_fail(ratio):
    with pytest.raises(HandCheckError, match="pairs of ota2"):
        hand_check.check_pairs(100e-6 * ratio, 100e-6)


# BENCH OUTPUT
def test_bench_output_is_read_as_each_otas_g():
    found = hand_check.read_conductances(log_of(**GOOD_G))
    assert (found.g1, found.g2, found.g3, found.g4) == pytest.approx((109.2e-6, 109.2e-6, 109.3e-6, 109.3e-6))


@pytest.mark.parametrize("change", [
    {"g_pair2_us": None}, {"g_one_pair_us": None}, {"g_pair1_us": "nan"}, {"g_pair1_us": "1.09e+02,"},
    {"g_one_pair_us": "inf"}, {"g_one_pair_us": "0"}, {"g_pair2_us": "-1.092e+02"},
], ids=["missing_pair2", "missing_one_pair", "nan", "garbled", "infinite", "zero", "negative"])
def test_missing_or_garbled_bench_output_fails(change):
    figures = {name: value for name, value in (GOOD_G | change).items() if value is not None}
    with pytest.raises(HandCheckError):
        hand_check.read_conductances(log_of(**figures))


def test_a_figure_printed_twice_fails():
    with pytest.raises(HandCheckError, match="2 times"):
        hand_check.read_conductances(log_of(**GOOD_G) + "g_pair1_us = 1.092e+02\n")


def test_empty_log_fails():
    with pytest.raises(HandCheckError):
        hand_check.read_conductances("")


# BENCH ON IDEAL PAIRS
def test_bench_reads_gm_over_2_of_ideal_pairs(library, tmp_path):
    """Pairs of 200, 160 and 240 uS per device read 100, 80 and 120 uS, each in its own place, so a bench that took G as
    gm or mixed up the pairs of ota2 is caught."""
    deck = hand_check.g_deck("tt", 13, IDEAL_OTAS, header(library, "tt"), KEPT)
    log = run_ngspice(deck, tmp_path)
    found = hand_check.read_conductances(log, tolerance=1.0)
    assert found.g3 == found.g4 == pytest.approx(100e-6, rel=1e-6)
    assert found.g1 == pytest.approx(80e-6, rel=1e-6)
    assert found.g2 == pytest.approx(120e-6, rel=1e-6)
    with pytest.raises(HandCheckError, match="pairs of ota2"):
        hand_check.read_conductances(log)


def test_hand_f0_of_ideal_pairs(library, tmp_path):
    netlist = tmp_path / "ideal_otas.sp"
    netlist.write_text(IDEAL_OTAS.read_text().replace("gm=240u", "gm=160u"))
    check = hand_check.hand_f0("tt", 13, netlist, library, tmp_path / "run")
    assert check.g.g1 == check.g.g2 == pytest.approx(80e-6, rel=1e-6)
    f0, q = hand_check.f0_and_q(80e-6, 80e-6, 100e-6, 100e-6, check.c1.total, check.c2.total)
    assert check.f0 == pytest.approx(f0, rel=1e-6) and check.q == pytest.approx(q, rel=1e-6)


def test_hand_f0_fails_when_the_pairs_of_ota2_disagree(library, tmp_path):
    with pytest.raises(HandCheckError, match="pairs of ota2"):
        hand_check.hand_f0("tt", 13, IDEAL_OTAS, library, tmp_path)


# BENCH ON THE CELLS
def test_g_of_the_cells_is_half_the_gm_of_one_pair_device(library, tmp_path):
    netlist = tmp_path / "biquad.spice"
    netlist.write_text(REFERENCE["biquad"].spice())
    deck = hand_check.g_deck("tt", 16, netlist, header(library, "tt"), KEPT)
    device = "@m.xone.xpair.xa{unit}f1.msky130_fd_pr__nfet_01v8[gm]"
    units = KEPT.parts["pair"].units
    deck = deck.replace(".endc", "op\nlet gm_a = " + " + ".join(device.format(unit=unit) for unit in range(1, units + 1))
                        + "\nprint gm_a\n.endc")
    log = run_ngspice(deck, tmp_path / "run")
    found = hand_check.read_conductances(log)
    gm = read_figures(log, ["gm_a"])["gm_a"]
    # |G| is taken at 10 MHz and gm at DC
    assert found.g3 == pytest.approx(gm / 2, rel=0.005)
    assert found.g1 == pytest.approx(gm / 2, rel=0.005) and found.g2 == pytest.approx(gm / 2, rel=0.005)


# CAPACITANCE
def test_node_terms_are_the_sizing_node_model_of_the_schematic(library):
    tables = sizing.tables()
    c1, c2, hp_wire = hand_check.node_terms("tt", 9, KEPT, library, tables)
    terms = mim_terms(library, "tt")
    compensation = {form: KEPT.compensation[form].units * mim_capacitance(terms, KEPT.compensation[form].size,
                                                                          KEPT.compensation[form].size)
                    for form in ("ota1", "ota2")}
    wires = sizing.wire_capacitance(tables, hand_check.devices_of(KEPT), "tt", KEPT.tail(9), sizing.Choices(nodes="schematic"),
                                    compensation)
    model = sizing.nodes(terms, KEPT.mim_unit, wires, KEPT.c2_units, drawn=False)
    assert sum(c1.wire.values()) == pytest.approx(wires["BP"], rel=1e-12)
    assert sum(c2.wire.values()) == pytest.approx(wires["LP"], rel=1e-12)
    assert c1.total == pytest.approx(model.bp, rel=1e-12) and c2.total == pytest.approx(model.lp, rel=1e-12)
    assert hp_wire == pytest.approx(model.hp_wire, rel=1e-12)


def test_c1_is_bp_and_c2_is_lp(library):
    c1, c2, _ = hand_check.node_terms("tt", 13, KEPT, library)
    unit = mim_capacitance(mim_terms(library, "tt"), KEPT.mim_unit, KEPT.mim_unit)
    assert (c1.mim, c2.mim) == pytest.approx((6 * unit, 18 * unit))
    assert c1.wire["pair gates"] == pytest.approx(2 * c2.wire["pair gates"])
    assert "bench load" not in c1.wire and c2.wire["bench load"] == 50e-15
    assert c1.wire["Cc"] == c2.wire["Cc"] == pytest.approx(100e-15, rel=0.001)


# EXTRACTED NODES
def test_device_terms_are_the_transistor_part_of_the_schematic_model(library):
    tables = sizing.tables()
    added = hand_check.device_terms("tt", 9, KEPT, tables)
    transistors = sizing.wire_capacitance(tables, hand_check.devices_of(KEPT), "tt", KEPT.tail(9),
                                          sizing.Choices(nodes="schematic"), {"ota1": 0.0, "ota2": 0.0})
    for name in ("BP", "LP", "HP"):
        assert sum(added[name].values()) == pytest.approx(transistors[name], rel=1e-12)
    assert "Cc" not in added["BP"] and added["LP"]["bench load"] == 50e-15 and "bench load" not in added["HP"]

    # Cc is the one term of the schematic's wires that the extraction holds in their place
    c1, c2, _ = hand_check.node_terms("tt", 9, KEPT, library, tables)
    assert {term: value for term, value in c1.wire.items() if term != "Cc"} == added["BP"]
    assert {term: value for term, value in c2.wire.items() if term != "Cc"} == added["LP"]


def test_extracted_nodes_add_the_device_terms_on_each_wire(library):
    """The hand-made netlist at tt: BP 410 fF across with 100 and 300 fF on its wires, LP 220 fF across with 150 and
    75 fF, HP 5 fF across with 150 fF on each wire."""
    tables = sizing.tables()
    c1, c2, hp = hand_check.extracted_terms("tt", 9, KEPT, library, EXTRACTED, tables)
    added = {name: sum(terms.values()) for name, terms in hand_check.device_terms("tt", 9, KEPT, tables).items()}
    assert c1.total == pytest.approx(410 * FF + series(100 * FF + added["BP"], 300 * FF + added["BP"]), rel=1e-9)
    assert c2.total == pytest.approx(220 * FF + series(150 * FF + added["LP"], 75 * FF + added["LP"]), rel=1e-9)
    assert hp.total == pytest.approx(5 * FF + (150 * FF + added["HP"]) / 2, rel=1e-9)
    assert (c1.mim, c2.mim, hp.mim) == pytest.approx((400 * FF, 200 * FF, 0.0))
    assert (c1.name, c2.name, hp.name) == ("C1", "C2", "HP")


def test_extracted_c1_takes_its_wires_in_either_order(library, tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(EXTRACTED.read_text().replace("BPP", "SWAP").replace("BPN", "BPP").replace("SWAP", "BPN"))
    tables = sizing.tables()
    c1, _, _ = hand_check.extracted_terms("tt", 9, KEPT, library, EXTRACTED, tables)
    other, _, _ = hand_check.extracted_terms("tt", 9, KEPT, library, swapped, tables)
    assert other.grounds == (c1.grounds[1], c1.grounds[0])
    assert other.total == c1.total


def test_hand_check_on_extracted_nodes(library):
    c1, c2, hp = hand_check.extracted_terms("tt", 9, KEPT, library, EXTRACTED)
    g = hand_check.Conductances(100e-6, 100e-6, 100e-6)
    check = hand_check.HandCheck("tt", 9, KEPT.tail(9), g, c1, c2, 2 * hp.total, hp, EXTRACTED)
    assert check.figures == hand_check.f0_and_q(100e-6, 100e-6, 100e-6, 100e-6, c1.total, c2.total)
    node = sizing.Nodes(c1.mim, c2.mim, c1.total, c2.total, 2 * hp.total)
    assert check.with_hp == sizing.measure(100e-6, node)

    text = "\n".join(hand_check.report(check))
    for line in ("C1 on BP (BPP / BPN): across, MIM 400.0 fF, wire to wire 10.0 fF",
                 "C2 on LP (OUTP / OUTN): across, MIM 200.0 fF, wire to wire 20.0 fF",
                 "HP (HPP / HPN): across, MIM 0.0 fF, wire to wire 5.0 fF",
                 f"HP per wire = 2 x {hp.total * 1e15:.1f} = {2 * hp.total * 1e15:.1f} fF",
                 f"C1 = 410.0 + {c1.grounds[0] * 1e15:.1f} x {c1.grounds[1] * 1e15:.1f}"):
        assert line in text
    for term in ("extracted parasitic", "extracted MIM (Cc)", "pair drains", "load drains", "CMFB gate", "CMFB gates",
                 "pair gates", "bench load", "signal nets, left out"):
        assert f"  {term} " in text


def test_extraction_without_a_node_fails_before_the_bench(library, tmp_path, monkeypatch):
    def bench(*_):
        raise AssertionError("the G bench ran")

    monkeypatch.setattr(hand_check, "run_ngspice", bench)
    with pytest.raises(NodeError, match="no such file"):
        hand_check.hand_f0("tt", 9, IDEAL_OTAS, library, tmp_path, extracted=tmp_path / "none.spice")
    cell = tmp_path / "ota.spice"
    cell.write_text(".subckt ota OUTP OUTN VSS\nC0 OUTP VSS 1f\nC1 OUTN VSS 1f\n.ends ota\n")
    with pytest.raises(NodeError, match="BPP"):
        hand_check.hand_f0("tt", 9, IDEAL_OTAS, library, tmp_path, extracted=cell)


def test_extracted_nodes_are_not_taken_with_the_schematic_run():
    with pytest.raises(SystemExit) as stopped:
        hand_check.main(["--code", "9", "--extracted", str(EXTRACTED), "--simulate"])
    assert stopped.value.code == 2


# CODES AND CORNERS
@pytest.mark.parametrize("code", [-1, 32, 9.5, True], ids=["below", "above", "fraction", "boolean"])
def test_code_outside_the_dac_is_refused(code, library, tmp_path):
    with pytest.raises(ValueError, match="code"):
        hand_check.hand_f0("tt", code, IDEAL_OTAS, library, tmp_path)


def test_unknown_corner_and_missing_netlist_are_refused(library, tmp_path):
    with pytest.raises(HandCheckError, match="corner 'ss'"):
        hand_check.hand_f0("ss", 13, IDEAL_OTAS, library, tmp_path)
    with pytest.raises(HandCheckError, match="missing"):
        hand_check.hand_f0("tt", 13, tmp_path / "none.spice", library, tmp_path)


# SCHEMATIC DECK
def test_each_code_sets_its_bits():
    deck = hand_check.biquad_deck("tt", [9, 13], Path("biquad.spice"), [])
    blocks = deck.split("* CODE ")[1:]
    for block, bits in zip(blocks, [(1, 0, 0, 1, 0), (1, 0, 1, 1, 0)]):
        for bit, level in enumerate(bits):
            assert f"alter @vtrim{bit}[dc] = {1.8 * level:g}\n" in block


def test_a_code_given_twice_is_refused():
    with pytest.raises(HandCheckError, match="each once"):
        hand_check.biquad_deck("tt", [9, 9], Path("biquad.spice"), [])


def ideal_netlist(folder: Path, g: float, c1: float, c2: float) -> Path:
    path = folder / "ideal_block.sp"
    parameters = [f".param g1={g:.9g} g2={g:.9g} g3={g:.9g} g4={g:.9g}", f".param c1={c1:.9g} c2={c2:.9g} gcm=1e-3"]
    path.write_text("\n".join([*parameters, IDEAL_BIQUAD.read_text(), IDEAL_BLOCK.read_text()]) + "\n")
    return path


def test_schematic_measures_agree_with_the_ideal_biquad(tmp_path):
    g, c1, c2 = 100e-6, 0.94e-12, 2.53e-12
    deck = hand_check.biquad_deck("tt", [0, 31], ideal_netlist(tmp_path, g, c1, c2), [".param vdd=1.8"])
    found = hand_check.read_biquad(run_ngspice(deck, tmp_path / "run"), [0, 31])

    # The bench's 50 fF on each output wire adds 25 fF across LP
    w0, q = formulas.w0_and_q(formulas.transfer_functions()["lowpass"])
    values = formulas.equal_ota_values(g, c1, c2 + hand_check.LOAD / 2)
    expected = formulas.value_of(w0, values) / (2 * math.pi), formulas.value_of(q, values)
    for code in (0, 31):
        assert found[code] == pytest.approx(expected, rel=0.005)


def test_f0_outside_the_sweep_voids_the_schematic_run(tmp_path):
    deck = hand_check.biquad_deck("tt", [13], ideal_netlist(tmp_path, 400e-6, 0.94e-12, 2.53e-12), [".param vdd=1.8"])
    with pytest.raises((SimulationError, HandCheckError)):
        hand_check.read_biquad(run_ngspice(deck, tmp_path / "run"), [13])


@pytest.mark.parametrize("change", [{"f0_hz_code9": None}, {"peak_code9": "nan"}, {"passband_code9": "0"},
                                    {"f0_hz_code9": "9.83e+06x"}],
                         ids=["missing_f0", "nan_peak", "zero_passband", "garbled_f0"])
def test_missing_or_garbled_schematic_output_fails(change):
    figures = {"f0_hz_code9": "9.833e+06", "peak_code9": "6.53e-01", "passband_code9": "9.93e-01"} | change
    with pytest.raises(HandCheckError):
        hand_check.read_biquad(log_of(**{name: value for name, value in figures.items() if value is not None}), [9])


# AGREEMENT
@pytest.mark.parametrize("ratio, within", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)],
                         ids=["high_inside", "high_past", "low_inside", "low_past"])
def test_agreement_limit_on_both_sides(ratio, within):
    assert hand_check.agrees(10e6 * ratio, 10e6) is within


def test_agreement_without_a_figure_fails():
    with pytest.raises(HandCheckError):
        hand_check.agrees(math.nan, 10e6)
    with pytest.raises(HandCheckError):
        hand_check.agrees(10e6, 0.0)


# AGAINST THE SCHEMATIC
def test_hand_f0_agrees_with_the_schematic_at_code_9(library, tmp_path):
    """The one schematic run kept here: the block at tt near its trimmed code. HP's grounded capacitance, which the
    formula leaves out, accounts for the Q that the schematic reads above the hand Q."""
    netlist = tmp_path / "biquad.spice"
    netlist.write_text(REFERENCE["biquad"].spice())
    check = hand_check.hand_f0("tt", 9, netlist, library, tmp_path / "hand")
    f0, q = hand_check.simulate("tt", [9], netlist, library, tmp_path / "schematic")[9]
    print(f"hand f0 {check.f0 / 1e6:.3f} MHz, Q {check.q:.4f}; schematic f0 {f0 / 1e6:.3f} MHz, Q {q:.4f}")
    assert hand_check.agrees(check.f0, f0)
    assert check.with_hp[1] == pytest.approx(q, rel=0.02)
