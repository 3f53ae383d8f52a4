# ------------------------------------------------------------------------------
# pulses.py  charges of the sequencer and their peaks
# ------------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError, at, crossings


def charges(time, lson, rail):
    """Start and end of every complete charge (lson high)."""
    starts = crossings(time, lson, 0.5 * rail, +1)
    ends = crossings(time, lson, 0.5 * rail, -1)
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            pairs.append((start, later[0]))
    if not pairs:
        return np.empty(0), np.empty(0)
    begin, end = np.array(pairs).T
    return begin, end


def spurious(time, starts, sag3, sag5, rail, share=0.3):
    """Charges that start while neither output is sagged.

    At light load a comparator output rises slowly, and the sequencer starts
    as it passes the gate threshold, so a sag signal above share of the rail
    at the start counts as sagged.
    """
    level = share * rail
    starts = np.asarray(starts)
    sagged = (at(time, sag3, starts) > level) | (at(time, sag5, starts) > level)
    return int(np.count_nonzero(~sagged))


def repeated(time, starts, act, rail):
    """Charges that follow the previous one with no end of pulse between them.

    The pulse-active net must fall between two charges. Its rise is not
    used, because lson switches at act's gate threshold and can cross the
    half-rail level before act does.
    """
    falls = crossings(time, act, 0.5 * rail, -1)
    starts = np.asarray(starts)
    ended = np.searchsorted(falls, starts[1:]) > np.searchsorted(falls, starts[:-1])
    return int(np.count_nonzero(~ended))


def peaks(time, current, starts, ends, tail=10e-9):
    """Highest inductor current of each charge, up to tail after its end."""
    values = []
    for start, end in zip(starts, ends):
        keep = (time >= start) & (time <= end + tail)
        if not np.any(keep):
            raise MeasureError(f"no point inside the charge at {start:g} s")
        values.append(current[keep].max())
    return np.array(values)


def releases(starts, ends, longest=2e-6):
    """Window of each release, from a charge's end to the next charge or longest."""
    starts = np.asarray(starts)
    ends = np.asarray(ends)
    windows = []
    for end in ends:
        later = starts[starts > end]
        stop = end + longest if later.size == 0 else min(later[0], end + longest)
        windows.append((end, stop))
    return windows


def release_figures(time, windows, sw, rails, gates, forward, threshold=1e-3):
    """Overshoot of sw over the chosen output and junction time of each release.

    rails and gates map each output (3v3, 5v0) to its die-side rail and its
    PMOS gate. The chosen output is the one whose PMOS turned on (gate a volt
    below its rail), out5v0 when neither did, since the release then runs
    through MP5's drain junction. The junction time counts forward current
    above threshold.
    """
    over = {"3v3": [], "5v0": []}
    junction = []
    for begin, stop in windows:
        keep = (time >= begin) & (time <= stop)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"no points in the release at {begin:g} s")
        span = time[keep]
        turned_on = {}
        for label in ("3v3", "5v0"):
            on = rails[label][keep] - 1.0 - gates[label][keep] > 0
            turned_on[label] = span[on][0] if np.any(on) else np.inf
        chosen = "3v3" if turned_on["3v3"] < turned_on["5v0"] else "5v0"
        over[chosen].append(float(np.max(sw[keep] - rails[chosen][keep])))
        conducting = (forward[keep] > threshold).astype(float)
        junction.append(float(np.trapezoid(conducting, span)))
    return ({label: np.array(values) for label, values in over.items()},
            np.array(junction))
