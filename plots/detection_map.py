"""The model's detection boundary over strike I0 and fall time at each corner, one panel a drain
side, beside the transistors' flip I0 from the flip_map bench."""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ebedge import bench  # noqa: E402

SIDES = ("n", "p")
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
MODEL_HEADER = ["side", "tf_ps", "i0_ua", "detected"]
FLIP_HEADER = ["side", "node", "tf_ps", "flip_i0_ua"]
BOUNDARY_NAME = "detection_map.csv"


class InputError(ValueError):
    """A run's table is missing or cannot be read."""


def read_table(path, header):
    """The rows of a CSV whose first line is exactly header, as lists of strings."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no {path}")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [cell.strip() for cell in rows[0]] != header:
        raise InputError(f"{path} does not start with the header {','.join(header)}")
    body = [[cell.strip() for cell in row] for row in rows[1:] if row]
    if not body:
        raise InputError(f"{path} has a header and no rows")
    for line, row in enumerate(body, 2):
        if len(row) != len(header):
            raise InputError(f"{path} line {line} has {len(row)} fields, expected {len(header)}")
        if row[0] not in SIDES:
            raise InputError(f"{path} line {line} names side '{row[0]}', expected n or p")
    return body


def number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path} line {line}: '{text}' is not a number") from None
    if value != value or value <= 0:
        raise InputError(f"{path} line {line}: {text} is not a positive number")
    return value


def read_model_map(path):
    """{(side, tf_ps): [(i0_ua, detected), ...]} sorted by I0."""
    points = {}
    for line, (side, fall, peak, detected) in enumerate(read_table(path, MODEL_HEADER), 2):
        if detected not in ("0", "1"):
            raise InputError(f"{path} line {line}: detected is '{detected}', expected 0 or 1")
        key = (side, number(path, line, fall))
        points.setdefault(key, []).append((number(path, line, peak), detected == "1"))
    for key, column in points.items():
        peaks = [peak for peak, _ in column]
        if len(set(peaks)) != len(peaks):
            raise InputError(f"{path} repeats an I0 at side {key[0]}, tf {key[1]:g} ps")
        column.sort()
    if {side for side, _ in points} != set(SIDES):
        raise InputError(f"{path} does not cover both sides")
    return points


def read_flip_map(path):
    """{(side, tf_ps): (flip_i0_ua, node)}, the lowest flip of each side and fall time."""
    lowest = {}
    for line, (side, node, fall, flip) in enumerate(read_table(path, FLIP_HEADER), 2):
        key, value = (side, number(path, line, fall)), number(path, line, flip)
        if key not in lowest or value < lowest[key][0]:
            lowest[key] = (value, node)
    if {side for side, _ in lowest} != set(SIDES):
        raise InputError(f"{path} does not cover both sides")
    return lowest


def boundary(column):
    """The lowest I0 from which every point above is detected, or None when the top is missed."""
    edge = None
    for peak, detected in reversed(column):
        if not detected:
            break
        edge = peak
    return edge


def corners(folder, bench):
    place = Path(folder) / "spec" / bench
    if not place.is_dir():
        raise InputError(f"no {place}: run the {bench} bench into {folder} first")
    found = sorted(path.name for path in place.iterdir() if path.is_dir())
    if not found:
        raise InputError(f"{place} holds no corner folder")
    return sorted(found, key=lambda name: (CORNER_ORDER.index(name) if name in CORNER_ORDER else len(CORNER_ORDER), name))


def gather(folder):
    """[(corner, {(side, tf): boundary}, {(side, tf): (flip, node)})] for every corner of both benches."""
    model, flip = corners(folder, "model_map"), corners(folder, "flip_map")
    if model != flip:
        raise InputError(f"model_map ran at {', '.join(model)} but flip_map at {', '.join(flip)}")
    gathered = []
    for corner in model:
        points = read_model_map(Path(folder) / "spec" / "model_map" / corner / "model_map.csv")
        edges = {key: boundary(column) for key, column in points.items()}
        gathered.append((corner, edges, read_flip_map(Path(folder) / "spec" / "flip_map" / corner / "flip_map.csv")))
    return gathered


def write_boundaries(path, gathered):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "side", "tf_ps", "source", "i0_ua", "node"])
        for corner, edges, flips in gathered:
            for (side, fall), edge in sorted(edges.items()):
                writer.writerow([corner, side, f"{fall:g}", "model_detection", "none" if edge is None else f"{edge:g}", ""])
            for (side, fall), (value, node) in sorted(flips.items()):
                writer.writerow([corner, side, f"{fall:g}", "transistor_flip", f"{value:g}", node])


def draw(gathered, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), dpi=100, sharey=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, side in zip(axes, SIDES):
        for index, (corner, edges, flips) in enumerate(gathered):
            colour = colours[index % len(colours)]
            falls = sorted(fall for key_side, fall in edges if key_side == side)
            axis.plot(falls, [edges[side, fall] if edges[side, fall] is not None else float("nan") for fall in falls],
                      color=colour, label=f"{corner} model detection")
            flip_falls = sorted(fall for key_side, fall in flips if key_side == side)
            axis.plot(flip_falls, [flips[side, fall][0] for fall in flip_falls], color=colour, linestyle="--",
                      marker="o", markersize=4, label=f"{corner} transistor flip")
        axis.set_title(f"{'NMOS' if side == 'n' else 'PMOS'}-drain strike ({side.upper()}-sensor)")
        axis.set_xlabel("fall time tf (ps)")
        axis.set_yscale("log")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("strike I0 (uA)")
    axes[1].legend(fontsize=6, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        raise InputError("usage: detection_map.py IN_FOLDER OUT_PNG")
    folder, png = Path(argv[1]), Path(argv[2])
    gathered = gather(folder)
    write_boundaries(folder / BOUNDARY_NAME, gathered)
    png.parent.mkdir(parents=True, exist_ok=True)
    draw(gathered, png)
    print(f"drew {png} from {len(gathered)} corners; boundaries in {folder / BOUNDARY_NAME}")


if __name__ == "__main__":
    bench.main(lambda: main(sys.argv))
