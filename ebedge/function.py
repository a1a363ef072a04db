"""Post-processing of the function deck: function_ok = 1 only when every step was seen to work."""

import numpy as np

from . import bench, signals, spice

BITS = range(5)
RAMP_END, QUIET_FROM, RECAL_FROM, P_STRIKE_AGAIN = 1.0e-6, 4.17e-6, 4.63e-6, 4.5625e-6
LATEST_SECOND_FALL = 7.2e-6
SETTLED = 2e-3
FINAL_CYCLES = 16
LEAD = 0.3e-9

NAMES = ["clr_n_first", "clr_p_first", "busy_first_fall", "alert_n_quiet", "alert_p_quiet", "node_n_strike",
         "alert_n_struck", "alert_p_at_n", "alert_n_cleared", "flag_n_cleared", "node_p_strike1", "alert_p_struck",
         "alert_n_at_p", "clr_p_rise", "clr_p_fall", "node_p_strike2", "alert_p_restruck", "busy_recal",
         "busy_last_fall", "alert_p_kept", "alert_n_late"] + [f"d{side}{bit}_{when}" for when in ("first", "last") for side in "np" for bit in BITS]
SEARCHED = ("clr_n_first", "clr_p_first", "busy_first_fall", "busy_last_fall", "clr_p_rise", "clr_p_fall")


def codes(found, vdd, when):
    return {side: signals.code_of([found[f"d{side}{bit}_{when}"] for bit in BITS], vdd / 2) for side in "np"}


def steps(found, vdd):
    """[(step, held)] in the order the bench runs them."""
    high = lambda name: found[name] is not None and found[name] > vdd / 2
    low = lambda name: found[name] is not None and found[name] < vdd / 2
    between = lambda name, start, stop: found[name] is not None and start < found[name] < stop
    return [
        ("trial 0 cleared both latches after the ramp", between("clr_n_first", RAMP_END, QUIET_FROM) and between("clr_p_first", RAMP_END, QUIET_FROM)),
        ("first calibration finished", between("busy_first_fall", RAMP_END, QUIET_FROM)),
        ("no alert while quiet", low("alert_n_quiet") and low("alert_p_quiet")),
        ("N strike raised alert_n only", high("alert_n_struck") and low("alert_p_at_n")),
        ("host_clear cleared alert_n and the N latch", low("alert_n_cleared") and low("flag_n_cleared")),
        ("P strike raised alert_p only", high("alert_p_struck") and low("alert_n_at_p")),
        ("second P strike fell inside CLR_P high", between("clr_p_rise", 0.0, P_STRIKE_AGAIN) and between("clr_p_fall", P_STRIKE_AGAIN, RECAL_FROM)),
        ("P strike during the clear raised alert_p", high("alert_p_restruck")),
        ("recal started a calibration", high("busy_recal")),
        ("recalibration finished", between("busy_last_fall", RECAL_FROM, LATEST_SECOND_FALL)),
        ("alert_p survived recal", high("alert_p_kept")),
        ("no alert_n after recal", low("alert_n_late")),
        ("first calibration and recalibration gave the same codes", codes(found, vdd, "first") == codes(found, vdd, "last")),
    ]


def strike_nodes_ready(found, vdd):
    """The NMOS-drain strike needs its node high, the PMOS-drain strikes need theirs low."""
    return found["node_n_strike"] > vdd / 2 and found["node_p_strike1"] < vdd / 2 and found["node_p_strike2"] < vdd / 2


def idle_samples(time, clock, wave, level, lead=LEAD):
    """(times, values) of the wave lead before each rising clock edge, where the register's switching
    has died away, and at the same period back to the start of the run before the clock runs."""
    edges = signals.crossings(time, clock, level, rising=True)
    if len(edges) < FINAL_CYCLES + 1:
        raise spice.SimulationError(f"the run holds {len(edges)} clock edges, more than {FINAL_CYCLES} needed")
    period = float(np.median(np.diff(edges)))
    first = edges[0] - lead
    before = first - period * np.arange(int(first // period), 0, -1)
    at = np.concatenate([before, edges - lead])
    return at, np.interp(at, time, wave)


def settling_time(times, values, tolerance=SETTLED, cycles=FINAL_CYCLES):
    """(settling time, final value): the first sample from which cycles samples in a row lie within
    tolerance of the mean of the last cycles samples, or None if no such run starts before them."""
    final = float(np.mean(values[-cycles:]))
    near = np.abs(values - final) <= tolerance
    for index in range(len(values) - 2 * cycles + 1):
        if near[index:index + cycles].all():
            return float(times[index]), final
    return None, final


def value_before(times, values, when):
    before = np.flatnonzero(times <= when)
    if not before.size:
        raise ValueError(f"no sample before {when}")
    return float(values[before[-1]])


def show_settling(folder, vdd, clear):
    time, (clock, nbulk, pbulk) = spice.table(folder / "function_bulk.txt", 3)
    bench.show("trial0_clear_ns", clear * 1e9)
    for name, wave in (("nbulk", nbulk), ("pbulk", pbulk)):
        times, values = idle_samples(time, clock, wave, vdd / 2)
        settled, final = settling_time(times, values)
        bench.show(f"{name}_offset_at_trial0_clear_mv", (value_before(times, values, clear) - final) * 1e3)
        if settled is None:
            print(f"{name} never stays within {SETTLED * 1e3:g} mV of its final idle value for {FINAL_CYCLES} cycles")
            continue
        bench.show(f"{name}_settle_ns", settled * 1e9)
        if settled > clear:
            print(f"{name} settles {(settled - clear) * 1e9:.0f} ns after trial 0's clear")


def main():
    vdd = bench.vdd()
    found = spice.measures(bench.deck_output(), NAMES, may_fail=SEARCHED)
    if not strike_nodes_ready(found, vdd):
        raise spice.SimulationError("a struck clock node is not in the state the strike needs; the clock phase is off")
    results = steps(found, vdd)
    for name, held in results:
        print(f"{'held' if held else 'FAILED'}: {name}")
    for when in ("first", "last"):
        for side, code in codes(found, vdd, when).items():
            bench.show(f"code_{side}_{when}", code)
    if found["clr_n_first"] is not None:
        show_settling(bench.folder(), vdd, found["clr_n_first"])
    bench.show("steps_held", sum(held for _, held in results))
    bench.show("function_ok", int(all(held for _, held in results)))


if __name__ == "__main__":
    bench.main(main)
