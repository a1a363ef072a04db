import numpy as np
import pytest

from ebedge import calibration, spice

VDD = 1.8


def run(sets, cycles=10):
    """Clear rising at 12 ns + 10 ns k; the latch sets at the given times and clears 0.3 ns after each clear."""
    time = np.arange(0, (cycles + 2) * 10e-9, 10e-12)
    clear = np.where(np.mod(time - 12e-9, 10e-9) < 2e-9, VDD, 0.0) * (time >= 12e-9)
    flag = np.zeros_like(time)
    for at in sets:
        cleared = 12e-9 + 10e-9 * np.ceil((at - 12e-9) / 10e-9) + 0.3e-9
        flag[(time >= at) & (time < cleared)] = VDD
    return time, clear, flag


def test_counts_each_flagged_cycle_once():
    time, clear, flag = run([35e-9, 37e-9, 75e-9])
    assert calibration.flagged_cycles(time, clear, flag, VDD, 10) == 2


def test_flag_still_high_while_clearing_is_not_counted_again():
    time, clear, flag = run([21.9e-9])
    assert calibration.flagged_cycles(time, clear, flag, VDD, 10) == 1


def test_too_few_clears_fail():
    time, clear, flag = run([], cycles=5)
    with pytest.raises(spice.SimulationError, match="clears"):
        calibration.flagged_cycles(time, clear, flag, VDD, 10)


def test_settling_clears_are_skipped():
    time, clear, flag = run([15e-9, 25e-9, 75e-9], cycles=12)
    assert calibration.flagged_cycles(time, clear, flag, VDD, 10, settle=2) == 1
    assert calibration.flagged_cycles(time, clear, flag, VDD, 10, settle=0) == 3


def test_too_few_clears_after_settling_fail():
    time, clear, flag = run([], cycles=10)
    with pytest.raises(spice.SimulationError, match="13 needed"):
        calibration.flagged_cycles(time, clear, flag, VDD, 10, settle=2)
