from pathlib import Path

import pytest

from tidegen.design import kept

CASES = Path(__file__).resolve().parent / "cases" / "kept"


def test_good_file_reads():
    read = kept.read(CASES / "good.toml")
    assert read.base == 15
    assert read.tail_step == pytest.approx(909.091e-9)
    assert read.tail(16) == pytest.approx(31 * 909.091e-9)
    assert read.compensation_units == 2
    assert read.compensation_size == 4.85
    assert read.compensation == pytest.approx(100e-15)
    assert read.c1 == pytest.approx(0.866e-12)
    assert read.g == pytest.approx({"tt": 107.3e-6, "ss_hot": 91.2e-6, "ff_cold": 122.6e-6})
    assert read.noise["ota2_ss_hot"] == pytest.approx(375.1e-6)
    assert len(read.noise) == 6
    assert read.parts["load"] == kept.Part("pfet_01v8", 4.5, 1.0, 2, 1)
    assert read.parts["cmfb"] == kept.Part("nfet_01v8", 0.75, 1.0, 1, 4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(kept.KeptError, match="FileNotFoundError"):
        kept.read(tmp_path / "sizing.toml")


@pytest.mark.parametrize("case, message", [
    ("missing_key", "compensation_unit_um"),
    ("missing_corner", "ss_hot"),
    ("garbled_width", r"part.tail.width = '4.6 um' is not a positive number"),
    ("fractional_base", "base = 15.5 is not a whole number"),
    ("boolean_fingers", "part.load.fingers = True is not a whole number"),
    ("not_finite", "compensation_ff = nan"),
    ("unknown_model", "pfet_g5v0d10v5"),
    ("unknown_noise_key", "ota3_tt"),
    ("not_toml", "TOMLDecodeError"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(kept.KeptError, match=message):
        kept.read(CASES / f"{case}.toml")
