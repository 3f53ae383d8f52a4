# ------------------------------------------------------------------------------
# supply.py  current drawn from the bench sources
# ------------------------------------------------------------------------------

import numpy as np

from .efficiency import energy


def mean_current(time, current):
    span = time[-1] - time[0]
    if span <= 0:
        raise ValueError("the window has no length")
    return energy(time, current) / span


def drawn_total(means):
    """Sum of the currents drawn from each source.

    A source that takes current back counts as zero, because a current
    returned to one source was still drawn from another (high-side leakage
    flows out of the held outputs and back into vin).
    """
    return float(sum(max(0.0, value) for value in means))
