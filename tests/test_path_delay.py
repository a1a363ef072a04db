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
