import re

import pytest

from tidegen.blocks.block import Block
from tidegen.blocks.ota import FIXED_SHARE, Ota
from tidegen.cells.reference import REFERENCE
from tidegen.design import kept
from tidegen.design.pelgrom import run_ngspice, section_cards
from tidegen.geometry.canvas import Canvas
from tidegen.units import ParameterError

ONE, TWO = REFERENCE["ota1"], REFERENCE["ota2"]
VCM = 0.9


def test_ports_of_both_forms():
    assert ONE.ports == ("INP", "INN", "OUTP", "OUTN", "VCM", "NB", "VDD", "VSS")
    assert TWO.ports == ("INP1", "INN1", "INP2", "INN2", "OUTP", "OUTN", "VCM", "NB", "FIX", "VDD", "VSS")


def test_every_port_of_every_part_is_connected():
    for ota in (ONE, TWO):
        for part in ota.table:
            assert set(part.nets) == set(part.cell.ports), part.name


def test_the_two_pair_form_shares_loads_and_cmfb():
    nets = {part.name: part.nets for part in TWO.table}
    assert nets["pair1"]["DA"] == nets["pair2"]["DA"] == "OUTN"
    assert nets["pair1"]["S"] != nets["pair2"]["S"]
    assert nets["loads"]["G"] == nets["cmfb1"]["DB"] == nets["cmfb2"]["DB"] == "FIX"
    units = dict(zip(("diode", "left", "right"), TWO.cells["loads"].ratios))
    assert units == {"diode": 2, "left": 8, "right": 8}
    assert TWO.cells["tails"].ratios == (1, 16, 16, 2, 2)
    assert ONE.cells["tails"].ratios == (1, 16, 2, 2)


def test_the_subcircuit_places_each_part_once_and_names_parts_by_block():
    text = TWO.spice()
    for cell in ("ota2_tails", "ota2_pair", "ota2_cmfb", "ota2_loads", "ota2_cc"):
        assert len(re.findall(rf"(?m)^\.subckt {cell} ", text)) == 1
    assert text.rstrip().endswith(".ends ota2")


def test_only_the_block_names_its_nets_in_the_layout():
    layout = ONE.layout()
    top = layout.top_cell()
    assert top.name == "ota1"
    texts = {}
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    texts.setdefault(cell.name, set()).add(shape.text.string)
    assert texts == {"ota1": set(ONE.ports)}


def test_a_block_with_diffusion_out_of_reach_of_every_tap_is_refused():
    class Far(Block):
        name = "far"

        @property
        def canvas(self):
            canvas = Canvas()
            canvas.rect("diff", 0.0, 0.0, 1.0, 1.0)
            canvas.rect("tap", 20.0, 0.0, 21.0, 1.0)
            canvas.rect("licon", 20.4, 0.4, 20.57, 0.57)
            return canvas

    with pytest.raises(ParameterError, match="from every tap contact"):
        Far().check_latchup()


def test_an_unknown_keyword_is_refused():
    with pytest.raises(ValueError, match="no field .pair."):
        Ota(name="ota9", pair=2)


# POLARITY
def currents(library, tmp_path, ota, outputs, difference):
    """Currents into the held outputs of the schematic at tt and code 16, inputs at VCM plus and minus half the difference."""
    sizing = kept.read()
    tail = sizing.tail(16)
    nets = {"INP": VCM + difference / 2, "INN": VCM - difference / 2, "INP1": VCM + difference / 2, "INN1": VCM - difference / 2,
            "INP2": VCM, "INN2": VCM}
    lines = ["OTA polarity", *section_cards(library, "tt"), ota.spice(), "Vdd vdd 0 1.8", f"Vcm vcm 0 {VCM}",
             f"Inb vdd nb {tail / 16}", f"Vop outp 0 {outputs}", f"Von outn 0 {outputs}"]
    for net in ota.ports:
        if net in nets:
            lines.append(f"V{net.lower()} {net.lower()} 0 {nets[net]}")
    if "FIX" in ota.ports:
        lines.append(f"Ifix fix 0 {FIXED_SHARE * tail}")
    lines.append(f"Xdut {' '.join(net.lower() for net in ota.ports).replace('vss', '0')} {ota.name}")
    lines += [".control", "set num_threads=1", "op", "print i(vop) i(von)", ".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", tmp_path)
    found = dict(re.findall(r"i\((v\w+)\) = (\S+)", log))
    return float(found["vop"]), float(found["von"])


@pytest.mark.parametrize("ota", [ONE, TWO], ids=["ota1", "ota2"])
def test_a_rise_of_the_positive_input_drives_current_into_outp(library, tmp_path, ota):
    # A source's current is positive where the circuit pushes current into its positive node
    step = 0.01
    into_p, into_n = currents(library, tmp_path, ota, VCM, step)
    base_p, base_n = currents(library, tmp_path / "zero", ota, VCM, 0.0)
    g = ((into_p - base_p) - (into_n - base_n)) / 2 / step
    assert g == pytest.approx(kept.read().g["tt"], rel=0.25)


@pytest.mark.parametrize("ota", [ONE, TWO], ids=["ota1", "ota2"])
def test_the_cmfb_pulls_a_high_output_down_and_a_low_one_up(library, tmp_path, ota):
    high_p, high_n = currents(library, tmp_path / "high", ota, VCM + 0.05, 0.0)
    low_p, low_n = currents(library, tmp_path / "low", ota, VCM - 0.05, 0.0)
    assert high_p < 0 and high_n < 0
    assert low_p > 0 and low_n > 0
