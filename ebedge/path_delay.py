"""Post-processing of the path_delay deck: clock-to-output and clock-to-next-state delays of the
sensor-tied register against the direct-tied one, over every transition, at mid-code and at code
31, and the idle figures of both runs before the clock starts."""

import numpy as np

from . import bench, signals, spice

TRANSITIONS = 17
SIGNALS = ["q0", "q1", "q2", "q3", "d0", "d1", "d2", "d3"]
CODES = (16, 31)
COLUMNS = 22
IDLE = (40e-9, 58e-9)


def transition_delays(time, clock, wave, level, period):
    """{edge index: delay} for each clock edge after which the wave crosses level within the period."""
    delays = {}
    for index, edge in enumerate(signals.crossings(time, clock, level, rising=True)):
        inside = (time >= edge) & (time <= edge + period)
        for rising in (True, False):
            found = signals.first_crossing(time[inside], wave[inside], level, rising)
            if found is not None:
                delays[index] = min(delays.get(index, np.inf), found - edge)
    return delays


def worst_change(time, clock, tied, direct, level, period=10e-9):
    """(name, percent) of the largest change of any delay, in magnitude, over every transition."""
    changes = []
    for name, one, other in zip(SIGNALS, tied, direct):
        with_sensor = transition_delays(time, clock, one, level, period)
        reference = transition_delays(time, clock, other, level, period)
        if with_sensor.keys() != reference.keys():
            raise spice.SimulationError(f"{name} toggles after clock edges {sorted(with_sensor)} with the sensor and {sorted(reference)} without: the registers disagree")
        if not reference:
            raise spice.SimulationError(f"{name} never toggles, so its delay can't be compared")
        changes += [(f"{name}@{edge}", 100.0 * (with_sensor[edge] - reference[edge]) / reference[edge]) for edge in reference]
    return signals.worst(changes), len(changes)


def idle(time, nbulk, pbulk, supply, sink_n, sink_p, window=IDLE):
    """Bulk offsets from their rails in mV and the sinks' currents in pA, averaged over the window."""
    mean = lambda values: signals.average(time, values, *window)
    return {"bulk_offset_n_mv": 1e3 * mean(nbulk), "bulk_offset_p_mv": 1e3 * mean(supply - pbulk),
            "sink_current_n_pa": 1e12 * abs(mean(sink_n)), "sink_current_p_pa": 1e12 * abs(mean(sink_p))}


def measure(time, columns, vdd):
    """(idle figures, (name, percent) of the worst change, changes compared) of one run."""
    edges = len(signals.crossings(time, columns[0], vdd / 2))
    if edges < TRANSITIONS:
        raise spice.SimulationError(f"the run holds {edges} clock edges, {TRANSITIONS} needed")
    worst, count = worst_change(time, columns[0], columns[1:9], columns[9:17], vdd / 2)
    return idle(time, *columns[17:22]), worst, count


def figure_name(name, code):
    """Mid-code figures keep their names; the others carry their code before the unit."""
    if code == CODES[0]:
        return name
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_code{code}_{unit}"


def worse(runs):
    """(code, (name, percent)) of the run whose worst change is larger in magnitude, from {code: (name, percent)}."""
    if not runs:
        raise ValueError("no run to pick the worse of")
    return max(runs.items(), key=lambda item: abs(item[1][1]))


def main():
    vdd, folder = bench.vdd(), bench.folder()
    changes, count = {}, 0
    for code in CODES:
        time, columns = spice.table(folder / f"path_delay_{code}.txt", COLUMNS)
        figures, changes[code], compared = measure(time, columns, vdd)
        count += compared
        for name, value in figures.items():
            bench.show(figure_name(name, code), value)
        bench.show(f"delay_change_code{code}_pct", abs(changes[code][1]))
    code, (name, change) = worse(changes)
    bench.show("delay_change_pct", abs(change))
    bench.show("delay_change_signed_pct", change)
    bench.show("delays_compared", count)
    print(f"worst at code {code}, {name}")


if __name__ == "__main__":
    bench.main(main)
