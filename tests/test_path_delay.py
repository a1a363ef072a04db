import numpy as np
import pytest

from ebedge import path_delay, spice

PERIOD = 10e-9


def square(time, start, period, vdd=1.8, edge=50e-12):
    phase = np.mod(time - start, period)
    return np.where(time < start, 0.0, np.clip(np.minimum(phase, period / 2 - phase + edge) / edge, 0, 1) * vdd)


def toggling(time, edges, delay, vdd=1.8, edge=50e-12):
    """A signal that toggles delay after each edge, as a chain of ramps."""
    volts = np.zeros_like(time)
    level = 0.0
    for at in edges:
        level = vdd - level
        ramp = np.clip((time - at - delay) / edge + 0.5, 0, 1)
        volts = volts * (1 - ramp) + level * ramp
    return volts


def test_delay_of_known_toggles():
    time = np.linspace(0, 60e-9, 60001)
    clock = square(time, 5e-9, PERIOD)
    edges = [5e-9 + 25e-12 + k * PERIOD for k in range(6)]
    wave = toggling(time, edges, 300e-12)
    delays = path_delay.transition_delays(time, clock, wave, 0.9, PERIOD)
    assert sorted(delays) == list(range(6))
    assert all(value == pytest.approx(300e-12, abs=2e-12) for value in delays.values())


@pytest.mark.parametrize("slower", [True, False])
def test_worst_change_sign_and_size(slower):
    time = np.linspace(0, 40e-9, 40001)
    clock = square(time, 5e-9, PERIOD)
    edges = [5e-9 + 25e-12 + k * PERIOD for k in range(4)]
    reference = [toggling(time, edges, 300e-12) for _ in range(8)]
    tied = list(reference)
    tied[5] = toggling(time, edges, 309e-12 if slower else 291e-12)
    (name, change), count = path_delay.worst_change(time, clock, tied, reference, 0.9)
    assert name.startswith("d1@")
    assert change == pytest.approx(3.0 if slower else -3.0, abs=0.1)
    assert count == 32


def test_registers_that_disagree_fail():
    time = np.linspace(0, 40e-9, 40001)
    clock = square(time, 5e-9, PERIOD)
    edges = [5e-9 + 25e-12 + k * PERIOD for k in range(4)]
    reference = [toggling(time, edges, 300e-12) for _ in range(8)]
    tied = list(reference)
    tied[0] = np.zeros_like(time)
    with pytest.raises(spice.SimulationError, match="disagree"):
        path_delay.worst_change(time, clock, tied, reference, 0.9)


def test_signal_that_never_toggles_fails():
    time = np.linspace(0, 40e-9, 40001)
    clock = square(time, 5e-9, PERIOD)
    edges = [5e-9 + 25e-12 + k * PERIOD for k in range(4)]
    quiet = [toggling(time, edges, 300e-12) for _ in range(7)] + [np.zeros_like(time)]
    with pytest.raises(spice.SimulationError, match="never toggles"):
        path_delay.worst_change(time, clock, quiet, quiet, 0.9)


def test_idle_figures_of_known_levels():
    time = np.linspace(0, 60e-9, 6001)
    nbulk = np.where(time < 30e-9, 0.2, 0.019)
    pbulk = np.full_like(time, 1.8 - 0.023)
    supply = np.full_like(time, 1.8)
    sink_n, sink_p = np.full_like(time, -2e-13), np.full_like(time, 4.5e-9)
    figures = path_delay.idle(time, nbulk, pbulk, supply, sink_n, sink_p)
    assert figures["bulk_offset_n_mv"] == pytest.approx(19.0, abs=0.01)
    assert figures["bulk_offset_p_mv"] == pytest.approx(23.0, abs=0.01)
    assert figures["sink_current_n_pa"] == pytest.approx(0.2)
    assert figures["sink_current_p_pa"] == pytest.approx(4500.0)


def test_idle_window_without_samples_fails():
    time = np.linspace(0, 30e-9, 31)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError, match="samples"):
        path_delay.idle(time, flat, flat, flat, flat, flat)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_code_in_either_order(order):
    runs = {16: ("q3@7", 1.2), 31: ("d3@15", -2.5)}
    assert path_delay.worse(dict(list(runs.items())[::order])) == (31, ("d3@15", -2.5))
    runs = {16: ("q3@7", -2.6), 31: ("d3@15", 2.5)}
    assert path_delay.worse(dict(list(runs.items())[::order])) == (16, ("q3@7", -2.6))


def test_code31_figures_carry_their_code():
    assert path_delay.figure_name("bulk_offset_n_mv", 16) == "bulk_offset_n_mv"
    assert path_delay.figure_name("bulk_offset_n_mv", 31) == "bulk_offset_n_code31_mv"
    assert path_delay.figure_name("sink_current_p_pa", 31) == "sink_current_p_code31_pa"


def test_run_with_too_few_edges_fails():
    time = np.linspace(0, 60e-9, 60001)
    clock = square(time, 5e-9, PERIOD)
    edges = [5e-9 + 25e-12 + k * PERIOD for k in range(6)]
    columns = [clock] + [toggling(time, edges, 300e-12) for _ in range(16)] + [np.zeros_like(time)] * 5
    with pytest.raises(spice.SimulationError, match="17 needed"):
        path_delay.measure(time, columns, 1.8)


def test_whole_run_from_written_tables(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 240e-9, 240001)
    clock = square(time, 60e-9, PERIOD)
    edges = [60e-9 + 25e-12 + k * PERIOD for k in range(18)]
    reference = [toggling(time, edges, 300e-12) for _ in range(8)]
    idle = [np.full_like(time, 0.02), np.full_like(time, 1.78), np.full_like(time, 1.8), np.full_like(time, 1e-12), np.full_like(time, -1e-12)]
    for code, delay in ((16, 303e-12), (31, 291e-12)):
        tied = list(reference)
        tied[3] = toggling(time, edges, delay)
        columns = [clock] + tied + reference + idle
        np.savetxt(tmp_path / f"path_delay_{code}.txt", np.column_stack([item for column in columns for item in (time, column)])[::20])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path_delay.main()
    found = spice.values(capsys.readouterr().out)
    assert found["delay_change_code16_pct"] == pytest.approx(1.0, abs=0.1)
    assert found["delay_change_code31_pct"] == pytest.approx(3.0, abs=0.1)
    assert found["delay_change_pct"] == pytest.approx(3.0, abs=0.1)
    assert found["delay_change_signed_pct"] == pytest.approx(-3.0, abs=0.1)
    assert found["bulk_offset_p_code31_mv"] == pytest.approx(20.0)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(spice.SimulationError, match="wrote no"):
        path_delay.main()
