# ------------------------------------------------------------------------------
# test_model.py  converter model bench and the model itself
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from measure import model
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


def test_delta_of_a_draining_circuit_is_printed():
    assert model.efficiency_delta_pts(0.0, -424.0) == pytest.approx(424.0)


@pytest.mark.parametrize("model_pct, transistor_pct", [(float("nan"), 90.0), (90.0, float("inf"))])
def test_delta_of_no_number_fails(model_pct, transistor_pct):
    with pytest.raises(MeasureError):
        model.efficiency_delta_pts(model_pct, transistor_pct)


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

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
