# ------------------------------------------------------------------------------
# trip.py  comparator trip point on a slow ramp
# ------------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError, at, crossings


def trip_point(time, differential, output, high, edge=-1):
    """Input differential where the output crosses half its swing.

    edge -1 takes the output's first falling edge, +1 its first rising edge.
    """
    instants = crossings(time, output, 0.5 * high, edge)
    if instants.size == 0:
        raise MeasureError("the output never crossed half its swing")
    return float(at(time, differential, instants[:1])[0])
