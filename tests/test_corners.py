import re
from pathlib import Path

import pytest

from tidegen.design.corners import CORNERS, corner, corner_cards, header, mim_capacitance, mim_terms
from tidegen.design.pelgrom import run_ngspice
from tidegen.tech.sky130 import KitError

SIZE = 9.6


def test_corner_levels(library):
    cards = "\n".join(corner_cards(library, "ss_hot"))
    assert "parameters_fet_ss.spice" in cards
    assert "parameters_cap_high.spice" in cards and "parameters_res_high.spice" in cards
    assert "res_high__cap_high.spice" in cards and "_nom.spice" not in cards and "typical" not in cards
    assert "parameters_cap_low.spice" in "\n".join(corner_cards(library, "ff_cold"))
    assert header(library, "ff_cold")[-2:] == [".temp -40", ".param vdd=1.98"]
    with pytest.raises(ValueError, match="nokit"):
        corner("nokit")


def test_mim_corner_moves_a_small_unit_more_than_its_area_term(library):
    tt, high, low = (mim_capacitance(mim_terms(library, name), SIZE, SIZE) for name in ("tt", "ss_hot", "ff_cold"))
    assert tt == pytest.approx(2e-15 * (SIZE + 0.15) ** 2)
    assert high / tt - 1 == pytest.approx(0.137, abs=0.001)
    assert low / tt - 1 == pytest.approx(-0.128, abs=0.001)


def test_mim_capacitance_against_the_kit_in_ngspice(library, tmp_path):
    """A second simulation: the current of one unit at 1 MHz, at every corner."""
    for name in CORNERS:
        deck = ["MIM unit at one corner", *header(library, name),
                f"Xc top 0 sky130_fd_pr__cap_mim_m3_1 w={SIZE} l={SIZE}", "Vac top 0 dc 0 ac 1",
                ".ac lin 1 1meg 1meg", ".control", "set num_threads=1", "run",
                "let farad = abs(imag(i(vac)))/(2*pi*1e6)", "print farad", ".endc", ".end"]
        log = run_ngspice("\n".join(deck) + "\n", tmp_path / name)
        simulated = float(re.search(r"(?m)^farad\s*=\s*(\S+)", log)[1])
        assert simulated == pytest.approx(mim_capacitance(mim_terms(library, name), SIZE, SIZE), rel=1e-3), name


def fake_library(folder: Path, capacitor: str) -> Path:
    (folder / "continuous").mkdir(parents=True)
    (folder / "rescap").mkdir()
    for level in ("nom", "high", "low"):
        (folder / "continuous" / f"parameters_res_{level}.spice").write_text("* resistors\n")
        (folder / "continuous" / f"parameters_cap_{level}.spice").write_text(capacitor)
    for level in ("typical", "high", "low"):
        for tail in ("", "__lin"):
            (folder / "rescap" / f"res_{level}__cap_{level}{tail}.spice").write_text("* rescap\n")
    sections = []
    for process in ("tt", "ss", "ff"):
        sections += [f".lib {process}", ".param corner_factor=1", ".include continuous/parameters_res_nom.spice",
                     ".include continuous/parameters_cap_nom.spice", ".include rescap/res_typical__cap_typical.spice",
                     ".include rescap/res_typical__cap_typical__lin.spice", f".endl {process}"]
    (folder / "lib.spice").write_text("\n".join(sections) + "\n")
    return folder / "lib.spice"


def test_garbled_capacitor_terms_fail(tmp_path):
    good = ".param sw_cap_mim_ca = {2e-15+corner_factor*1e-16}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n"
    assert mim_terms(fake_library(tmp_path / "good", good), "tt").area == pytest.approx(2.1e-15)

    for case, text in {"missing": ".param sw_cap_mim_ca = {2e-15}\n",
                       "twice": good + ".param sw_cap_mim_dw = {1e-7}\n",
                       "garbled": ".param sw_cap_mim_ca = {2e-15+oops}\n.param sw_cap_mim_dw = {1.5e-07}\n",
                       "absurd": ".param sw_cap_mim_ca = {2}\n.param sw_cap_mim_dw = {1.5e-07}\n"}.items():
        with pytest.raises(KitError):
            mim_terms(fake_library(tmp_path / case, text), "tt")


def test_missing_corner_file_fails(tmp_path):
    library = fake_library(tmp_path, ".param sw_cap_mim_ca = {2e-15}\n.param sw_cap_mim_dw = {1.5e-07}\n")
    (tmp_path / "rescap" / "res_high__cap_high__lin.spice").unlink()
    with pytest.raises(KitError, match="res_high__cap_high__lin.spice is missing"):
        corner_cards(library, "ss_hot")
