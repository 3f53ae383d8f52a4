Drawn ZCD core three times slower than its schematic
====================================================

Cause
-----
Once the drawn core was extracted (capacitance only) and put into every
bench, the release ended late. In the regulation bench with 1 mA on each
output (signoff sim, core extracted, the other blocks from their
schematics) the 5.0 V turn-off current was -24.7 mA at ss and -20.3 mA at
tt, against +-20 mA, where the schematic core had given -7.2 to -5.5 mA.
The zcd_delay bench of the crossing configuration measured the detector
delay at 24.4 ns (ff) and 28.8 ns (ss) for the 5.0 V comparator, against
6.6 ns on the schematic at ff (budget 8 ns).

The comparator's second and third stages run on 5 to 20 uA, and the leaf
layout carried each of their nets on a track to a trunk at the right edge
of the cell, 35 to 50 fF a net. Runs of the ss deck with the capacitances
of chosen nets removed from the extracted netlist (ngspice by hand) put
the delay at 28.8 ns with all of them, 16.2 ns without those of the
high-gain node e, 21.5 ns without those of ds, dr and dm, and 10.3 ns
without those of all the second- and third-stage nets. Tripling the bias
sink alone gave 17.5 ns.

Fix
---
1. The second- and third-stage devices and the output inverters moved to
   the right ends of their rows, next to the trunks (layout only): 23.9 ns
   at ss, turn-off -20.6 mA at ss, -14.7 mA at ff.
2. The second- and third-stage tails doubled to 20 and 40 uA (MT2, MT3 in
   the schematic and the layout): 21.5 ns at ss, and the regulation bench
   gave -17.2 mA (ss), -14.8 mA (tt) and -12.9 mA (ff). The zcd_trim bench
   at ss then chattered at the re-arm threshold: 7 rising edges in one
   ramp. The hysteresis net hr had come to run beside ds, 9.7 fF, and each
   hysteresis edge kicked the second stage back.
3. The hysteresis inverters moved back to the far end of the pairs row,
   away from ds: hr to ds below 0.1 fF. zcd_trim at tt and ss then gave one
   edge in every ramp, and regulation at ss -17.5 mA.

The 3.3 V comparator is enabled with its test step in the zcd_trim bench
and took 0.12 us to come up at ff once drawn, so its ramps now start
1.1 us after the step, and the zcd_delay bench settles each comparator at
100 mV before its slow ramp.

The delay stays over the plan's budget: 19.6 / 23.2 ns (5.0 V / 3.3 V
detector, ff) and 21.5 / 25.9 ns (ss), extracted, on commit d25fff0 with
the later wiring changes of the note on the trim rounding. The turn-off rows hold
with the margins above; a lead network on the detector input, which the
plan allows, was not tried.
