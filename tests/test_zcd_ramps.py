# ------------------------------------------------------------------------------
# test_zcd_ramps.py  ZCD trip, edges and hysteresis on the trim ramps
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from measure import ramps
from measure.ramps import Ramp, ramp_crossing, zcd_trim
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

HIGH = 5.0
RAIL = 1.8

# Input of the testbench, as (us, V) corners of its sw source
SW = [(0, RAIL), (2.9, RAIL), (3.0, 5.100), (4.0, 5.100), (10.0, 4.950),
      (10.1, 3.400), (11.2, 3.400), (17.1, 3.250), (17.2, RAIL), (34.5, RAIL),
      (34.6, 5.100), (35.6, 5.100), (36.4, 5.020), (39.9, 4.985),
      (40.4, 4.985), (43.4, 5.045),
      (43.5, 3.400), (44.6, 3.400), (45.3, 3.320), (48.8, 3.285),
      (49.3, 3.285), (52.3, 3.345), (52.4, 3.345)]


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def hysteretic(differential, fall, rise):
    """Comparator output for thresholds that may change with time."""
    state = False
    output = np.empty_like(differential)
    for index, value in enumerate(differential):
        if state and value < fall[index]:
            state = False
        elif not state and value > rise[index]:
            state = True
        output[index] = HIGH if state else 0.0
    return output


def record(thresholds, step=2e-9):
    """A whole testbench table for thresholds given in V per detector.

    thresholds[detector] = (offset, trip, rearm); the untrimmed comparator
    re-arms 10 mV above its offset.
    """
    time = np.arange(0.0, 52.4e-6 + step / 2, step)
    corners = np.array(SW)
    sw = np.interp(time, 1e-6 * corners[:, 0], corners[:, 1])
    data = {"time": time, "sw": sw, "out5v0": np.full_like(time, 5.0),
            "out3v3": np.full_like(time, 3.3), "vin": np.full_like(time, RAIL)}
    trimmed = time >= ramps.RTL_READY
    for detector, (offset, trip, rearm) in thresholds.items():
        fall = np.where(trimmed, trip, offset)
        rise = np.where(trimmed, rearm, offset + 10e-3)
        data[f"cmph{detector}"] = hysteretic(sw - data[f"out{detector}"], fall, rise)
    data["cal"] = np.where((time >= ramps.RTL_CAL + 1.5e-9) & ~trimmed, RAIL, 0.0)
    data["ready"] = np.where(time >= ramps.RTL_READY + 1.5e-9, RAIL, 0.0)
    return data


def write(path, data, names=None):
    names = names or ["sw", "out5v0", "out3v3", "cmph5v0", "cmph3v3", "cal", "ready", "vin"]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        columns = [data["time"]] + [data[name] for name in names]
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


NOMINAL = {"5v0": (-7e-3, 1e-3, 13e-3), "3v3": (12e-3, -2e-3, 6e-3)}


# ------------------------------------------------------------------------------
# Whole testbench
# ------------------------------------------------------------------------------

def test_known_figures(tmp_path):
    path = tmp_path / "zcd_trim.txt"
    write(path, record(NOMINAL))
    figures = zcd_trim(path)
    assert figures["offset_5v0_mv"] == pytest.approx(-7.0, abs=0.05)
    assert figures["offset_3v3_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["trip_5v0_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["trip_3v3_mv"] == pytest.approx(-2.0, abs=0.02)
    assert figures["rearm_5v0_mv"] == pytest.approx(13.0, abs=0.05)
    assert figures["hyst_5v0_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["hyst_3v3_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["t_cal_us"] == pytest.approx(18.2515, abs=2e-3)
    assert figures["t_ready_us"] == pytest.approx(34.2515, abs=2e-3)
    for ramp in ramps.RAMPS:
        assert figures[f"edges_{ramp.name}"] == 1


def test_detectors_kept_apart(tmp_path):
    path = tmp_path / "zcd_trim.txt"
    swapped = {"5v0": NOMINAL["3v3"], "3v3": NOMINAL["5v0"]}
    write(path, record(swapped))
    figures = zcd_trim(path)
    assert figures["trip_5v0_mv"] == pytest.approx(-2.0, abs=0.02)
    assert figures["trip_3v3_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["hyst_5v0_mv"] == pytest.approx(8.0, abs=0.05)


def test_cal_late_by_a_clock_fails(tmp_path):
    data = record(NOMINAL)
    data["cal"] = np.where((data["time"] >= ramps.RTL_CAL - 1e-6 + 1.5e-9) & (data["ready"] == 0), RAIL, 0.0)
    path = tmp_path / "zcd_trim.txt"
    write(path, data)
    with pytest.raises(MeasureError, match=r"cal rose at 17\.25"):
        zcd_trim(path)


def test_ready_rising_twice_fails(tmp_path):
    data = record(NOMINAL)
    data["ready"][(data["time"] > 40e-6) & (data["time"] < 40.1e-6)] = 0.0
    path = tmp_path / "zcd_trim.txt"
    write(path, data)
    with pytest.raises(MeasureError, match="ready rose 2 times"):
        zcd_trim(path)


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="missing columns cmph3v3"):
        zcd_trim(os.path.join(CASES, "zcd_trim_no_cmph3v3.txt"))


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        zcd_trim(os.path.join(CASES, "wrdata_garbled.txt"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        zcd_trim(tmp_path / "zcd_trim.txt")


def test_short_record_fails(tmp_path):
    data = record(NOMINAL)
    keep = data["time"] < 45e-6
    path = tmp_path / "zcd_trim.txt"
    write(path, {name: column[keep] for name, column in data.items()})
    with pytest.raises(MeasureError, match="trip_3v3: the record does not cover"):
        zcd_trim(path)


# ------------------------------------------------------------------------------
# One ramp
# ------------------------------------------------------------------------------

TIME = np.linspace(0.0, 12e-6, 12001)
FALLING = Ramp("trip", "5v0", -1, 2e-6, 2e-6, 12e-6)
RISING = Ramp("rearm", "5v0", +1, 2e-6, 2e-6, 12e-6)


def falling_input(start=0.1):
    """Held at start for 2 us, then falling at 20 mV/us."""
    return np.where(TIME < 2e-6, start, start - 2e4 * (TIME - 2e-6))


def test_falling_trip_known_answer():
    differential = falling_input()
    output = np.where(differential > 2e-3, HIGH, 0.0)
    value, edges = ramp_crossing(TIME, differential, output, HIGH, FALLING)
    assert value == pytest.approx(2e-3, abs=2e-5)
    assert edges == 1


def test_negative_trip_keeps_its_sign():
    differential = falling_input()
    output = np.where(differential > -3e-3, HIGH, 0.0)
    value, _ = ramp_crossing(TIME, differential, output, HIGH, FALLING)
    assert value == pytest.approx(-3e-3, abs=2e-5)


def test_rising_threshold_known_answer():
    differential = -falling_input(0.05)
    output = np.where(differential > 12e-3, HIGH, 0.0)
    value, edges = ramp_crossing(TIME, differential, output, HIGH, RISING)
    assert value == pytest.approx(12e-3, abs=2e-5)
    assert edges == 1


def test_edge_against_the_ramp_fails():
    differential = falling_input()
    output = np.where(differential > 2e-3, HIGH, 0.0)
    with pytest.raises(MeasureError, match="not low at the start"):
        ramp_crossing(TIME, differential, output, HIGH, RISING)
    with pytest.raises(MeasureError, match="direction"):
        ramp_crossing(TIME, differential, HIGH - output, HIGH, RISING)


def test_low_at_the_ramp_start_fails():
    differential = falling_input()
    output = np.where(differential > 2e-3, HIGH, 0.0)
    output[(TIME > 1.5e-6) & (TIME < 1.6e-6)] = 0.0
    with pytest.raises(MeasureError, match="not high at the start"):
        ramp_crossing(TIME, differential, output, HIGH, FALLING)


def test_start_near_the_output_fails():
    differential = falling_input(0.025)
    output = np.where(differential > 2e-3, HIGH, 0.0)
    with pytest.raises(MeasureError, match="starts 25.0 mV above"):
        ramp_crossing(TIME, differential, output, HIGH, FALLING)


def test_chatter_fails():
    differential = falling_input()
    output = np.where(differential > 2e-3, HIGH, 0.0)
    output[(differential < 30e-3) & (differential > 29e-3)] = 0.0
    with pytest.raises(MeasureError, match="1 rising and 2 falling"):
        ramp_crossing(TIME, differential, output, HIGH, FALLING)


def test_no_edge_fails():
    differential = falling_input()
    with pytest.raises(MeasureError, match="0 rising and 0 falling"):
        ramp_crossing(TIME, differential, np.full_like(TIME, HIGH), HIGH, FALLING)


def test_edge_before_the_slow_part_fails():
    differential = falling_input()
    output = np.where(differential > 2e-3, HIGH, 0.0)
    late = Ramp("trip", "5v0", -1, 2e-6, 8e-6, 12e-6)
    with pytest.raises(MeasureError, match="before the slow part"):
        ramp_crossing(TIME, differential, output, HIGH, late)


def test_chatter_at_the_rearm_threshold_fails():
    # Record of a ramp that began on the re-arm threshold, as the first
    # testbench did: the comparator is low at the start and chatters.
    table = np.loadtxt(os.path.join(CASES, "zcd_ramp_rearm_chatter.txt"), skiprows=1)
    time, differential, output = table[:, 0], table[:, 1] - table[:, 2], table[:, 3]
    ramp = Ramp("trip", "5v0", -1, 1e-6, 1e-6, time[-1])
    with pytest.raises(MeasureError, match="not high at the start"):
        ramp_crossing(time, differential, output, HIGH, ramp)
