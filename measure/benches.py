# ------------------------------------------------------------------------------
# benches.py  figures of the whole-circuit benches
# ------------------------------------------------------------------------------

import re

import numpy as np

from . import efficiency, settling, supply, turnoff
from .waveform import MeasureError, crossings, load, window

TARGET_3V3 = 3.3
TARGET_5V0 = 5.0
OUTPUT_CAPACITANCE = 2.2e-6
TIMEOUT_3V3 = 700e-9
TIMEOUT_5V0 = 300e-9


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
                      "gp3", "vmax3", "gp5", "vh", "sag3", "sag5", "ready", "vdd"]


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

    # Window from the first burst start of the later output after ready
    starts = {}
    for name in ("sag3", "sag5"):
        edges = burst_starts(time, data[name], rail)
        edges = edges[edges > ready_at[0]]
        if edges.size < 2:
            raise MeasureError(f"{name}: {edges.size} burst starts after ready, "
                               "a whole burst cycle needs two")
        starts[name] = edges
    begin = max(starts["sag3"][0], starts["sag5"][0])
    for name, edges in starts.items():
        if np.count_nonzero(edges >= begin) < 2:
            raise MeasureError(f"{name}: no whole burst cycle in the window")
    part = window(data, begin, time[-1])

    figures = {}
    error3 = np.max(np.abs(part["vo3"] - TARGET_3V3)) / TARGET_3V3
    error5 = np.max(np.abs(part["vo5"] - TARGET_5V0)) / TARGET_5V0
    figures["vout_error_pct"] = 100.0 * max(error3, error5)
    figures["vout_3v3_mean_v"] = float(np.mean(part["vo3"]))
    figures["vout_5v0_mean_v"] = float(np.mean(part["vo5"]))

    figures["efficiency_pct"] = efficiency.efficiency_pct(
        part["time"], part["vin"], part["iin"],
        [(part["vo3"], part["io3"]), (part["vo5"], part["io5"])], OUTPUT_CAPACITANCE)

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
    return figures, ioff


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

WAKEUP_COLUMNS = ["vo3", "vo5", "pd", "vdd"]


def wakeup(path, band_pct=3.0, hold=20e-6):
    data = load(path, WAKEUP_COLUMNS)
    time = data["time"]
    rail = float(np.median(data["vdd"]))
    enable = crossings(time, data["pd"], 0.5 * rail, -1)
    if enable.size == 0:
        raise MeasureError("pd never fell")
    channels = [(data["vo3"], TARGET_3V3, TARGET_3V3 * band_pct / 100),
                (data["vo5"], TARGET_5V0, TARGET_5V0 * band_pct / 100)]
    return {"t_settle_us": 1e6 * settling.settle_all(time, channels, enable[0], hold)}


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

QUIESCENT_START = 45e-6
POWERDOWN_START = 20e-6


def supply_current(path, sources, start):
    """Mean current drawn from each source after start, and their drawn total."""
    data = load(path, sources)
    part = window(data, start, data["time"][-1])
    means = [supply.mean_current(part["time"], part[name]) for name in sources]
    figures = {f"i_{name}_ua": 1e6 * value for name, value in zip(sources, means)}
    return figures, 1e6 * supply.drawn_total(means)
