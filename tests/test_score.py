from tidegen.score import draw


def test_draw_is_fixed_by_its_seed():
    first, _ = draw(3, 6)
    second, _ = draw(3, 6)
    assert [repr(cell) for cell in first] == [repr(cell) for cell in second]
    assert [repr(cell) for cell in draw(4, 6)[0]] != [repr(cell) for cell in first]


def test_refused_sizes_are_counted_apart():
    cells, refused = draw(6, 30)
    assert len(cells) + len(refused) == 30
    assert all("LU.2, LU.3" in reason for _, reason in refused)


def test_draw_holds_every_ring_option():
    for seed in (1, 13, 1224):
        cells, _ = draw(seed, 40)
        assert {cell.ring for cell in cells} == {"ptap", "ntap", "none"}
