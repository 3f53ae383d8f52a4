# ------------------------------------------------------------------------------
# test_waveform.py  table reading and crossings
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from measure.waveform import MeasureError, crossings, load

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
