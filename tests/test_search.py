import pytest

from ebedge import search


@pytest.mark.parametrize("edge", [123.4e-6, 480e-6, 999e-6])
def test_bisection_finds_known_threshold(edge):
    calls = []

    def test(value):
        calls.append(value)
        return value >= edge

    low, high = search.threshold(test, 10e-6, 1000e-6, 12)
    assert low < edge <= high
    assert high - low == pytest.approx(990e-6 / 2**12)
    assert len(calls) == 14


def test_bisection_refuses_a_bad_bracket():
    with pytest.raises(search.Unbracketed, match="lower bound") as low:
        search.threshold(lambda value: True, 0, 1, 4)
    with pytest.raises(search.Unbracketed, match="upper bound") as high:
        search.threshold(lambda value: False, 0, 1, 4)
    assert (low.value.side, high.value.side) == ("low", "high")


GRID = [12.5e-6 * 2**octave for octave in range(9)]


@pytest.mark.parametrize("edge, start", [(300e-6, 5), (300e-6, 0), (300e-6, 8), (20e-6, 5), (3000e-6, 5)])
def test_bracket_on_the_grid_from_either_side(edge, start):
    calls = []

    def test(value):
        calls.append(value)
        return value >= edge

    low, high = search.bracket(test, GRID, start)
    assert low < edge <= high and high == 2 * low
    walked_down = GRID[start] >= edge
    assert len(calls) == (start - GRID.index(low) if walked_down else GRID.index(high) - start) + 1


def test_bracket_off_the_grid_names_its_side():
    with pytest.raises(search.Unbracketed, match="lowest") as low:
        search.bracket(lambda value: True, GRID, 5)
    with pytest.raises(search.Unbracketed, match="highest") as high:
        search.bracket(lambda value: False, GRID, 5)
    assert (low.value.side, high.value.side) == ("low", "high")
