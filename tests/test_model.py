# ------------------------------------------------------------------------------
# test_model.py  converter model bench and the model itself
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import benches, model
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Block figures of the tt corner (model bench, schematic blocks with the
# drawn core extracted), typed in for the model's own tests
TYPICAL = {
    "power": {"v_junction": 0.902, "junction_share": 0.229, "c_sw": 4.85e-12},
    "idle": {"i_idle_vin": 4.13e-6, "i_idle_out3": 8.3e-7, "i_idle_out5": 5.6e-7,
             "ratio3": 0.36328, "ratio5": 0.23992},
    "pulse": {"ipk5": 0.1017, "ipk3": 0.10166, "r_mn": 0.798, "r_mp5": 1.645, "r_mp3": 1.619,
              "t_detect5": 13.85e-9, "t_detect3": 20.5e-9, "e_drive_vin5": 2.14e-11,
              "e_drive_vin3": 2.11e-11, "e_drive_vh5": 1.12e-9, "e_drive_vh3": 1.06e-9,
              "q_sub5": 1.55e-12, "q_sub3": 2.9e-13},
    "vcomp": {"vfall": 1.1999, "vrise": 1.2041, "delay_us": 0.2445},
}


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_are_read():
    text = "Doing analysis\nipk5 = 0.1017\nr_mn = 7.97888E-01\nipk5x       =  1 at= 2\n"
    figures = model.parse_figures(text, ["ipk5", "r_mn"], "deck")
    assert figures == {"ipk5": pytest.approx(0.1017), "r_mn": pytest.approx(0.797888)}


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="no r_mn"):
        model.parse_figures("ipk5 = 0.1\n", ["ipk5", "r_mn"], "deck")


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        model.parse_figures("ipk5 = 0.1O\n", ["ipk5"], "deck")


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_delta_is_model_less_transistor():
    assert model.efficiency_delta_pts(88.0, 91.5) == pytest.approx(-3.5)
    assert model.efficiency_delta_pts(91.5, 88.0) == pytest.approx(3.5)


@pytest.mark.parametrize("model_pct, transistor_pct", [(0.0, 90.0), (90.0, 180.0), (-5.0, 90.0)])
def test_delta_of_no_percentage_fails(model_pct, transistor_pct):
    with pytest.raises(MeasureError):
        model.efficiency_delta_pts(model_pct, transistor_pct)


# ------------------------------------------------------------------------------
# Window at rest
# ------------------------------------------------------------------------------

def test_rest_is_found_before_a_late_pulse():
    time = np.arange(0.0, 10e-6, 1e-9)
    current = np.where((time > 2e-6) & (time < 2.5e-6), 0.1, 0.0)
    current += np.where(time > 9.9e-6, 0.1, 0.0)
    end = model.rest_before(time, current, time[-1])
    assert 2.5e-6 < end < 9.9e-6
    assert end == pytest.approx(0.5 * (2.5e-6 + 9.9e-6), abs=2e-9)


def test_quiet_end_is_kept():
    time = np.arange(0.0, 10e-6, 1e-9)
    current = np.where((time > 2e-6) & (time < 2.5e-6), 0.1, 0.0)
    assert model.rest_before(time, current, time[-1]) == pytest.approx(time[-1])


def test_never_at_rest_fails():
    time = np.arange(0.0, 10e-6, 1e-9)
    current = 0.1 * (np.sin(2 * np.pi * time / 100e-9) > -2)
    with pytest.raises(MeasureError):
        model.rest_before(time, current, time[-1])


def regulation_table(path, pulse_at, efficiency):
    """A regulation table with one burst of input energy, of which the given
    share reaches out5v0's capacitor, and ready at 1 us."""
    time = np.arange(0.0, 30e-6, 10e-9)
    columns = {name: np.zeros_like(time) for name in benches.REGULATION_COLUMNS}
    columns["vdd"][:] = 1.8
    columns["vin"][:] = 1.8
    columns["ready"] = np.where(time > 1e-6, 1.8, 0.0)
    burst = (time >= pulse_at) & (time < pulse_at + 1e-6)
    columns["iin"] = np.where(burst, 10e-3, 0.0)
    columns["il"] = np.where(burst, 0.1, 0.0)
    energy_in = np.trapezoid(1.8 * columns["iin"], time)
    stored = efficiency * energy_in
    final = np.sqrt(5.0 ** 2 + 2 * stored / benches.OUTPUT_CAPACITANCE)
    columns["vo5"] = np.where(time >= pulse_at + 1e-6, final,
                              np.where(burst, 5.0 + (final - 5.0) * (time - pulse_at) / 1e-6, 5.0))
    columns["vo3"][:] = 3.3
    names = ["time"] + benches.REGULATION_COLUMNS
    table = np.column_stack([time] + [columns[name] for name in benches.REGULATION_COLUMNS])
    np.savetxt(path, table, header=" ".join(names), comments="")


def test_transistor_efficiency_of_a_known_burst(tmp_path):
    path = tmp_path / "regulation.txt"
    regulation_table(path, 10e-6, 0.85)
    efficiency, span = model.transistor_efficiency(str(path))
    assert efficiency == pytest.approx(85.0, abs=0.5)
    assert span > 20e-6


def test_transistor_efficiency_with_a_pulse_at_ready_fails(tmp_path):
    path = tmp_path / "regulation.txt"
    regulation_table(path, 1.2e-6, 0.85)
    with pytest.raises(MeasureError, match="within 0.5 us of ready"):
        model.transistor_efficiency(str(path))


def test_transistor_efficiency_of_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.transistor_efficiency(str(tmp_path / "regulation.txt"))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_deck_takes_the_corner_and_the_cells():
    text = model.assemble(model.PULSE_ENERGY, "/run/header.spice", "/run/cells.spice",
                          {"iload_3v3": "1e-3"})
    lines = text.splitlines()
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          ".param iload_3v3=1e-3"]
    assert "netlist/hebo_zcd.spice" not in text
    assert "$ROOT" not in text
    assert ".subckt hebo_inductor a b" in text
    assert ".include" not in "\n".join(lines[4:])


def test_include_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot include"):
        model.inline([".include $ROOT/benches/include/nothing.spice"])


def test_model_arguments_refuse_nan():
    pulse = dict(TYPICAL["pulse"], r_mn=float("nan"))
    with pytest.raises(MeasureError, match="r_mn"):
        model.model_arguments(TYPICAL["power"], TYPICAL["idle"], pulse, TYPICAL["vcomp"], 1.8)


# ------------------------------------------------------------------------------
# The model
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path_factory.mktemp("model") / "hebo_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    os.path.join(ROOT, "model", "hebo_model.sv")], check=True)
    return str(image)


def run(image, *extra):
    arguments = model.model_arguments(TYPICAL["power"], TYPICAL["idle"], TYPICAL["pulse"],
                                      TYPICAL["vcomp"], 1.8)
    # The first of two equal plusargs wins, so the extras go first
    result = subprocess.run(["vvp", "-n", image] + list(extra) + arguments,
                            capture_output=True, text=True, check=True)
    return model.parse_figures(result.stdout, [], "model")


def test_model_regulates_with_typical_figures(model_image):
    figures = run(model_image, "+window=2e-4")
    assert 80.0 < figures["model_efficiency_pct"] < 95.0
    assert figures["model_timeouts"] == 0
    assert abs(figures["model_vout_3v3_v"] - 3.3) < 0.1
    assert abs(figures["model_vout_5v0_v"] - 5.0) < 0.15


def test_more_switch_resistance_costs_efficiency(model_image):
    base = run(model_image, "+window=2e-4")["model_efficiency_pct"]
    worse = run(model_image, "+window=2e-4", "+r_mn=1.6", "+r_mp5=3.3", "+r_mp3=3.2")
    assert worse["model_efficiency_pct"] < base - 1.0


def test_no_cold_start_release_exceeds_the_peak_by_a_fifth(model_image):
    figures = run(model_image, "+coldstart", "+window=1e-3")
    assert figures["model_coldstart_handoffs"] > 0
    assert figures["model_coldstart_peak_ma"] <= 1.2 * 1e3 * TYPICAL["pulse"]["ipk3"]


def test_cold_start_keeps_out5v0_below_its_rating(model_image):
    figures = run(model_image, "+coldstart", "+window=2e-3")
    assert figures["model_coldstart_out5v0_max_v"] < 5.5
