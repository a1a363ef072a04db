import pytest

from ebedge import sensitivity, spice

VDD = 1.8


def quiet(case):
    """Measures of a run in which nothing happened to the case's node."""
    found = {name: 0.0 for name in sensitivity.NAMES}
    level = VDD if case.side == "n" else 0.0
    for what in ("start", "low", "high", "end"):
        found[f"{case.node}_{what}"] = level
    return found


def fake(thresholds, calls=None):
    """A simulator in which case c flags from thresholds[c][0] and upsets its node from thresholds[c][1]."""
    cases = {(case.side, case.node, case.edge): case for case in sensitivity.CASES}

    def simulate(params):
        struck = [name for name, value in params.items() if name.startswith("i0") and value]
        assert len(struck) == 1
        side, node = struck[0][2], struck[0][4:]
        case, peak = cases[side, node, params["edge"]], params[struck[0]]
        assert (params["q3"], params["clock"]) == (case.q3, case.clock)
        if calls is not None:
            calls.append(peak)
        detect, flip = thresholds.get(case, (1.0, 1.0))
        found = quiet(case)
        if peak >= detect:
            found[f"flag_{side}_after"] = VDD
        if peak >= flip:
            upset = 0.0 if side == "n" else VDD
            found[f"{node}_{'low' if side == 'n' else 'high'}"] = upset
            if case.latch:
                found[f"{node}_end"] = upset
        return found

    return simulate


def result(case, thresholds, calls=None):
    return sensitivity.case_result(sensitivity.Trials(fake(thresholds, calls), VDD), case)


@pytest.mark.parametrize("case", sensitivity.CASES, ids=lambda case: f"{case.side}_{case.name}")
def test_known_thresholds_every_case(case):
    detect, flip, ratio = result(case, {case: (300e-6, 500e-6)})
    assert 300e-6 <= detect < 300e-6 * 1.01
    assert 500e-6 * 0.99 < flip <= 500e-6
    assert ratio == pytest.approx(0.6, rel=0.02)


def test_grid_runs_are_shared_and_none_repeats():
    calls = []
    case = sensitivity.CASES[0]
    result(case, {case: (300e-6, 500e-6)}, calls)
    assert len(calls) == len(set(calls))
    # 400, 200 and 800 uA on the grid, then seven bisections for each threshold
    assert {200e-6, 400e-6, 800e-6} <= set(calls) and not {100e-6, 1600e-6} & set(calls)
    assert len(calls) == 3 + 2 * sensitivity.STEPS


def test_gate_output_judged_by_crossing_and_latch_by_end_state():
    gate = next(case for case in sensitivity.CASES if not case.latch and case.side == "n")
    latch = next(case for case in sensitivity.CASES if case.latch and case.side == "n")
    for case in (gate, latch):
        dipped = quiet(case) | {f"{case.node}_low": 0.2}
        assert sensitivity.flipped(case, dipped, VDD) is (case is gate)
        assert sensitivity.flipped(case, dipped | {f"{case.node}_end": 0.2}, VDD)


def test_pmos_drain_upsets_upwards():
    case = next(case for case in sensitivity.CASES if case.latch and case.side == "p")
    assert not sensitivity.flipped(case, quiet(case), VDD)
    assert sensitivity.flipped(case, quiet(case) | {f"{case.node}_end": VDD}, VDD)
    assert not sensitivity.flipped(case, quiet(case) | {f"{case.node}_end": 0.2}, VDD)


def test_no_flip_on_the_grid_bounds_the_ratio(capsys):
    case = sensitivity.CASES[1]
    detect, flip, ratio = result(case, {case: (300e-6, 1.0)})
    assert flip == sensitivity.GRID[-1]
    assert ratio == pytest.approx(300e-6 / sensitivity.GRID[-1], rel=0.02)
    assert f"no n flip at node {case.node} up to 3200 uA" in capsys.readouterr().out


def test_no_detection_on_the_grid_bounds_the_ratio(capsys):
    case = sensitivity.CASES[5]
    detect, flip, ratio = result(case, {case: (1.0, 700e-6)})
    assert detect == sensitivity.GRID[-1]
    assert ratio == pytest.approx(sensitivity.GRID[-1] / 700e-6, rel=0.02)
    assert f"no p detection at node {case.node} up to 3200 uA" in capsys.readouterr().out


def test_detection_at_the_lowest_grid_point_fails():
    case = sensitivity.CASES[0]
    with pytest.raises(spice.SimulationError, match="already at 12.5 uA"):
        result(case, {case: (1e-6, 500e-6)})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_of_each_side_in_either_order(order):
    cases = sensitivity.CASES
    results = {cases[0]: (1, 1, 0.5), cases[2]: (1, 1, 0.9), cases[5]: (1, 1, 1.4), cases[9]: (1, 1, 0.7)}
    picked = sensitivity.worst_ratios(dict(list(results.items())[::order]))
    assert picked == {"n": (0.9, cases[2].node), "p": (1.4, cases[5].node)}


def test_a_side_without_cases_fails():
    with pytest.raises(ValueError, match="both n and p"):
        sensitivity.worst_ratios({sensitivity.CASES[0]: (1, 1, 0.5)})


def test_node_in_the_wrong_state_fails():
    case = sensitivity.CASES[0]
    trials = sensitivity.Trials(lambda params: quiet(case) | {f"{case.node}_start": 0.0}, VDD)
    with pytest.raises(spice.SimulationError, match="not in the state"):
        trials.strike(case, 400e-6)


def test_flag_high_before_the_strike_fails():
    case = sensitivity.CASES[0]
    trials = sensitivity.Trials(lambda params: quiet(case) | {"flag_n_before": VDD}, VDD)
    with pytest.raises(spice.SimulationError, match="high before"):
        trials.strike(case, 400e-6)


def test_garbled_strike_output_fails():
    text = "Doing analysis at TEMP = 27\nflag_n_after = 1.8.0\n"
    with pytest.raises(spice.SimulationError, match="no value"):
        spice.measures(text, sensitivity.NAMES)


def test_edge_case_is_run_and_named_apart_from_its_static_case():
    edge = next(case for case in sensitivity.CASES if case.edge)
    static = next(case for case in sensitivity.CASES if not case.edge and case[:2] == edge[:2])
    assert sensitivity.strike_params(edge, 1e-4)["edge"] == 1
    assert sensitivity.strike_params(static, 1e-4)["edge"] == 0
    assert edge.name != static.name
    thresholds = {edge: (200e-6, 500e-6), static: (300e-6, 500e-6)}
    trials = sensitivity.Trials(fake(thresholds), VDD)
    assert sensitivity.case_result(trials, edge)[0] < 210e-6
    assert sensitivity.case_result(trials, static)[0] > 290e-6
