"""Command bench: the stock OpenROAD flow on ebedge_cal, and the figures of its own reports."""

import json
import re
import subprocess
from pathlib import Path

from . import bench

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path("sky130hd") / "ebedge_cal" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# physical-only cells, which are not part of the logic
UNCOUNTED = {"fill_cell", "tap_cell"}

CORNER_LINE = re.compile(r"(\S+) (setup|hold) (-?\d+(?:\.\d+)?) (\S+)")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
CELL_CLASS = "finish__design__instance__count__class:"


class FlowError(ValueError):
    """The flow failed, or one of its reports is missing or cannot be read."""


def report_path(work, kind, name):
    return Path(work) / kind / DESIGN / name


def read(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text(errors="replace")


def corner_slacks(text):
    """{(corner, check): slack in ns} from the corner report written after the final extraction."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"line {number} of the corner report cannot be read: {line!r}")
        corner, check, slack, _ = match.groups()
        if (corner, check) in slacks:
            raise FlowError(f"the corner report gives the {check} slack of {corner} twice")
        slacks[(corner, check)] = float(slack)
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"the corner report has no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def route_violations(text):
    """Violations left after the detailed router's last pass."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    return int(counts[-1])


def design_figures(text):
    """Routed core area in um2 and the count of logic cells, from the final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics cannot be read: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("the final metrics are not a table of figures")

    area = metrics.get("finish__design__core__area")
    if not isinstance(area, (int, float)) or isinstance(area, bool) or area <= 0:
        raise FlowError(f"the final metrics give no core area (found {area!r})")

    counts = {key[len(CELL_CLASS):]: value for key, value in metrics.items() if key.startswith(CELL_CLASS)}
    for name, value in counts.items():
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"the final metrics give a count of {value!r} for {name}")
    cells = sum(value for name, value in counts.items() if name not in UNCOUNTED)
    if cells == 0:
        raise FlowError("the final metrics count no logic cells")
    return float(area), cells


def figures(work):
    slacks = corner_slacks(read(report_path(work, "reports", "6_corners.rpt")))
    violations = route_violations(read(report_path(work, "logs", "5_2_route.log")))
    area, cells = design_figures(read(report_path(work, "logs", "6_report.json")))
    return slacks, violations, area, cells


def run_flow(work):
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (flow/run.sh exited with {result.returncode})")


def main():
    work = bench.folder() / "flow"
    run_flow(work)
    slacks, violations, area, cells = figures(work)
    for corner in CORNERS:
        for check in CHECKS:
            bench.show(f"{check}_slack_{corner}_ns", slacks[(corner, check)])
    bench.show("setup_slack_ns", worst_slack(slacks, "setup"))
    bench.show("hold_slack_ns", worst_slack(slacks, "hold"))
    bench.show("route_violations", violations)
    bench.show("routed_area_um2", area)
    bench.show("cell_count", cells)


if __name__ == "__main__":
    bench.main(main)
