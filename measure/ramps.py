# ------------------------------------------------------------------------------
# ramps.py  ZCD trip points, edges and hysteresis on slow ramps
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError, at, crossings, load

# ------------------------------------------------------------------------------
# Schedule of the ZCD trim testbench
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Ramp:
    name: str
    detector: str
    edge: int             # -1 for a falling ramp, +1 for a rising one
    start: float
    slow_start: float
    stop: float


# Falling ramps start 100 mV above the output, and the trip must fall in the
# slow part, from slow_start to stop.
RAMPS = [
    Ramp("offset_5v0", "5v0", -1, 4.0e-6,  4.0e-6,  10.0e-6),
    Ramp("offset_3v3", "3v3", -1, 11.2e-6, 11.2e-6, 17.1e-6),
    Ramp("trip_5v0",   "5v0", -1, 35.6e-6, 36.4e-6, 39.9e-6),
    Ramp("rearm_5v0",  "5v0", +1, 40.4e-6, 40.4e-6, 43.4e-6),
    Ramp("trip_3v3",   "3v3", -1, 44.6e-6, 45.3e-6, 48.8e-6),
    Ramp("rearm_3v3",  "3v3", +1, 49.3e-6, 49.3e-6, 52.3e-6),
]

SETTLE = 0.9e-6          # the comparator holds its level this long before a ramp
START_ABOVE = 0.1        # V, falling ramps start at least this far above the output

# Cal and ready of the trim RTL in Icarus with the testbench's clock (first
# rising edge at 0.25 us, 1 MHz) and pd (falling at 1.0 us)
RTL_CAL = 18.25e-6
RTL_READY = 34.25e-6
RTL_TOLERANCE = 10e-9

COLUMNS = ["sw", "out5v0", "out3v3", "cmph5v0", "cmph3v3", "cal", "ready", "vin"]


# ------------------------------------------------------------------------------
# One ramp
# ------------------------------------------------------------------------------

def ramp_crossing(time, differential, output, high, ramp):
    """Differential at the comparator's one edge during a ramp, and its edge count.

    The comparator must hold the level that the ramp leaves for SETTLE before
    the ramp starts, a falling ramp must start START_ABOVE over the output,
    and the ramp must hold exactly one edge, in its direction, in its slow part.
    """
    half = 0.5 * high
    settle = (time >= ramp.start - SETTLE) & (time <= ramp.start)
    if np.count_nonzero(settle) < 2 or ramp.stop > time[-1]:
        raise MeasureError(f"{ramp.name}: the record does not cover the ramp")
    level = output[settle]
    if ramp.edge < 0 and np.any(level <= half):
        raise MeasureError(f"{ramp.name}: the comparator is not high at the start of the ramp")
    if ramp.edge > 0 and np.any(level >= half):
        raise MeasureError(f"{ramp.name}: the comparator is not low at the start of the ramp")

    begin, end = at(time, differential, np.array([ramp.start, ramp.stop]))
    if (end - begin) * ramp.edge <= 0:
        raise MeasureError(f"{ramp.name}: the input does not ramp in the ramp's direction")
    if ramp.edge < 0 and begin < START_ABOVE - 1e-6:
        raise MeasureError(f"{ramp.name}: the ramp starts {1e3 * begin:.1f} mV above the output, "
                           f"not {1e3 * START_ABOVE:.0f} mV")

    inside = (time >= ramp.start) & (time <= ramp.stop)
    span, values = time[inside], output[inside]
    rises = crossings(span, values, half, +1)
    falls = crossings(span, values, half, -1)
    edges = rises.size + falls.size
    expected = falls if ramp.edge < 0 else rises
    if edges != 1 or expected.size != 1:
        raise MeasureError(f"{ramp.name}: {rises.size} rising and {falls.size} falling comparator "
                           "edges during the ramp, where exactly one is expected")
    instant = expected[0]
    if instant < ramp.slow_start:
        raise MeasureError(f"{ramp.name}: the comparator switched before the slow part of the ramp")
    return float(at(time, differential, np.array([instant]))[0]), edges


# ------------------------------------------------------------------------------
# Sequence of the trim logic
# ------------------------------------------------------------------------------

def rise_time(time, values, level, name):
    instants = crossings(time, values, level, +1)
    if instants.size != 1:
        raise MeasureError(f"{name} rose {instants.size} times, once is expected")
    return float(instants[0])


def check_sequence(t_cal, t_ready):
    for name, seen, expected in (("cal", t_cal, RTL_CAL), ("ready", t_ready, RTL_READY)):
        if abs(seen - expected) > RTL_TOLERANCE:
            raise MeasureError(f"{name} rose at {1e6 * seen:.4f} us, the RTL gives "
                               f"{1e6 * expected:.4f} us")


# ------------------------------------------------------------------------------
# Whole testbench
# ------------------------------------------------------------------------------

def zcd_trim(path):
    """Figures of one ZCD trim run, from its table, in mV, us and counts."""
    data = load(path, COLUMNS)
    time = data["time"]
    high = float(np.median(data["out5v0"]))
    rail = float(np.median(data["vin"]))

    figures = {}
    crossing = {}
    for ramp in RAMPS:
        differential = data["sw"] - data[f"out{ramp.detector}"]
        value, edges = ramp_crossing(time, differential, data[f"cmph{ramp.detector}"], high, ramp)
        crossing[ramp.name] = value
        figures[f"{ramp.name}_mv"] = 1e3 * value
        figures[f"edges_{ramp.name}"] = edges
    for detector in ("5v0", "3v3"):
        figures[f"hyst_{detector}_mv"] = 1e3 * (crossing[f"rearm_{detector}"] - crossing[f"trip_{detector}"])

    t_cal = rise_time(time, data["cal"], 0.5 * rail, "cal")
    t_ready = rise_time(time, data["ready"], 0.5 * rail, "ready")
    figures["t_cal_us"] = 1e6 * t_cal
    figures["t_ready_us"] = 1e6 * t_ready
    check_sequence(t_cal, t_ready)
    return figures
