"""Command bench: calibrate, fit the sensor model to block runs of both sensors at the calibrated
codes, then find the minimum detected I0 at tf 30 ps on the model and on the transistors, each
on the held register's well behind 2 kohm. model_error_pct is the worse side's difference."""

import os

import numpy as np

from . import bench, calibrate, fit, rig, search, signals, spice

SIDES = "np"
RAMP_CODES = (4, 8, 16, 24, 31)
RAMP_START, RAMP_TIME, RAMP_SPAN = 6e-9, 300e-9, 0.3
STEP_START, STEP_RISE, STEP_END = 6e-9, 20e-12, 31e-9
STEP_ABOVE = (0.01, 0.02, 0.04, 0.08, 0.16)
# strikes of the free well, each bisected for the least I0 that FLAG rises to. The bulk node sits
# on a plain capacitor, so the sensor's own sink, return and comparator shape the excursion as they
# do in the protected logic's well.
FREE_WELLS = (100e-15, 400e-15)
FREE_FALL, FREE_AFTER, FREE_STEPS = 30e-12, 10e-9, 6
FREE_LEAD = 1e-9
FREE_IDLE = 2e-3
SWEEP = (-0.04, 0.25, 0.002)
AC_FREQUENCY = 100e6

FALL = 30e-12
# octave grid of the model's search, then bisection inside the octave found
GRID = [12.5e-6 * 2**octave for octave in range(9)]
START = GRID.index(400e-6)
MODEL_STEPS = 7
# the transistors start from the model's answer with this bracket, widened by the same factor
# where it does not hold
SPREAD = 1.2
WIDEN = 4
TRANSISTOR_STEPS = 5


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_TEMP is not set to a number") from None


def bits(code):
    return {f"bit{bit}": (code >> bit) & 1 for bit in range(5)}


def alter_bits(code, vdd):
    return [f"alter vb{bit} dc = {((code >> bit) & 1) * vdd}" for bit in range(5)]


def control(lines):
    return "\n".join([".control", "save v(flag) v(bulk) i(vexc)", *lines, "quit", ".endc"])


# block runs

def bulk_sweep(folder, side, code):
    """Static I-V of the bulk port at the code: (excursion, current the sensor takes)."""
    name = f"bulk_{side}"
    low, high, step = SWEEP
    rig.run(folder, name, (f"model_block_{side}.sp", f"model_sensor_{side}.sp"), bits(code),
            control([f"dc vexc {low} {high} {step}", f"wrdata {name}.txt -i(vexc)"]))
    excursion, (current,) = spice.table(folder / f"{name}.txt", 1)
    return excursion, current


def idle_excursion(excursion, current):
    """Where the sensor's bulk current crosses zero upwards."""
    found = signals.first_crossing(excursion, current, 0.0, rising=True)
    if found is None:
        raise spice.SimulationError("the bulk current does not cross zero in the sweep: no idle point")
    return found


def capacitance(text):
    found = spice.measures(text, ["bulk_admittance"])["bulk_admittance"]
    if not found or found <= 0:
        raise spice.SimulationError(f"the bulk port gives no capacitive admittance ({found})")
    return found / (2 * np.pi * AC_FREQUENCY)


def flag_time(path, start, vdd):
    """First rise of FLAG after start, None if none; an error if FLAG is already high at start."""
    time, (flag,) = spice.table(path, 1)
    if np.interp(start, time, flag) > vdd / 2:
        return "high"
    return signals.first_crossing(time, flag, vdd / 2, rising=True, after=start)


def ramps(folder, side, codes, idle, vdd):
    """AC admittance at idle, then one slow ramp of the excursion a code: (capacitance, [Run])."""
    name = f"ramp_{side}"
    lines = [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", "let bulk_admittance = -imag(i(vexc))", "print bulk_admittance"]
    for code in codes:
        lines += alter_bits(code, vdd)
        lines += [f"tran 100p {RAMP_START + RAMP_TIME + 5e-9:g} 0 200p", f"wrdata {name}_{code}.txt v(flag)", "destroy all"]
    params = bits(codes[0]) | {"vidle": idle, "vend": idle + RAMP_SPAN, "tstart": RAMP_START, "trise": RAMP_TIME}
    text = rig.run(folder, name, (f"model_block_{side}.sp", f"model_sensor_{side}.sp"), params, control(lines))
    corners = ((0.0, idle), (RAMP_START, idle), (RAMP_START + RAMP_TIME, idle + RAMP_SPAN), (RAMP_START + RAMP_TIME + 1.0, idle))
    runs = []
    for code in codes:
        found = flag_time(folder / f"{name}_{code}.txt", RAMP_START, vdd)
        if found == "high":
            print(f"{side} side flags at idle at code {code}; its ramp is left out")
            continue
        if found is None:
            raise spice.SimulationError(f"{side} side: FLAG did not rise on the ramp at code {code}")
        runs.append(fit.Run(corners, code, found, RAMP_START + RAMP_TIME + 5e-9))
    return capacitance(text), runs


def steps(folder, side, code, idle, tripped, vdd):
    """Fast steps of the excursion from idle to above the static trip level at the code."""
    name = f"step_{side}"
    lines, heights = [], [tripped + above for above in STEP_ABOVE]
    for index, height in enumerate(heights):
        pwl = f"[ 0 {idle:.6g} {STEP_START:g} {idle:.6g} {STEP_START + STEP_RISE:g} {height:.6g} ]"
        lines += [f"alter @vexc[pwl] = {pwl}", f"tran 5p {STEP_END:g} 0 20p", f"wrdata {name}_{index}.txt v(flag)", "destroy all"]
    params = bits(code) | {"vidle": idle, "vend": heights[0], "tstart": STEP_START, "trise": STEP_RISE}
    rig.run(folder, name, (f"model_block_{side}.sp", f"model_sensor_{side}.sp"), params, control(lines))
    runs = []
    for index, height in enumerate(heights):
        found = flag_time(folder / f"{name}_{index}.txt", STEP_START, vdd)
        if found in ("high", None):
            raise spice.SimulationError(f"{side} side: FLAG {'was already high' if found else 'did not rise'} on the step to {height * 1e3:.1f} mV")
        corners = ((0.0, idle), (STEP_START, idle), (STEP_START + STEP_RISE, height), (STEP_END, height))
        runs.append(fit.Run(corners, code, found, STEP_END))
    return runs


def excursion_of(path, side, vdd):
    """(time, excursion) of the bulk node from a wrdata table of v(bulk)."""
    time, (bulk,) = spice.table(path, 1)
    return time, (bulk if side == "n" else vdd - bulk)


def free_corners(time, excursion, strike, idle):
    """The excursion recorded around a free-well strike as forced corners for the fit, from
    FREE_LEAD before the strike, with the idle level held back to time 0. The free well must rest
    at the sweep's idle excursion."""
    keep = time >= strike - FREE_LEAD
    if keep.sum() < 2:
        raise spice.SimulationError(f"the free-well run holds no excursion after {(strike - FREE_LEAD) * 1e9:g} ns")
    if abs(excursion[keep][0] - idle) > FREE_IDLE:
        raise spice.SimulationError(f"the free well rests at {excursion[keep][0] * 1e3:.2f} mV before the strike, "
                                    f"not at the idle excursion {idle * 1e3:.2f} mV")
    return ((0.0, float(excursion[keep][0])), *zip(time[keep].tolist(), excursion[keep].tolist()))


def free_wave(time, excursion, peak, well):
    """The recorded (time, excursion) of a free-well strike as a fit.Wave, from FREE_LEAD before it."""
    keep = time >= STEP_START - FREE_LEAD
    return fit.Wave(peak, FREE_FALL, well, STEP_START, time[keep], excursion[keep])


def free_strikes(folder, side, code, idle, vdd):
    """Free-well strikes at each capacitance, bisected to FREE_STEPS for the least I0 that FLAG
    rises to: one fit.Run a capacitance with the excursion and FLAG time at that I0, and the
    fit.Wave of the strikes just above and just below it."""
    count, found, waves = 0, [], []

    def detected(peak, well):
        nonlocal count
        count += 1
        name = f"free_{side}{count}"
        params = bits(code) | {"i0": f"{peak:.6g}", "tf": f"{FREE_FALL:.6g}", "tstrike": f"{STEP_START:g}", "cfree": f"{well:.6g}"}
        lines = ["save v(flag) v(bulk)", f"tran 5p {STEP_START + FREE_AFTER:g} 0 20p",
                 f"wrdata {name}_flag.txt v(flag)", f"wrdata {name}_bulk.txt v(bulk)"]
        rig.run(folder, name, (f"model_free_{side}.sp", f"model_sensor_{side}.sp"), params,
                "\n".join([".control", *lines, "quit", ".endc"]))
        flag = flag_time(folder / f"{name}_flag.txt", STEP_START, vdd)
        if flag == "high":
            raise spice.SimulationError(f"{side} side: FLAG high before the free-well strike at code {code}")
        files[peak] = folder / f"{name}_bulk.txt"
        flags[peak] = flag
        return flag is not None

    for well in FREE_WELLS:
        files, flags = {}, {}
        try:
            low, high = search.bracket(lambda peak: detected(peak, well), GRID, START)
            low, high = search.threshold(lambda peak: detected(peak, well), low, high, FREE_STEPS)
        except search.Unbracketed as error:
            raise spice.SimulationError(f"{side} side: free-well strikes on {well * 1e15:g} fF are not bracketed "
                                        f"between {GRID[0] * 1e6:g} uA and {GRID[-1] * 1e6:g} uA ({error})") from None
        recorded = {peak: excursion_of(files[peak], side, vdd) for peak in (low, high)}
        corners = free_corners(*recorded[high], STEP_START, idle)
        found.append(fit.Run(corners, code, flags[high], STEP_START + FREE_AFTER))
        waves += [free_wave(*recorded[peak], peak, well) for peak in (low, high)]
        bench.show(f"free_i0_{side}_{round(well * 1e15)}ff_ua", high * 1e6)
    return found, waves


def fitted(folder, side, code, vdd, temp):
    """The block runs of one sensor at its calibrated code and the model parameters fitted to them."""
    excursion, current = bulk_sweep(folder, side, code)
    idle = idle_excursion(excursion, current)
    codes = sorted(set(RAMP_CODES) | {code})
    c_well, ramp_runs = ramps(folder, side, codes, idle, vdd)
    at_code = [run for run in ramp_runs if run.code == code]
    if not at_code:
        raise spice.SimulationError(f"{side} side flags at idle at its calibrated code {code}")
    tripped = float(np.interp(at_code[0].flag_time, *np.array(at_code[0].corners).T))
    step_runs = steps(folder, side, code, idle, tripped, vdd)
    pulse_runs, waves = free_strikes(folder, side, code, idle, vdd)
    # the static I-V below the trip level, where the decision node rests on its clamp
    kept = excursion <= tripped
    data = fit.Data(excursion[kept], current[kept], code, ramp_runs + step_runs, pulse_runs, idle, waves, c_well)
    params, worst, wave_worst = fit.fit(data, temp)
    return params, {"idle_mv": idle * 1e3, "trip_mv": tripped * 1e3, "fit_error_pct": worst * 100, "wave_error_pct": wave_worst * 100}


def show_params(side, params, notes):
    for name, value in sorted(params.items()):
        bench.show(f"{name}_{side}", float(value))
    for name, value in notes.items():
        bench.show(f"{name}_{side}", float(value))


# strike runs

def strike_runner(folder, side, code, params=None, fall=FALL):
    """detected(I0) at the fall time on the transistors, or on the model when params are given."""
    count = 0
    dut = f"model_bics_{side}.sp" if params else f"model_sensor_{side}.sp"
    fixed = bits(code) | {"tf": f"{fall:.6g}"} | ({"code": code} | {name: f"{value:.6g}" for name, value in params.items()} if params else {})
    kind = "model" if params else "transistor"

    def detected(peak):
        nonlocal count
        count += 1
        text = rig.run(folder, f"strike_{kind}_{side}{count}_{round(fall * 1e12)}ps", (f"model_strike_{side}.sp", dut), fixed | {"i0": f"{peak:.6g}"})
        found = spice.measures(text, ["flag_before", "flag_after"])
        vdd = bench.vdd()
        if found["flag_before"] > vdd / 2:
            raise spice.SimulationError(f"{side} {kind}: FLAG is high before the strike at code {code}")
        return found["flag_after"] > vdd / 2

    return detected


def model_threshold(detected):
    """(low, high) of the model's minimum detected I0, high None if nothing up to the grid's top."""
    try:
        low, high = search.bracket(detected, GRID, START)
    except search.Unbracketed as error:
        if error.side == "low":
            raise spice.SimulationError(f"the model detects already at {GRID[0] * 1e6:g} uA") from None
        return GRID[-1], None
    return search.threshold(detected, low, high, MODEL_STEPS)


def transistor_threshold(detected, guess):
    """(low, high) of the transistors' minimum detected I0, bracketed around the model's answer;
    high is None where nothing is detected up to the top of the model's grid."""
    top = GRID[-1]
    low, high = guess / SPREAD, min(guess * SPREAD, top)
    for _ in range(WIDEN):
        below, above = detected(low), detected(high)
        if not below and above:
            return search.threshold(detected, low, high, TRANSISTOR_STEPS)
        if below:
            low, high = low / SPREAD**2, low
        elif high >= top:
            return top, None
        else:
            low, high = high, min(high * SPREAD**2, top)
    raise spice.SimulationError(f"no bracket of the transistors' detected I0 within {SPREAD**(2 * WIDEN):.1f} times the model's {guess * 1e6:.1f} uA")


def error_pct(model, transistor):
    return abs(model - transistor) / transistor * 100


def worst_error(errors):
    """The larger of {side: error}, both sides needed."""
    if set(errors) != set(SIDES):
        raise ValueError(f"errors for sides {sorted(errors)}, both n and p needed")
    return max(errors.values())


def main():
    folder, vdd, temp = bench.folder(), bench.vdd(), temperature()
    codes, busy_end, failed = calibrate.calibrate(folder, vdd)
    calibrate.show(codes, busy_end, failed)
    errors, missed = {}, []
    for side in SIDES:
        params, notes = fitted(folder, side, codes[side], vdd, temp)
        show_params(side, params, notes)
        _, model = model_threshold(strike_runner(folder, side, codes[side], params))
        if model is None:
            print(f"{side} model: no detection up to {GRID[-1] * 1e6:g} uA")
            missed.append(side)
            continue
        bench.show(f"i0_model_{side}_ua", model * 1e6)
        _, transistor = transistor_threshold(strike_runner(folder, side, codes[side]), model)
        if transistor is None:
            print(f"{side} transistors: no detection up to {GRID[-1] * 1e6:g} uA")
            missed.append(side)
            continue
        bench.show(f"i0_transistor_{side}_ua", transistor * 1e6)
        errors[side] = error_pct(model, transistor)
        bench.show(f"model_error_{side}_pct", errors[side])
    if missed:
        print(f"no model_error_pct: side {', '.join(missed)} detects nothing up to {GRID[-1] * 1e6:g} uA")
        return
    bench.show("model_error_pct", worst_error(errors))


if __name__ == "__main__":
    bench.main(main)
