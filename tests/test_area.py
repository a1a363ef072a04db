from pathlib import Path

import pytest

from ebedge import area, spice

CASES = Path(__file__).parent / "cases" / "area"
# 2 x 0.5 + 1.16, 1 x 2 + 0.58, twice 4 x 0.15 + 2.32
SMALL = 2.16 + 2.58 + 2 * 2.92


def test_hand_made_netlist():
    total, count = area.netlist_area(CASES / "small.sp")
    assert count == 3
    assert total == pytest.approx(SMALL)


def test_ratio_scales_the_p_figure():
    n_devices, p_devices, ratio, p_layout = area.estimate(CASES / "small.sp", CASES / "small.sp", n_layout=5 * SMALL)
    assert (n_devices, p_devices) == pytest.approx((SMALL, SMALL))
    assert ratio == pytest.approx(5.0) and p_layout == pytest.approx(5 * SMALL)


def test_sensors_of_the_project_have_their_devices():
    root = Path(__file__).resolve().parents[1] / "cells"
    n_devices, n_count = area.netlist_area(root / "ebedge_nsensor.sp")
    p_devices, p_count = area.netlist_area(root / "ebedge_psensor.sp")
    assert n_count == 139 and p_count == 105
    assert n_devices > 100 and p_devices > 100


def test_missing_size_fails():
    with pytest.raises(spice.SimulationError, match="gives no ad, as"):
        area.device_area("xa A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5")


def test_garbled_size_fails():
    with pytest.raises(spice.SimulationError, match="gives no w"):
        area.device_area("xa A B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0.5 l=0.5 ad=1 as=1")


def test_device_without_an_area_rule_fails():
    with pytest.raises(spice.SimulationError, match="no area rule"):
        area.netlist_area(CASES / "resistor.sp")


def test_missing_netlist_fails():
    with pytest.raises(spice.SimulationError, match="no netlist"):
        area.netlist_area(CASES / "absent.sp")
