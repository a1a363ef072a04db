"""Post-processing of the path_delay deck: clock-to-output and clock-to-next-state delays of the
sensor-tied register against the direct-tied one, over every transition."""

import numpy as np

from . import bench, signals, spice

TRANSITIONS = 17
SIGNALS = ["q0", "q1", "q2", "q3", "d0", "d1", "d2", "d3"]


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


def main():
    vdd = bench.vdd()
    time, columns = spice.table(bench.folder() / "path_delay.txt", 17)
    (name, change), count = worst_change(time, columns[0], columns[1:9], columns[9:17], vdd / 2)
    edges = len(signals.crossings(time, columns[0], vdd / 2))
    if edges < TRANSITIONS:
        raise spice.SimulationError(f"the run holds {edges} clock edges, {TRANSITIONS} needed")
    bench.show("delay_change_pct", abs(change))
    bench.show("delay_change_signed_pct", change)
    bench.show("delays_compared", count)
    print(f"worst at {name}")


if __name__ == "__main__":
    bench.main(main)
