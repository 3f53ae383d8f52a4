ZCD bias mirrors in the W=2, L=2 PMOS bin
=========================================

The first comparator mirrored its 1 uA reference with pfet_g5v0d10v5 at
W=2 and L=2. In that model bin the drain current at a fixed gate voltage
rises from 1.0 uA at 1.2 V source-drain to 3.4 uA at 3.9 V, so the trim DAC
reference came out at 3.25 uA instead of 1 uA and the trim step was about
three times its design value. Neighbouring bins (L=1, L=4, W=1, W=8) change
by only 3 to 20 % over the same range.

Cause
-----
An output conductance anomaly of the kit model in that bin, met because
every mirror branch sits at a different drain voltage.

Fix
---
Every HV PMOS current source of the comparator uses L=4, where the current
changes by under 6 % from 1.2 V to 4 V, and mirror ratios are set by repeating
the reference device. Currents are now checked with series sense sources, not
with the model's id operating-point value.
