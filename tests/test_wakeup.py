# ------------------------------------------------------------------------------
# test_wakeup.py  wake-up bench figures on a made-up record
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.benches import WAKEUP_COLUMNS, wakeup
from measure.waveform import MeasureError

STEP = 0.1e-9


def record(spike=0.3, end=150e-6):
    """pd falls at 5 us, ready at 39 us, both outputs ramp back from 95 %.

    Every 2 us after 100 us out3v3 carries a 0.2 ns spike, as the output
    capacitor's inductance gives at a switch edge.
    """
    coarse = np.arange(0.0, end, 20e-9)
    fine = [np.arange(t0 - 1e-9, t0 + 2e-9, STEP) for t0 in np.arange(100e-6, end, 2e-6)]
    time = np.unique(np.concatenate([coarse] + fine))
    data = {name: np.zeros_like(time) for name in WAKEUP_COLUMNS}
    data["vdd"][:] = 1.8
    data["pd"][time < 5e-6] = 1.8
    data["cal"][(time > 23e-6) & (time < 39e-6)] = 1.8
    data["ready"][time > 39e-6] = 1.8
    data["vo3"][:] = np.interp(time, [40e-6, 80e-6], [0.95 * 3.3, 3.3])
    data["vo5"][:] = np.interp(time, [40e-6, 90e-6], [0.95 * 5.0, 5.0])
    spikes = (time >= 100e-6) & (np.mod(time - 100e-6, 2e-6) < 0.2e-9)
    data["vo3"][spikes] += spike
    for start in np.arange(40e-6, 90e-6, 1e-6):
        data["sag3"][(time > start - 0.1e-6) & (time < start + 0.5e-6)] = 1.8
        data["act"][(time > start) & (time < start + 0.6e-6)] = 1.8
        charge = (time > start + 0.01e-6) & (time < start + 0.27e-6)
        data["lson"][charge] = 1.8
        data["ilm"][charge] = 0.1 * (time[charge] - start) / 0.27e-6
    return time, data


def write(path, time, data):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" ".join(["time"] + WAKEUP_COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack([time] + [data[name] for name in WAKEUP_COLUMNS]),
                   fmt="%.9e")


def test_settling_known_answer_through_spikes(tmp_path):
    path = tmp_path / "wakeup.txt"
    write(path, *record())
    figures = wakeup(path)
    # out5v0 enters 4.85 V at 60 us, 55 us after pd falls; out3v3 is earlier
    assert figures["t_settle_us"] == pytest.approx(55.0, abs=0.1)
    assert figures["t_cal_us"] == pytest.approx(23.0, abs=0.01)
    assert figures["t_ready_us"] == pytest.approx(39.0, abs=0.01)
    assert figures["spurious_charges"] == 0


def test_wide_excursion_is_not_filtered_away(tmp_path):
    time, data = record(spike=0.0)
    data["vo3"][(time > 120e-6) & (time < 121e-6)] -= 0.2
    path = tmp_path / "wakeup.txt"
    write(path, time, data)
    # The 1 us dip leaves the band, so the outputs settle only after it
    assert wakeup(path)["t_settle_us"] == pytest.approx(116.0, abs=0.1)


def test_record_that_never_settles_fails(tmp_path):
    time, data = record(spike=0.0)
    data["vo5"][:] = 0.95 * 5.0
    path = tmp_path / "wakeup.txt"
    write(path, time, data)
    with pytest.raises(MeasureError, match="outside the band"):
        wakeup(path)


def test_record_ending_at_entry_fails(tmp_path):
    path = tmp_path / "wakeup.txt"
    write(path, *record(spike=0.0, end=63e-6))
    # out5v0 enters at 60 us and the record holds it for 3 us of the 5 us asked
    with pytest.raises(MeasureError, match="settled only"):
        wakeup(path)


def test_missing_column_fails(tmp_path):
    time, data = record(spike=0.0)
    path = tmp_path / "wakeup.txt"
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("time vo3 vo5\n")
        np.savetxt(handle, np.column_stack([time, data["vo3"], data["vo5"]]))
    with pytest.raises(MeasureError, match="missing columns"):
        wakeup(path)
