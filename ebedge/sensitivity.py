"""Command bench: calibrate, then bisect the strike I0 at tf 15 ps for detection and for a flip of
bit 3's slave latch, on both of its storage nodes, NMOS and PMOS drains, with the calibrated codes
driven through kit buffers. A side's ratio is its worst node's."""

from . import bench, calibrate, rig, search, spice

STEPS = 9
LOWEST, HIGHEST = 1e-6, 3e-3

# (side, node, Q3): the NMOS-drain strike needs its node high, the PMOS-drain strike needs it low
CASES = [("n", "a", 0), ("n", "b", 1), ("p", "a", 1), ("p", "b", 0)]


class Trials:
    def __init__(self, folder, vdd, codes, fall):
        self.folder, self.vdd, self.fall, self.count = folder, vdd, fall, 0
        self.params = calibrate.code_params(codes)

    def strike(self, side, node, q3, peak):
        self.count += 1
        sources = {f"i0{one}{two}": 0 for one in "np" for two in "ab"}
        params = self.params | sources | {f"i0{side}{node}": peak, "q3": q3, "tf": self.fall}
        names = [f"flag_{side}_before", f"flag_{side}_after", f"node_{node}_end", "nbulk_peak", "pbulk_dip"]
        found = spice.measures(rig.run(self.folder, f"strike{self.count}", "strike.sp", params), names)
        if found[f"flag_{side}_before"] > self.vdd / 2:
            raise spice.SimulationError(f"the {side} flag is high before the strike at the calibrated code")
        return found

    def detected(self, side, node, q3):
        return lambda peak: self.strike(side, node, q3, peak)[f"flag_{side}_after"] > self.vdd / 2

    def flipped(self, side, node, q3):
        # the NMOS-drain strike pulls its high node down, the PMOS-drain strike pulls its low node up
        if side == "n":
            return lambda peak: self.strike(side, node, q3, peak)[f"node_{node}_end"] < self.vdd / 2
        return lambda peak: self.strike(side, node, q3, peak)[f"node_{node}_end"] > self.vdd / 2


def bounded(test, name):
    """(low, high) of the threshold, with None for the side of the bracket that never closed."""
    try:
        return search.threshold(test, LOWEST, HIGHEST, STEPS)
    except search.Unbracketed as error:
        if error.side == "low":
            raise spice.SimulationError(f"{name} happens already at {LOWEST * 1e6:g} uA") from None
        print(f"no {name} up to {HIGHEST * 1e6:g} uA")
        return HIGHEST, None


def main():
    folder, vdd = bench.folder(), bench.vdd()
    codes, busy_end, failed = calibrate.calibrate(folder, vdd)
    calibrate.show(codes, busy_end, failed)
    trials, worst = Trials(folder, vdd, codes, 15e-12), {}
    for side, node, q3 in CASES:
        detect = bounded(trials.detected(side, node, q3), f"{side} detection at node {node}")
        flip = bounded(trials.flipped(side, node, q3), f"{side} flip at node {node}")
        # an open bracket gives a bound: no detection makes the ratio at least HIGHEST / flip,
        # no flip makes it at most detect / HIGHEST
        detected = detect[1] if detect[1] is not None else detect[0]
        bench.show(f"detect_i0_{side}{node}_ua", detected * 1e6)
        bench.show(f"flip_i0_{side}{node}_ua", flip[0] * 1e6)
        worst[side] = max(worst.get(side, 0.0), detected / flip[0])
    for side in "np":
        bench.show(f"detect_ratio_{side}", worst[side])
    bench.show("strike_runs", trials.count)


if __name__ == "__main__":
    bench.main(main)
