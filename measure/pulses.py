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
