# ------------------------------------------------------------------------------
# test_pulses.py  charge counts and peaks on made-up pulses
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import pulses
from measure.waveform import MeasureError

STEP = 1e-9
RAIL = 1.8


def train(charge_starts, act_spans, sag_spans, peaks):
    """lson for 250 ns a charge, act and sag3 over their spans, a ramp a charge."""
    time = np.arange(0.0, 20e-6, STEP)
    lson = np.zeros_like(time)
    act = np.zeros_like(time)
    sag = np.zeros_like(time)
    current = np.zeros_like(time)
    for start, peak in zip(charge_starts, peaks):
        span = (time >= start) & (time < start + 250e-9)
        lson[span] = RAIL
        current[span] = peak * (time[span] - start) / 250e-9
    for start, stop in act_spans:
        act[(time >= start) & (time < stop)] = RAIL
    for start, stop in sag_spans:
        sag[(time >= start) & (time < stop)] = RAIL
    return time, lson, act, sag, current


def test_clean_pulses():
    time, lson, act, sag, current = train([2e-6, 6e-6], [(2e-6, 3e-6), (6e-6, 7e-6)],
                                          [(1e-6, 8e-6)], [0.100, 0.090])
    starts, ends = pulses.charges(time, lson, RAIL)
    assert starts == pytest.approx([2e-6, 6e-6], abs=2e-9)
    assert ends - starts == pytest.approx([250e-9, 250e-9], abs=2e-9)
    assert pulses.spurious(time, starts, sag, np.zeros_like(sag), RAIL) == 0
    assert pulses.repeated(time, starts, act, RAIL) == 0
    assert pulses.peaks(time, current, starts, ends) == pytest.approx([0.100, 0.090], rel=0.01)


def test_peaks_keep_their_order():
    time, lson, act, sag, current = train([2e-6, 6e-6], [(2e-6, 3e-6), (6e-6, 7e-6)],
                                          [(1e-6, 8e-6)], [0.090, 0.120])
    starts, ends = pulses.charges(time, lson, RAIL)
    assert pulses.peaks(time, current, starts, ends) == pytest.approx([0.090, 0.120], rel=0.01)


def test_charge_with_no_sag_is_spurious():
    time, lson, act, sag, current = train([2e-6, 6e-6], [(2e-6, 3e-6), (6e-6, 7e-6)],
                                          [(1e-6, 4e-6)], [0.1, 0.1])
    starts, _ = pulses.charges(time, lson, RAIL)
    assert pulses.spurious(time, starts, sag, np.zeros_like(sag), RAIL) == 1
    assert pulses.spurious(time, starts, np.zeros_like(sag), sag, RAIL) == 1


def test_second_charge_in_one_pulse_is_repeated():
    time, lson, act, sag, current = train([2e-6, 2.5e-6, 6e-6], [(2e-6, 3e-6), (6e-6, 7e-6)],
                                          [(1e-6, 8e-6)], [0.1, 0.1, 0.1])
    starts, _ = pulses.charges(time, lson, RAIL)
    assert pulses.repeated(time, starts, act, RAIL) == 1


def test_charge_ahead_of_its_act_edge_is_not_repeated():
    time, lson, act, sag, current = train([2e-6, 6e-6], [(2.001e-6, 3e-6), (6.001e-6, 7e-6)],
                                          [(1e-6, 8e-6)], [0.1, 0.1])
    starts, _ = pulses.charges(time, lson, RAIL)
    assert pulses.repeated(time, starts, act, RAIL) == 0


def test_sag_that_rises_with_the_charge_counts():
    time, lson, act, sag, current = train([2e-6], [(2e-6, 3e-6)], [(1.999e-6, 8e-6)], [0.1])
    starts, _ = pulses.charges(time, lson, RAIL)
    assert pulses.spurious(time, starts, sag, np.zeros_like(sag), RAIL) == 0


def test_unfinished_charge_is_not_counted():
    time, lson, act, sag, current = train([2e-6], [(2e-6, 3e-6)], [(1e-6, 8e-6)], [0.1])
    lson[time > 19.9e-6] = RAIL
    starts, ends = pulses.charges(time, lson, RAIL)
    assert starts.size == 1 and ends.size == 1


def test_slow_sag_edge_counts_once_it_nears_the_gate_threshold():
    time, lson, act, sag, current = train([2e-6, 6e-6], [(2e-6, 3e-6), (6e-6, 7e-6)],
                                          [(1e-6, 8e-6)], [0.1, 0.1])
    starts, _ = pulses.charges(time, lson, RAIL)
    slow = np.clip((time - 1.4e-6) / 1e-6, 0.0, 1.0) * RAIL
    assert pulses.spurious(time, starts, slow, np.zeros_like(slow), RAIL) == 0
    early = np.clip((time - 1.95e-6) / 1e-6, 0.0, 1.0) * RAIL
    assert pulses.spurious(time, starts, early, np.zeros_like(early), RAIL) == 1
