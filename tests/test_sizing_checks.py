import math

import pytest

from tidegen.design.sizing import (BRANCHES, CODES, F0, MIN_GAIN, THD_TARGET, Margins, SizingError, Trim, check_distortion,
                                   check_ends, check_gain, check_half_step, check_margins, check_q, check_supply,
                                   saturation_voltage, supply_current)


def trim(corner: str, first: float, ratio: float) -> Trim:
    """f0 rising by a fixed ratio per code from code 0."""
    values = tuple(first * ratio ** code for code in range(CODES))
    return Trim(corner, values, (0.7071,) * CODES)


def reaching(corner: str, bottom: float, top: float) -> Trim:
    """A trim table whose code 0 sits `bottom` below F0 and code 31 `top` beyond it."""
    low, high = F0 * (1 - bottom), F0 * (1 + top)
    return trim(corner, low, (high / low) ** (1 / (CODES - 1)))


# SUPPLY
def test_current_table_of_the_plan():
    # The plan's 223.5 uA at I_T = 28 uA, with I_T/8 more since OTA 1 and OTA 2 steer half of their diode current
    assert supply_current(28e-6) == pytest.approx(223.5e-6 + 28e-6 / 8, abs=1e-12)
    assert [branch.count for branch in BRANCHES] == [6, 2, 2, 2, 2, 1]


def test_supply_at_and_just_past_the_limit():
    check_supply(300.0e-6)
    with pytest.raises(SizingError, match="300.01 uA, over the 300 uA"):
        check_supply(300.01e-6)
    with pytest.raises(SizingError):
        check_supply(math.nan)


# TRIM ENDS
def test_trimmed_code_and_ends():
    table = reaching("tt", 0.30, 0.40)
    assert table.f0[table.code] == pytest.approx(F0, rel=0.02)
    assert table.bottom == pytest.approx(0.30)
    assert table.top == pytest.approx(0.40)


@pytest.mark.parametrize("stage, limit", [("schematic", 0.05), ("extracted", 0.03)])
def test_top_end_just_inside_and_past(stage, limit):
    check_ends({"ss_hot": reaching("ss_hot", 0.3, limit + 0.0001), "ff_cold": reaching("ff_cold", 0.3, 0.3)}, stage)
    with pytest.raises(SizingError, match=r"code 31 at ss_hot .* beyond f0"):
        check_ends({"ss_hot": reaching("ss_hot", 0.3, limit - 0.0001), "ff_cold": reaching("ff_cold", 0.3, 0.3)}, stage)


@pytest.mark.parametrize("stage, limit", [("schematic", 0.05), ("extracted", 0.03)])
def test_bottom_end_just_inside_and_past(stage, limit):
    check_ends({"ss_hot": reaching("ss_hot", 0.3, 0.3), "ff_cold": reaching("ff_cold", limit + 0.0001, 0.3)}, stage)
    with pytest.raises(SizingError, match=r"code 0 at ff_cold .* below f0"):
        check_ends({"ss_hot": reaching("ss_hot", 0.3, 0.3), "ff_cold": reaching("ff_cold", limit - 0.0001, 0.3)}, stage)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_end_in_either_order(order):
    tables = {"a": reaching("a", 0.20, 0.049), "b": reaching("b", 0.20, 0.045)}
    with pytest.raises(SizingError, match=r"code 31 at b .* 4\.50 %"):
        check_ends({name: tables[name] for name in order})

    tables = {"a": reaching("a", 0.049, 0.20), "b": reaching("b", 0.045, 0.20)}
    with pytest.raises(SizingError, match=r"code 0 at b .* 4\.50 %"):
        check_ends({name: tables[name] for name in order})


def test_garbled_trim_tables_fail():
    with pytest.raises(SizingError, match="32 positive f0"):
        Trim("tt", (F0,) * 31, (0.7,) * 31)
    with pytest.raises(SizingError):
        Trim("tt", (math.nan,) + (F0,) * 31, (0.7,) * 32)
    with pytest.raises(SizingError, match="no corner"):
        check_ends({})
    with pytest.raises(ValueError, match="stage"):
        check_ends({"tt": reaching("tt", 0.2, 0.2)}, "layout")


# HALF-STEP
def stepped(corner: str, step: float, code: int) -> Trim:
    """Steps of `step` everywhere, with F0 exactly at `code`."""
    return trim(corner, F0 / (1 + step) ** code, 1 + step)


def test_half_step_just_inside_and_past():
    check_half_step({"ff_cold": stepped("ff_cold", 0.0499, 3), "tt": stepped("tt", 0.02, 14)})
    with pytest.raises(SizingError, match=r"ff_cold's code 3 is 2\.51 %"):
        check_half_step({"ff_cold": stepped("ff_cold", 0.0502, 3), "tt": stepped("tt", 0.02, 14)})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_half_step_in_either_order(order):
    tables = {"a": stepped("a", 0.049, 2), "b": stepped("b", 0.052, 9)}
    with pytest.raises(SizingError, match=r"b's code 9 is 2\.60 %"):
        check_half_step({name: tables[name] for name in order})


def test_half_step_takes_the_wider_step_beside_the_code():
    values = [F0 * 1.02 ** (code - 10) for code in range(CODES)]
    values[11] = values[10] * 1.06                      # only the step above code 10 is wide
    values[12:] = [values[11] * 1.02 ** (code - 11) for code in range(12, CODES)]
    table = Trim("tt", tuple(values), (0.7,) * CODES)
    assert table.code == 10
    assert table.half_step == pytest.approx(0.03)


def test_equally_near_codes_take_the_lower():
    values = [F0 * 1.03 ** (code - 10) for code in range(CODES)]
    values[10], values[11] = F0 * 0.99, F0 * 1.01
    values[11:] = [F0 * 1.01 * 1.03 ** (code - 11) for code in range(11, CODES)]
    assert Trim("tt", tuple(values), (0.7,) * CODES).code == 10


# MARGINS
def margin(corner: str, tail: float, load: float = 0.3) -> Margins:
    return Margins(corner, 31, 0.2, tail, 0.1, 0.1, load, 0.99)


def test_margin_just_under_zero_fails():
    check_margins([margin("tt", 0.0001), margin("ss_hot", 0.05)])
    with pytest.raises(SizingError, match=r"tail VDS margin at ss_hot, code 31, is -0\.1 mV"):
        check_margins([margin("tt", 0.05), margin("ss_hot", -0.0001)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_margin_in_either_order(order):
    margins = [margin("tt", 0.02, load=-0.01), margin("ss_hot", -0.005)]
    with pytest.raises(SizingError, match="load VDS margin at tt"):
        check_margins([margins[index] for index in order])
    with pytest.raises(SizingError, match="no margins"):
        check_margins([])


def test_saturation_voltage_takes_the_larger_term():
    assert saturation_voltage(10.0, 27.0) == pytest.approx(0.2)
    assert saturation_voltage(25.0, 125.0) == pytest.approx(4 * 0.0343, rel=0.01)


# Q, DISTORTION AND GAIN
def test_q_just_inside_and_past_each_end():
    low, high = 0.6222 * 1.03, 0.7918 * 0.97
    check_q({"tt": 0.707, "ss_hot": low + 1e-4, "ff_cold": high - 1e-4})
    with pytest.raises(SizingError, match=r"Q at ff_cold is 0\.76"):
        check_q({"tt": 0.707, "ss_hot": low + 1e-4, "ff_cold": high + 1e-4})
    with pytest.raises(SizingError, match=r"Q at ss_hot is 0\.64"):
        check_q({"tt": 0.707, "ss_hot": low - 1e-4, "ff_cold": high - 1e-4})
    with pytest.raises(SizingError, match="no corner"):
        check_q({})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_q_in_either_order(order):
    values = {"a": 0.780, "b": 0.790}
    with pytest.raises(SizingError, match="Q at b is 0.7900"):
        check_q({name: values[name] for name in order})


def test_distortion_just_inside_and_past_the_target():
    check_distortion({"tt": -50.0, "ff_cold": THD_TARGET - 0.01})
    with pytest.raises(SizingError, match=r"THD at ff_cold is -42\.9 dB"):
        check_distortion({"tt": -50.0, "ff_cold": THD_TARGET + 0.1})
    with pytest.raises(SizingError):
        check_distortion({"tt": math.nan})
    with pytest.raises(SizingError, match="no corner"):
        check_distortion({})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_distortion_in_either_order(order):
    values = {"a": -42.5, "b": -41.0}
    with pytest.raises(SizingError, match="THD at b is -41.0 dB"):
        check_distortion({name: values[name] for name in order})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_gain_just_under_the_limit_in_either_order(order):
    values = {"a": 40.0, "b": MIN_GAIN - 0.01}
    with pytest.raises(SizingError, match="DC gain at b falls to 34.0"):
        check_gain({name: values[name] for name in order})
    check_gain({"a": 40.0, "b": MIN_GAIN})


def test_q_not_a_number_fails():
    with pytest.raises(SizingError, match="Q at tt is nan"):
        check_q({"tt": math.nan, "ss_hot": 0.7})
