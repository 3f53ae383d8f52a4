Trim logic counted one clock edge twice
=======================================

In the 30-sample run of the ZCD trim testbench, ss sample 9 raised cal at
17.25 us and ready at 33.25 us, one clock early against the RTL in Icarus
(18.25 us and 34.25 us with the same clock and pd). The measure refused the
run. The search itself ran normally, a clock ahead, and the trip points read
by hand from the record are -0.07 mV (5.0 V) and +0.72 mV (3.3 V).

Cause
-----
The clock reaches d_cosim through an adc_bridge with in_low = 0.6 V and
in_high = 1.0 V, which gives the unknown state for an input between the two.
At 8.2513 us a time step landed inside that band on a rising clock edge, so
d_cosim received 0, U and then 1 at 8.2520 us. Icarus treats both 0-to-X and
X-to-1 as a posedge, so every flop of the trim logic took that edge twice.
Whether a step lands in the band depends on the solver, so it shows in one
run of 30.

Fix
---
The input bridges now have one threshold, in_low = in_high = 0.8 V, so no
input is ever unknown. A rerun of the same sample with these thresholds
raised cal at 18.2517 us. The whole-circuit benches use the same bridges
and take the same fix.
