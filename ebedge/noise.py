"""Post-processing of the noise deck: the bulk nodes' rms noise in a stated band, against the
bulk excursion that one DAC code moves the trip point by."""

import numpy as np

from . import bench, spice

# from the slowest drift that a calibration does not follow to the comparator's response
BAND = (1e3, 1e9)
CODES = (15, 16, 17)
# ngspice's own total over the whole analysis must agree with the integration below
TOTAL_AGREEMENT = 0.03


def rms(frequency, density, low, high):
    """rms of a noise density (unit/sqrt(Hz)) from low to high, trapezoids on log-log interpolation."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise spice.SimulationError("the noise spectrum's frequencies do not rise")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise spice.SimulationError("the noise spectrum holds a value that is not a positive number")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise spice.SimulationError(f"the band {low:g} to {high:g} Hz is not inside the spectrum's {frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(density)))
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([edges[0]], density[inside], [edges[1]])) ** 2
    return float(np.sqrt(np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2)))


def crossing(level, output, threshold, rising):
    """The forcing level at which the output first crosses threshold in the given sense."""
    past = output > threshold if rising else output < threshold
    if past[0] or not past.any():
        raise spice.SimulationError(f"the trip node does not cross {threshold:g} V {'upwards' if rising else 'downwards'} inside the sweep")
    index = int(np.argmax(past))
    before, after = output[index - 1] - threshold, output[index] - threshold
    return float(level[index - 1] + (level[index] - level[index - 1]) * before / (before - after))


def step_per_code(trips):
    """Mean excursion per code from trip points at consecutive codes, which must rise with code."""
    steps = np.diff(trips)
    if np.any(steps <= 0):
        raise spice.SimulationError(f"the trip points {', '.join(f'{trip * 1e3:.3f}' for trip in trips)} mV do not rise with code")
    return float(np.mean(steps))


def side(folder, name, vdd, totals):
    frequency, (density,) = spice.table(folder / f"noise_{name}.txt", 1)
    whole = rms(frequency, density, frequency[0], frequency[-1])
    if abs(whole - totals[name]) > TOTAL_AGREEMENT * totals[name]:
        raise spice.SimulationError(f"the {name} spectrum integrates to {whole:g} V against ngspice's total {totals[name]:g} V")
    level, outputs = spice.table(folder / f"trip_{name}.txt", len(CODES))
    # the N trip node falls as nbulk rises, the P trip node rises as pbulk falls
    trips = [crossing(level, output, vdd / 2, rising=name == "p") for output in outputs]
    return rms(frequency, density, *BAND), trips, step_per_code(trips)


def main():
    folder, vdd = bench.folder(), bench.vdd()
    found = spice.measures(bench.deck_output(), ["idle_n", "idle_p", "noise_total_n", "noise_total_p"])
    totals = {name: found[f"noise_total_{name}"] for name in "np"}
    for name in "np":
        noise, trips, lsb = side(folder, name, vdd, totals)
        bench.show(f"bulk_noise_{name}_uv", noise * 1e6)
        bench.show(f"bulk_noise_total_{name}_uv", totals[name] * 1e6)
        bench.show(f"lsb_excursion_{name}_uv", lsb * 1e6)
        bench.show(f"noise_per_lsb_{name}", noise / lsb)
        bench.show(f"idle_{name}_mv", found[f"idle_{name}"] * 1e3)
        bench.show(f"trip_{name}_code16_mv", trips[CODES.index(16)] * 1e3)


if __name__ == "__main__":
    bench.main(main)
