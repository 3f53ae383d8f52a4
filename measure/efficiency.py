# ------------------------------------------------------------------------------
# efficiency.py  converter efficiency over a window
# ------------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError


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
