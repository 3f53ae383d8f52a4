# ------------------------------------------------------------------------------
# benches.py  figures of the whole-circuit benches
# ------------------------------------------------------------------------------

import re

import numpy as np

from . import efficiency, pulses, settling, supply, turnoff
from .waveform import MeasureError, at, crossings, load, lowpass, window

TARGET_3V3 = 3.3
TARGET_5V0 = 5.0
OUTPUT_CAPACITANCE = 2.2e-6
TIMEOUT_3V3 = 700e-9
TIMEOUT_5V0 = 300e-9

# Output error is read through a 20 MHz bandwidth limit, as ripple is on the
# bench. The unfiltered worst case is printed beside it.
RIPPLE_BANDWIDTH = 20e6


def cpu_seconds(log_path):
    """Analysis time that ngspice's rusage wrote into the run log."""
    try:
        text = open(log_path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise MeasureError(f"cannot read {log_path}: {error}") from error
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise MeasureError(f"{log_path}: no analysis time")
    return float(found[-1])


# ------------------------------------------------------------------------------
# Regulation
# ------------------------------------------------------------------------------

REGULATION_COLUMNS = ["vin", "iin", "vo3", "vo5", "io3", "io5", "il",
                      "gp3", "vmax3", "gp5", "vh", "sag3", "sag5", "ready", "vdd",
                      "lson", "act", "cal", "sw", "ilm", "vd3", "ifwd"]


def burst_starts(time, sag, rail):
    return crossings(time, sag - 0.5 * rail, 0.0, +1)


def regulation(path):
    """Figures of one regulation run, from its table."""
    data = load(path, REGULATION_COLUMNS)
    time = data["time"]
    rail = float(np.median(data["vdd"]))
    ready_at = crossings(time, data["ready"], 0.5 * rail, +1)
    if ready_at.size == 0:
        raise MeasureError("ready never rose")

    # Window from ready, when the bench has just released both outputs a
    # little above their lower thresholds. Each output must be at rest at
    # ready and then run one whole burst inside the window, so the window
    # holds its lowest point (the trip that starts the burst) and its highest
    # (where the burst ends).
    begin = ready_at[0]
    for name in ("sag3", "sag5"):
        if float(at(time, data[name], np.array([begin]))[0]) > 0.3 * rail:
            raise MeasureError(f"{name}: already requesting at ready")
        starts = burst_starts(time, data[name], rail)
        starts = starts[starts > begin]
        if starts.size == 0:
            raise MeasureError(f"{name}: no burst starts after ready")
        ends = crossings(time, data[name], 0.5 * rail, -1)
        if not np.any(ends > starts[0]):
            raise MeasureError(f"{name}: the first burst after ready has not "
                               "ended when the record ends")
    part = window(data, begin, time[-1])

    figures = {}
    errors = {}
    for name, target in (("vo3", TARGET_3V3), ("vo5", TARGET_5V0)):
        limited = lowpass(part["time"], part[name], RIPPLE_BANDWIDTH)
        errors[name] = (np.max(np.abs(limited - target)) / target,
                        np.max(np.abs(part[name] - target)) / target)
    figures["vout_error_pct"] = 100.0 * max(errors["vo3"][0], errors["vo5"][0])
    figures["vout_peak_error_pct"] = 100.0 * max(errors["vo3"][1], errors["vo5"][1])
    figures["vout_3v3_mean_v"] = float(np.mean(part["vo3"]))
    figures["vout_5v0_mean_v"] = float(np.mean(part["vo5"]))

    rest_begin, rest_end = efficiency.window_at_rest(time, data["il"], begin)
    figures["efficiency_pct"] = efficiency.converter_efficiency_pct(
        data, rest_begin, rest_end, OUTPUT_CAPACITANCE)
    figures["efficiency_window_us"] = 1e6 * (rest_end - rest_begin)

    ioff = {}
    for label, gate, rail_name in (("3v3", "gp3", "vmax3"), ("5v0", "gp5", "vh")):
        _, currents = turnoff.turnoff_currents(part["time"], part[gate], part[rail_name], part["il"])
        ioff[label] = turnoff.extremes(1e3 * currents)
        figures[f"turnoffs_{label}"] = len(currents)

    lengths3 = turnoff.release_lengths(part["time"], part["gp3"], part["vmax3"])
    lengths5 = turnoff.release_lengths(part["time"], part["gp5"], part["vh"])
    figures["timeouts"] = (turnoff.count_timeouts(lengths3, TIMEOUT_3V3)
                           + turnoff.count_timeouts(lengths5, TIMEOUT_5V0))
    figures["window_us"] = 1e6 * (part["time"][-1] - part["time"][0])
    figures.update(sequence(data, rail))
    figures.update(charge_figures(data, rail, begin))
    figures.update(release_figures(data, rail, begin))
    return figures, ioff


def sequence(data, rail):
    """Times of the trim logic's cal and ready, for comparison with the RTL."""
    time = data["time"]
    figures = {}
    for name in ("cal", "ready"):
        rises = crossings(time, data[name], 0.5 * rail, +1)
        if rises.size == 0:
            raise MeasureError(f"{name} never rose")
        figures[f"t_{name}_us"] = 1e6 * rises[0]
    return figures


def charge_figures(data, rail, begin):
    """Spurious and repeated charges after begin (ready), and their peaks."""
    time = data["time"]
    starts, ends = pulses.charges(time, data["lson"], rail)
    after = starts > begin
    starts, ends = starts[after], ends[after]
    if starts.size == 0:
        raise MeasureError("no charge after ready")
    figures = {
        "charges": starts.size,
        "spurious_charges": pulses.spurious(time, starts, data["sag3"], data["sag5"], rail),
        "repeated_charges": pulses.repeated(time, starts, data["act"], rail),
    }
    peaks = pulses.peaks(time, data["ilm"], starts, ends)
    figures["ipk_min_ma"] = 1e3 * float(peaks.min())
    figures["ipk_max_ma"] = 1e3 * float(peaks.max())
    return figures


def release_figures(data, rail, begin):
    """sw over the chosen output and junction time, worst release of each kind."""
    time = data["time"]
    starts, ends = pulses.charges(time, data["lson"], rail)
    after = starts > begin
    windows = pulses.releases(starts[after], ends[after])
    over, junction = pulses.release_figures(
        time, windows, data["sw"], {"3v3": data["vd3"], "5v0": data["vh"]},
        {"3v3": data["gp3"], "5v0": data["gp5"]}, data["ifwd"])
    figures = {}
    for label, values in over.items():
        if values.size:
            figures[f"sw_over_{label}_max_v"] = float(values.max())
    figures["junction_max_ns"] = 1e9 * float(junction.max())
    figures["junction_over_1p5ns"] = int(np.count_nonzero(junction > 1.5e-9))
    return figures


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

WAKEUP_COLUMNS = ["vo3", "vo5", "pd", "vdd", "ready", "cal", "lson", "act",
                  "sag3", "sag5", "ilm"]


# The wake-up run stops once both outputs are 50 mV inside their bands, some
# 8 us after the later one enters, so the hold asked of the record is 5 us.
def wakeup(path, band_pct=3.0, hold=5e-6):
    data = load(path, WAKEUP_COLUMNS)
    time = data["time"]
    rail = float(np.median(data["vdd"]))
    enable = crossings(time, data["pd"], 0.5 * rail, -1)
    if enable.size == 0:
        raise MeasureError("pd never fell")
    channels = [(lowpass(time, data["vo3"], RIPPLE_BANDWIDTH), TARGET_3V3, TARGET_3V3 * band_pct / 100),
                (lowpass(time, data["vo5"], RIPPLE_BANDWIDTH), TARGET_5V0, TARGET_5V0 * band_pct / 100)]
    figures = {"t_settle_us": 1e6 * settling.settle_all(time, channels, enable[0], hold)}
    figures.update(sequence(data, rail))
    figures.update(charge_figures(data, rail, 1e-6 * figures["t_ready_us"]))
    return figures


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

QUIESCENT_START = 45e-6
POWERDOWN_START = 20e-6


def supply_current(path, sources, start, trimmed=False):
    """Mean current drawn from each source after start, their drawn total, and
    the charges in the window, which must be none. With trimmed, the trim
    logic must have ended its search before the window: cal low and ready
    high, each having risen once."""
    data = load(path, sources + ["lson", "vdd"] + (["cal", "ready"] if trimmed else []))
    part = window(data, start, data["time"][-1])
    means = [supply.mean_current(part["time"], part[name]) for name in sources]
    figures = {f"i_{name}_ua": 1e6 * value for name, value in zip(sources, means)}
    rail = float(np.median(part["vdd"]))
    if trimmed:
        for name, high in (("cal", False), ("ready", True)):
            rises = crossings(data["time"], data[name], 0.5 * rail, +1)
            if rises.size != 1 or np.any((part[name] > 0.5 * rail) != high):
                raise MeasureError(f"{name}: the trim search has not ended as the RTL does "
                                   f"({rises.size} rises, {'high' if high else 'low'} expected in the window)")
            figures[f"t_{name}_us"] = 1e6 * rises[0]
    starts, _ = pulses.charges(part["time"], part["lson"], rail)
    figures["charges"] = starts.size
    return figures, 1e6 * supply.drawn_total(means)
