Release cut short in the whole circuit
======================================

Cause
-----
In the whole circuit on the damped board (tt, trim stand-in with mid-scale
codes) the sequencer often saw the end of a release within a few
nanoseconds of its start, while 90 to 120 mA still flowed. The charge
latch was cleared from actb, so an end pulse too short to flip the active
latch still cleared the charge latch, and lson rose again inside the same
pulse. The inductor current climbed over successive charges to 144 mA.
The short end pulse itself was not traced to its source within this work.
Neither the detector's done outputs nor the timeouts reached 0.9 V in the
saved waveforms, which points at a runt narrower than the saved time step.

Fix
---
The charge latch is now cleared from actqb, so it clears only once the
active latch has flipped. A runt then ends the pulse instead of restarting
the charge inside it. This does not remove the runt. The pulse still ends
early and the next one starts on top of the remaining current, with peaks
of 135 to 163 mA. The source of the runt is still open.

Later runs
----------
With the pacer holding steps inside a pulse at 0.5 ns, and the charge-over
latch cleared only at rest, no regulation run of the CI counted a repeated
charge or a release cut at its start (tt, ss and ff, 1 mA and 100 uA on
both outputs).
