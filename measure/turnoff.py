# ------------------------------------------------------------------------------
# turnoff.py  inductor current at high-side turn-off
# ------------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError, at, crossings


def turnoff_times(time, gate, rail):
    """Instants where a PMOS gate rises through half its own rail."""
    return crossings(time, gate - 0.5 * rail, 0.0, +1)


def turnon_times(time, gate, rail):
    return crossings(time, gate - 0.5 * rail, 0.0, -1)


def turnoff_currents(time, gate, rail, inductor_current):
    """Inductor current at every turn-off of one high-side switch."""
    instants = turnoff_times(time, gate, rail)
    return instants, at(time, inductor_current, instants)


def extremes(values, minimum_count=2):
    """The most negative and the most positive of at least minimum_count values."""
    values = np.asarray(values, dtype=float)
    if values.size < minimum_count:
        raise MeasureError(f"{values.size} turn-offs, at least {minimum_count} are needed")
    return float(values.min()), float(values.max())


def release_lengths(time, gate, rail):
    """Length of every complete on-interval of a high-side switch."""
    ons = turnon_times(time, gate, rail)
    offs = turnoff_times(time, gate, rail)
    lengths = []
    for start in ons:
        later = offs[offs > start]
        if later.size:
            lengths.append(later[0] - start)
    return np.array(lengths)


def count_timeouts(lengths, timeout, share=0.9):
    """Releases that ran to within share of the timeout."""
    return int(np.count_nonzero(np.asarray(lengths) >= share * timeout))
