Sequencer latches flip over long time steps
===========================================

Cause
-----
In the regulation bench (maximum step 100 ns) the output choice latch of
hebo_ctrl changed state in the middle of a charge with both of its inputs
at rest, so the release went to the other output, and the kit's flop that
remembers the last output toggled at the end of a charge. The node voltages
around the step rang from one point to the next, the signature of
trapezoidal ringing. The single-pulse bench, with 0.5 ns steps, never
showed it.

Fix
---
The choice latch and the last-output flop are static NOR pairs, and the
whole-circuit benches use Gear integration. With both, in a 6 us run at tt
with a trim stand-in that raises ready at 3 us, the first six releases end
through the detector (turn-off currents of -0.5 to 15.6 mA). Later pulses in
the same run are still cut short at the start of their release. With the
real trim logic the Gear runs stop at the first pulse after ready, for the
cause given in the note on the late gate-low detector. The cuts at release
start are open.

Later runs
----------
Gear integration was given up once its stops were traced to the input pads
and MN's turn-on (see those notes). The benches use trapezoidal integration
with xmu = 0.4. Up to five charges a run still start ahead of their sag
signal at tt and ff, each within one step after a long idle step.
