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


# ------------------------------------------------------------------------------
# Releases
# ------------------------------------------------------------------------------

FINE = 0.1e-9


def release_record(gate_on, forward):
    """One charge ending at 100 ns, sw 0.9 V over out5v0 for 2 ns, then a release.

    gate_on names the output whose PMOS turns on 2 ns after the charge, and
    forward is the junction current over that 2 ns.
    """
    time = np.arange(0.0, 1e-6, FINE)
    rails = {"3v3": np.full_like(time, 3.3), "5v0": np.full_like(time, 5.0)}
    gates = {label: rail.copy() for label, rail in rails.items()}
    sw = np.zeros_like(time)
    junction = np.zeros_like(time)
    edge = (time >= 100e-9) & (time < 102e-9)
    sw[edge] = 5.9
    junction[edge] = forward
    after = (time >= 102e-9) & (time < 300e-9)
    sw[after] = rails[gate_on][after] + 0.05
    gates[gate_on][after] = 0.0
    return time, sw, rails, gates, junction


def test_release_over_its_chosen_output():
    time, sw, rails, gates, junction = release_record("3v3", 5e-3)
    windows = pulses.releases([0.0], [100e-9])
    over, conduction = pulses.release_figures(time, windows, sw, rails, gates, junction)
    # sw passed out5v0 before MP3 took the current, so it is 2.6 V over out3v3
    assert over["3v3"] == pytest.approx([2.6], abs=1e-6)
    assert over["5v0"].size == 0
    assert conduction == pytest.approx([2e-9], abs=0.2e-9)


def test_reverse_and_small_junction_current_is_not_conduction():
    time, sw, rails, gates, junction = release_record("5v0", -5e-3)
    junction[(time >= 200e-9) & (time < 210e-9)] = 0.5e-3
    windows = pulses.releases([0.0], [100e-9])
    over, conduction = pulses.release_figures(time, windows, sw, rails, gates, junction)
    assert over["5v0"] == pytest.approx([0.9], abs=1e-6)
    assert conduction == pytest.approx([0.0])


def test_release_window_ends_at_the_next_charge():
    windows = pulses.releases([0.0, 1e-6, 10e-6], [0.3e-6, 1.3e-6, 10.3e-6])
    assert windows[0] == (0.3e-6, 1e-6)
    assert windows[2] == pytest.approx((10.3e-6, 12.3e-6))
