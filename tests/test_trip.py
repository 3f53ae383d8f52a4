# ------------------------------------------------------------------------------
# test_trip.py  comparator trip point
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.trip import trip_point
from measure.waveform import MeasureError

TIME = np.linspace(0.0, 20e-6, 20001)
RAMP = 10e-3 - 1e3 * TIME          # +10 mV falling to -10 mV


def test_falling_trip_known_answer():
    output = np.where(RAMP > 2e-3, 5.0, 0.0)
    assert trip_point(TIME, RAMP, output, 5.0) == pytest.approx(2e-3, abs=2e-6)


def test_negative_trip_keeps_its_sign():
    output = np.where(RAMP > -3e-3, 5.0, 0.0)
    assert trip_point(TIME, RAMP, output, 5.0) == pytest.approx(-3e-3, abs=2e-6)


def test_rising_edge_is_separate():
    rising = -RAMP
    output = np.where(rising > 4e-3, 5.0, 0.0)
    assert trip_point(TIME, rising, output, 5.0, edge=+1) == pytest.approx(4e-3, abs=2e-6)
    with pytest.raises(MeasureError):
        trip_point(TIME, rising, output, 5.0, edge=-1)


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        trip_point(TIME, RAMP, np.full_like(TIME, 5.0), 5.0)
