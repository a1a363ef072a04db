"""The sensor model's equations as the fit uses them, and the least-squares fit to block runs.

The equations are those of model/ebedge_bics.va, in the excursion v of the bulk node from the
sensor's own rail. Under a forced excursion the decision node and the trip stage are integrated
with hard clamps at zero, on a uniform grid, and the latch adds a fixed regeneration delay, which
is what the model's soft clamps and bistable give while the trip stage crosses its set level. The
bulk node of a free well is integrated by backward Euler with its return gate, the replica gate,
the decision node and the trip device's current.

The fit has two stages. The decision path (comparator, replica gate, decision node, trip stage,
flag lag) is fitted to the forced runs: ramps, steps, and the excursions recorded in free-well
strikes, with their FLAG times. The bulk node (sink, return and its gate, trip device current,
well capacitance, and the one scale of the decision path's currents that the forced runs leave
open) is then fitted to the static I-V below the trip level and to the free-well excursions.
"""

from typing import NamedTuple

import numpy as np
from scipy import optimize, signal

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# fixed parameters of model/ebedge_bics.va
V_TRIP = 0.5
TRIP_SET = 0.5
X_CAP = 8.0
TRIP_RATIO = 3.0
DECISION_POINTS = 2000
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
# free-well strikes: the rise of the strike's pulse, the model's excursion compared with the
# recorded one at this many times from the strike to the run's end, within this fraction of the
# recorded peak
STRIKE_RISE = 5e-12
WAVE_POINTS = 40
WAVE_TOLERANCE = 0.03

# fitted parameters, each with its starting value and the factor the fit may move it by
FITTED = {
    "i_base": (2e-6, 30.0), "i_unit": (0.3e-6, 30.0), "n_comparator": (1.5, 5.0), "i_load": (5e-6, 10.0),
    "v_return": (30e-3, 10.0), "i_sink": (1e-12, 1e5), "n_sink": (1.5, 2.0),
    "c_decision": (10e-15, 30.0), "tau_flag": (0.5e-9, 30.0),
    "tau_gate": (2e-9, 30.0), "v_gate": (0.3, 30.0), "c_well": (None, 3.0),
    "k_replica": (0.1, 9.0), "tau_replica": (3e-9, 30.0), "w_trip": (0.1, 30.0), "tau_trip": (1e-9, 30.0),
    "i_trip": (0.3e-6, 100.0),
}
# parameters that only the free-well waves see, and those of the bulk node, which the static I-V
# and the waves fit
WAVE_ONLY = ("tau_gate", "v_gate", "c_well")
BULK = ("i_sink", "n_sink", "v_return", "i_trip", *WAVE_ONLY)
# the decision path's currents and capacitance, which the bulk stage scales together, and by how much
SCALED = ("i_base", "i_unit", "i_load", "c_decision")
SCALE_RANGE = 10.0


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def comparator_current(v, code, vt, p):
    return (p["i_base"] + code * p["i_unit"]) * np.exp(np.clip(-v / (p["n_comparator"] * vt), -80, 80))


def bulk_current(v, code, vt, p):
    """Current the sensor takes from its bulk node at a static excursion v below the trip level,
    where the decision node rests on its clamp."""
    i_code = p["i_base"] + code * p["i_unit"]
    sink = p["i_sink"] * (np.exp(np.clip(v / (p["n_sink"] * vt), -80, 80)) - 1)
    back = p["return_ratio"] * i_code * (1 - np.exp(np.clip(-v / p["v_return"], -80, 80)))
    return sink + back - comparator_current(v, code, vt, p) - trip_current(0.0, p["i_trip"], p["w_trip"])


class Wave(NamedTuple):
    """A free-well strike on the transistors: the pulse's I0 and fall time from its start at
    strike, the plain capacitor on the well, and the excursion recorded, (time, v)."""
    i0: float
    fall: float
    cfree: float
    strike: float
    time: np.ndarray
    excursion: np.ndarray


def trip_exponent(decision, w_trip):
    """The decision node's swing beyond V_TRIP in units of w_trip, held softly below X_CAP."""
    return X_CAP - np.logaddexp(0.0, X_CAP - (decision - V_TRIP) / w_trip)


def trip_current(decision, i_trip, w_trip):
    """Current the trip device takes from the bulk node: i_trip where its stage holds, growing by e
    for each w_trip of the decision node and saturating at TRIP_RATIO times i_trip."""
    grow = np.exp(trip_exponent(decision, w_trip))
    return i_trip * grow / (1.0 + grow / TRIP_RATIO)


def strike_current(t, wave):
    """The strike's exponential pulse, as ngspice's EXP source with both delays at the strike."""
    x = np.maximum(t - wave.strike, 0.0)
    return wave.i0 * (np.exp(-x / wave.fall) - np.exp(-x / STRIKE_RISE))


def wave_grid(wave):
    """Time steps of the model's integration: 2 ps through the strike, growing by 4 % a step to
    25 ps, to the end of the recorded run."""
    times, t, step = [wave.strike - 0.2e-9], wave.strike - 0.2e-9, 2e-12
    while t < wave.time[-1]:
        if t > wave.strike + 3 * wave.fall:
            step = min(step * 1.04, 25e-12)
        t += step
        times.append(t)
    return np.array(times)


def free_excursions(waves, code, vt, p, idle):
    """The model's excursions of free wells, on c_well plus each wave's capacitor, struck by each
    wave's pulse from rest at the idle excursion: (time, [excursion a wave]). The waves share their
    strike time, fall time and length. The return gate g follows the excursion through tau_gate
    and multiplies the return current by exp(g / v_gate); the comparator's input is shifted by the
    replica gate as in replica_shift; the decision node integrates as in decision_trace, and the
    trip device takes trip_current from the well."""
    first = waves[0]
    if any((wave.strike, wave.fall, wave.time[-1]) != (first.strike, first.fall, first.time[-1]) for wave in waves):
        raise ValueError("the free-well waves differ in strike time, fall time or length")
    i_code = p["i_base"] + code * p["i_unit"]
    back, v_return = p["return_ratio"] * i_code, p["v_return"]
    i_sink, slope_sink, slope_cmp = p["i_sink"], p["n_sink"] * vt, p["n_comparator"] * vt
    tau, v_gate = p["tau_gate"], p["v_gate"]
    k_replica, tau_replica = p["k_replica"], p["tau_replica"]
    i_load, c_decision, w_trip, i_trip = p["i_load"], p["c_decision"], p["w_trip"], p["i_trip"]
    capacitance = p["c_well"] + np.array([wave.cfree for wave in waves])
    peaks = np.array([wave.i0 for wave in waves])
    times = wave_grid(first)
    drives = peaks[None, :] * strike_current(times, first._replace(i0=1.0))[:, None]
    found = np.empty((len(times), len(waves)))
    v, g, r, d = np.full(len(waves), float(idle)), np.zeros(len(waves)), np.zeros(len(waves)), np.zeros(len(waves))
    found[0] = v
    for k in range(1, len(times)):
        dt = times[k] - times[k - 1]
        keep, follow = 1.0 / (1.0 + dt / tau), 1.0 / (1.0 + dt / tau_replica)
        new = v.copy()
        for _ in range(3):
            gate = (g + new - v) * keep
            shifted = new - k_replica * (r + new - v) * follow
            sink = i_sink * np.exp(np.minimum(new / slope_sink, 80.0))
            ret = np.exp(-new / v_return)
            boost = np.exp(np.minimum(gate / v_gate, 80.0))
            cmp = i_code * np.exp(np.minimum(-shifted / slope_cmp, 80.0))
            decision = np.maximum(d + (i_load - cmp) * dt / c_decision, 0.0)
            tripping = trip_current(decision, i_trip, w_trip)
            f = capacitance * (new - v) / dt - drives[k] + sink - i_sink + back * (1 - ret) * boost - cmp - tripping
            df = (capacitance / dt + sink / slope_sink + back * boost * (ret / v_return + (1 - ret) * keep / v_gate)
                  + cmp * (1 - k_replica * follow) / slope_cmp)
            new = new - f / df
        g = (g + new - v) * keep
        r = (r + new - v) * follow
        d = decision
        v = new
        found[k] = v
    return times, found.T


def wave_points(wave):
    """Times from just after the strike to the run's end, spaced evenly in the log of the delay."""
    return wave.strike + np.geomspace(10e-12, wave.time[-1] - wave.strike, WAVE_POINTS)


def wave_errors(waves, code, vt, p, idle):
    """For each wave, the model's excursion less the recorded one at wave_points, over the
    recorded peak above idle."""
    if not waves:
        return []
    times, models = free_excursions(waves, code, vt, p, idle)
    errors = []
    for wave, model in zip(waves, models):
        at = wave_points(wave)
        peak = float(np.max(wave.excursion) - idle)
        errors.append((np.interp(at, times, model) - np.interp(at, wave.time, wave.excursion)) / peak)
    return errors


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


def clamped_integral(rate, dt):
    """Trapezoidal integral of rate over a uniform step dt, held at zero from below."""
    total = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * dt)])
    return total - np.minimum.accumulate(np.minimum(total, 0.0))


def replica_shift(v, dt, p):
    """The comparator's input: the excursion less k_replica of its high pass through tau_replica,
    the part that the replica gate follows (backward Euler on the uniform grid)."""
    keep = 1.0 / (1.0 + dt / p["tau_replica"])
    high = signal.lfilter([keep, -keep], [1.0, -keep], v - v[0])
    return v - p["k_replica"] * high


def decision_trace(run, vt, p, points=DECISION_POINTS):
    """(time, decision node, trip stage) of the model under the run's forced excursion, from SETTLE
    before the excursion moves. The decision node integrates the load less the comparator current
    on c_decision, held at zero from below; the trip stage integrates exp((decision - v_trip) /
    w_trip) - 1 over tau_trip, its exponent softly held below X_CAP, and is held at zero from
    below. The model's upper clamps lie beyond what a run reaches before the latch sets."""
    times, volts = np.array(run.corners, dtype=float).T
    start = max(times[0], times[1] - SETTLE)
    grid = np.linspace(start, run.end, points)
    dt = grid[1] - grid[0]
    v = replica_shift(np.interp(grid, times, volts), dt, p)
    decision = clamped_integral((p["i_load"] - comparator_current(v, run.code, vt, p)) / p["c_decision"], dt)
    rate = (np.exp(trip_exponent(decision, p["w_trip"])) - 1.0) / p["tau_trip"]
    return grid, decision, clamped_integral(rate, dt)


def trip_time(run, vt, p):
    """When the model's FLAG rises under the run's forced excursion, or None within the run."""
    grid, _, trip = decision_trace(run, vt, p)
    index = np.flatnonzero(trip >= TRIP_SET)
    if not index.size:
        return None
    k = index[0]
    crossing = grid[k] if k == 0 else grid[k - 1] + (grid[k] - grid[k - 1]) * (TRIP_SET - trip[k - 1]) / (trip[k] - trip[k - 1])
    found = crossing + LATCH_UNITS * TAU_LATCH + np.log(2) * p["tau_flag"]
    return found if found <= run.end else None


def pulse_margin(run, vt, p):
    """How near a forced excursion comes to setting the latch: half the decision node's peak over
    v_trip (up to one) and half the trip stage's peak over its set level, so that 1 just sets it."""
    _, decision, trip = decision_trace(run, vt, p)
    return 0.5 * min(float(np.max(decision)) / V_TRIP, 1.0) + 0.5 * float(np.max(trip)) / TRIP_SET


class Data(NamedTuple):
    """What the block runs of one sensor gave: the static bulk I-V at one code, the forced runs
    with their FLAG times, the excursions of free-well strikes at the least I0 that FLAG rose to as
    forced runs, the free-well strikes on both sides of that I0 as waves, and the bulk port's
    capacitance at idle."""
    excursion: np.ndarray
    current: np.ndarray
    code: int
    runs: list
    pulses: list
    idle: float
    waves: list
    c_well: float


def balance(p, idle, code, vt):
    """The return ratio that makes the bulk current zero at the idle excursion."""
    i_code = p["i_base"] + code * p["i_unit"]
    sink = p["i_sink"] * (np.exp(idle / (p["n_sink"] * vt)) - 1)
    taken = comparator_current(idle, code, vt, p) + trip_current(0.0, p["i_trip"], p["w_trip"])
    return (taken - sink) / (i_code * (1 - np.exp(-idle / p["v_return"])))


def start(name, data):
    """The fitted parameter's starting value; the well's capacitance starts from the bulk port's
    admittance at idle."""
    return data.c_well if name == "c_well" else FITTED[name][0]


def unpack(values, names, data, vt, base=None):
    """Parameters from the fit's values of names, the rest from base or their starting values."""
    p = {name: start(name, data) for name in FITTED} | (base or {})
    p |= {name: start(name, data) * np.exp(value) for name, value in zip(names, values)}
    p["return_ratio"] = balance(p, data.idle, data.code, vt)
    return p


def static_residuals(p, data, vt):
    # near idle the currents are small and decide the well's tail, so each point counts relative to itself
    return (bulk_current(data.excursion, data.code, vt, p) - data.current) / (CURRENT_TOLERANCE * np.abs(data.current) + CURRENT_FLOOR)


def decision_residuals(values, names, data, vt):
    p = unpack(values, names, data, vt)
    timed = []
    for run in data.runs + [pulse for pulse in data.pulses if pulse.flag_time is not None]:
        found = trip_time(run, vt, p)
        moved = run.corners[1][0]
        tolerance = 20e-12 + TIME_TOLERANCE * (run.flag_time - moved)
        timed.append(((found if found is not None else run.end + (run.end - moved)) - run.flag_time) / tolerance)
    # the excursion of the transistors' least detected free-well strike must just set the latch
    margins = [(pulse_margin(pulse, vt, p) - 1) / PULSE_TOLERANCE for pulse in data.pulses]
    # the model must be quiet at idle, as the calibrated sensor is
    quiet = np.log(comparator_current(data.idle, data.code, vt, p) / p["i_load"])
    return np.concatenate([np.array(timed), np.array(margins), [min(quiet - QUIET_MARGIN, 0.0) / 1e-4]])


def scaled(base, factor):
    """The decision path's currents and capacitance scaled together, which leaves every forced
    run's decision unchanged and sets how much current the comparator takes from the bulk node."""
    return base | {name: base[name] * factor for name in SCALED}


def bulk_residuals(values, names, data, vt, base):
    p = unpack(values[:-1], names, data, vt, scaled(base, np.exp(values[-1])))
    # the model's free well must recover as the transistors' did
    waves = [error / WAVE_TOLERANCE for error in wave_errors(data.waves, data.code, vt, p, data.idle)]
    return np.concatenate([static_residuals(p, data, vt), *waves])


def bounds_of(names):
    return np.array([[-np.log(FITTED[name][1]), np.log(FITTED[name][1])] for name in names]).T


def fit(data, temp):
    """Fitted parameters {name: value} of one sensor, the worst relative error of its trip times,
    and the worst error of its free-well excursions over their peaks."""
    if len(data.excursion) < 8 or len(data.excursion) != len(data.current):
        raise ValueError(f"the bulk sweep has {len(data.excursion)} points against {len(data.current)} currents")
    if not np.all(np.isfinite(data.current)):
        raise ValueError("the bulk sweep holds a value that is not a number")
    if len({run.code for run in data.runs}) < 3:
        raise ValueError("the threshold runs cover fewer than three codes")
    vt = thermal_voltage(temp)
    # first the decision path from the forced runs, then the bulk node's own parameters and the
    # decision path's one current scale from the static I-V with the free-well waves
    names = [name for name in FITTED if name not in BULK]
    best = optimize.least_squares(decision_residuals, np.zeros(len(names)), bounds=bounds_of(names), args=(names, data, vt), x_scale=1.0, max_nfev=400)
    params = unpack(best.x, names, data, vt)
    names = list(BULK)
    bounds = np.concatenate([bounds_of(names), [[-np.log(SCALE_RANGE)], [np.log(SCALE_RANGE)]]], axis=1)
    best = optimize.least_squares(bulk_residuals, np.zeros(len(names) + 1), bounds=bounds, args=(names, data, vt, params), x_scale=1.0, max_nfev=200)
    params = unpack(best.x[:-1], names, data, vt, scaled(params, np.exp(best.x[-1])))
    if comparator_current(data.idle, data.code, vt, params) <= params["i_load"]:
        raise ValueError(f"the fitted model flags at the idle excursion {data.idle * 1e3:.2f} mV at code {data.code}")
    if params["return_ratio"] <= 0:
        raise ValueError("the fitted return ratio is not positive")
    errors = []
    for run in data.runs:
        model = trip_time(run, vt, params)
        moved = run.corners[1][0]
        errors.append(np.inf if model is None else abs(model - run.flag_time) / (run.flag_time - moved))
    waves = [np.max(np.abs(error)) for error in wave_errors(data.waves, data.code, vt, params, data.idle)]
    return params, float(max(errors)), float(max(waves, default=0.0))
