Solver stops as MN turns on
===========================

Cause
-----
With the input pads in place the whole-circuit benches still stopped now and
then with a time step too small 1 to 3 ns after lson rose, each time as MN's
gate passed 1 V: in the step-check bench at tt (trim stand-in, bench steps)
at 11.69 us, and with Gear integration at ff at 132.5 us. MN was switched on
by a 120 um pull-up, which discharged the 1.8 V on sw in 0.3 ns, drove sw
0.1 V below ground and bounced pgnd and vss by up to 0.2 V.

Fix
---
MN turns on at zero current in every pulse, so its turn-on costs nothing
when it is slower. The pull-up of the last gate stage went from 120 to
30 um, while the pull-down that ends the charge keeps its size. The same
step-check run then finished its 15 us and 13 charges.
