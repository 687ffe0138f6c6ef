from pathlib import Path

import pytest

from tidegen.design.corners import mim_terms
from tidegen.measure import nodes
from tidegen.measure.nodes import NodeError

FILTER = Path(__file__).resolve().parent / "cases/nodes/filter.spice"
FF = 1e-15


@pytest.fixture(scope="module")
def tt_terms(library):
    return mim_terms(library, "tt")


def measured(library, path=FILTER, corner="tt"):
    return nodes.measure_nodes(path, corner, library=library)


def changed(tmp_path: Path, old: str, new: str) -> Path:
    text = FILTER.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "changed.spice"
    path.write_text(text.replace(old, new))
    return path


def plain_sum(path: Path, wire: str) -> float:
    """Every C line on the wire, summed straight from the text."""
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and wire in words[1:3]:
            total += float(words[3])
    return total


# TOTALS
def test_totals_of_the_hand_made_netlist(library):
    """The case's figures at tt: BP 410 + 100 x 300 / 400 = 485 fF, LP 220 + 150 x 75 / 225 = 270 fF and
    HP 5 + 150 x 150 / 300 = 80 fF."""
    found = measured(library)
    assert found["BP"].total == pytest.approx(485 * FF, rel=1e-9)
    assert found["LP"].total == pytest.approx(270 * FF, rel=1e-9)
    assert found["HP"].total == pytest.approx(80 * FF, rel=1e-9)


def test_terms_of_bp(library):
    bp = measured(library)["BP"]
    assert (bp.mim, bp.parasitic) == pytest.approx((400 * FF, 10 * FF), rel=1e-9)
    assert (bp.positive.name, bp.negative.name) == ("BPP", "BPN")
    assert bp.positive.groups == pytest.approx({"VDD": 15 * FF, "VSS": 20 * FF, "VCM": 5 * FF, "other ports": 2 * FF,
                                                "inner nets": 8 * FF})
    assert bp.negative.groups == pytest.approx({"VDD": 80 * FF, "VSS": 120 * FF, "VCM": 0.0, "other ports": 0.0,
                                                "inner nets": 50 * FF})
    assert bp.positive.mim == pytest.approx({"xota3/pg": 50 * FF}) and bp.negative.mim == pytest.approx({"xota3/pg": 50 * FF})
    assert (bp.positive.ground, bp.negative.ground) == pytest.approx((100 * FF, 300 * FF), rel=1e-9)


def test_signal_nets_are_reported_apart_and_left_out(library):
    found = measured(library)
    assert found["BP"].positive.coupling == pytest.approx({"HPP": 3 * FF})
    assert found["BP"].negative.coupling == pytest.approx({"HPN": 4 * FF, "OUTP": 1.5 * FF})
    assert found["LP"].negative.coupling == pytest.approx({"INP": 0.5 * FF})
    assert "HPP" not in found["BP"].positive.parasitic


def test_hp_cc_to_both_otas_is_ground(library):
    hp = measured(library)["HP"]
    assert hp.mim == 0.0 and hp.parasitic == pytest.approx(5 * FF)
    assert hp.positive.mim == pytest.approx({"xota1/pg": 50 * FF, "xota2/pg": 50 * FF})
    assert hp.negative.groups["other ports"] == pytest.approx(20 * FF)


@pytest.mark.parametrize("name, wires", [("BP", ("BPP", "BPN")), ("LP", ("OUTP", "OUTN")), ("HP", ("HPP", "HPN"))])
def test_every_c_line_of_a_wire_is_counted_once(library, name, wires):
    found = measured(library)[name]
    for wire in (found.positive, found.negative):
        counted = sum(wire.parasitic.values()) + sum(wire.coupling.values()) + found.parasitic
        assert counted == pytest.approx(plain_sum(FILTER, wire.name), rel=1e-12)


# ORDER OF THE WIRES
@pytest.mark.parametrize("name, positive, negative", [("BP", "BPP", "BPN"), ("LP", "OUTP", "OUTN")],
                         ids=["positive_smaller", "positive_larger"])
def test_wires_taken_in_either_order_give_one_total(library, tt_terms, name, positive, negative):
    netlist = nodes.read_netlist(FILTER)
    forward = nodes.node(netlist, name, positive, negative, tt_terms)
    backward = nodes.node(netlist, name, negative, positive, tt_terms)
    assert backward.total == forward.total
    assert (backward.positive.ground, backward.negative.ground) == (forward.negative.ground, forward.positive.ground)


def test_wires_swapped_in_the_netlist_give_one_total(library, tmp_path):
    text = FILTER.read_text().replace("BPP", "SWAP").replace("BPN", "BPP").replace("SWAP", "BPN")
    path = tmp_path / "swapped.spice"
    path.write_text(text)
    original, swapped = measured(library)["BP"], measured(library, path)["BP"]
    assert swapped.total == original.total
    assert (swapped.positive.ground, swapped.negative.ground) == pytest.approx((300 * FF, 100 * FF), rel=1e-9)


def test_series_takes_both_orders_alike():
    assert nodes.series(100 * FF, 300 * FF) == nodes.series(300 * FF, 100 * FF) == pytest.approx(75 * FF)
    assert nodes.series(0.0, 0.0) == 0.0


# MIM VALUE
@pytest.mark.parametrize("corner, area, edge, expected_ff", [("tt", 2.0, 0.15, 50.000), ("ss_hot", 2.23, 0.245, 57.889)])
def test_mim_unit_is_the_kits_area_and_edge_terms(library, corner, area, edge, expected_ff):
    """A 4.85 um unit: area term times the plate, its edge bias on the perimeter, and the corner square."""
    terms = mim_terms(library, corner)
    assert (terms.area * 1e15, terms.edge) == pytest.approx((area, edge), rel=1e-9)
    side = 4.85
    hand = area * side * side + area * edge / 2 * (4 * side) + area * edge * edge
    assert hand == pytest.approx(expected_ff, abs=0.001)
    cc = measured(library, corner=corner)["BP"].positive.mim["xota3/pg"]
    assert cc == pytest.approx(hand * FF, rel=1e-4)


# CASE AND FORMS
def test_wire_names_are_case_insensitive(library, tt_terms):
    netlist = nodes.read_netlist(FILTER)
    assert nodes.node(netlist, "BP", "bpp", "Bpn", tt_terms).total == pytest.approx(485 * FF, rel=1e-9)


def test_value_with_a_scale_suffix_and_zero_are_read(library, tmp_path):
    path = changed(tmp_path, "Cw1 BPP VSS 2e-14", "Cw1 BPP VSS 20fF\nCw24 BPP a_9_9# 0")
    assert measured(library, path)["BP"].positive.ground == pytest.approx(100 * FF, rel=1e-9)


def test_substrate_tie_is_passed_over(library, tmp_path):
    path = changed(tmp_path, "Cw23 INN INP 3e-15", "Cw23 INN INP 3e-15\nRsubstrate VSS 0 1m")
    assert measured(library, path)["BP"].total == pytest.approx(485 * FF, rel=1e-9)


# FAILURES
def test_missing_file_fails(library, tmp_path):
    with pytest.raises(NodeError, match="no such file"):
        measured(library, tmp_path / "none.spice")


def test_missing_wire_fails(library, tt_terms, tmp_path):
    with pytest.raises(NodeError, match="BPQ"):
        nodes.node(nodes.read_netlist(FILTER), "BP", "BPP", "BPQ", tt_terms)
    # HPN on the port line alone is still missing
    path = tmp_path / "no_hpn.spice"
    path.write_text(".subckt biquad HPP HPN VSS\nC0 HPP VSS 1f\n.ends biquad\n")
    with pytest.raises(NodeError, match="no element touches net HPN"):
        nodes.measure_nodes(path, "tt", ["HP"], library=library)


@pytest.mark.parametrize("old, new, reason", [
    ("Cw1 BPP VSS 2e-14", "Cw1 BPP VSS", "does not read as a capacitor"),
    ("Cw1 BPP VSS 2e-14", "Cw1 BPP VSS 2e-14 m=1", "does not read as a capacitor"),
    ("Cw1 BPP VSS 2e-14", "Cw1 BPP BPP 2e-14", "both ends"),
    ("Cw1 BPP VSS 2e-14", "Cw1 BPP VSS 2e-14V", "no capacitance in a unit"),
    ("Cw1 BPP VSS 2e-14", "Cw1 BPP VSS 20x", "no capacitance in a unit"),
    ("Cw1 BPP VSS 2e-14", "Cw1 BPP VSS nan", "no capacitance in a unit"),
    ("Cw1 BPP VSS 2e-14", "Cw1 BPP VSS 1e999", "not a finite capacitance"),
    ("Cw1 BPP VSS 2e-14", "Cw1 BPP VSS -1e-21", "not a finite capacitance"),
], ids=["no_value", "extra_field", "one_net", "volts", "unknown_suffix", "nan", "infinite", "just_negative"])
def test_garbled_c_line_fails(library, tmp_path, old, new, reason):
    with pytest.raises(NodeError, match=reason):
        measured(library, changed(tmp_path, old, new))


@pytest.mark.parametrize("old, new, reason", [
    ("X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85", "X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 w=4.85",
     "MIM unit"),
    ("X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85", "X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 l=4.85u w=4.85",
     "plain number in um"),
    ("X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85",
     "X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=2", "MIM unit"),
    ("X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85", "X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 l=0 w=4.85",
     "not positive"),
    ("X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85", "X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_2 l=4.85 w=4.85",
     "not valued here"),
    ("X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85", "X7 BPP xota3/pg mim_unit l=4.85 w=4.85",
     "one kit device"),
    ("X3 VDD xota3/pg BPN VDD sky130_fd_pr__pfet_01v8 ad=0.476", "X3 VDD xota3/pg BPN VDD sky130_fd_pr__pfet_01v8 ad 0.476",
     "key=value"),
    ("X3 VDD xota3/pg BPN VDD sky130_fd_pr__pfet_01v8 ad=0.476", "X3 VDD xota3/pg BPN VDD sky130_fd_pr__pfet_01v8 ad=inf",
     "finite number"),
    ("X3 VDD xota3/pg BPN VDD sky130_fd_pr__pfet_01v8 ad=0.476", "X3 VDD xota3/pg BPN VDD sky130_fd_pr__pfet_01v8 ad=0.4x76",
     "finite number"),
], ids=["mim_without_l", "mim_side_with_a_suffix", "mim_multiplier", "mim_zero_side", "other_capacitor", "no_model",
        "parameter_without_equals", "infinite_parameter", "garbled_parameter"])
def test_unparsed_x_line_fails(library, tmp_path, old, new, reason):
    with pytest.raises(NodeError, match=reason):
        measured(library, changed(tmp_path, old, new))


def test_a_transistor_perimeter_with_a_scale_is_read(library, tmp_path):
    # Magic writes the perimeter of a large source region as ps=2.52054k
    old = "X3 VDD xota3/pg BPN VDD sky130_fd_pr__pfet_01v8 ad=0.476"
    assert measured(library, changed(tmp_path, old, old.replace("ad=0.476", "ad=0.476k")))


@pytest.mark.parametrize("old, new, reason", [
    ("Cw23 INN INP 3e-15", "Cw23 INN INP 3e-15\nL1 BPP BPN 1n", "not read here"),
    ("Cw23 INN INP 3e-15", "Cw23 INN INP 3e-15\nR0 BPP BPP_1 12.5", "not read here"),
    ("Cw23 INN INP 3e-15", "Cw23 INN INP 3e-15\nRsubstrate VSS 0 1x", "not read here"),
    (".ends biquad", "", "no .ends"),
    ("Cw23 INN INP 3e-15", "Cw23 INN INP 3e-15\n.ends\n.subckt other A B", "2 subcircuits"),
], ids=["inductor", "wiring_resistance", "garbled_tie", "unended", "two_cells"])
def test_a_card_that_is_not_read_fails(library, tmp_path, old, new, reason):
    with pytest.raises(NodeError, match=reason):
        measured(library, changed(tmp_path, old, new))


def test_named_cell_of_several(library, tmp_path):
    path = changed(tmp_path, "* Flat", ".subckt other A B\nC0 A B 1f\n.ends other\n* Flat")
    assert nodes.measure_nodes(path, "tt", library=library, cell="biquad")["BP"].total == pytest.approx(485 * FF, rel=1e-9)
    with pytest.raises(NodeError, match="no subcircuit ota1"):
        nodes.measure_nodes(path, "tt", library=library, cell="ota1")


def test_unknown_corner_and_node_fail(library):
    with pytest.raises(NodeError, match="corner 'ss'"):
        nodes.measure_nodes(FILTER, "ss", library=library)
    with pytest.raises(NodeError, match="must be some of"):
        nodes.measure_nodes(FILTER, "tt", ["XP"], library=library)


# COMMAND LINE
def test_command_prints_each_node(capsys):
    assert nodes.main([str(FILTER), "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    for line in ("total = 410.00 + 100.00 x 300.00 / (100.00 + 300.00) = 485.00 fF",
                 "total = 220.00 + 150.00 x 75.00 / (150.00 + 75.00) = 270.00 fF",
                 "total = 5.00 + 150.00 x 150.00 / (150.00 + 150.00) = 80.00 fF"):
        assert line in out


def test_command_fails_on_a_missing_wire(tmp_path, capsys):
    path = tmp_path / "ota.spice"
    path.write_text(".subckt ota OUTP OUTN VSS\nC0 OUTP VSS 1f\nC1 OUTN VSS 1f\n.ends ota\n")
    assert nodes.main([str(path), "--node", "BP"]) == 2
    assert "no element touches net BPP" in capsys.readouterr().err
    assert nodes.main([str(path), "--node", "LP"]) == 0
