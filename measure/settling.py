# ------------------------------------------------------------------------------
# settling.py  time until outputs stay within a band
# ------------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError


def settle_time(time, values, target, band, start, hold):
    """Time from start until values enter target +- band for good.

    The record must hold the settled value for at least hold seconds after
    entering, or the measurement fails.
    """
    if band <= 0 or hold <= 0:
        raise ValueError("band and hold are positive")
    after = time >= start
    if not np.any(after):
        raise MeasureError("the record ends before the start")
    t, v = time[after], values[after]
    outside = np.abs(v - target) > band
    if outside[-1]:
        raise MeasureError(f"still outside the band at {t[-1]:g} s")
    if not np.any(outside):
        entered = t[0]
    else:
        last = np.nonzero(outside)[0][-1]
        entered = t[last + 1]
    if t[-1] - entered < hold:
        raise MeasureError(f"settled only {t[-1] - entered:g} s before the record ends")
    return entered - start


def settle_all(time, channels, start, hold):
    """Latest settling time over (values, target, band) channels."""
    return max(settle_time(time, v, target, band, start, hold) for v, target, band in channels)
