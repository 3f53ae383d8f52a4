# ------------------------------------------------------------------------------
# test_waveform.py  table reading and crossings
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from measure.waveform import MeasureError, crossings, load, lowpass

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, names, columns):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["a", "b"], [[0, 1, 2], [1, 2, 3], [5, 6, 7]])
    data = load(path, ["b", "a"])
    assert list(data["a"]) == [1, 2, 3]
    assert list(data["b"]) == [5, 6, 7]


def test_load_fails_on_missing_column(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["a"], [[0, 1], [1, 2]])
    with pytest.raises(MeasureError, match="missing"):
        load(path, ["a", "b"])


def test_load_fails_on_garbled_number():
    with pytest.raises(MeasureError, match="unparsed"):
        load(os.path.join(CASES, "wrdata_garbled.txt"), ["vo3"])


def test_load_fails_on_short_row():
    with pytest.raises(MeasureError, match="columns"):
        load(os.path.join(CASES, "wrdata_short_row.txt"), ["vo3"])


def test_load_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        load(tmp_path / "none.txt", ["vo3"])


def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert np.allclose(crossings(time, values, 1.0, +1), [0.5, 2.5])
    assert np.allclose(crossings(time, values, 1.0, -1), [1.5, 3.5])


# ------------------------------------------------------------------------------
# Bandwidth limit
# ------------------------------------------------------------------------------

def test_lowpass_step_known_answer():
    time = np.linspace(0.0, 100e-9, 2001)
    step = np.where(time >= 10e-9, 1.0, 0.0)
    tau = 1.0 / (2.0 * np.pi * 20e6)
    result = lowpass(time, step, 20e6)
    after = time >= 10.05e-9
    expected = 1.0 - np.exp(-(time[after] - 10e-9) / tau)
    assert np.max(np.abs(result[after] - expected)) < 0.01


def test_lowpass_keeps_level_on_uneven_steps():
    time = np.concatenate([[0.0], np.cumsum(np.tile([1e-12, 0.0, 50e-9, 3e-9], 50))])
    values = np.full_like(time, 3.3)
    assert np.allclose(lowpass(time, values, 20e6), 3.3)


def test_lowpass_shrinks_a_narrow_spike_not_a_wide_one():
    time = np.linspace(0.0, 400e-9, 40001)
    narrow = np.where((time > 100e-9) & (time < 100.2e-9), 0.35, 0.0)
    wide = np.where((time > 100e-9) & (time < 200e-9), 0.35, 0.0)
    assert lowpass(time, narrow, 20e6).max() < 0.02
    assert lowpass(time, wide, 20e6).max() > 0.34


def test_lowpass_refuses_a_zero_bandwidth():
    with pytest.raises(ValueError):
        lowpass(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.0)
