import numpy as np
import pytest

from ebedge import dac_sweep


def staircase(step_of_code):
    time = np.arange(0, dac_sweep.START + 32 * dac_sweep.HOLD, 1e-9)
    current = np.zeros_like(time)
    for code in range(32):
        begin = dac_sweep.START + code * dac_sweep.HOLD
        current[(time >= begin)] = step_of_code(code)
    return time, current


def test_ideal_dac_has_zero_dnl():
    time, current = staircase(lambda code: 3e-6 + 0.25e-6 * code)
    lsb, dnl, inl = dac_sweep.linearity(dac_sweep.levels(time, current))
    assert lsb == pytest.approx(0.25e-6)
    assert dnl == pytest.approx(0, abs=1e-9) and inl == pytest.approx(0, abs=1e-9)


def test_short_msb_gives_its_dnl_with_sign():
    # D4 weighs 15 units in place of 16: the step from 15 to 16 is one unit short
    time, current = staircase(lambda code: 0.25e-6 * (code - (code >= 16)))
    lsb, dnl, inl = dac_sweep.linearity(dac_sweep.levels(time, current))
    assert lsb == pytest.approx(0.25e-6 * 30 / 31)
    assert dnl == pytest.approx(-1.0, abs=0.05)


def test_falling_current_is_refused():
    time, current = staircase(lambda code: -code * 1e-7)
    with pytest.raises(ValueError):
        dac_sweep.linearity(dac_sweep.levels(time, current))
