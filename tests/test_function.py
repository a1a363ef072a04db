import numpy as np
import pytest

from ebedge import function, spice

VDD = 1.8


def working():
    found = {name: 0.0 for name in function.NAMES}
    found |= {"clr_n_first": 1.82e-6, "clr_p_first": 1.82e-6, "busy_first_fall": 4.08e-6, "alert_n_struck": VDD,
              "alert_p_struck": VDD, "clr_p_rise": 4.5605e-6, "clr_p_fall": 4.5805e-6, "alert_p_restruck": VDD,
              "busy_recal": VDD, "busy_last_fall": 7.12e-6, "alert_p_kept": VDD, "node_n_strike": VDD,
              "dn1_first": VDD, "dn3_first": VDD, "dn1_last": VDD, "dn3_last": VDD, "dp2_first": VDD, "dp2_last": VDD}
    return found


def test_a_working_run_holds_every_step():
    assert all(held for _, held in function.steps(working(), VDD))
    assert function.strike_nodes_ready(working(), VDD)
    assert function.codes(working(), VDD, "first") == {"n": 10, "p": 4}


@pytest.mark.parametrize("name, value, step", [
    ("alert_p_kept", 0.0, "alert_p survived recal"),
    ("alert_n_quiet", VDD, "no alert while quiet"),
    ("busy_first_fall", None, "first calibration finished"),
    ("busy_first_fall", 4.2e-6, "first calibration finished"),
    ("busy_first_fall", 0.9e-6, "first calibration finished"),
    ("clr_n_first", 0.5e-6, "trial 0 cleared both latches after the ramp"),
    ("clr_p_first", None, "trial 0 cleared both latches after the ramp"),
    ("clr_p_rise", 4.565e-6, "second P strike fell inside CLR_P high"),
    ("clr_p_fall", 4.56e-6, "second P strike fell inside CLR_P high"),
    ("busy_last_fall", 4.08e-6, "recalibration finished"),
    ("busy_last_fall", 7.25e-6, "recalibration finished"),
    ("alert_p_at_n", VDD, "N strike raised alert_n only"),
    ("dn0_first", VDD, "first calibration and recalibration gave the same codes"),
    ("dp2_last", 0.0, "first calibration and recalibration gave the same codes"),
])
def test_each_broken_step_is_named(name, value, step):
    found = working() | {name: value}
    failed = [label for label, held in function.steps(found, VDD) if not held]
    assert failed == [step]


def test_strike_on_a_node_in_the_wrong_state_is_caught():
    assert not function.strike_nodes_ready(working() | {"node_p_strike2": VDD}, VDD)


def clocked(settle_at, final=0.019, start=0.2, clock_from=1.005e-6, end=2e-6):
    """A bulk node that steps from start to final at settle_at, with a spike after every rising edge."""
    time = np.arange(0, end, 10e-12)
    phase = np.mod(time - clock_from, 10e-9)
    clock = np.where((time >= clock_from) & (phase < 5e-9), VDD, 0.0)
    wave = np.where(time < settle_at, start, final) + np.where((time >= clock_from) & (phase < 0.2e-9), 0.017, 0.0)
    return time, clock, wave


def test_idle_samples_fall_before_each_edge_and_back_to_the_start():
    time, clock, wave = clocked(1.5e-6)
    at, values = function.idle_samples(time, clock, wave, VDD / 2)
    assert at[0] == pytest.approx(4.7e-9, abs=20e-12)
    assert np.allclose(np.diff(at), 10e-9, atol=20e-12)
    assert np.all(values[at > 1.6e-6] == pytest.approx(0.019))


@pytest.mark.parametrize("settle_at", [1.2e-6, 1.5e-6])
def test_settling_time_of_a_known_step(settle_at):
    time, clock, wave = clocked(settle_at)
    settled, final = function.settling_time(*function.idle_samples(time, clock, wave, VDD / 2))
    assert final == pytest.approx(0.019)
    assert settle_at < settled < settle_at + 10e-9


def test_a_brief_excursion_does_not_settle_the_node():
    time, clock, wave = clocked(1.5e-6)
    wave = np.where((time > 0.6e-6) & (time < 0.7e-6), 0.019, wave)
    settled, _ = function.settling_time(*function.idle_samples(time, clock, wave, VDD / 2))
    assert settled > 1.5e-6


def test_drift_within_tolerance_counts_as_settled():
    time, clock, wave = clocked(1.5e-6, start=0.0205)
    settled, _ = function.settling_time(*function.idle_samples(time, clock, wave, VDD / 2))
    assert settled == pytest.approx(4.7e-9, abs=20e-12)


def test_node_that_never_settles():
    time, clock, wave = clocked(1.5e-6)
    wave = wave + np.where(time > 1.6e-6, 0.004 * np.sin(2 * np.pi * time / 7e-9), 0.0)
    settled, _ = function.settling_time(*function.idle_samples(time, clock, wave, VDD / 2), tolerance=1e-3)
    assert settled is None


def test_late_settling_is_printed_against_the_clear(tmp_path, capsys):
    time, clock, wave = clocked(1.5e-6)
    np.savetxt(tmp_path / "function_bulk.txt", np.column_stack([time, clock, time, wave, time, VDD - wave])[::5])
    function.show_settling(tmp_path, VDD, 1.08e-6)
    out = capsys.readouterr().out
    found = spice.values(out)
    assert found["trial0_clear_ns"] == pytest.approx(1080)
    assert found["nbulk_offset_at_trial0_clear_mv"] == pytest.approx(181, abs=0.5)
    assert found["pbulk_offset_at_trial0_clear_mv"] == pytest.approx(-181, abs=0.5)
    assert 1500 < found["nbulk_settle_ns"] < 1510
    assert "nbulk settles 42" in out


def test_run_without_a_clock_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(spice.SimulationError, match="clock edges"):
        function.idle_samples(time, np.zeros_like(time), np.zeros_like(time), VDD / 2)


def test_missing_bulk_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no"):
        function.show_settling(tmp_path, VDD, 1.06e-6)
