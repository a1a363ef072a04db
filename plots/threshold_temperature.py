"""The detection threshold at tf 30 ps (model and transistors) and the calibrated codes against
temperature, from model bench runs made with --at temp=..."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ebedge import bench, spice  # noqa: E402

LIMITS = ROOT / "signoff" / "ebedge.limits.toml"
SIDES = ("n", "p")
ORDER = ("tt", "ss_hot", "ff_hot")
NAMES = ["code_n", "code_p"] + [f"i0_{source}_{side}_ua" for side in SIDES for source in ("model", "transistor")]
RUN = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?\d+(?:\.\d*)?)$")


class InputError(ValueError):
    """A run's log is missing or cannot be read."""


def corner_labels(path=LIMITS):
    """{corner: "process, vdd V"} from the configuration's corners."""
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the corners of {path}: {error}") from None
    return {corner["name"]: f"{corner['process']}, {corner['vdd']:g} V" for corner in corners}


def read_run(path):
    """The figures of one model run's command.log."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no {path}")
    found = spice.values(path.read_text(errors="replace"))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise InputError(f"{path} gives no {', '.join(missing)}")
    for name in NAMES:
        if found[name] != found[name] or (name.startswith("i0") and found[name] <= 0):
            raise InputError(f"{path} gives {name} = {found[name]}, which is no threshold")
        if name.startswith("code") and found[name] not in range(32):
            raise InputError(f"{path} gives {name} = {found[name]:g}, which is no 5-bit code")
    return {name: found[name] for name in NAMES}


def gather(folder):
    """{corner: [(temp, figures), ...]} sorted by temperature."""
    place = Path(folder) / "spec" / "model"
    if not place.is_dir():
        raise InputError(f"no {place}: run the model bench with --at temp=... into {folder} first")
    sweep = {}
    for run in sorted(path for path in place.iterdir() if path.is_dir()):
        match = RUN.match(run.name)
        if not match:
            raise InputError(f"run folder {run} is not named CORNER_temp_T, so its temperature is unknown")
        sweep.setdefault(match["corner"], []).append((float(match["temp"]), read_run(run / "command.log")))
    if not sweep:
        raise InputError(f"{place} holds no run folder")
    for corner, runs in sweep.items():
        runs.sort(key=lambda run: run[0])
        if len(runs) < 2:
            raise InputError(f"corner {corner} has one temperature only")
    return dict(sorted(sweep.items(), key=lambda item: (ORDER.index(item[0]) if item[0] in ORDER else len(ORDER), item[0])))


def draw(sweep, labels, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (corner, runs) in enumerate(sweep.items()):
        colour, label = colours[index % len(colours)], labels.get(corner, corner)
        temps = [temp for temp, _ in runs]
        for axis, side in zip(axes, SIDES):
            axis.plot(temps, [found[f"i0_model_{side}_ua"] for _, found in runs], color=colour, label=f"{label} model")
            axis.plot(temps, [found[f"i0_transistor_{side}_ua"] for _, found in runs], color=colour, linestyle="--",
                      marker="o", markersize=3, label=f"{label} transistors")
        for side, style in zip(SIDES, ("-", ":")):
            axes[2].plot(temps, [found[f"code_{side}"] for _, found in runs], color=colour, linestyle=style,
                         marker="s", markersize=3, label=f"{label} {side.upper()}")
    for axis, title in zip(axes, ("N-sensor threshold", "P-sensor threshold", "calibrated code")):
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("detected I0 at tf 30 ps (uA)")
    axes[2].set_ylabel("code")
    axes[0].legend(fontsize=6, loc="best")
    axes[2].legend(fontsize=6, loc="best")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        raise InputError("usage: threshold_temperature.py IN_FOLDER OUT_PNG")
    sweep, png = gather(argv[1]), Path(argv[2])
    png.parent.mkdir(parents=True, exist_ok=True)
    draw(sweep, corner_labels(), png)
    print(f"drew {png} from {sum(len(runs) for runs in sweep.values())} runs at {', '.join(sweep)}")


if __name__ == "__main__":
    bench.main(lambda: main(sys.argv))
