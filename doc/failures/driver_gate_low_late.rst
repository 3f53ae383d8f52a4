Release switch never turns on after the charge
==============================================

Cause
-----
In the regulation bench at tt (Gear integration, trim logic in d_cosim)
ready rose at 28.0 us and the first pulse charged to 121 mA. When lson
fell, MN's gate came down through 0.9 V within 1 ns, but the driver's
gate-low detector (a 2 um pull-up against the MN gate sense) was still
below 1.5 V when sw had already passed out5v0. set5v0 and set3v3 never
rose, no high-side switch conducted, and sw climbed 1.4 V above out5v0
into MP5's drain junction, whose diode alone in the whole-circuit bench
cannot take 100 mA. The transient stopped at 28.3 us with a time step too
small in hebo_driver. The single-pulse bench did not show it because it
carries the substrate PNPs of the drain junctions, which clamp sw during
the dead time.

Fix
---
Not done. Adding the PNP of MP5's junction to the board made the whole-
circuit run fail its first time steps, so it was taken out again. The
gate-low detector needs a faster pull-up or a threshold that trips as the
gate falls through MN's threshold, and the whole-circuit benches need the
junction PNPs, which needs vmax3 to reach them.
