sw-to-well device gate carried up by sw
=======================================

Cause
-----
The gate of the sw-to-well PMOS is biased one PMOS Vgs below out3v3 by a
0.25 uA replica. On the sw edge (about 20 V/ns) its gate-source capacitance
carried the gate up with sw, so the device never turned on hard. sw - vmax3
reached 0.66 V on the rising edge at tt, past the 0.4 V limit.

Fix
---
A 5 pF MIM capacitor from the gate to out3v3 (ten times the device's Cgs)
holds the gate through the edge. sw - vmax3 is now 0.35 to 0.37 V at tt and
ss.
