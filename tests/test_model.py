import subprocess
from pathlib import Path

import numpy as np
import pytest

from ebedge import fit, model, spice

ROOT = Path(__file__).resolve().parents[1]
TEMP = 27.0
VT = fit.thermal_voltage(TEMP)
CODE = 9
IDLE = 0.019

KNOWN = {
    "i_base": 6.5e-6, "i_unit": 0.45e-6, "n_comparator": 1.45, "i_load": 6.3e-6, "v_return": 0.05,
    "i_sink": 5e-14, "n_sink": 2.0, "c_decision": 4e-15, "tau_flag": 0.8e-9,
    "tau_gate": 2e-9, "v_gate": 0.3, "c_well": 60e-15, "k_replica": 0.1, "tau_replica": 5e-9,
    "w_trip": 0.15, "tau_trip": 0.5e-9, "i_trip": 0.5e-6,
}


def known():
    params = dict(KNOWN)
    params["return_ratio"] = fit.balance(params, IDLE, CODE, VT)
    return params


def ramp(code, params):
    corners = ((0.0, IDLE), (5e-9, IDLE), (305e-9, IDLE + 0.3), (1.0, IDLE))
    run = fit.Run(corners, code, None, 310e-9)
    return run._replace(flag_time=fit.trip_time(run, VT, params))


def step(height, params):
    corners = ((0.0, IDLE), (5e-9, IDLE), (5.02e-9, height), (30e-9, height))
    run = fit.Run(corners, CODE, None, 30e-9)
    return run._replace(flag_time=fit.trip_time(run, VT, params))


def wave(peak, well, params):
    """A free-well strike on the model itself with params: its excursion as a fit.Wave."""
    base = fit.Wave(peak, 30e-12, well, 6e-9, np.array([0.0, 16e-9]), np.array([IDLE, IDLE]))
    time, (excursion,) = fit.free_excursions([base], CODE, VT, params, IDLE)
    return base._replace(time=time, excursion=excursion)


def least_wave(well, params):
    """The model's free-well strike at the least I0 (to 0.1 %) whose excursion sets the latch."""
    low, high = 50e-6, 3e-3
    for _ in range(14):
        middle = (low * high) ** 0.5
        if fit.pulse_margin(as_run(wave(middle, well, params)), VT, params) >= 1:
            high = middle
        else:
            low = middle
    return wave(high, well, params)


def as_run(strike, flag_time=None):
    return fit.Run(model.free_corners(strike.time, strike.excursion, strike.strike, IDLE), CODE, flag_time, strike.time[-1])


def synthetic(params):
    excursion = np.arange(-0.04, 0.03, 0.002)
    current = fit.bulk_current(excursion, CODE, VT, params)
    runs = [ramp(code, params) for code in (9, 16, 24, 31)] + [step(0.04 + above, params) for above in (0.0, 0.01, 0.03, 0.07, 0.15)]
    strikes = [least_wave(well, params) for well in (100e-15, 400e-15)]
    pulses = [as_run(strike, fit.trip_time(as_run(strike), VT, params)) for strike in strikes]
    waves = [strike._replace(i0=strike.i0 * 0.99) for strike in strikes] + strikes
    waves = [wave(strike.i0, strike.cfree, params) for strike in waves]
    return fit.Data(excursion, current, CODE, runs, pulses, IDLE, waves, params["c_well"] * 1.3)


def test_fit_recovers_known_parameters():
    params = known()
    found, worst, wave_worst = fit.fit(synthetic(params), TEMP)
    assert worst < 0.01
    assert wave_worst < 0.02
    assert fit.threshold(CODE, VT, found) == pytest.approx(fit.threshold(CODE, VT, params), abs=0.3e-3)
    assert found["c_well"] == pytest.approx(params["c_well"], rel=0.05)
    assert found["return_ratio"] == pytest.approx(params["return_ratio"], rel=0.1)
    assert found["i_load"] == pytest.approx(params["i_load"], rel=0.1)


def test_threshold_known_answer():
    params = known()
    expected = 1.45 * VT * np.log((6.5e-6 + 9 * 0.45e-6) / 6.3e-6)
    assert fit.threshold(CODE, VT, params) == pytest.approx(expected, rel=1e-9)
    assert fit.threshold(16, VT, params) > fit.threshold(CODE, VT, params)


def test_balance_puts_idle_at_zero_current():
    params = known()
    assert abs(fit.bulk_current(np.array([IDLE]), CODE, VT, params)[0]) < 1e-12
    assert fit.bulk_current(np.array([IDLE + 0.01]), CODE, VT, params)[0] > 0


def test_trip_time_slower_near_threshold_and_none_below():
    params = known()
    near, far = step(fit.threshold(CODE, VT, params) + 0.005, params), step(0.2, params)
    assert near.flag_time > far.flag_time > 5e-9
    below = fit.Run(((0.0, IDLE), (5e-9, IDLE), (5.02e-9, IDLE), (30e-9, IDLE)), CODE, None, 30e-9)
    assert fit.trip_time(below, VT, params) is None


def test_fit_rejects_garbled_sweep():
    data = synthetic(known())
    garbled = data._replace(current=np.where(np.arange(len(data.current)) == 3, np.nan, data.current))
    with pytest.raises(ValueError):
        fit.fit(garbled, TEMP)
    with pytest.raises(ValueError):
        fit.fit(data._replace(current=data.current[:-1]), TEMP)
    with pytest.raises(ValueError):
        fit.fit(data._replace(runs=[run for run in data.runs if run.code == CODE]), TEMP)


def test_idle_excursion_and_missing_crossing():
    excursion = np.linspace(-0.04, 0.1, 71)
    current = 1e-3 * (excursion - 0.021)
    assert model.idle_excursion(excursion, current) == pytest.approx(0.021, abs=1e-6)
    with pytest.raises(spice.SimulationError):
        model.idle_excursion(excursion, np.abs(current) + 1e-9)


def test_flag_time_reads_table(tmp_path):
    time = np.linspace(0, 20e-9, 201)
    flag = np.where(time > 12e-9, 1.8, 0.0)
    path = tmp_path / "flag.txt"
    np.savetxt(path, np.column_stack([time, flag]))
    assert model.flag_time(path, 5e-9, 1.8) == pytest.approx(12e-9, abs=0.11e-9)
    assert model.flag_time(path, 15e-9, 1.8) == "high"
    (tmp_path / "garbled.txt").write_text("0 0\nnot numbers\n")
    with pytest.raises(spice.SimulationError):
        model.flag_time(tmp_path / "garbled.txt", 5e-9, 1.8)
    with pytest.raises(spice.SimulationError):
        model.flag_time(tmp_path / "missing.txt", 5e-9, 1.8)


def test_excursion_of_each_side(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    path = tmp_path / "bulk.txt"
    np.savetxt(path, np.column_stack([time, 1.75 - 0.01 * time / 1e-9]))
    _, n_side = model.excursion_of(path, "n", 1.8)
    _, p_side = model.excursion_of(path, "p", 1.8)
    assert n_side[0] == pytest.approx(1.75) and n_side[-1] == pytest.approx(1.65)
    assert p_side[0] == pytest.approx(0.05) and p_side[-1] == pytest.approx(0.15)
    (tmp_path / "garbled.txt").write_text("0 0\n1e-9 nan-ish\n")
    with pytest.raises(spice.SimulationError):
        model.excursion_of(tmp_path / "garbled.txt", "n", 1.8)
    with pytest.raises(spice.SimulationError):
        model.excursion_of(tmp_path / "missing.txt", "p", 1.8)


def test_free_corners_start_before_strike():
    time = np.linspace(0, 10e-9, 101)
    excursion = 0.02 + 0.05 * (time >= 6e-9) * np.exp(-(time - 6e-9) / 1e-9)
    corners = model.free_corners(time, excursion, 6e-9, 0.02)
    assert corners[0] == (0.0, pytest.approx(0.02))
    assert corners[1][0] == pytest.approx(6e-9 - model.FREE_LEAD)
    assert len(corners) == 1 + np.count_nonzero(time >= 6e-9 - model.FREE_LEAD - 1e-15)
    assert max(volts for _, volts in corners) == pytest.approx(0.07)
    with pytest.raises(spice.SimulationError):
        model.free_corners(time, excursion, 20e-9, 0.02)
    # a free well resting away from the idle excursion fails
    with pytest.raises(spice.SimulationError):
        model.free_corners(time, excursion, 6e-9, 0.2)


def test_free_strike_runs_as_pulses():
    params = known()
    time = np.linspace(0, 20e-9, 2001)
    threshold = fit.threshold(CODE, VT, params)
    def margin(height):
        excursion = IDLE + (height - IDLE) * (time >= 6e-9) * np.exp(-np.clip(time - 6e-9, 0, None) / 1e-9)
        return fit.pulse_margin(fit.Run(model.free_corners(time, excursion, 6e-9, IDLE), CODE, None, 20e-9), VT, params)
    # a recorded excursion that stays below the static threshold never moves the decision node,
    # a large one sets the latch, and the margin grows with the height
    assert margin(threshold - 1e-3) == pytest.approx(0.0, abs=1e-6)
    assert margin(threshold + 0.1) > 1
    assert margin(threshold + 0.1) > margin(threshold + 0.02) > margin(threshold + 0.005) > 0


def test_error_and_worst_side():
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert model.worst_error({"n": 3.0, "p": 12.0}) == 12.0
    assert model.worst_error({"n": 12.0, "p": 3.0}) == 12.0
    with pytest.raises(ValueError):
        model.worst_error({"n": 3.0})


def test_model_threshold_on_known_detector():
    low, high = model.model_threshold(lambda peak: peak >= 233e-6)
    assert low < 233e-6 <= high
    assert (high - low) / high < 0.01
    assert model.model_threshold(lambda peak: False) == (model.GRID[-1], None)
    with pytest.raises(spice.SimulationError):
        model.model_threshold(lambda peak: True)


def test_transistor_threshold_around_guess():
    for true, guess in ((225e-6, 233e-6), (664e-6, 550e-6), (300e-6, 200e-6)):
        low, high = model.transistor_threshold(lambda peak: peak >= true, guess)
        assert low < true <= high
        assert (high - low) / true < 0.02
    assert model.transistor_threshold(lambda peak: False, 2e-3)[1] is None


def test_compiled_model_operating_point(tmp_path):
    osdi = tmp_path / "ebedge_bics.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ebedge_bics.va"), "-o", str(osdi)], check=True, capture_output=True)
    # at zero excursion only the comparator's code current flows, out of the bulk pin
    deck = tmp_path / "op.sp"
    deck.write_text(f"""ebedge model operating point
.model bics_n ebedge_bics polarity=1 code=9 i_base=2u i_unit=0.5u i_sink=1e-15
ibn ibias 0 1u
vdd vdd 0 1.8
vexc bulk 0 0
ndut bulk ibias flag vdd 0 bics_n
.control
pre_osdi {osdi}
op
let bulk_current = i(vexc)
let flag_level = v(flag)
print bulk_current flag_level
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = spice.values(done.stdout)
    assert found["bulk_current"] == pytest.approx(6.5e-6, rel=1e-3)
    assert abs(found["flag_level"]) < 0.01


def test_map_file(tmp_path):
    from ebedge import model_map
    path = tmp_path / "model_map.csv"
    model_map.write(path, [("n", 30e-12, 350e-6, True), ("p", 10e-12, 150e-6, False)])
    lines = path.read_text().splitlines()
    assert lines == ["side,tf_ps,i0_ua,detected", "n,30,350,1", "p,10,150,0"]
    assert len(model_map.PEAKS) >= 11 and len(model_map.FALLS) >= 11
    assert model_map.PEAKS[0] == pytest.approx(150e-6) and model_map.PEAKS[-1] == pytest.approx(650e-6)
    assert model_map.FALLS[0] == pytest.approx(10e-12) and model_map.FALLS[-1] == pytest.approx(60e-12)


def compiled(tmp_path):
    osdi = tmp_path / "ebedge_bics.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ebedge_bics.va"), "-o", str(osdi)], check=True, capture_output=True)
    return osdi


def simulate(tmp_path, osdi, params, circuit, saves):
    """Run the compiled N-sensor model with params in circuit, and return the table of saves."""
    card = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    deck = tmp_path / "run.sp"
    deck.write_text(f"""ebedge model against its fit
.model bics_n ebedge_bics polarity=1 code={CODE} {card}
ibn ibias 0 1u
vdd vdd 0 1.8
ndut bulk ibias flag vdd 0 bics_n
{circuit}
.options method=gear
.control
pre_osdi {osdi}
tran 2p 16n 0 5p
wrdata run.txt {saves}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return np.loadtxt(tmp_path / "run.txt")


def test_compiled_model_follows_the_fit(tmp_path):
    """The compiled model and the fit's integration of its equations agree on a forced step and
    on a free-well strike."""
    params, osdi = known(), compiled(tmp_path)
    height = fit.threshold(CODE, VT, params) + 0.03
    forced = f"vexc bulk 0 pwl(0 {IDLE} 5n {IDLE} 5.02n {height})"
    table = simulate(tmp_path, osdi, params, forced, "v(flag)")
    rise = table[np.flatnonzero(table[:, 1] > 0.9)[0], 0]
    expected = fit.trip_time(fit.Run(((0.0, IDLE), (5e-9, IDLE), (5.02e-9, height), (16e-9, height)), CODE, None, 16e-9), VT, params)
    assert rise - 5e-9 == pytest.approx(expected - 5e-9, rel=0.05)
    strike = wave(400e-6, 100e-15, params)
    free = f"cfree bulk 0 100f\nistrike 0 bulk exp(0 400u 6n 5p 6n 30p)"
    table = simulate(tmp_path, osdi, params, free, "v(bulk)")
    recorded = np.interp(strike.time, table[:, 0], table[:, 1])
    peak = np.max(strike.excursion) - IDLE
    assert np.max(recorded) - IDLE == pytest.approx(peak, rel=0.03)
    # after the peak, where a step of either integration no longer moves the excursion by much
    after = strike.time > 6.1e-9
    assert np.max(np.abs(recorded[after] - strike.excursion[after])) < 0.02 * peak
