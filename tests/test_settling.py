# ------------------------------------------------------------------------------
# test_settling.py  settling time
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.settling import settle_all, settle_time
from measure.waveform import MeasureError

TIME = np.linspace(0.0, 200e-6, 20001)


def approach(start_value, target, tau, begin):
    value = np.full_like(TIME, start_value)
    after = TIME >= begin
    value[after] = target + (start_value - target) * np.exp(-(TIME[after] - begin) / tau)
    return value


def test_exponential_known_answer():
    # 5 % below, into a 3 % band: tau * ln(5/3) after the start
    values = approach(3.3 * 0.95, 3.3, 20e-6, 10e-6)
    result = settle_time(TIME, values, 3.3, 0.03 * 3.3, 10e-6, 20e-6)
    assert result == pytest.approx(20e-6 * np.log(5 / 3), abs=2e-8)


def test_never_settled_fails():
    values = np.full_like(TIME, 3.0)
    with pytest.raises(MeasureError):
        settle_time(TIME, values, 3.3, 0.099, 0.0, 20e-6)


def test_settled_too_late_to_hold_fails():
    values = approach(3.3 * 0.95, 3.3, 60e-6, 10e-6)
    with pytest.raises(MeasureError):
        settle_time(TIME, values, 3.3, 0.099, 10e-6, 170e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_latest_channel_wins_in_both_orders(swap):
    fast = (approach(3.3 * 0.95, 3.3, 10e-6, 0.0), 3.3, 0.099)
    slow = (approach(5.0 * 0.95, 5.0, 30e-6, 0.0), 5.0, 0.15)
    channels = [slow, fast] if swap else [fast, slow]
    assert settle_all(TIME, channels, 0.0, 20e-6) == pytest.approx(30e-6 * np.log(5 / 3), abs=2e-8)
