import numpy as np
import pytest
from scipy.integrate import quad

from ebedge import signals


@pytest.mark.parametrize("fall", [10e-12, 15e-12, 60e-12])
def test_strike_integral_is_peak_times_fall_less_rise(fall):
    peak = 350e-6
    numeric, _ = quad(lambda t: signals.strike_current(t, peak, fall), 0, 50 * fall, points=[5e-12, fall], limit=200)
    assert numeric == pytest.approx(peak * (fall - 5e-12), rel=1e-6)
    assert signals.strike_charge(peak, fall) == pytest.approx(numeric, rel=1e-6)


def test_strike_starts_at_zero_and_is_zero_before():
    assert signals.strike_current(1e-9, 1e-3, 15e-12, start=2e-9) == 0
    assert signals.strike_current(2e-9, 1e-3, 15e-12, start=2e-9) == pytest.approx(0, abs=1e-12)


def test_strike_charge_refuses_fall_below_rise():
    with pytest.raises(ValueError):
        signals.strike_charge(1e-3, 4e-12)


def test_ramp_crossing_time():
    time = np.linspace(0, 10e-9, 11)
    volts = np.clip((time - 2e-9) * 0.9e9, 0, 1.8)  # 0.9 V/ns from 2 ns
    assert signals.first_crossing(time, volts, 0.9) == pytest.approx(3e-9)
    assert signals.first_crossing(time, volts, 0.9, rising=False) is None
    assert signals.first_crossing(time, volts[::-1], 0.9, rising=False) == pytest.approx(7e-9)


def test_crossing_after():
    time = np.linspace(0, 4, 401)
    volts = np.sin(np.pi * time)
    found = signals.crossings(time, volts, 0.0, rising=True)
    assert found == pytest.approx([2.0], abs=1e-9)
    assert signals.first_crossing(time, volts, 0.0, rising=False, after=0.5) == pytest.approx(1.0, abs=1e-9)
    assert signals.first_crossing(time, volts, 0.0, rising=False, after=1.5) == pytest.approx(3.0, abs=1e-9)


def test_intervals_flagged_counts_each_interval_once():
    time = np.linspace(0, 10, 1001)
    volts = np.where((np.abs(time - 2.5) < 0.2) | (np.abs(time - 2.8) < 0.1) | (np.abs(time - 7.5) < 0.2), 1.8, 0.0)
    assert signals.intervals_flagged(time, volts, 0.9, [0, 2, 4, 6, 8, 10]) == 2


def test_high_in_empty_window_fails():
    with pytest.raises(ValueError):
        signals.high_in([0, 1], [0, 0], 0.5, 2, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    items = [("a", 1.5), ("b", -2.5), ("c", 2.0)][::order]
    assert signals.worst(items) == ("b", -2.5)
    assert signals.worst(items, key=lambda value: value) == ("c", 2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        signals.worst([])


def test_code_of_bits_least_significant_first():
    assert signals.code_of([1.8, 0, 0, 0, 1.8], 0.9) == 17
    assert signals.code_of([0, 1.8, 1.8, 0, 0], 0.9) == 6


def test_average_is_time_weighted():
    time = np.array([0, 1e-9, 2e-9, 10e-9])
    volts = np.array([0.0, 1.0, 1.0, 1.0])
    assert signals.average(time, volts, 0, 10e-9) == pytest.approx(0.95)
    with pytest.raises(ValueError, match="two samples"):
        signals.average(time, volts, 3e-9, 4e-9)
