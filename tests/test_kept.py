from pathlib import Path

import pytest

from tidegen.design import kept

CASES = Path(__file__).resolve().parent / "cases" / "kept"


def test_good_file_reads():
    read = kept.read(CASES / "good.toml")
    assert read.base == 15
    assert read.tail_step == pytest.approx(909.091e-9)
    assert read.tail(16) == pytest.approx(31 * 909.091e-9)
    assert read.c1 == pytest.approx(0.866e-12)
    assert read.g == pytest.approx({"tt": 107.3e-6, "ss_hot": 91.2e-6, "ff_cold": 122.6e-6})
    assert read.noise["ota2_ss_hot"] == pytest.approx(375.1e-6)
    assert len(read.noise) == 6
    assert read.output["ota1_tt"] == pytest.approx(173.07e-15)
    assert read.output["ota2_ff_cold"] == pytest.approx(137.29e-15)
    assert len(read.output) == 6
    assert read.parts["load"] == kept.Part("pfet_01v8", 4.5, 1.0, 2, 1)
    assert read.parts["cmfb"] == kept.Part("nfet_01v8", 0.75, 1.0, 1, 4)
    assert (read.mim_unit, read.c1_units, read.c2_units) == (8.015, 6, 18)
    assert read.tail_node["ss_hot_code31"] == pytest.approx(0.1653)
    assert read.delivered["ff_cold_code0"] == pytest.approx(0.9073)
    assert len(read.tail_node) == len(read.delivered) == 6


def test_compensation_by_pair_count():
    read = kept.read(CASES / "good.toml")
    one, two = read.compensation_for(1), read.compensation_for(2)
    assert one == (2, 4.85, pytest.approx(100e-15))
    assert two == (2, 3.385, pytest.approx(49.98e-15))
    assert (one.units, one.size, one.capacitance) == (2, 4.85, pytest.approx(100e-15))


@pytest.mark.parametrize("pairs", [0, 3])
def test_compensation_for_other_pair_counts_fails(pairs):
    with pytest.raises(kept.KeptError, match=f"1 or 2 input pairs, not {pairs}"):
        kept.read(CASES / "good.toml").compensation_for(pairs)


def test_missing_file_fails(tmp_path):
    with pytest.raises(kept.KeptError, match="FileNotFoundError"):
        kept.read(tmp_path / "sizing.toml")


@pytest.mark.parametrize("case, message", [
    ("missing_key", "ota2_unit_um"),
    ("missing_corner", "ss_hot"),
    ("garbled_width", r"part.tail.width = '4.6 um' is not a positive number"),
    ("fractional_base", "base = 15.5 is not a whole number"),
    ("boolean_fingers", "part.load.fingers = True is not a whole number"),
    ("not_finite", "compensation.ota1_ff = nan"),
    ("unknown_model", "pfet_g5v0d10v5"),
    ("unknown_noise_key", "ota3_tt"),
    ("not_toml", "TOMLDecodeError"),
    ("flat_compensation", "KeyError: 'compensation'"),
    ("unknown_compensation_key", "ota3_units"),
    ("no_compensation_units", "compensation.ota2_units = 0 is not a whole number"),
    ("missing_output_corner", "ota2_ff_cold"),
    ("garbled_output", "output_ff.ota1_tt = '173.07 fF' is not a positive number"),
    ("negative_output", "output_ff.ota2_ss_hot = -164.77 is not a positive number"),
    ("missing_tail_node", "ss_hot_code31"),
    ("garbled_delivered", "tail_delivered.tt_code31 = '0.8961' is not a positive number"),
    ("fractional_c2_units", "c2_units = 18.5 is not a whole number"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(kept.KeptError, match=message):
        kept.read(CASES / f"{case}.toml")
