# ------------------------------------------------------------------------------
# test_supply.py  supply current from several sources
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from measure.benches import cpu_seconds, supply_current
from measure.supply import drawn_total, mean_current
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("means", [[1.0e-6, -2.5e-6, 0.5e-6], [-2.5e-6, 0.5e-6, 1.0e-6]])
def test_returned_current_counts_as_zero(means):
    # Leakage out of a held output returns into vin: the signed sum would read -1.0 uA
    assert drawn_total(means) == pytest.approx(1.5e-6)


def test_mean_of_a_square_wave():
    time = np.linspace(0.0, 1.0, 100001)
    current = np.where((time % 0.25) < 0.0625, 4e-6, 0.0)
    assert mean_current(time, current) == pytest.approx(1e-6, rel=1e-3)


def test_missing_analysis_time_fails():
    with pytest.raises(MeasureError):
        cpu_seconds(os.path.join(CASES, "run_log_no_time.log"))


def quiescent_table(path, cal_fall, ready_rise):
    """A quiescent record with cal rising at 20 us and the given cal fall and
    ready rise (None for never), 6 uA from vin throughout."""
    time = np.linspace(0.0, 60e-6, 6001)
    cal = np.where(time >= 20e-6, 1.8, 0.0)
    if cal_fall is not None:
        cal = np.where(time >= cal_fall, 0.0, cal)
    ready = np.zeros_like(time) if ready_rise is None else np.where(time >= ready_rise, 1.8, 0.0)
    columns = [time, np.full_like(time, 6e-6), np.zeros_like(time), np.zeros_like(time),
               np.zeros_like(time), np.full_like(time, 1.8), cal, ready]
    with open(path, "w") as table:
        table.write("time ivin iout3v3 iout5v0 lson vdd cal ready\n")
        np.savetxt(table, np.column_stack(columns))
    return str(path)


def test_quiescent_after_the_search(tmp_path):
    path = quiescent_table(tmp_path / "q.txt", 36e-6, 36e-6)
    figures, total = supply_current(path, ["ivin", "iout3v3", "iout5v0"], 45e-6, trimmed=True)
    assert total == pytest.approx(6.0, rel=1e-6)
    assert figures["t_cal_us"] == pytest.approx(20.0, abs=0.02)
    assert figures["t_ready_us"] == pytest.approx(36.0, abs=0.02)


# The kit-cell counter of the trim logic once jumped under long solver steps,
# leaving cal high with ready risen and the detectors biased
@pytest.mark.parametrize("cal_fall, ready_rise", [(None, 40e-6), (36e-6, None), (None, None)])
def test_quiescent_with_the_search_unfinished_fails(tmp_path, cal_fall, ready_rise):
    path = quiescent_table(tmp_path / "q.txt", cal_fall, ready_rise)
    with pytest.raises(MeasureError):
        supply_current(path, ["ivin", "iout3v3", "iout5v0"], 45e-6, trimmed=True)
