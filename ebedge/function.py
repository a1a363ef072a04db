"""Post-processing of the function deck: function_ok = 1 only when every step was seen to work."""

from . import bench, signals, spice

BITS = range(5)
QUIET_FROM, RECAL_FROM, P_STRIKE_AGAIN = 1.45e-6, 2.24e-6, 2.1702e-6
LATEST_SECOND_FALL = 3.7e-6

NAMES = ["busy_first_fall", "alert_n_quiet", "alert_p_quiet", "node_n_strike", "alert_n_struck", "alert_p_at_n",
         "alert_n_cleared", "flag_n_cleared", "node_p_strike1", "alert_p_struck", "alert_n_at_p", "clr_p_rise",
         "clr_p_fall", "node_p_strike2", "alert_p_restruck", "busy_recal", "busy_last_fall", "alert_p_kept",
         "alert_n_late"] + [f"d{side}{bit}_{when}" for when in ("first", "last") for side in "np" for bit in BITS]
SEARCHED = ("busy_first_fall", "busy_last_fall", "clr_p_rise", "clr_p_fall")


def steps(found, vdd):
    """[(step, held)] in the order the bench runs them."""
    high = lambda name: found[name] is not None and found[name] > vdd / 2
    low = lambda name: found[name] is not None and found[name] < vdd / 2
    before = lambda name, limit: found[name] is not None and found[name] < limit
    return [
        ("first calibration finished", before("busy_first_fall", QUIET_FROM)),
        ("no alert while quiet", low("alert_n_quiet") and low("alert_p_quiet")),
        ("N strike raised alert_n only", high("alert_n_struck") and low("alert_p_at_n")),
        ("host_clear cleared alert_n and the N latch", low("alert_n_cleared") and low("flag_n_cleared")),
        ("P strike raised alert_p only", high("alert_p_struck") and low("alert_n_at_p")),
        ("second P strike fell inside CLR_P high", before("clr_p_rise", P_STRIKE_AGAIN) and found["clr_p_fall"] is not None and found["clr_p_fall"] > P_STRIKE_AGAIN),
        ("P strike during the clear raised alert_p", high("alert_p_restruck")),
        ("recal started a calibration", high("busy_recal")),
        ("recalibration finished", found["busy_last_fall"] is not None and RECAL_FROM < found["busy_last_fall"] < LATEST_SECOND_FALL),
        ("alert_p survived recal", high("alert_p_kept")),
        ("no alert_n after recal", low("alert_n_late")),
    ]


def strike_nodes_ready(found, vdd):
    """The NMOS-drain strike needs its node high, the PMOS-drain strikes need theirs low."""
    return found["node_n_strike"] > vdd / 2 and found["node_p_strike1"] < vdd / 2 and found["node_p_strike2"] < vdd / 2


def main():
    vdd = bench.vdd()
    found = spice.measures(bench.deck_output(), NAMES, may_fail=SEARCHED)
    if not strike_nodes_ready(found, vdd):
        raise spice.SimulationError("a struck node is not in the state the strike needs; the register's count is off")
    results = steps(found, vdd)
    for name, held in results:
        print(f"{'held' if held else 'FAILED'}: {name}")
    for when in ("first", "last"):
        for side in "np":
            bench.show(f"code_{side}_{when}", signals.code_of([found[f"d{side}{bit}_{when}"] for bit in BITS], vdd / 2))
    bench.show("steps_held", sum(held for _, held in results))
    bench.show("function_ok", int(all(held for _, held in results)))


if __name__ == "__main__":
    bench.main(main)
