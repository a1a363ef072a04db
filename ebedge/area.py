"""Device area of the two sensors' netlists, and the P-sensor's layout area estimated from the
drawn N-sensor's ratio of layout area to device area."""

import re
import sys
from pathlib import Path

from . import bench
from .spice import NUMBER, SimulationError

# drawn N-sensor's layout area in um2, from signoff run signoff/nsensor.toml
N_LAYOUT_UM2 = 6287.0
DEVICE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(?:_lvt)?$")
PARAMETER = re.compile(rf"(\w+)\s*=\s*({NUMBER})(?=\s|$)")


def device_lines(text):
    """Instance lines with their continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return [line for line in lines if line[0].lower() in "xm"]


def device_area(line):
    """Active area of one MOSFET in um2: its gate plus its drain and source diffusions."""
    words = line.split()
    model = next((word for word in words if "=" not in word and DEVICE.match(word)), None)
    if model is None:
        raise SimulationError(f"'{line}' is not a MOSFET of the kit, and no area rule is known for it")
    values = {name.lower(): float(value) for name, value in PARAMETER.findall(line)}
    missing = [name for name in ("w", "l", "ad", "as") if name not in values]
    if missing:
        raise SimulationError(f"'{line}' gives no {', '.join(missing)}")
    if any(values[name] <= 0 for name in ("w", "l", "ad", "as")):
        raise SimulationError(f"'{line}' has a size that is not positive")
    count = values.get("m", 1.0) * values.get("nf", 1.0)
    return count * (values["w"] * values["l"] + values["ad"] + values["as"])


def netlist_area(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no netlist {path}")
    lines = device_lines(path.read_text())
    if not lines:
        raise SimulationError(f"{path} holds no device")
    return sum(device_area(line) for line in lines), len(lines)


def estimate(n_path, p_path, n_layout=N_LAYOUT_UM2):
    """(N device area, P device area, layout-to-device ratio, P layout estimate), um2."""
    n_devices, _ = netlist_area(n_path)
    p_devices, _ = netlist_area(p_path)
    ratio = n_layout / n_devices
    return n_devices, p_devices, ratio, p_devices * ratio


def main(argv):
    if len(argv) != 3:
        raise SimulationError("usage: python3 -m ebedge.area N_NETLIST P_NETLIST")
    n_devices, p_devices, ratio, p_layout = estimate(argv[1], argv[2])
    print(f"n_device_area_um2 = {n_devices:.1f}")
    print(f"p_device_area_um2 = {p_devices:.1f}")
    print(f"n_layout_area_um2 = {N_LAYOUT_UM2:.0f}")
    print(f"layout_to_device_ratio = {ratio:.3f}")
    print(f"p_layout_area_estimate_um2 = {p_layout:.0f}")


if __name__ == "__main__":
    bench.main(lambda: main(sys.argv))
