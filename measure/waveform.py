# ------------------------------------------------------------------------------
# waveform.py  reading ngspice wrdata tables and finding crossings
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot give a figure."""


def load(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the requested names plus "time". Every
    requested name must be present, and every cell must be a finite number.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            header = handle.readline().split()
            if not header or header[0] != "time":
                raise MeasureError(f"{path}: no wrdata header starting with time")
            table = np.loadtxt(handle, dtype=float, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        text = str(error)
        kind = "unparsed number" if "convert" in text else "columns"
        raise MeasureError(f"{path}: {kind}: {text}") from error
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[1]} columns, header has {len(header)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    result = {"time": columns["time"]}
    for name in names:
        result[name] = columns[name.lower()]
    return result


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = values > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, values, instants):
    """Values linearly interpolated at the given instants."""
    return np.interp(instants, time, values)


def window(data, start, stop):
    """The part of every column between start and stop."""
    keep = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds fewer than two points")
    return {name: column[keep] for name, column in data.items()}


def lowpass(time, values, bandwidth):
    """First-order low-pass response, as an oscilloscope's bandwidth limit.

    The input is taken as linear between samples, so the result does not
    depend on how the simulator placed its time points. Repeated time
    points keep the previous output.
    """
    if bandwidth <= 0:
        raise ValueError("bandwidth must be positive")
    tau = 1.0 / (2.0 * np.pi * bandwidth)
    step = np.diff(time)
    decay = np.exp(-step / tau)
    ramp = np.ones_like(step)
    moving = step > 0
    ramp[moving] = (1.0 - decay[moving]) * tau / step[moving]
    result = np.empty_like(values, dtype=float)
    result[0] = values[0]
    for k in range(1, len(values)):
        rise = values[k] - values[k - 1]
        result[k] = (decay[k - 1] * result[k - 1] + values[k] - decay[k - 1] * values[k - 1]
                     - rise * ramp[k - 1])
    return result
