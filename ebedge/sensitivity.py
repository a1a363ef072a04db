"""Command bench: calibrate, then bisect the strike I0 at tf 15 ps for detection and for a flip
of bit 3's slave latch, NMOS and PMOS drains, with the calibrated codes driven through kit buffers."""

from . import bench, calibrate, rig, search, spice

STEPS = 9
LOWEST, HIGHEST = 1e-6, 3e-3


class Trials:
    def __init__(self, folder, vdd, codes, fall):
        self.folder, self.vdd, self.fall, self.count = folder, vdd, fall, 0
        self.params = calibrate.code_params(codes)

    def strike(self, side, peak):
        self.count += 1
        params = self.params | {"tf": self.fall, "i0n": peak if side == "n" else 0, "i0p": peak if side == "p" else 0}
        names = [f"flag_{side}_before", f"flag_{side}_after", "node_n_end", "node_p_end", "nbulk_peak", "pbulk_dip"]
        found = spice.measures(rig.run(self.folder, f"strike{self.count}", "strike.sp", params), names)
        if found[f"flag_{side}_before"] > self.vdd / 2:
            raise spice.SimulationError(f"the {side} flag is high before the strike at the calibrated code")
        return found

    def detected(self, side):
        return lambda peak: self.strike(side, peak)[f"flag_{side}_after"] > self.vdd / 2

    def flipped(self, side):
        # the N strike pulls the high node down, the P strike pulls the low node up
        if side == "n":
            return lambda peak: self.strike(side, peak)["node_n_end"] < self.vdd / 2
        return lambda peak: self.strike(side, peak)["node_p_end"] > self.vdd / 2


def main():
    folder, vdd = bench.folder(), bench.vdd()
    codes, busy_end, failed = calibrate.calibrate(folder, vdd)
    calibrate.show(codes, busy_end, failed)
    trials = Trials(folder, vdd, codes, 15e-12)
    for side in "np":
        detect = search.threshold(trials.detected(side), LOWEST, HIGHEST, STEPS)
        flip = search.threshold(trials.flipped(side), LOWEST, HIGHEST, STEPS)
        bench.show(f"detect_i0_{side}_ua", detect[1] * 1e6)
        bench.show(f"flip_i0_{side}_ua", flip[0] * 1e6)
        bench.show(f"detect_ratio_{side}", detect[1] / flip[0])
    bench.show("strike_runs", trials.count)


if __name__ == "__main__":
    bench.main(main)
