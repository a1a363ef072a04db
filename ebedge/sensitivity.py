"""Command bench: calibrate, then find the strike I0 at tf 15 ps that is flagged and the I0 that
upsets bit 3, on each struck node of its latches and its next-state gate, with the calibrated
codes driven through kit buffers. A side's ratio is its worst case's."""

from typing import NamedTuple

from . import bench, calibrate, rig, search, spice

# coarse grid in octaves, entered at 400 uA, then bisection inside the octave found
GRID = [12.5e-6 * 2**octave for octave in range(9)]
START = GRID.index(400e-6)
STEPS = 7
FALL = 15e-12


class Case(NamedTuple):
    side: str
    node: str
    clock: int
    q3: int
    latch: bool
    edge: int = 0

    @property
    def name(self):
        return f"{self.node}_edge" if self.edge else self.node


# An NMOS-drain strike needs its node high and a PMOS-drain strike needs it low. Slave nodes are
# struck with the clock low, master nodes with the clock high, d3 (q3 xor c2, c2 low) with the
# clock low, where the master follows it. The edge cases start with the clock low and strike bit 3's
# master node 100 ps after the clock starts to rise, while bit 0 switches and the latch has just
# closed.
CASES = [
    Case("n", "a1059", 0, 0, True), Case("n", "a891", 0, 1, True),
    Case("n", "a466", 1, 0, True), Case("n", "a634", 1, 1, True),
    Case("n", "d3", 0, 1, False),
    Case("p", "a1059", 0, 1, True), Case("p", "a891", 0, 0, True),
    Case("p", "a466", 1, 1, True), Case("p", "a634", 1, 0, True),
    Case("p", "d3", 0, 0, False),
    Case("n", "a466", 0, 0, True, 1), Case("p", "a466", 0, 1, True, 1),
]
NODES = sorted({case.node for case in CASES})
NAMES = (["flag_n_before", "flag_p_before", "flag_n_after", "flag_p_after", "nbulk_peak", "pbulk_dip"]
         + [f"{node}_{what}" for node in NODES for what in ("start", "low", "high", "end")])


def strike_params(case, peak, fall=FALL):
    sources = {f"i0{side}_{node}": 0 for side in "np" for node in NODES}
    return sources | {f"i0{case.side}_{case.node}": peak, "q3": case.q3, "clock": case.clock, "edge": case.edge, "tf": fall}


def ready(case, found, vdd):
    """The struck node holds the state its drain can upset."""
    start = found[f"{case.node}_start"]
    return start > vdd / 2 if case.side == "n" else start < vdd / 2


def detected(case, found, vdd):
    return found[f"flag_{case.side}_after"] > vdd / 2


def flipped(case, found, vdd):
    """A latch node is judged by its end state, the gate output by whether it crossed VDD/2."""
    if case.side == "n":
        return found[f"{case.node}_{'end' if case.latch else 'low'}"] < vdd / 2
    return found[f"{case.node}_{'end' if case.latch else 'high'}"] > vdd / 2


class Trials:
    """Strike runs at the calibrated codes, each (case, I0) simulated once."""

    def __init__(self, simulate, vdd, fall=FALL):
        self.simulate, self.vdd, self.fall, self.done = simulate, vdd, fall, {}

    def strike(self, case, peak):
        key = (case, round(peak * 1e12))
        if key not in self.done:
            found = self.simulate(strike_params(case, peak, self.fall))
            if not ready(case, found, self.vdd):
                raise spice.SimulationError(f"node {case.node} is not in the state that a {case.side} strike upsets")
            if found[f"flag_{case.side}_before"] > self.vdd / 2:
                raise spice.SimulationError(f"the {case.side} flag is high before the strike at the calibrated code")
            self.done[key] = found
        return self.done[key]

    def test(self, judge, case):
        return lambda peak: judge(case, self.strike(case, peak), self.vdd)

    @property
    def count(self):
        return len(self.done)


def bounds(test, name, grid=GRID, start=START, steps=STEPS):
    """(low, high) of the threshold; high is None where nothing happened up to the grid's top."""
    try:
        low, high = search.bracket(test, grid, start)
    except search.Unbracketed as error:
        if error.side == "low":
            raise spice.SimulationError(f"{name} happens already at {grid[0] * 1e6:g} uA") from None
        print(f"no {name} up to {grid[-1] * 1e6:g} uA")
        return grid[-1], None
    return search.threshold(test, low, high, steps)


def case_result(trials, case):
    """(detected I0, flip I0, ratio). An open bracket gives a bound: no detection makes the ratio at
    least top / flip, no flip makes it at most detect / top."""
    label = f"{case.side} {{}} at node {case.name}"
    detect = bounds(trials.test(detected, case), label.format("detection"))
    flip = bounds(trials.test(flipped, case), label.format("flip"))
    detected_at = detect[1] if detect[1] is not None else detect[0]
    return detected_at, flip[0], detected_at / flip[0]


def worst_ratios(results):
    """{side: (ratio, node)} of the largest ratio of each side, from {case: (detect, flip, ratio)}."""
    worst = {}
    for case, (_, _, ratio) in results.items():
        if case.side not in worst or ratio > worst[case.side][0]:
            worst[case.side] = (ratio, case.name)
    if set(worst) != {"n", "p"}:
        raise ValueError(f"cases cover sides {sorted(worst)}, both n and p needed")
    return worst


def simulator(folder, codes):
    count = 0

    def simulate(params):
        nonlocal count
        count += 1
        text = rig.run(folder, f"strike{count}", "strike.sp", calibrate.code_params(codes) | params)
        return spice.measures(text, NAMES)

    return simulate


def main():
    folder, vdd = bench.folder(), bench.vdd()
    codes, busy_end, failed = calibrate.calibrate(folder, vdd)
    calibrate.show(codes, busy_end, failed)
    trials, results = Trials(simulator(folder, codes), vdd), {}
    for case in CASES:
        results[case] = case_result(trials, case)
        bench.show(f"detect_i0_{case.side}_{case.name}_ua", results[case][0] * 1e6)
        bench.show(f"flip_i0_{case.side}_{case.name}_ua", results[case][1] * 1e6)
    for side, (ratio, name) in sorted(worst_ratios(results).items()):
        bench.show(f"detect_ratio_{side}", ratio)
        print(f"worst {side} case at node {name}")
    bench.show("strike_runs", trials.count)


if __name__ == "__main__":
    bench.main(main)
