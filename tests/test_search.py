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
