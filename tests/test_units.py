import pytest

from tidegen.units import Micrometres, ParameterError, echo, nm, on_grid, parse_length, snap, snap_down, snap_up, um


# CONSTRUCTORS
def test_um_keeps_the_value_in_micrometres():
    length = um(0.425)
    assert isinstance(length, Micrometres)
    assert float(length) == 0.425
    assert length.nm == 425
    assert str(length) == "0.425 um"


def test_nm_converts_to_micrometres():
    length = nm(425)
    assert isinstance(length, Micrometres)
    assert float(length) == pytest.approx(0.425, abs=1e-12)
    assert length.nm == 425
    assert nm(155).nm == um(0.155).nm


# PARSING
@pytest.mark.parametrize(
    "text, expected",
    [
        ("0.425um", 0.425),
        ("425nm", 0.425),
        ("425.0nm", 0.425),
        ("0.1um", 0.1),
        ("2um", 2.0),
        ("100um", 100.0),
    ],
)
def test_text_with_unit_is_accepted(text, expected):
    length = parse_length(text)
    assert isinstance(length, Micrometres)
    assert float(length) == pytest.approx(expected, abs=1e-12)


def test_micrometres_pass_through_unchanged():
    length = um(1.5)
    assert parse_length(length) is length


@pytest.mark.parametrize("value", [0.425, 1, 0, True])
def test_bare_number_is_refused(value):
    with pytest.raises(ParameterError) as refused:
        parse_length(value)
    assert "no unit" in str(refused.value)
    assert repr(value) in str(refused.value)


@pytest.mark.parametrize("text", ["0.425", "425"])
def test_bare_number_as_text_is_refused(text):
    with pytest.raises(ParameterError) as refused:
        parse_length(text)
    assert repr(text) in str(refused.value)
    assert "not a length" in str(refused.value)


@pytest.mark.parametrize("text", ["", "um", "0.4x5um", "0.425mm", "0.425umm", "um0.425", "0.425 u m", "1..2um", "abc", "0.425/um",
                                  "0.425 um", "  0.425um ", "0.425u", "425 nm", "425n", "1e-1um", "+2um", "2um\n", "\uff12um"])
def test_garbled_text_is_refused(text):
    with pytest.raises(ParameterError) as refused:
        parse_length(text)
    assert repr(text) in str(refused.value)


def test_missing_value_is_refused():
    with pytest.raises(ParameterError):
        parse_length(None)


# ECHO
def test_echo_keeps_text_of_40_characters_whole():
    assert echo("a" * 40) == repr("a" * 40)


def test_echo_cuts_text_of_41_characters():
    assert echo("a" * 41) == repr("a" * 40) + "... (41 characters)"


def test_echo_cuts_a_long_tuple():
    text = echo(tuple(range(100)))
    assert text.startswith("(0, 1, 2, ") and text.endswith(f"... ({len(repr(tuple(range(100))))} characters)")
    assert len(text) < 70


# GRID
@pytest.mark.parametrize("value", [0.0, 0.005, 0.425, 0.155, 0.42, 100.0, 100.005, -0.425, 0.1 + 0.2])
def test_on_grid_accepts_grid_points(value):
    assert on_grid(value)


@pytest.mark.parametrize("value", [0.1275, 0.4251, 0.152, 0.001, 0.0025, -0.1275, 100.0001])
def test_on_grid_refuses_points_between(value):
    assert not on_grid(value)


def test_half_step_snaps_onto_the_grid():
    # W = 0.425 um centres a 0.17 um licon at 0.1275 um
    assert snap_down(0.1275) == pytest.approx(0.125, abs=1e-12)
    assert snap_up(0.1275) == pytest.approx(0.13, abs=1e-12)
    nearest = snap(0.1275)
    assert on_grid(nearest)
    assert abs(nearest - 0.1275) <= 0.0025 + 1e-12


@pytest.mark.parametrize("value", [0.0, 0.425, 0.155, 0.42, 100.0, -0.425, 0.1 + 0.2, 0.155 * 3])
def test_grid_points_stay_put(value):
    for rounding in (snap, snap_down, snap_up):
        result = rounding(value)
        assert on_grid(result)
        assert result == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("value", [0.1251, 0.1274, 0.1276, 0.1299, 0.4251, 0.152])
def test_snap_directions(value):
    low, high = snap_down(value), snap_up(value)
    assert on_grid(low) and on_grid(high)
    assert low < value < high
    assert high - low == pytest.approx(0.005, abs=1e-12)
    assert snap(value) == pytest.approx(low if value - low < high - value else high, abs=1e-12)


def test_snap_directions_below_zero():
    assert snap_down(-0.1275) == pytest.approx(-0.13, abs=1e-12)
    assert snap_up(-0.1275) == pytest.approx(-0.125, abs=1e-12)
    assert on_grid(snap(-0.1275))
