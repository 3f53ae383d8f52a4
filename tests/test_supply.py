# ------------------------------------------------------------------------------
# test_supply.py  supply current from several sources
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from measure.benches import cpu_seconds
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
