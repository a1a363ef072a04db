import csv

import pytest

from ebedge import flip_map, sensitivity, spice
from test_sensitivity import VDD, quiet


def fake(charges, calls=None):
    """Case c upsets its node once I0 (tf - 5 ps) reaches charges[c]."""
    cases = {(case.side, case.node): case for case in flip_map.CASES}

    def simulate(params):
        struck = [name for name, value in params.items() if name.startswith("i0") and value]
        assert len(struck) == 1 and params["edge"] == 0
        case, peak = cases[struck[0][2], struck[0][4:]], params[struck[0]]
        if calls is not None:
            calls.append((params["tf"], peak))
        found = quiet(case)
        if peak * (params["tf"] - 5e-12) >= charges[case]:
            upset = 0.0 if case.side == "n" else VDD
            found[f"{case.node}_{'low' if case.side == 'n' else 'high'}"] = upset
            found[f"{case.node}_end"] = upset
        return found

    return simulate


def test_cases_are_the_weakest_static_nodes_of_both_sides():
    assert {(case.side, case.node) for case in flip_map.CASES} == {(side, node) for side in "np" for node in ("a466", "d3")}
    assert all(not case.edge for case in flip_map.CASES)


@pytest.mark.parametrize("fall_ps", flip_map.FALLS_PS)
def test_known_flip_at_every_fall_time(fall_ps):
    charges = {case: 7.3e-15 for case in flip_map.CASES}
    trials = sensitivity.Trials(fake(charges), VDD, fall_ps * 1e-12)
    answer = 7.3e-15 / ((fall_ps - 5) * 1e-12)
    for case in flip_map.CASES:
        flip = flip_map.flip_i0(trials, case, fall_ps)
        assert answer <= flip < answer * 1.02


def test_fall_time_reaches_the_deck():
    calls = []
    case = flip_map.CASES[0]
    trials = sensitivity.Trials(fake({case: 8e-15}, calls), VDD, 60e-12)
    flip_map.flip_i0(trials, case, 60)
    assert {fall for fall, _ in calls} == {60e-12}
    # the start at tf 60 ps is 200 uA, which the 145 uA answer lies below
    assert calls[0][1] == 200e-6 and len(calls) == 2 + flip_map.STEPS


def test_no_flip_on_the_grid_fails():
    case = flip_map.CASES[0]
    trials = sensitivity.Trials(fake({case: 1.0}), VDD, 30e-12)
    with pytest.raises(spice.SimulationError, match="up to 12800 uA"):
        flip_map.flip_i0(trials, case, 30)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_flip_of_each_side_and_fall_time_in_either_order(order):
    rows = [("n", "a466", 30, 300e-6), ("n", "d3", 30, 250e-6), ("p", "a466", 30, 410e-6),
            ("p", "d3", 30, 520e-6), ("n", "a466", 10, 1.2e-3), ("n", "d3", 10, 1.4e-3)]
    found = flip_map.lowest(rows[::order])
    assert found == {("n", 30): (250e-6, "d3"), ("p", 30): (410e-6, "a466"), ("n", 10): (1.2e-3, "a466")}


def test_table_in_microamperes(tmp_path):
    path = tmp_path / "flip_map.csv"
    flip_map.write(path, [("n", "d3", 30, 251.5e-6), ("p", "a466", 60, 1.25e-3)])
    with open(path) as stream:
        rows = list(csv.reader(stream))
    assert rows == [flip_map.HEADER, ["n", "d3", "30", "251.50"], ["p", "a466", "60", "1250.00"]]
