# ------------------------------------------------------------------------------
# test_regulation.py  regulation bench figures on a made-up record
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.benches import REGULATION_COLUMNS, regulation
from measure.waveform import MeasureError

STEP = 1e-9


def add_bursts(time, data, count, first, sag, gate, current_at_turnoff, release):
    """One pulse a burst every 60 us, falling 0.1 mA/ns to its turn-off current."""
    for index in range(count):
        start = first + index * 60e-6
        data[sag][(time >= start) & (time < start + 2e-6)] = 1.8
        data["act"][(time >= start + 0.5e-6) & (time < start + 1.5e-6)] = 1.8
        charge = (time >= start + 0.6e-6) & (time < start + 0.85e-6)
        data["lson"][charge] = 1.8
        data["ilm"][charge] = 0.1 * (time[charge] - start - 0.6e-6) / 0.25e-6
        end = start + 1e-6 + release
        data[gate][(time >= start + 1e-6) & (time < end)] = 0.0
        span = (time >= start + 1e-6) & (time < end + 20e-9)
        data["il"][span] = current_at_turnoff + 1e5 * (end - time[span])


def record(bursts_3v3=5, bursts_5v0=5, release=100e-9):
    time = np.arange(0.0, 400e-6, STEP)
    data = {name: np.zeros_like(time) for name in REGULATION_COLUMNS}
    data["vdd"][:] = 1.8
    data["vin"][:] = 1.8
    data["iin"][:] = 10e-3
    data["ready"][time > 40e-6] = 1.8
    data["cal"][(time > 20e-6) & (time < 36e-6)] = 1.8
    data["vo3"][:] = 3.3 * 1.01                                       # 1 % high
    data["vo5"][:] = 5.0 - 0.1                                        # 2 % low
    data["io3"][:] = 1e-3
    data["io5"][:] = 1e-3
    data["vmax3"][:] = 3.3
    data["vh"][:] = 4.9
    data["gp3"][:] = 3.3
    data["gp5"][:] = 4.9
    # One pulse a burst, the 3.3 V turn-off at +5 mA and the 5.0 V one at -7 mA
    add_bursts(time, data, bursts_3v3, 50e-6, "sag3", "gp3", 0.005, release)
    add_bursts(time, data, bursts_5v0, 55e-6, "sag5", "gp5", -0.007, release)
    return time, data


def write(path, time, data):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" ".join(["time"] + REGULATION_COLUMNS) + "\n")
        table = np.column_stack([time] + [data[name] for name in REGULATION_COLUMNS])
        np.savetxt(handle, table, fmt="%.9e")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    path = tmp_path_factory.mktemp("regulation") / "regulation.txt"
    write(path, *record())
    return regulation(path)


def test_worst_output_error(figures):
    values, _ = figures
    assert values["vout_error_pct"] == pytest.approx(2.0, abs=1e-6)


def test_efficiency_known_answer(figures):
    values, _ = figures
    # 3.333 mW + 4.9 mW out of 18 mW, with steady outputs
    assert values["efficiency_pct"] == pytest.approx(100 * (3.333e-3 + 4.9e-3) / 18e-3, rel=1e-4)


def test_turnoff_currents_keep_their_sign(figures):
    _, ioff = figures
    assert ioff["3v3"] == pytest.approx((5.0, 5.0), abs=0.2)
    assert ioff["5v0"] == pytest.approx((-7.0, -7.0), abs=0.2)


def test_no_timeouts(figures):
    values, _ = figures
    assert values["timeouts"] == 0


def test_long_releases_count_as_timeouts(tmp_path):
    path = tmp_path / "regulation.txt"
    write(path, *record(release=650e-9))
    values, _ = regulation(path)
    # 650 ns reaches 0.9 of the 700 ns 3.3 V timeout and passes the 300 ns one.
    # The window opens at ready, before the first burst of either output.
    assert values["timeouts"] == 5 + 5


def test_output_with_no_burst_fails(tmp_path):
    path = tmp_path / "regulation.txt"
    write(path, *record(bursts_5v0=0))
    with pytest.raises(MeasureError, match="sag5: no burst"):
        regulation(path)


def test_burst_cut_by_record_end_fails(tmp_path):
    path = tmp_path / "regulation.txt"
    time, data = record(bursts_3v3=1)
    keep = time < 51e-6                                             # inside the burst
    write(path, time[keep], {name: values[keep] for name, values in data.items()})
    with pytest.raises(MeasureError, match="sag3: the first burst"):
        regulation(path)


def test_request_at_ready_fails(tmp_path):
    path = tmp_path / "regulation.txt"
    time, data = record()
    data["sag5"][(time > 39e-6) & (time < 41e-6)] = 1.8
    write(path, time, data)
    with pytest.raises(MeasureError, match="sag5: already requesting"):
        regulation(path)


def test_one_pulse_is_too_few_turnoffs(tmp_path):
    path = tmp_path / "regulation.txt"
    write(path, *record(bursts_3v3=1, bursts_5v0=2))
    with pytest.raises(MeasureError, match="1 turn-offs"):
        regulation(path)


def test_two_bursts_are_enough(tmp_path):
    path = tmp_path / "regulation.txt"
    write(path, *record(bursts_3v3=2, bursts_5v0=2))
    values, ioff = regulation(path)
    assert values["turnoffs_3v3"] == 2
    assert ioff["5v0"] == pytest.approx((-7.0, -7.0), abs=0.2)


def test_sequence_and_charges(figures):
    values, _ = figures
    assert values["t_cal_us"] == pytest.approx(20.0, abs=0.01)
    assert values["t_ready_us"] == pytest.approx(40.0, abs=0.01)
    assert values["spurious_charges"] == 0
    assert values["repeated_charges"] == 0
    assert values["ipk_max_ma"] == pytest.approx(100.0, rel=0.01)
    assert values["junction_max_ns"] == 0.0
    assert values["sw_over_5v0_max_v"] == pytest.approx(-4.9)
