ZCD comparator drew current while disabled
==========================================

With both detectors disabled, the delay bench read 23 uA from out5v0 at tt
and 100 uA at ss, all of it in the 3.3 V comparator.

Cause
-----
The enable header cuts the internal rail vhe, which then floats near 3 V on
leakage. The output-stage load still conducted from vhe, so the output-stage
node sat near 3.2 V and the following inverter, supplied from out5v0, was
half on. Which detector showed it depended on where each floating node
settled, so ff happened to read 0.01 uA.

Fix
---
An NMOS driven by the inverted enable holds the output-stage node at 0 V
while the comparator is off, which also defines the comparator output before
the enable gate.
