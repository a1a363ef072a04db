"""Command bench: calibrate, then count flags over 100 cycles of toggling at the calibrated code
less its margin and at the code below that."""

from . import bench, calibrate, rig, signals, spice

CYCLES = 100

# The deck starts from its operating point, and a sensor can flag in its first cycles while it
# settles (the N-sensor did at ss_cold), so the first ten clears are not counted. Calibration
# applies each code to a sensor that has been running.
SETTLE = 10


def flagged_cycles(time, clear, flag, vdd, cycles, settle=0):
    """Cycles whose flag rises between one clear and the next (from 1 ns after the clear),
    counted from clear number settle on."""
    edges = signals.crossings(time, clear, vdd / 2, rising=True)
    if len(edges) < settle + cycles + 1:
        raise spice.SimulationError(f"only {len(edges)} clears in the run, {settle + cycles + 1} needed")
    bounds = edges[settle: settle + cycles + 1]
    return sum(signals.high_in(time, flag, vdd / 2, start + 1e-9, stop) for start, stop in zip(bounds[:-1], bounds[1:]))


def count(folder, vdd, codes, name):
    rig.run(folder, name, "count.sp", calibrate.code_params(codes) | {"cycles": CYCLES, "settle": SETTLE},
            f".control\nrun\nwrdata {name}.txt v(clr_in) v(flag_n) v(flag_p)\nquit\n.endc")
    time, (clear, flag_n, flag_p) = spice.table(folder / f"{name}.txt", 3)
    return {side: flagged_cycles(time, clear, flag, vdd, CYCLES, SETTLE) for side, flag in (("n", flag_n), ("p", flag_p))}


def main():
    folder, vdd = bench.folder(), bench.vdd()
    codes, busy_end, failed = calibrate.calibrate(folder, vdd)
    calibrate.show(codes, busy_end, failed)
    less = count(folder, vdd, {side: code - 1 for side, code in codes.items()}, "less_margin")
    below_codes = {side: max(code - 2, 0) for side, code in codes.items()}
    below = count(folder, vdd, below_codes, "below")
    for side in "np":
        bench.show(f"flags_less_margin_{side}", less[side])
        bench.show(f"flags_below_{side}", below[side])
    bench.show("flags_at_code_less_margin", less["n"] + less["p"])
    # where the code less its margin is already 0 there is no code below, and it counts as flagged
    bench.show("code_below_flagged", int(all(below[side] > 0 or codes[side] - 1 == 0 for side in "np")))


if __name__ == "__main__":
    bench.main(main)
