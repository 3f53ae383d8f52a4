# ------------------------------------------------------------------------------
# test_efficiency.py  efficiency over a window
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.efficiency import efficiency_pct, rest_before, window_at_rest
from measure.waveform import MeasureError

TIME = np.linspace(0.0, 100e-6, 1001)


def constant(value):
    return np.full_like(TIME, value)


def test_known_ratio():
    # 3.3 mW + 5.0 mW out of 1.8 V x 5 mA in
    result = efficiency_pct(TIME, constant(1.8), constant(5e-3),
                            [(constant(3.3), constant(1e-3)), (constant(5.0), constant(1e-3))],
                            2.2e-6)
    assert result == pytest.approx(100 * 8.3 / 9.0, rel=1e-9)


def test_output_capacitor_energy_is_added():
    # No load, 3.3 V output rising 10 mV: all input energy went into the capacitor
    rise = np.linspace(3.3, 3.31, TIME.size)
    stored = 0.5 * 2.2e-6 * (3.31 ** 2 - 3.3 ** 2)
    current = stored / (1.8 * TIME[-1])
    result = efficiency_pct(TIME, constant(1.8), constant(current),
                            [(rise, constant(0.0))], 2.2e-6)
    assert result == pytest.approx(100.0, rel=1e-6)


def test_input_capacitor_energy_is_taken_off():
    sag = np.linspace(1.8, 1.79, TIME.size)
    base = efficiency_pct(TIME, sag, constant(5e-3), [(constant(3.3), constant(1e-3))], 2.2e-6)
    with_bulk = efficiency_pct(TIME, sag, constant(5e-3), [(constant(3.3), constant(1e-3))],
                               2.2e-6, 10e-6)
    # The bulk capacitor gave energy, so the board took more than the source measured
    assert with_bulk < base


def test_no_input_energy_fails():
    with pytest.raises(MeasureError):
        efficiency_pct(TIME, constant(1.8), constant(0.0), [(constant(3.3), constant(1e-3))], 2.2e-6)


# ------------------------------------------------------------------------------
# Window at rest
# ------------------------------------------------------------------------------

REST_TIME = np.arange(0.0, 30e-6, 1e-9)


def burst(start, length=0.5e-6):
    return np.where((REST_TIME > start) & (REST_TIME < start + length), 0.1, 0.0)


def test_rest_is_found_before_a_late_pulse():
    current = burst(2e-6) + burst(29.9e-6)
    end = rest_before(REST_TIME, current, REST_TIME[-1])
    assert end == pytest.approx(0.5 * (2.5e-6 + 29.9e-6), abs=2e-9)


def test_quiet_end_is_kept():
    assert rest_before(REST_TIME, burst(2e-6), REST_TIME[-1]) == pytest.approx(REST_TIME[-1])


def test_never_at_rest_fails():
    with pytest.raises(MeasureError):
        rest_before(REST_TIME, np.full_like(REST_TIME, 0.1), REST_TIME[-1])


def test_window_opens_after_ready_and_closes_at_rest():
    current = burst(5e-6) + burst(29.9e-6)
    begin, end = window_at_rest(REST_TIME, current, 1e-6)
    assert begin == pytest.approx(1.5e-6)
    assert 5.5e-6 < end < 29.9e-6


def test_pulse_right_after_ready_fails():
    with pytest.raises(MeasureError, match="within"):
        window_at_rest(REST_TIME, burst(1.2e-6), 1e-6)


def test_short_window_fails():
    with pytest.raises(MeasureError, match="too short"):
        window_at_rest(REST_TIME, burst(5e-6) + burst(6e-6, 23.9e-6), 1e-6)
