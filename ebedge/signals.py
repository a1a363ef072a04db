"""Strike waveform and the few waveform measures the benches need."""

import numpy as np

RISE_TIME = 5e-12


def strike_current(time, peak, fall, rise=RISE_TIME, start=0.0):
    """I0 [exp(-t/tf) - exp(-t/tr)] from start on, zero before."""
    t = np.clip(np.asarray(time, dtype=float) - start, 0.0, None)
    return peak * (np.exp(-t / fall) - np.exp(-t / rise))


def strike_charge(peak, fall, rise=RISE_TIME):
    """Integral of the strike current: I0 (tf - tr)."""
    if fall <= rise:
        raise ValueError(f"fall time {fall} must exceed rise time {rise}")
    return peak * (fall - rise)


def crossings(time, volts, level, rising=True, after=None):
    """Times at which the waveform crosses level in the given sense, interpolated linearly."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    over = (volts - level) if rising else (level - volts)
    index = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    found = time[index] + (time[index + 1] - time[index]) * (-over[index]) / (over[index + 1] - over[index])
    return found[found > after] if after is not None else found


def first_crossing(time, volts, level, rising=True, after=None):
    found = crossings(time, volts, level, rising, after)
    return float(found[0]) if found.size else None


def high_in(time, volts, level, start, stop):
    """True if the waveform is above level anywhere in [start, stop]."""
    time, volts = np.asarray(time), np.asarray(volts)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError(f"no sample between {start} and {stop}")
    return bool(np.max(volts[inside]) > level)


def intervals_flagged(time, volts, level, bounds):
    """How many of the intervals between consecutive bounds see the waveform above level."""
    return sum(high_in(time, volts, level, start, stop) for start, stop in zip(bounds[:-1], bounds[1:]))


def average(time, values, start, stop):
    """Time-weighted mean of the samples between start and stop."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start} and {stop}")
    span = time[inside][-1] - time[inside][0]
    return float(np.trapezoid(values[inside], time[inside]) / span)


def worst(items, key=abs):
    """The (name, value) whose value is largest by key."""
    items = list(items)
    if not items:
        raise ValueError("nothing to pick the worst of")
    return max(items, key=lambda item: key(item[1]))


def code_of(bits, threshold):
    """Binary code from bit voltages, least significant first."""
    return sum(1 << index for index, volts in enumerate(bits) if volts > threshold)
