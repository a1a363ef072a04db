import pytest

from ebedge import function

VDD = 1.8


def working():
    found = {name: 0.0 for name in function.NAMES}
    found |= {"busy_first_fall": 1.36e-6, "alert_n_struck": VDD, "alert_p_struck": VDD, "clr_p_rise": 2.1605e-6,
              "clr_p_fall": 2.1805e-6, "alert_p_restruck": VDD, "busy_recal": VDD, "busy_last_fall": 3.62e-6,
              "alert_p_kept": VDD, "node_n_strike": VDD}
    return found


def test_a_working_run_holds_every_step():
    assert all(held for _, held in function.steps(working(), VDD))
    assert function.strike_nodes_ready(working(), VDD)


@pytest.mark.parametrize("name, value, step", [
    ("alert_p_kept", 0.0, "alert_p survived recal"),
    ("alert_n_quiet", VDD, "no alert while quiet"),
    ("busy_first_fall", None, "first calibration finished"),
    ("busy_first_fall", 1.5e-6, "first calibration finished"),
    ("clr_p_rise", 2.175e-6, "second P strike fell inside CLR_P high"),
    ("clr_p_fall", 2.165e-6, "second P strike fell inside CLR_P high"),
    ("busy_last_fall", 1.36e-6, "recalibration finished"),
    ("alert_p_at_n", VDD, "N strike raised alert_n only"),
])
def test_each_broken_step_is_named(name, value, step):
    found = working() | {name: value}
    failed = [label for label, held in function.steps(found, VDD) if not held]
    assert failed == [step]


def test_strike_on_a_node_in_the_wrong_state_is_caught():
    assert not function.strike_nodes_ready(working() | {"node_p_strike2": VDD}, VDD)
