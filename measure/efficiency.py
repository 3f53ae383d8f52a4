# ------------------------------------------------------------------------------
# efficiency.py  converter efficiency over a window
# ------------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError, window


def energy(time, power):
    return float(np.trapezoid(power, time))


def stored_change(capacitance, voltage):
    return 0.5 * capacitance * (voltage[-1] ** 2 - voltage[0] ** 2)


def efficiency_pct(time, input_voltage, input_current, outputs, output_capacitance,
                   input_capacitance=0.0):
    """Output energy over input energy, in percent.

    outputs is a list of (voltage, load current) pairs. The change of energy
    stored in each output capacitor is added to the output side, and that of
    the input bulk capacitor (fed from the measured current) is taken off the
    input side.
    """
    energy_in = energy(time, input_voltage * input_current)
    energy_in -= stored_change(input_capacitance, input_voltage)
    if energy_in <= 0:
        raise MeasureError(f"input energy {energy_in:g} J is not positive")
    energy_out = 0.0
    for voltage, current in outputs:
        energy_out += energy(time, voltage * current)
        energy_out += stored_change(output_capacitance, voltage)
    return 100.0 * energy_out / energy_in


# ------------------------------------------------------------------------------
# Window at rest
# ------------------------------------------------------------------------------
# Over a window of a few tens of pulses the energy stored in the output
# capacitors weighs as much as the load's, so both ends of the window are
# taken with no pulse current in the capacitors' ESR and ESL. The window
# opens SETTLE after ready, once the outputs have settled from the kick of the
# logic's edges (about 1 mV).
REST_CURRENT = 1e-3
REST_TIME = 200e-9
SETTLE = 0.5e-6


def rest_before(time, inductor_current, stop, level=REST_CURRENT, quiet=REST_TIME):
    """Latest instant up to stop at which the inductor has carried less than
    level for at least quiet."""
    keep = time <= stop
    time, busy = time[keep], np.abs(inductor_current[keep]) >= level
    if time.size == 0:
        raise MeasureError("no samples before the end of the window")
    busy_times = time[busy]
    if busy_times.size == 0 or time[-1] - busy_times[-1] >= quiet:
        return float(time[-1])
    gaps = np.diff(busy_times)
    long_enough = np.nonzero(gaps >= quiet)[0]
    if long_enough.size == 0:
        raise MeasureError("the inductor is never at rest in the window")
    last = long_enough[-1]
    return float(busy_times[last] + 0.5 * gaps[last])


def window_at_rest(time, inductor_current, ready, shortest=10e-6):
    """Begin and end of the efficiency window after ready."""
    begin = ready + SETTLE
    settling = (time >= ready) & (time <= begin)
    if np.any(np.abs(inductor_current[settling]) >= REST_CURRENT):
        raise MeasureError(f"a pulse starts within {1e6 * SETTLE:g} us of ready")
    end = rest_before(time, inductor_current, time[-1])
    if end - begin < shortest:
        raise MeasureError(f"window at rest of {1e6 * (end - begin):.1f} us is too short")
    return begin, end


def converter_efficiency_pct(data, begin, end, output_capacitance):
    """efficiency_pct of a whole-circuit table (vin, iin, vo3, io3, vo5, io5)
    between begin and end."""
    part = window(data, begin, end)
    return efficiency_pct(part["time"], part["vin"], part["iin"],
                          [(part["vo3"], part["io3"]), (part["vo5"], part["io5"])],
                          output_capacitance)
