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
    """A simulator in which case c flags from thresholds[c][0] and upsets its node from thresholds[c][1];
    a third entry, where given, is the I0 from which a latch node passes VDD/2 and recovers."""
    cases = {(case.side, case.node, case.edge): case for case in sensitivity.CASES}

    def simulate(params):
        struck = [name for name, value in params.items() if name.startswith("i0") and value]
        assert len(struck) == 1
        side, node = struck[0][2], struck[0][4:]
        case, peak = cases[side, node, params["edge"]], params[struck[0]]
        assert (params["q3"], params["clock"]) == (case.q3, case.clock)
        if calls is not None:
            calls.append(peak)
        detect, flip, *swing = thresholds.get(case, (1.0, 1.0))
        found = quiet(case)
        if peak >= detect:
            found[f"flag_{side}_after"] = VDD
        if swing and peak >= swing[0]:
            found[f"{node}_{'low' if side == 'n' else 'high'}"] = 0.6 if side == "n" else 1.2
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


def swing_of(case, thresholds, calls=None):
    trials = sensitivity.Trials(fake(thresholds, calls), VDD)
    detect, flip, _ = sensitivity.case_result(trials, case)
    return detect, sensitivity.half_swing_i0(trials, case, flip)


@pytest.mark.parametrize("case", [case for case in sensitivity.CASES if case.latch], ids=lambda case: f"{case.side}_{case.name}")
def test_known_half_swing_every_latch_case(case):
    detect, swing = swing_of(case, {case: (300e-6, 500e-6, 420e-6)})
    assert 420e-6 * 0.99 < swing <= 420e-6
    assert detect / swing == pytest.approx(300 / 420, rel=0.02)


def test_half_swing_below_the_flip_octave_walks_down():
    case = sensitivity.CASES[1]
    detect, swing = swing_of(case, {case: (300e-6, 700e-6, 150e-6)})
    assert 150e-6 * 0.99 < swing <= 150e-6
    assert detect / swing == pytest.approx(2.0, rel=0.02)


def linear_swing(thresholds, crossing, calls=None):
    """fake(), with the struck latch node's extreme moving in proportion to I0 below the flip,
    through VDD/2 at crossing."""
    step = fake(thresholds, calls)

    def simulate(params):
        found = step(params)
        struck = next(name for name, value in params.items() if name.startswith("i0") and value)
        side, node, peak = struck[2], struck[4:], params[struck]
        if found[f"{node}_end"] == (VDD if side == "n" else 0.0):
            swing = VDD / 2 * peak / crossing
            found[f"{node}_{'low' if side == 'n' else 'high'}"] = VDD - swing if side == "n" else swing
        return found

    return simulate


@pytest.mark.parametrize("crossing", [401e-6, 455e-6, 470.3e-6, 620e-6, 1130e-6])
def test_half_swing_on_a_smooth_extreme_ends_in_the_grid_interval_in_two_runs(crossing):
    case = sensitivity.CASES[1]
    calls = []
    trials = sensitivity.Trials(linear_swing({case: (300e-6, 1500e-6)}, crossing, calls), VDD)
    flip = sensitivity.case_result(trials, case)[1]
    before = len(calls)
    swing = sensitivity.half_swing_i0(trials, case, flip)
    point, width = sensitivity.cell(crossing)
    assert swing == pytest.approx(point)
    assert swing < crossing <= swing + width
    assert len(calls) - before <= 2
    assert len(calls) == len(set(calls))


def test_half_swing_on_a_step_extreme_stays_within_bisection_and_one():
    # the extreme jumps from the idle level to 0.6 V: the line through the bracket misplaces the
    # runs, and bisection whenever two runs have not halved the bracket bounds the count
    case = sensitivity.CASES[1]
    for crossing in (401e-6, 466e-6, 480e-6, 599e-6, 790e-6):
        calls = []
        trials = sensitivity.Trials(fake({case: (500e-6, 800e-6, crossing)}, calls), VDD)
        flip = sensitivity.case_result(trials, case)[1]
        before = len(calls)
        swing = sensitivity.half_swing_i0(trials, case, flip)
        assert swing < crossing <= swing + sensitivity.cell(swing)[1] * (1 + 1e-9)
        assert len(calls) - before <= sensitivity.STEPS + 1


def test_grid_interval_of_a_point():
    assert sensitivity.cell(400e-6) == pytest.approx((400e-6, 3.125e-6))
    assert sensitivity.cell(403e-6) == pytest.approx((400e-6, 3.125e-6))
    assert sensitivity.cell(799.9e-6) == pytest.approx((796.875e-6, 3.125e-6))
    assert sensitivity.cell(800e-6) == pytest.approx((800e-6, 6.25e-6))


def test_a_recovered_dip_is_a_half_swing_not_a_flip():
    for case in (sensitivity.CASES[1], sensitivity.CASES[6]):
        dipped = quiet(case) | {f"{case.node}_low": 0.6, f"{case.node}_high": 1.2}
        assert sensitivity.half_swing(case, dipped, VDD)
        assert not sensitivity.flipped(case, dipped, VDD)
        assert not sensitivity.half_swing(case, quiet(case), VDD)


def test_half_swing_sign_of_each_side():
    n_case, p_case = sensitivity.CASES[1], sensitivity.CASES[6]
    assert not sensitivity.half_swing(n_case, quiet(n_case) | {f"{n_case.node}_high": VDD, f"{n_case.node}_low": 1.0}, VDD)
    assert not sensitivity.half_swing(p_case, quiet(p_case) | {f"{p_case.node}_low": 0.0, f"{p_case.node}_high": 0.8}, VDD)
    assert sensitivity.half_swing(p_case, quiet(p_case) | {f"{p_case.node}_high": 1.0}, VDD)


def detection_of(case, thresholds, trials):
    return sensitivity.case_result(trials, case)[0]


@pytest.mark.parametrize("second", [303e-6, 301e-6, 310e-6, 296e-6, 650e-6, 120e-6])
def test_detection_from_the_previous_case_equals_a_fresh_search(second):
    first_case, second_case = sensitivity.CASES[0], sensitivity.CASES[1]
    thresholds = {first_case: (302e-6, 3e-3), second_case: (second, 3e-3)}
    calls = []
    shared = sensitivity.Trials(fake(thresholds, calls), VDD)
    detection_of(first_case, thresholds, shared)
    before = len(calls)
    found = detection_of(second_case, thresholds, shared)
    alone = []
    fresh = detection_of(second_case, thresholds, sensitivity.Trials(fake(thresholds, alone), VDD))
    assert found == fresh
    assert second <= found < second * 1.01
    if abs(second - 302e-6) < 5e-6:
        # a walk of one interval or none, in place of a bracket and seven bisections
        assert len(calls) - before <= len(alone) - 6


def test_detection_search_is_kept_apart_for_each_side():
    n_case, p_case = sensitivity.CASES[0], sensitivity.CASES[5]
    thresholds = {n_case: (302e-6, 3e-3), p_case: (1700e-6, 3e-3)}
    trials = sensitivity.Trials(fake(thresholds), VDD)
    assert 302e-6 <= detection_of(n_case, thresholds, trials) < 305e-6
    assert 1700e-6 <= detection_of(p_case, thresholds, trials) < 1717e-6
    assert trials.last_detection["n"] != trials.last_detection["p"]
