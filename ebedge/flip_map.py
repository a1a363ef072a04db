"""Command bench: calibrate, then find the lowest strike I0 that upsets bit 3 at several fall times,
from each drain side, on the nodes that the sensitivity bench finds weakest."""

import csv

from . import bench, calibrate, sensitivity, spice

FALLS_PS = (10, 30, 60)
NODES = ("a466", "d3")
CASES = [case for case in sensitivity.CASES if case.node in NODES and not case.edge]

# octaves from 12.5 uA to 12.8 mA; a strike's charge is about I0 (tf - 5 ps), so the start
# moves down as tf grows
GRID = [12.5e-6 * 2**octave for octave in range(11)]
START = {10: GRID.index(1600e-6), 30: GRID.index(400e-6), 60: GRID.index(200e-6)}
STEPS = 6
HEADER = ["side", "node", "tf_ps", "flip_i0_ua"]


def flip_i0(trials, case, fall_ps):
    """The lowest I0 that was seen to upset the case's node."""
    label = f"{case.side} flip at node {case.name}, tf {fall_ps} ps"
    _, high = sensitivity.bounds(trials.test(sensitivity.flipped, case), label, GRID, START[fall_ps], STEPS)
    if high is None:
        raise spice.SimulationError(f"no {label} up to {GRID[-1] * 1e6:g} uA")
    return high


def lowest(rows):
    """{(side, tf_ps): (flip_i0, node)} of the lowest flip at each side and fall time."""
    found = {}
    for side, node, fall_ps, flip in rows:
        key = (side, fall_ps)
        if key not in found or flip < found[key][0]:
            found[key] = (flip, node)
    return found


def write(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(HEADER)
        for side, node, fall_ps, flip in rows:
            writer.writerow([side, node, fall_ps, f"{flip * 1e6:.2f}"])


def main():
    folder, vdd = bench.folder(), bench.vdd()
    codes, busy_end, failed = calibrate.calibrate(folder, vdd)
    calibrate.show(codes, busy_end, failed)
    simulate, rows, count = sensitivity.simulator(folder, codes), [], 0
    for fall_ps in FALLS_PS:
        trials = sensitivity.Trials(simulate, vdd, fall_ps * 1e-12)
        for case in CASES:
            flip = flip_i0(trials, case, fall_ps)
            rows.append((case.side, case.name, fall_ps, flip))
            bench.show(f"flip_i0_{case.side}_{case.name}_tf{fall_ps}_ua", flip * 1e6)
        count += trials.count
    for (side, fall_ps), (flip, node) in sorted(lowest(rows).items()):
        bench.show(f"flip_i0_{side}_tf{fall_ps}_ua", flip * 1e6)
        print(f"lowest {side} flip at tf {fall_ps} ps on node {node}")
    write(folder / "flip_map.csv", rows)
    bench.show("strike_runs", count)


if __name__ == "__main__":
    bench.main(main)
