Bias reference drew 3.6 uA in its first sizing
==============================================

Cause
-----
The first cut ran 1 uA in each branch of the beta multiplier and pulled the
start-up node up with one pfet_01v8 (W = 0.42 um, L = 20 um) at full gate
drive. At tt the branches settled at 1.53 uA, because the resistor had been
sized with the weak-inversion formula while the unit devices sit in moderate
inversion, and the pull-up alone drew 0.54 uA. The reference took 3.6 uA
from vin and its sinks gave 1.53 uA.

Fix
---
The branches run at 0.5 uA and every sink is two unit devices. The resistor
was set by simulation to 115 um of res_high_po (W = 0.35 um), and the pull-up
is three of the long devices in series (about 0.13 uA). The reference now
takes 0.84, 1.18 and 1.61 uA at ss, tt and ff, and each sink gives 0.71, 1.00
and 1.35 uA.
