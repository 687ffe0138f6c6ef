from functools import cache

import pytest
from pydantic import ValidationError

from tidegen.primitives.mim_array import MimArray
from tidegen.primitives.mirror_array import MirrorArray
from tidegen.score import KINDS, choices, draw, reason_of, tally
from tidegen.units import ParameterError

SEEDS = (1, 13)


@cache
def drawn(seed: int, count: int = 40):
    return draw(seed, count)


def test_draw_is_fixed_by_its_seed():
    first, refused = draw(3, 6)
    second, again = draw(3, 6)
    assert [repr(cell) for cell in first] == [repr(cell) for cell in second]
    assert refused == again
    assert choices(3, 6) == choices(3, 6)
    assert [repr(cell) for cell in draw(4, 6)[0]] != [repr(cell) for cell in first]


@pytest.mark.parametrize("seed", SEEDS)
def test_refused_draws_are_counted_apart(seed):
    cells, refused = drawn(seed)
    assert len(cells) + len(refused) == 40
    assert {cell.name for cell in cells}.isdisjoint(item.name for item in refused)

    # Each refusal is the message that its constructor gives when called again
    arguments = {given["name"]: (kind, given) for kind, given in choices(seed, 40)}
    for item in refused:
        kind, given = arguments[item.name]
        assert item.kind == kind.__name__
        assert item.reason.strip()
        with pytest.raises((ParameterError, ValidationError)) as caught:
            kind(**given)
        assert item.reason in str(caught.value)


def test_an_error_that_is_no_refusal_is_raised_again():
    with pytest.raises(ValidationError) as caught:
        MimArray(name="probe", ratios=(1, 2), units=2)
    with pytest.raises(ValidationError):
        reason_of(caught.value)


def test_refusals_across_the_seeds_are_of_several_kinds():
    kinds = {item.kind for seed in SEEDS for item in drawn(seed)[1]}
    assert len(kinds) >= 2, kinds


@pytest.mark.parametrize("seed", SEEDS)
def test_draw_holds_every_kind_and_option(seed):
    cells, _ = drawn(seed)
    assert {type(cell) for cell in cells} == set(KINDS)
    assert {cell.ring for cell in cells if not isinstance(cell, MimArray)} == {"ptap", "ntap", "none"}
    mirrors = [cell for cell in cells if isinstance(cell, MirrorArray)]
    assert {cell.placement for cell in mirrors} == {"common_centroid", "interdigitated"}
    assert any(cell.drawn_pattern.count("/") > 0 for cell in mirrors)


def test_tally_adds_up_to_the_draw():
    cells, refused = drawn(13)
    rows = [line.split() for line in tally(cells, refused)[1:]]
    kinds = [row for row in rows if row[0] != "ring"]
    rings = [row for row in rows if row[0] == "ring"]
    assert [row[0] for row in kinds] == [kind.__name__ for kind in KINDS]
    assert sum(int(row[1]) for row in kinds) == len(cells)
    assert sum(int(row[2]) for row in kinds) == len(refused)
    assert [row[1] for row in rings] == ["ptap", "ntap", "none"]
    assert sum(int(row[2]) for row in rings) == sum(not isinstance(cell, MimArray) for cell in cells)
    assert sum(int(row[3]) for row in rings) == sum(item.kind != "MimArray" for item in refused)
