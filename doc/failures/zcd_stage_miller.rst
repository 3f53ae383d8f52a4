ZCD delay lost to Miller feedback on the first stage
====================================================

The first comparator fed its common-gate stage into a PMOS pair whose mirror
load gave the high-gain node directly. At a 1.0 mV/ns ramp it took 10.4 ns
(5.0 V, tt) against the 8 ns budget, and the first-stage difference crossed
zero 5 ns after the input did.

Cause
-----
The gate-drain capacitance of the pair device on the sw side saw the full
swing of the high-gain node, which multiplied the load on the first-stage
node. The high node also had to slew about 2 V before the output stage
switched.

Fix
---
The second stage is a diode-loaded PMOS pair (gain about 4, no high-impedance
node), a third PMOS pair with a mirror load makes the high-gain node, and the
polarity puts that node near 0 V before a falling crossing so it travels under
1 V to the output stage threshold. Delay became 7.4 ns (5.0 V) and 8.8 ns
(3.3 V, 0.5 mV/ns) with the same input pair.
