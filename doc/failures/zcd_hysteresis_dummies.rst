Half-size dummies did not stop the hysteresis kick
==================================================

The first steered hysteresis had dummies of half the switch size, each gated
by the opposite signal (the dummy on trims by hr). On a slow down-and-up ramp
of the 5.0 V detector alone it was clean in 19 of 20 mismatch samples at tt
and ff, but the ff sample of seed 1 still chattered at its re-arm threshold
(six edges near -3.5 mV). At the flip, trims minus trimr fell
from its threshold of -19 mV to -57 mV.

Cause
-----
hr is hs through an inverter, so the dummy on trims acts about 0.3 ns after
the switch it should cancel. The switch also gives up most of its channel
charge to trims rather than half, because the tail node is small and stays
tied to trims through the channel until the switch is cut off.

Fix
---
Each dummy has the full size of a switch and sits on the opposite node,
gated by the same signal as that switch (the dummy on trimr by hs). Every
gate edge then moves trims and trimr alike, whatever the skew between hs
and hr, and the second-stage pair rejects it. The same sample then gave one
rising edge at -3.7 mV.
