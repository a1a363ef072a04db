"""The sensor model's equations as the fit uses them, and the least-squares fit to block runs.

The equations are those of model/ebedge_bics.va, in the excursion v of the bulk node from the
sensor's own rail. The decision node is integrated with a hard clamp at zero, and the latch adds
a fixed regeneration delay, which is what the model's soft clamp and bistable give when the
decision node crosses its trip level on its way to the upper clamp.
"""

from typing import NamedTuple

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# fixed parameters of model/ebedge_bics.va
V_TRIP = 0.5
LATCH_GAIN = 4.0
TAU_LATCH = 20e-12
PULSE_TOLERANCE = 0.01
CURRENT_TOLERANCE, CURRENT_FLOOR = 0.02, 20e-9
TIME_TOLERANCE = 0.05
# the comparator must exceed its load at idle by this fraction, so a fit pressed against the
# threshold still leaves the model quiet
QUIET_MARGIN = 1e-3
# the fit integrates from this long before the excursion moves, after the model's clear has faded
SETTLE = 3e-9

# fitted parameters, each with its starting value and the factor the fit may move it by
FITTED = {
    "i_base": (2e-6, 30.0), "i_unit": (0.3e-6, 30.0), "n_comparator": (1.5, 5.0), "i_load": (5e-6, 10.0),
    "v_return": (30e-3, 10.0), "i_sink": (1e-12, 1e5), "n_sink": (1.5, 2.0),
    "c_decision": (10e-15, 30.0), "tau_flag": (0.5e-9, 30.0),
}


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def comparator_current(v, code, vt, p):
    return (p["i_base"] + code * p["i_unit"]) * np.exp(np.clip(-v / (p["n_comparator"] * vt), -80, 80))


def bulk_current(v, code, vt, p):
    """Current the sensor takes from its bulk node at a static excursion v."""
    i_code = p["i_base"] + code * p["i_unit"]
    sink = p["i_sink"] * (np.exp(np.clip(v / (p["n_sink"] * vt), -80, 80)) - 1)
    back = p["return_ratio"] * i_code * (1 - np.exp(np.clip(-v / p["v_return"], -80, 80)))
    return sink + back - comparator_current(v, code, vt, p)


def threshold(code, vt, p):
    """Static excursion at which the comparator current falls to the load."""
    return p["n_comparator"] * vt * np.log((p["i_base"] + code * p["i_unit"]) / p["i_load"])


def latch_delay(tau, steps=4000):
    """Time for the latch to go from clear to half way with the set fully on."""
    hold_scale = np.tanh(LATCH_GAIN / 2)
    state, time, step = 0.0, 0.0, 1e-3
    for _ in range(steps * 10):
        hold = 0.5 * (np.tanh(LATCH_GAIN * (state - 0.5)) / hold_scale + 1) - state
        state += step * (hold + (1 - state))
        time += step
        if state >= 0.5:
            return time * tau
    raise ValueError("the latch does not set")


LATCH_UNITS = latch_delay(1.0)


class Run(NamedTuple):
    """A block run with the excursion forced: piecewise-linear (time, v) corners, the code, and
    the measured time at which FLAG rose (None if it did not)."""
    corners: tuple
    code: int
    flag_time: float
    end: float


def held_charge(run, vt, p, points=6000):
    """(time, charge) of the model's decision node above its clamp under the run's forced excursion."""
    times, volts = np.array(run.corners, dtype=float).T
    start = max(times[0], times[1] - SETTLE)
    grid = np.linspace(start, run.end, points)
    dense = np.sort(np.concatenate([grid, times[(times > start) & (times < run.end)]]))
    v = np.interp(dense, times, volts)
    drive = p["i_load"] - comparator_current(v, run.code, vt, p)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * np.diff(dense))])
    return dense, charge - np.minimum.accumulate(np.minimum(charge, 0.0))


def trip_time(run, vt, p):
    """When the model's FLAG rises under the run's forced excursion, or None within the run."""
    dense, held = held_charge(run, vt, p)
    need = p["c_decision"] * V_TRIP
    index = np.flatnonzero(held >= need)
    if not index.size:
        return None
    k = index[0]
    crossing = dense[k] if k == 0 else dense[k - 1] + (dense[k] - dense[k - 1]) * (need - held[k - 1]) / (held[k] - held[k - 1])
    found = crossing + LATCH_UNITS * TAU_LATCH + np.log(2) * p["tau_flag"]
    return found if found <= run.end else None


def pulse_margin(run, vt, p):
    """Largest charge on the decision node under a forced excursion over the charge that trips the latch."""
    return float(np.max(held_charge(run, vt, p)[1])) / (p["c_decision"] * V_TRIP)


class Data(NamedTuple):
    """What the block runs of one sensor gave: the static bulk I-V at one code, the forced runs
    with their FLAG times, and the excursions of free-well strikes at the least I0 that FLAG rose to."""
    excursion: np.ndarray
    current: np.ndarray
    code: int
    runs: list
    pulses: list
    idle: float


def balance(p, idle, code, vt):
    """The return ratio that makes the bulk current zero at the idle excursion."""
    i_code = p["i_base"] + code * p["i_unit"]
    sink = p["i_sink"] * (np.exp(idle / (p["n_sink"] * vt)) - 1)
    return (comparator_current(idle, code, vt, p) - sink) / (i_code * (1 - np.exp(-idle / p["v_return"])))


def unpack(values, names, data, vt):
    p = {name: FITTED[name][0] * np.exp(value) for name, value in zip(names, values)}
    p["return_ratio"] = balance(p, data.idle, data.code, vt)
    return p


def residuals(values, names, data, vt):
    p = unpack(values, names, data, vt)
    # near idle the currents are small and decide the well's tail, so each point counts relative to itself
    static = (bulk_current(data.excursion, data.code, vt, p) - data.current) / (CURRENT_TOLERANCE * np.abs(data.current) + CURRENT_FLOOR)
    timed = []
    for run in data.runs:
        found = trip_time(run, vt, p)
        start = run.corners[1][0]
        tolerance = 20e-12 + TIME_TOLERANCE * (run.flag_time - start)
        timed.append(((found if found is not None else run.end + (run.end - start)) - run.flag_time) / tolerance)
    # the excursion of the transistors' least detected free-well strike must just reach the trip charge
    margins = [(pulse_margin(pulse, vt, p) - 1) / PULSE_TOLERANCE for pulse in data.pulses]
    # the model must be quiet at idle, as the calibrated sensor is
    quiet = np.log(comparator_current(data.idle, data.code, vt, p) / p["i_load"])
    return np.concatenate([static, np.array(timed), np.array(margins), [min(quiet - QUIET_MARGIN, 0.0) / 1e-4]])


def fit(data, temp):
    """Fitted parameters {name: value} of one sensor and the worst relative error of its trip times."""
    if len(data.excursion) < 8 or len(data.excursion) != len(data.current):
        raise ValueError(f"the bulk sweep has {len(data.excursion)} points against {len(data.current)} currents")
    if not np.all(np.isfinite(data.current)):
        raise ValueError("the bulk sweep holds a value that is not a number")
    if len({run.code for run in data.runs}) < 3:
        raise ValueError("the threshold runs cover fewer than three codes")
    vt, names = thermal_voltage(temp), list(FITTED)
    bounds = np.array([[-np.log(FITTED[name][1]), np.log(FITTED[name][1])] for name in names]).T
    best = optimize.least_squares(residuals, np.zeros(len(names)), bounds=bounds, args=(names, data, vt), x_scale=1.0, max_nfev=400)
    params = unpack(best.x, names, data, vt)
    if comparator_current(data.idle, data.code, vt, params) <= params["i_load"]:
        raise ValueError(f"the fitted model flags at the idle excursion {data.idle * 1e3:.2f} mV at code {data.code}")
    if params["return_ratio"] <= 0:
        raise ValueError("the fitted return ratio is not positive")
    errors = []
    for run in data.runs:
        model = trip_time(run, vt, params)
        start = run.corners[1][0]
        errors.append(np.inf if model is None else abs(model - run.flag_time) / (run.flag_time - start))
    return params, float(max(errors))
