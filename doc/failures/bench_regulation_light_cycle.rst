Regulation runs with a light output could not finish
====================================================

Cause
-----
The regulation bench held both outputs above their upper thresholds until
ready and asked for two burst starts of each output in its window. An
output at 100 uA then needs about 250 us to sag to its lower threshold and
as long again for the next cycle, while an output at 1 mA beside it runs
70 to 150 pulses in that time, an estimated 50 to 110 CPU-minutes a run.
The runs with one output at 100 uA therefore stopped at 150 us with no
figure, and the runs with both at 100 uA took 1.1 ms.

Fix
---
The bench now steps each held output at 30 us from above its upper
threshold to 3 to 6 mV above its lower threshold (3.308 V and 5.006 V,
against lower thresholds of 3.3025 to 3.3047 V and 5.0012 to 5.0021 V read
from the CI regulation runs at tt, ss and ff). Each comparator stays at
rest, and each output starts a burst within about 120 us of its release.
The measurement asks each output to be at rest at ready and to run one
whole burst inside the window, which then holds the output's lowest point
(the trip that starts the burst) and its highest (where the burst ends).
Runs with a light output stop at 170 us and the others at 150 us. At tt
the run with 1 mA on out3v3 and 100 uA on out5v0 gave 0.68 % in 652
CPU-seconds, and the run with 100 uA on both 0.51 % in 347 CPU-seconds
(signoff sim, schematic).
