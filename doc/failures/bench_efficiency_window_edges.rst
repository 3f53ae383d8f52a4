Efficiency read at the edges of a pulse
=======================================

Cause
-----
The regulation bench's window holds only about ten pulses (24 us after
ready at 1 mA / 1 mA), so the change of energy in the two output
capacitors weighs as much as the energy into the loads. The window began at
ready, when the logic's edges kick both outputs by about 1 mV, and ended at
the end of the record, which can fall inside a pulse, where the pulse
current through the capacitor's ESR and ESL adds to the terminal voltage.
One millivolt on out5v0 moves the stored energy by 11 nJ against about
380 nJ taken from the input. The CI run of commit 7bf4bc4 gave 93.5 % at tt,
while the one-pulse figures of the model bench's block deck (88 % for a
5.0 V pulse with its gate drive) and the model (88.1 %) pointed lower.

Fix
---
The efficiency window now opens 0.5 us after ready and closes at the last
instant at which the inductor has carried under 1 mA for 200 ns, so both
ends read the capacitors at rest. The same transistor run then gives
88.7 % at tt (model bench, commit 3d2c2f0 circuits), within 0.6 points of
the model. The output error and turn-off figures keep their window from
ready.
