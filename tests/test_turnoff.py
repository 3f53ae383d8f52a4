# ------------------------------------------------------------------------------
# test_turnoff.py  inductor current at high-side turn-off
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.turnoff import count_timeouts, extremes, release_lengths, turnoff_currents
from measure.waveform import MeasureError


def pulses(edges, rail, step=1e-10, stop=4e-6):
    """Gate at rail, pulled to 0 between each (on, off) pair."""
    time = np.arange(0.0, stop, step)
    gate = np.full_like(time, rail)
    for on, off in edges:
        gate[(time >= on) & (time < off)] = 0.0
    return time, gate


def test_current_read_at_gate_rising_edge():
    time, gate = pulses([(1e-6, 1.2e-6), (2e-6, 2.3e-6)], 5.0)
    # Inductor current falling 1 mA/ns from 100 mA at each turn-on
    current = np.zeros_like(time)
    for on in (1e-6, 2e-6):
        span = (time >= on) & (time < on + 0.5e-6)
        current[span] = 0.1 - 1e6 * (time[span] - on)
    instants, values = turnoff_currents(time, gate, np.full_like(time, 5.0), current)
    assert np.allclose(instants, [1.2e-6, 2.3e-6], atol=2e-10)
    # 200 ns and 300 ns after turn-on: +-0.1 mA of the interpolation step
    assert values[0] == pytest.approx(-0.1, abs=2e-4)
    assert values[1] == pytest.approx(-0.2, abs=2e-4)


def test_turnon_edge_is_not_taken():
    time, gate = pulses([(1e-6, 1.5e-6), (2e-6, 2.5e-6)], 3.3)
    current = np.where(time < 1.25e-6, 0.1, 0.0)
    current = np.where((time > 1.75e-6) & (time < 2.25e-6), 0.1, current)
    _, values = turnoff_currents(time, gate, np.full_like(time, 3.3), current)
    assert np.allclose(values, [0.0, 0.0])


@pytest.mark.parametrize("values", [[-5.0, 7.0, 1.0], [7.0, 1.0, -5.0]])
def test_extremes_in_both_orders(values):
    assert extremes(values) == (-5.0, 7.0)


def test_one_turnoff_fails():
    with pytest.raises(MeasureError):
        extremes([3.0])


def test_timeouts_counted_from_release_length():
    time, gate = pulses([(1e-6, 1.15e-6), (2e-6, 2.3e-6)], 5.0)
    lengths = release_lengths(time, gate, np.full_like(time, 5.0))
    assert np.allclose(lengths, [150e-9, 300e-9], atol=2e-10)
    assert count_timeouts(lengths, 300e-9) == 1
