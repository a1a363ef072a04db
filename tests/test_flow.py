import shutil
from pathlib import Path

import pytest

from ebedge import flow

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def work_tree(folder, corners="6_corners.rpt", route="5_2_route.log", metrics="6_report.json"):
    for kind, case, name in (("reports", corners, "6_corners.rpt"), ("logs", route, "5_2_route.log"),
                             ("logs", metrics, "6_report.json")):
        if case is None:
            continue
        target = flow.report_path(folder, kind, name)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    return folder


def test_corner_slacks_known():
    slacks = flow.corner_slacks(text("6_corners.rpt"))
    assert slacks == {("slow", "setup"): 0.5406, ("slow", "hold"): 0.2822,
                      ("fast", "setup"): 1.3803, ("fast", "hold"): 0.0884}
    assert flow.worst_slack(slacks, "setup") == 0.5406
    assert flow.worst_slack(slacks, "hold") == 0.0884


def test_worst_slack_either_corner():
    swapped = text("6_corners.rpt").replace("slow", "corner").replace("fast", "slow").replace("corner", "fast")
    slacks = flow.corner_slacks(swapped)
    assert slacks[("fast", "setup")] == 0.5406
    assert flow.worst_slack(slacks, "setup") == 0.5406
    assert flow.worst_slack(slacks, "hold") == 0.0884


def test_negative_slack_keeps_its_sign():
    slacks = flow.corner_slacks(text("6_corners.rpt").replace("0.2822", "-0.2822"))
    assert flow.worst_slack(slacks, "hold") == -0.2822


def test_garbled_corner_report_fails():
    with pytest.raises(flow.FlowError, match="line 3"):
        flow.corner_slacks(text("6_corners_garbled.rpt"))


def test_missing_corner_fails():
    lines = [line for line in text("6_corners.rpt").splitlines() if not line.startswith("fast hold")]
    with pytest.raises(flow.FlowError, match="hold at fast"):
        flow.corner_slacks("\n".join(lines))


def test_repeated_corner_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slacks(text("6_corners.rpt") + "slow setup 2.0000 busy\n")


def test_route_violations_of_last_pass():
    assert flow.route_violations(text("5_2_route.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(text("5_2_route_cut.log"))


def test_design_figures_known():
    area, cells = flow.design_figures(text("6_report.json"))
    assert area == 6906.62
    assert cells == 9 + 30 + 5 + 7 + 61 + 196


def test_garbled_metrics_fail():
    with pytest.raises(flow.FlowError, match="cannot be read"):
        flow.design_figures(text("6_report_cut.json"))


def test_metrics_without_core_area_fail():
    metrics = text("6_report.json").replace('"finish__design__core__area"', '"finish__design__die__width"')
    with pytest.raises(flow.FlowError, match="core area"):
        flow.design_figures(metrics)


def test_figures_from_work_tree(tmp_path):
    slacks, violations, area, cells = flow.figures(work_tree(tmp_path))
    assert flow.worst_slack(slacks, "setup") == 0.5406
    assert (violations, area, cells) == (3, 6906.62, 308)


@pytest.mark.parametrize("missing", ["corners", "route", "metrics"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError, match="left no"):
        flow.figures(work_tree(tmp_path, **{missing: None}))


def test_failed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "flow" / "run.sh"
    script.parent.mkdir()
    script.write_text("exit 3\n")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    with pytest.raises(flow.FlowError, match="exited with 3"):
        flow.run_flow(tmp_path / "work")
