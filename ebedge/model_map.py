"""Command bench: calibrate, fit the sensor model as the model bench does, and run the model over
the specification's grid of strike I0 and tf on both sides, writing model_map.csv."""

import csv

import numpy as np

from . import bench, calibrate, model

PEAKS = np.linspace(150e-6, 650e-6, 11)
FALLS = np.linspace(10e-12, 60e-12, 11)


def detection_map(folder, side, code, params):
    """[(tf, I0, detected)] of the model over the grid."""
    rows = []
    for fall in FALLS:
        detected = model.strike_runner(folder, side, code, params, fall)
        rows += [(fall, peak, detected(peak)) for peak in PEAKS]
    return rows


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["side", "tf_ps", "i0_ua", "detected"])
        for side, fall, peak, detected in rows:
            writer.writerow([side, f"{fall * 1e12:g}", f"{peak * 1e6:g}", int(detected)])


def main():
    folder, vdd, temp = bench.folder(), bench.vdd(), model.temperature()
    codes, busy_end, failed = calibrate.calibrate(folder, vdd)
    calibrate.show(codes, busy_end, failed)
    rows = []
    for side in model.SIDES:
        params, notes = model.fitted(folder, side, codes[side], vdd, temp)
        model.show_params(side, params, notes)
        found = detection_map(folder, side, codes[side], params)
        rows += [(side, *row) for row in found]
        bench.show(f"map_detected_{side}", sum(detected for _, _, detected in found))
    write(folder / "model_map.csv", rows)
    bench.show("map_points", len(rows))


if __name__ == "__main__":
    bench.main(main)
