"""Post-processing of the dac_sweep deck: DAC current against code from the replica currents."""

import numpy as np

from . import bench, spice

START, HOLD = 40e-9, 40e-9


def levels(time, current, codes=32):
    """Mean of the current over the second half of each code's window."""
    found = []
    for code in range(codes):
        begin = START + code * HOLD
        inside = (time >= begin + HOLD / 2) & (time <= begin + HOLD * 0.95)
        if not inside.any():
            raise spice.SimulationError(f"no samples for code {code}")
        found.append(float(np.mean(current[inside])))
    return np.array(found)


def linearity(level):
    """(lsb, worst dnl in lsb, worst inl in lsb) of a current against code 0..N-1."""
    lsb = (level[-1] - level[0]) / (len(level) - 1)
    if lsb <= 0:
        raise ValueError("the current does not rise with code")
    dnl = np.diff(level) / lsb - 1
    inl = (level - level[0]) / lsb - np.arange(len(level))
    return lsb, float(dnl[np.argmax(abs(dnl))]), float(inl[np.argmax(abs(inl))])


def main():
    time, (replica_n, replica_p) = spice.table(bench.folder() / "dac_sweep.txt", 2)
    worst = 0.0
    for side, current in (("n", replica_n), ("p", replica_p)):
        lsb, dnl, inl = linearity(levels(time, current))
        bench.show(f"dac_lsb_{side}_ua", lsb * 1e6)
        bench.show(f"dac_dnl_{side}_lsb", dnl)
        bench.show(f"dac_inl_{side}_lsb", inl)
        worst = max(worst, abs(dnl))
    bench.show("dac_dnl_worst_lsb", worst)


if __name__ == "__main__":
    bench.main(main)
