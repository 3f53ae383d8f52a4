Cold charges started on the residual current
============================================

Cause
-----
A release into an output below vin ends on its timeout with 90 to 115 mA
still in the inductor. The current then flows only through MP5's drain
junction and decays at (out5v0 + Vbe - vin) / L, 0.03 to 0.08 mA/ns, so it
takes 1 to 2 us to end. The 100 ns off-time let the next charge start
on it (96 mA at tt in the circuit before the cold-start path). A first wait
of 1.5 us at ff (1500 um and 2 pF) still left 72 mA at ff when out5v0 sat
at 1.2 V.

Fix
---
While cold is high, the end of each pulse starts a wait of 4 pF through
1300 um of res_high_po, which holds the start request low: 3.2 us at tt,
3.5 us at ss and 2.6 us at ff, against residual currents that end 1.4, 3.2
and 2.1 us after the release. In the cold-start bench every charge at tt,
ss and ff started below 0.8 mA, the junction current at rest.
