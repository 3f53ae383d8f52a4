Cold start that overcharges out5v0 or stalls out3v3
===================================================

Cause
-----
A release into out3v3 below vin never reaches zero current, so while
out3v3 is below vin + 0.6 V a 3.3 V release is handed to out5v0 after a
short time in out3v3, and out5v0 takes the inductor's energy. The model
(block figures of the model bench at tt, 1 mA on each output, from pd
falling with both outputs discharged) showed these failures in turn:

1. Hand-off pulses started on out3v3's request alone, alternating with
   5.0 V pulses and handed off after 40 ns. Each delivered about 37 nJ to
   out5v0 whether it asked for it or not, and out5v0 rose to 6.26 V, above
   the 5.5 V rating of the g5v0d10v5 gates, before the outputs settled at
   3.72 ms.
2. With a hand-off allowed only while out5v0 also sagged, out5v0 held its
   regulation, but its load then set the pulse rate and only every other
   pulse charged out3v3. out3v3 stalled at 1.27 V. The circuit as first
   built gated the hand-off in the same way, and a 3.3 V release that was
   not handed off stayed in the low out3v3 until its 700 ns timeout, with
   the current rising to several hundred milliamperes.
3. With out5v0's request starting every pulse while out3v3 is low, each
   pulse handed on, the model settled in 1.27 ms. With the circuit's
   hand-off after 100 ns, though, the current rose to 135 mA in a release
   into a discharged out3v3, and with the circuit's wait of 3.2 us after
   each cold pulse the start took far longer.

Fix
---
While cold is high, hebo_ctrl now starts a 3.3 V pulse on out5v0's request
and none on out3v3's, and hands every such release on to out5v0 after
about 30 ns, so that the current rises by at most about 12 mA into a
discharged out3v3. out5v0 is never charged past its regulation (at most
5.02 V in the model) and no current exceeds 112 mA in the model.

Not fixed: out3v3 does not reach regulation. With the cold wait and
30 ns in out3v3 a pulse, the model has out5v0 at 2.88 V and out3v3 at
2.00 V 10 ms after pd falls with 1 mA loads. With 100 uA loads out5v0 is
in regulation after 3.8 ms, but out3v3 stalls at 1.88 V, where the
little charge each hand-off gives it equals its load, below the
vin + 0.6 V at which the hand-offs end. The specification's stretch row
(1 ms, on the model) is missed and has no figure. Charging out3v3 while
it is below vin needs another path, for example releases into out3v3
that start with no charge phase and end after a time set by vin -
out3v3, or a hand-off threshold just above vin with 3.3 V releases ended
by their timeout above it.
