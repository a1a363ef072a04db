"""Post-processing of the false_flags, latency and bulk_200k decks."""

import sys

from . import bench, signals, spice

BITS = range(5)


def codes(found, vdd, sides="np", when="end"):
    return {side: signals.code_of([found[f"d{side}{bit}_{when}"] for bit in BITS], vdd / 2) for side in sides}


def calibrated(found, latest):
    if found["busy_fall"] is None or found["busy_fall"] > latest:
        raise spice.SimulationError(f"calibration had not finished by {latest * 1e6:g} us")


def code_names(sides):
    return [f"d{side}{bit}_end" for side in sides for bit in BITS]


def false_flags(vdd):
    names = ["busy_fall", "alert_n_end", "alert_p_end", "nbulk_peak", "nbulk_idle", "pbulk_dip", "pbulk_idle"] + code_names("np")
    found = spice.measures(bench.deck_output(), names, may_fail=("busy_fall",))
    calibrated(found, 2.57e-6)
    for side, code in codes(found, vdd).items():
        bench.show(f"code_{side}", code)
    bench.show("nbulk_excursion_mv", (found["nbulk_peak"] - found["nbulk_idle"]) * 1e3)
    bench.show("pbulk_excursion_mv", (found["pbulk_idle"] - found["pbulk_dip"]) * 1e3)
    bench.show("false_flags", int(found["alert_n_end"] > vdd / 2) + int(found["alert_p_end"] > vdd / 2))


def latency(vdd, end=2.74e-6):
    names = ["busy_fall", "node_n_strike", "node_p_strike", "flag_n_before", "flag_p_before", "flag_n_rise",
             "flag_p_rise", "nlocal_peak", "plocal_dip"] + code_names("np")
    found = spice.measures(bench.deck_output(), names, may_fail=("busy_fall", "flag_n_rise", "flag_p_rise"))
    calibrated(found, 2.61e-6)
    if found["node_n_strike"] < vdd / 2 or found["node_p_strike"] > vdd / 2:
        raise spice.SimulationError("a struck node is not in the state the strike needs; the register's count is off")
    for side, code in codes(found, vdd).items():
        bench.show(f"code_{side}", code)
    for side, start in (("n", 2.6202e-6), ("p", 2.7002e-6)):
        if found[f"flag_{side}_before"] > vdd / 2:
            raise spice.SimulationError(f"flag_{side} was already high before its strike")
        rise = found[f"flag_{side}_rise"]
        if rise is None:
            # no flag in the run: the latency is longer than what was simulated, printed as that bound
            print(f"flag_{side} never rose within {(end - start) * 1e9:g} ns of its strike")
            bench.show(f"latency_{side}_ns", (end - start) * 1e9)
        else:
            bench.show(f"latency_{side}_ns", (rise - start) * 1e9)
    bench.show("local_well_peak_v", found["nlocal_peak"])
    bench.show("local_well_dip_p_v", vdd - found["plocal_dip"])


def bulk_200k(vdd):
    names = ["busy_fall", "node_n_strike", "flag_n_before", "flag_n_after", "nlocal_peak", "nbulk_peak"] + code_names("n")
    found = spice.measures(bench.deck_output(), names, may_fail=("busy_fall",))
    calibrated(found, 2.61e-6)
    if found["node_n_strike"] < vdd / 2:
        raise spice.SimulationError("the struck node is low; the register's count is off")
    if found["flag_n_before"] > vdd / 2:
        raise spice.SimulationError("flag_n was already high before the strike")
    bench.show("code_n", codes(found, vdd, "n")["n"])
    bench.show("local_well_peak_v", found["nlocal_peak"])
    bench.show("nbulk_peak_mv", found["nbulk_peak"] * 1e3)
    bench.show("detected_200k", int(found["flag_n_after"] > vdd / 2))


if __name__ == "__main__":
    work = {"false_flags": false_flags, "latency": latency, "bulk_200k": bulk_200k}
    if len(sys.argv) != 2 or sys.argv[1] not in work:
        sys.exit(f"usage: python3 -m ebedge.monitor {{{' | '.join(work)}}}")
    bench.main(lambda: work[sys.argv[1]](bench.vdd()))
