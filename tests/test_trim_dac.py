import re
from pathlib import Path

import pytest

from tidegen.blocks import trim_dac
from tidegen.blocks.trim_dac import TrimDac, bits_of
from tidegen.cells.reference import REFERENCE
from tidegen.design import kept
from tidegen.design.pelgrom import run_ngspice, section_cards
from tidegen.geometry.array import far_from_taps

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dac"
DAC = REFERENCE["trim_dac"]
SIZING = kept.read()
FIX_VOLTAGE = 0.75          # where the PMOS diode of OTA 2 sits, as in the bench


def nets(name: str) -> dict[str, str]:
    return next(part.nets for part in DAC.table if part.name == name)


# PORTS AND CONNECTION TABLE
def test_ports():
    assert DAC.ports == ("IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "NB", "FIX1", "FIX2", "VDD", "VSS")


def test_every_port_of_every_part_is_connected_and_no_inner_net_floats():
    seen: dict[str, int] = {}
    for part in DAC.table:
        assert set(part.nets) == set(part.cell.ports), part.name
        for net in part.nets.values():
            seen[net] = seen.get(net, 0) + 1
    inner = {net: count for net, count in seen.items() if net not in DAC.ports}
    assert inner and all(count >= 2 for count in inner.values()), inner


def test_every_bit_group_sits_behind_its_own_switch_in_order():
    assert DAC.cells["bits"].ratios == (1, 2, 4, 8, 16)
    assert nets("bits")["G"] == "IREF"
    for bit in range(5):
        group = nets("bits")[f"D{bit + 1}"]
        switch = nets(f"switch{bit}")
        assert switch == dict(D="SUM", G=f"TRIM{bit}", S=group, B="VSS")
    groups = [nets("bits")[f"D{bit + 1}"] for bit in range(5)]
    assert len(set(groups)) == 5


def test_the_fixed_cells_sit_behind_a_switch_that_is_always_on():
    assert nets("reference") == dict(G="IREF", D2="CB", S="VSS", B="VSS")
    assert nets("switch_base") == dict(D="SUM", G="VDD", S="CB", B="VSS")


def test_nb_takes_the_whole_sum_of_the_sum_diode():
    assert DAC.cells["sum"].ratios == (8, 8)
    assert nets("sum") == dict(G="SUM", D2="NB", S="VDD", B="VDD")


def test_every_switch_has_a_finger_for_each_cell_behind_it():
    assert DAC.cells[f"switch{SIZING.base}"].fingers == SIZING.base
    for bit in range(5):
        switch = next(part.cell for part in DAC.table if part.name == f"switch{bit}")
        assert switch.fingers == 2 ** bit


def test_the_fix_sinks_are_tail_units_on_nb():
    sinks = DAC.cells["sinks"]
    tail = SIZING.parts["tail"]
    assert sinks.ratios == (2, 2) and not sinks.diode
    assert (sinks.device, float(sinks.width), float(sinks.length), sinks.fingers) == (tail.model, tail.width, tail.length, tail.fingers)
    assert nets("sinks") == dict(G="NB", D1="FIX1", D2="FIX2", S="VSS", B="VSS")


def test_bits_of_a_code():
    assert bits_of(0) == (0, 0, 0, 0, 0)
    assert bits_of(1) == (1, 0, 0, 0, 0)
    assert bits_of(22) == (0, 1, 1, 0, 1)
    assert bits_of(31) == (1, 1, 1, 1, 1)
    for code in (-1, 32, True, 2.5):
        with pytest.raises(ValueError):
            bits_of(code)


# CELL COUNT FROM THE KEPT SIZING
def test_the_iref_diode_holds_the_cells_of_ten_microamps():
    assert DAC.iref_units == 35
    assert DAC.cells["reference"].ratios == (35, SIZING.base)


def test_a_tail_step_that_makes_iref_a_fraction_of_cells_is_refused(monkeypatch):
    case = kept.read(CASES / "fractional_iref.toml")
    monkeypatch.setattr(trim_dac.kept, "read", lambda: case)
    with pytest.raises(ValueError, match=r"36\.3636 DAC cells.*not a whole number"):
        TrimDac(name="dac_fraction")


# LAYOUT
@pytest.mark.parametrize("array", ["reference", "bits", "sum", "sinks"])
def test_the_drawn_arrays_are_common_centroid(array):
    canvas = DAC.cells[array].canvas
    units: dict[str, list] = {}
    for letter, island in canvas.places:
        if letter != "D":
            units.setdefault(letter, []).append(island)
    centre_x = [sum(box.cx for box in boxes) / len(boxes) for boxes in units.values()]
    centre_y = [sum(box.cy for box in boxes) / len(boxes) for boxes in units.values()]
    assert len(units) == len(DAC.cells[array].ratios)
    assert max(centre_x) - min(centre_x) < 1e-6 and max(centre_y) - min(centre_y) < 1e-6, units.keys()


def test_no_diffusion_lies_out_of_reach_of_a_tap():
    assert not far_from_taps(DAC.canvas)
    DAC.check_latchup()


# SCHEMATIC AT TT
CODES = (0, 1, 2, 4, 8, 16, 31)


@pytest.fixture(scope="module")
def operating_points(library, tmp_path_factory):
    """NB and FIX currents (A) of the schematic at tt at each code, NB into four tail-unit diodes, one for each OTA, and
    FIX held at 0.75 V."""
    tail = SIZING.parts["tail"]
    unit = f"sky130_fd_pr__nfet_01v8 w={tail.width} l={tail.length}"
    lines = ["Trim DAC at tt", *section_cards(library, "tt"), DAC.spice(), "Vdd vdd 0 1.8", "Iref vdd iref 10u"]
    lines += [f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)]
    lines += [f"Xdac iref {' '.join(f'trim{bit}' for bit in range(5))} dnb fix1 fix2 vdd 0 trim_dac", "Vnb dnb nb 0"]
    lines += [f"Xbias{ota} nb nb 0 0 {unit}" for ota in range(1, 5)]
    lines += [f"Vfix1 fix1 0 {FIX_VOLTAGE}", f"Vfix2 fix2 0 {FIX_VOLTAGE}", ".control", "set num_threads=1"]
    for code in CODES:
        lines += [f"alter @vtrim{bit}[dc] = {1.8 * level}" for bit, level in enumerate(bits_of(code))]
        lines += ["op", f"echo \"code{code}_nb = $&i(vnb)\"",
                  *(f"echo \"code{code}_fix{ota} = $&i(vfix{ota})\"" for ota in (1, 2))]
    lines += [".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", tmp_path_factory.mktemp("trim_dac_op"))
    found = {name: float(value) for name, value in re.findall(r"(?m)^(code\d+_\w+) = (\S+)$", log)}
    assert len(found) == 3 * len(CODES)
    return found


@pytest.mark.parametrize("code", [0, 16, 31])
def test_nb_carries_a_sixteenth_of_the_tail_for_each_ota(operating_points, code):
    assert operating_points[f"code{code}_nb"] == pytest.approx(4 * SIZING.tail(code) / 16, rel=0.02)


@pytest.mark.parametrize("code", [0, 16, 31])
def test_each_fix_sink_draws_an_eighth_of_the_tail(operating_points, code):
    # A source's current is negative where the circuit draws current out of its positive node
    for ota in (1, 2):
        assert -operating_points[f"code{code}_fix{ota}"] == pytest.approx(SIZING.tail(code) / 8, rel=0.05), ota


@pytest.mark.parametrize("bit", range(5))
def test_each_trim_bit_adds_its_weight(operating_points, bit):
    added = operating_points[f"code{2 ** bit}_nb"] - operating_points["code0_nb"]
    assert added == pytest.approx(2 ** bit * SIZING.tail_step / 4, rel=0.05)
