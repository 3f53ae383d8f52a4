# ------------------------------------------------------------------------------
# test_trim_sequence.py  cal and ready of the trim RTL in Icarus
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from measure import ramps

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/verilog")


def sequence(tmp_path, first_edge_ns, pd_fall_ns):
    """cal and ready rise times in microseconds, from an Icarus run."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "schedule.vvp"
    sources = [os.path.join(ROOT, "tests/cases/trim_schedule_tb.sv")] + [
        os.path.join(ROOT, "rtl", name)
        for name in ("hebo_trim_cosim.sv", "hebo_trim_top.sv", "hebo_trim.sv")]
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=",
                    "-s", "trim_schedule_tb", "-o", str(image), *sources,
                    os.path.join(KIT_VERILOG, "primitives.v"),
                    os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+first_edge_ns={first_edge_ns}",
                          f"+pd_fall_ns={pd_fall_ns}"],
                         check=True, capture_output=True, text=True)
    times = dict(re.findall(r"^(t_cal_us|t_ready_us) = ([0-9.]+)$", run.stdout, re.MULTILINE))
    assert set(times) == {"t_cal_us", "t_ready_us"}, run.stdout
    return float(times["t_cal_us"]), float(times["t_ready_us"])


def test_zcd_trim_schedule(tmp_path):
    cal, ready = sequence(tmp_path, 250, 1000)
    assert cal == pytest.approx(1e6 * ramps.RTL_CAL, abs=1e-4)
    assert ready == pytest.approx(1e6 * ramps.RTL_READY, abs=1e-4)


# The regulation and quiescent benches release pd at 2 us, the wake-up bench
# at 5 us, with the first clock edge at 1 us. Their printed t_cal_us and
# t_ready_us must match these.
@pytest.mark.parametrize("pd_fall_ns, cal_us, ready_us", [(2001, 20.001, 36.001),
                                                         (5001, 23.001, 39.001)])
def test_whole_circuit_schedule(tmp_path, pd_fall_ns, cal_us, ready_us):
    cal, ready = sequence(tmp_path, 1001, pd_fall_ns)
    assert cal == pytest.approx(cal_us, abs=0.002)
    assert ready == pytest.approx(ready_us, abs=0.002)
