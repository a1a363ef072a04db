"""The calibration run that the command benches start from: the whole circuit with its logic,
from reset until busy falls, and the two codes it leaves. The benches of one corner share one
run of it (rig.shared_run)."""

from . import bench, rig, signals, spice

BITS = range(5)


def calibrate(folder, vdd, duration=2.62e-6):
    rig.link_image(folder)
    text = rig.shared_run(folder, "calibrate", "calibrate.sp", {"tcal": duration})
    names = ["busy_end", "fail_end"] + [f"d{side}{bit}_end" for side in "np" for bit in BITS]
    found = spice.measures(text, names, may_fail=("busy_end",))
    if found["busy_end"] is None:
        raise spice.SimulationError(f"busy never fell within {duration * 1e6:g} us: calibration did not finish")
    codes = {side: signals.code_of([found[f"d{side}{bit}_end"] for bit in BITS], vdd / 2) for side in "np"}
    return codes, found["busy_end"], found["fail_end"] > vdd / 2


def code_params(codes):
    """Bit parameters of the fixed-code benches for {side: code}."""
    return {f"b{side}{bit}": (code >> bit) & 1 for side, code in codes.items() for bit in BITS}


def show(codes, busy_end, failed):
    bench.show("code_n", codes["n"])
    bench.show("code_p", codes["p"])
    bench.show("calibration_ns", busy_end * 1e9)
    bench.show("cal_fail", int(failed))
