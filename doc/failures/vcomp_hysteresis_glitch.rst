Output comparator glitched when its hysteresis unit switched
============================================================

Cause
-----
The hysteresis unit of the input pair was switched by its gate, which a
transmission gate connected to vref while sag was high and a pull-down held at
vss otherwise. On each falling trip, charging that gate drew its charge from
vref, whose source has 1 kohm. vref dipped, the comparator flipped back, and
sag rose, fell 10 ns later and rose again. Such a pulse can start a
sequencer cycle in hebo_ctrl. The unit was also too large: with a ratio of
9/8 the hysteresis was 5.1 mV at tt, because n is about 1.6 for these devices.

Fix
---
The gate of the hysteresis unit stays on vref and a small NMOS switch
connects its source to the tail while sag is high. Each side now has ten units
and the switched unit is an eleventh (ratio 11/10). sag switches once per
trip, and the hysteresis is 3.70, 4.13 and 4.63 mV at ss, tt and ff.
