"""Command bench: calibrate, then find the strike I0 at tf 15 ps that is flagged and the I0 that
upsets bit 3, on each struck node of its latches and its next-state gate, with the calibrated
codes driven through kit buffers. A side's ratio is its worst case's. On each latch node it also
finds the least I0 that takes the node past VDD/2 at any time, even if the latch recovers."""

from bisect import bisect_right
from math import floor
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


def swing_depth(case, found, vdd):
    """How far past VDD/2 the struck node went after the strike; above zero is a half swing."""
    if case.side == "n":
        return vdd / 2 - found[f"{case.node}_low"]
    return found[f"{case.node}_high"] - vdd / 2


def half_swing(case, found, vdd):
    """The struck node passed VDD/2 at some time after the strike."""
    return swing_depth(case, found, vdd) > 0


class Trials:
    """Strike runs at the calibrated codes, each (case, I0) simulated once."""

    def __init__(self, simulate, vdd, fall=FALL):
        self.simulate, self.vdd, self.fall, self.done = simulate, vdd, fall, {}
        self.last_detection = {}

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

    def known(self, judge, case):
        """(peak, verdict) of every run of the case so far."""
        return [(peak * 1e-12, judge(case, found, self.vdd)) for (other, peak), found in self.done.items() if other == case]

    def known_at(self, judge, case, peak):
        """The verdict of the case's run at peak, which has been made."""
        return judge(case, self.done[case, round(peak * 1e12)], self.vdd)

    @property
    def count(self):
        return len(self.done)


def octave_of(peak, grid=GRID):
    """Index of the grid point at or below peak, the foot of the octave that holds it."""
    return max(0, bisect_right(grid, peak * (1 + 1e-9)) - 1)


def grid_bracket(test, name, grid=GRID, start=START):
    """Neighbours (low, high) on the grid across which the test turns; (top, None) where nothing
    happened up to the grid's top. Happening already at the grid's foot is an error."""
    try:
        return search.bracket(test, grid, start)
    except search.Unbracketed as error:
        if error.side == "low":
            raise spice.SimulationError(f"{name} happens already at {grid[0] * 1e6:g} uA") from None
        print(f"no {name} up to {grid[-1] * 1e6:g} uA")
        return grid[-1], None


def bounds(test, name, grid=GRID, start=START, steps=STEPS):
    """(low, high) of the threshold; high is None where nothing happened up to the grid's top."""
    low, high = grid_bracket(test, name, grid, start)
    if high is None:
        return low, None
    return search.threshold(test, low, high, steps)


def near(test, previous, grid=GRID, steps=STEPS, reach=2):
    """The final interval of the grid search when the threshold lies within reach intervals of
    previous, an interval that the grid search gave before; None otherwise. The bisection of one
    octave gives aligned intervals, so a threshold found here has the grid search's bounds."""
    low, high = previous
    if high is None:
        return None
    octave = grid[octave_of(low, grid)]
    width = octave / 2**steps
    for _ in range(reach):
        if test(low):
            low, high = low - width, low
        elif not test(high):
            low, high = high, high + width
        else:
            return low, high
        if low < octave * (1 - 1e-9) or high > 2 * octave * (1 + 1e-9):
            return None
    return None


def case_result(trials, case):
    """(detected I0, flip I0, ratio). An open bracket gives a bound: no detection makes the ratio at
    least top / flip, no flip makes it at most detect / top. The strike reaches the sensor through
    the well whatever node it hits, so a side's detection search starts from its previous case's
    interval, and failing that from its octave."""
    label = f"{case.side} {{}} at node {case.name}"
    test = trials.test(detected, case)
    previous = trials.last_detection.get(case.side)
    start = START if previous is None else octave_of(previous[0])
    detect = (previous and near(test, previous)) or bounds(test, label.format("detection"), start=start)
    trials.last_detection[case.side] = detect
    flip = bounds(trials.test(flipped, case), label.format("flip"))
    detected_at = detect[1] if detect[1] is not None else detect[0]
    return detected_at, flip[0], detected_at / flip[0]


def cell(peak, grid=GRID, steps=STEPS):
    """(point, width): the grid search's final interval that holds peak, from its lower end."""
    octave = grid[octave_of(peak, grid)]
    width = octave / 2**steps
    return octave + floor((peak - octave) / width + 1e-6) * width, width


def half_swing_i0(trials, case, flip):
    """Lower end of the grid search's final interval that holds the least I0 that takes a latch
    node past VDD/2. The node's extreme moves smoothly with I0, so each run is placed where the
    line through the bracket's two depths crosses zero, on the grid search's points, with a
    bisection whenever two runs have not halved the bracket. The runs already made for the case
    bracket it where they can; otherwise the grid walk starts on the point at or below the flip's
    bound, since an end-state flip implies a crossing."""
    test, name = trials.test(half_swing, case), f"{case.side} half swing at node {case.name}"
    depths = dict(trials.known(swing_depth, case))
    high = min((peak for peak, depth in depths.items() if depth > 0), default=None)
    low = max((peak for peak, depth in depths.items() if depth <= 0 and (high is None or peak < high)), default=None)
    if high is None or low is None:
        low, high = grid_bracket(test, name, start=octave_of(flip))
        if high is None:
            return low
    tried, width_before = 0, high - low
    while True:
        width = cell(low)[1]
        if high - low <= width * (1 + 1e-6):
            return low
        if tried == 2:
            tried, bisect, width_before = 0, high - low > width_before / 2, high - low
        else:
            bisect = False
        depth_low, depth_high = (trials.known_at(swing_depth, case, peak) for peak in (low, high))
        guess = 0.5 * (low + high) if bisect else low + (high - low) * depth_low / (depth_low - depth_high)
        point = cell(guess)[0]
        if point <= low * (1 + 1e-9):
            point = low + width
        tried += 1
        if test(point):
            high = point
        else:
            low = point


def worst_ratios(results):
    """{side: (ratio, node)} of the largest ratio of each side, from {case: (..., ratio)}."""
    worst = {}
    for case, result in results.items():
        ratio = result[-1]
        if case.side not in worst or ratio > worst[case.side][0]:
            worst[case.side] = (ratio, case.name)
    if set(worst) != {"n", "p"}:
        raise ValueError(f"cases cover sides {sorted(worst)}, both n and p needed")
    return worst


def simulator(folder, codes):
    """Strike runs at the codes. The deck is loaded once for each held state of the register and
    run again with other strike currents, which are the gains of its strike sources."""
    count, decks, session, loaded_state = 0, 0, None, None

    def simulate(params):
        nonlocal count, decks, session, loaded_state
        count += 1
        currents = {name: value for name, value in params.items() if name.startswith("i0")}
        state = tuple(sorted((name, value) for name, value in params.items() if name not in currents))
        if state != loaded_state:
            if session is not None:
                session.close()
            decks += 1
            deck = rig.deck(f"ebedge strike deck {decks}", "strike.sp",
                            calibrate.code_params(codes) | dict.fromkeys(currents, 0) | dict(state))
            session, loaded_state = spice.Session(deck, folder, f"strike_deck{decks}"), state
        gains = {f"gst{name[2:]}": {"gain": value} for name, value in currents.items()}
        return spice.measures(session.run(f"strike{count}", gains), NAMES)

    return simulate


def main():
    folder, vdd = bench.folder(), bench.vdd()
    codes, busy_end, failed = calibrate.calibrate(folder, vdd)
    calibrate.show(codes, busy_end, failed)
    trials, results, swings = Trials(simulator(folder, codes), vdd), {}, {}
    for case in CASES:
        results[case] = detect, flip, _ = case_result(trials, case)
        bench.show(f"detect_i0_{case.side}_{case.name}_ua", detect * 1e6)
        bench.show(f"flip_i0_{case.side}_{case.name}_ua", flip * 1e6)
        if case.latch:
            swing = half_swing_i0(trials, case, flip)
            swings[case] = (detect, swing, detect / swing)
            bench.show(f"half_swing_i0_{case.side}_{case.name}_ua", swing * 1e6)
    for side, (ratio, name) in sorted(worst_ratios(results).items()):
        bench.show(f"detect_ratio_{side}", ratio)
        print(f"worst {side} case at node {name}")
    for side, (ratio, name) in sorted(worst_ratios(swings).items()):
        bench.show(f"half_swing_ratio_{side}", ratio)
        print(f"worst {side} half-swing case at node {name}")
    bench.show("strike_runs", trials.count)


if __name__ == "__main__":
    bench.main(main)
