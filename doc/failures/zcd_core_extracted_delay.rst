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

   The hysteresis inverters moved back to the far end of the pairs row,
   away from ds: hr to ds below 0.1 fF. zcd_trim at tt and ss then gave one
   edge in every ramp, and regulation at ss -17.5 mA.

The 3.3 V comparator is enabled with its test step in the zcd_trim bench
and took 0.12 us to come up at ff once drawn, so its ramps now start
1.1 us after the step, and the zcd_delay bench settles each comparator at
100 mV before its slow ramp.

After these two items the delay was 19.6 / 23.2 ns (5.0 V / 3.3 V detector,
ff) and 21.5 / 25.9 ns (ss), extracted, on commit d25fff0 with the later
wiring changes of the note on the trim rounding. The turn-off rows held
with the margins above.

Later attempts
--------------
Every figure below comes from the zcd_delay bench of the crossing
configuration (signoff sim, samples 0) with the core extracted and the
other blocks from their schematics, as 5.0 V / 3.3 V detector delay. On
commit 05dba40 it gave 21.46 / 25.91 ns at slow_cold and 19.78 / 23.27 ns
at fast_hot_low, the figures of make crossings on commit 553501c.

Probes of the slow_cold deck of 05dba40 (ngspice by hand) show where the
time goes. The difference of ds and dr reaches its value at the static
trip 7.5 ns after the input crosses, and the high-gain node e, which rests
at 0.17 V, then needs 12.6 ns more to reach the output stage threshold of
1.30 V. With the wiring capacitances of chosen nets removed from the
extracted netlist the 5.0 V delay became 13.6 ns without e (41 fF), 16.5 ns
without ds, dr and dm (108 fF), 16.7 ns without f and fb (72 fF), 18.4 ns
without trims and trimr (272 fF, 57 fF of it between the two) and 5.8 ns
without all of these and the two stage tails.

3. Lead network at the detector input, by hand on the extracted netlist of
   05dba40 at slow_cold: an ideal capacitor from insw to trims with an equal
   one from inout to trimr gave 23.06 ns with 0.3 pF and 26.51 ns with
   1 pF (5.0 V), slower than without. trims has a gain of about 2 over the
   input, so the capacitor loads trims (time constant C over the gm of MLS)
   more than it leads (C over the gm of MIS). A lead would have to act
   ahead of the first gain, which the common-gate input does not allow
   without a differentiating stage of its own. Not carried into the design.
4. Every device row is drawn right-aligned to the trunk field, and the
   trunks of ds, dr, dm, e, f, fb and the stage tails follow the shielded
   trims/trimr group (layout only, commit 8da18b8): 17.26 / 20.90 ns at
   slow_cold and 16.15 / 18.99 ns at fast_hot_low. The wiring of e fell
   from 40.6 to 21.8 fF, ds from 51.5 to 36.6 fF, dr from 48.1 to 31.6 fF
   and f from 44.5 to 34.0 fF.
5. The third-stage tail doubled by halving its length (MT3 W=80 L=2,
   commit 50333b8): 15.41 / 18.45 ns at slow_cold and 14.86 / 17.24 ns at
   fast_hot_low. The bench's enabled current of the 5.0 V detector rose
   from 70.2 to 94.0 uA (slow_cold) and from 121.5 to 219.1 uA
   (fast_hot_low), and its static trip at mid code moved from +0.06 to
   +3.8 mV at fast_hot_low, which the trim takes up. The shorter device
   also made the bias row shorter than the pairs row, and the cell 16 um
   narrower. Two variants were run on the tree of 8da18b8 and not kept. With
   MT2 also at L=2 the delay was 14.21 / 17.19 ns at slow_cold, but at
   fast_hot_low the second-stage pair lost its headroom (ds at 2.4 V with
   tail2 at 2.66 V), the static trip moved by +16.4 / +19.8 mV and the
   5.0 V delay rose to 17.32 ns. MT3 at W=160 L=4, an exact copy of MR,
   gave 15.85 / 19.12 ns (slow_cold) and 15.33 / 18.25 ns (fast_hot_low),
   as its taller bias row lengthened the trunks.
6. The output-stage nmos M4N moved from the logic row to the loads row
   beside MMB, so that e no longer reaches the logic channel, and the f
   track under the loads row is kept away from e (layout only, commit
   5ac20b2): 14.46 / 16.99 ns at slow_cold and 13.94 / 16.12 ns at
   fast_hot_low. e now carries 16.9 fF of wiring.
7. The vbn track placed between ds and dr under the loads row (tree of
   5ac20b2): 14.39 / 16.86 ns at slow_cold and 13.91 / 16.10 ns at
   fast_hot_low. Not kept for 0.1 ns.

With the netlist of 50333b8 at slow_cold, removing the remaining wiring of
e (21.8 fF) gave 11.25 ns, of ds, dr and dm (75.7 fF) 12.09 ns, of f and fb
(49.6 fF) 12.63 ns, and of trims and trimr (227 fF) 12.72 ns, against
15.41 ns with all of it. By hand on the netlist of 8da18b8, an ideal clamp
that holds e at 0.95 V or above (0.2 V below its trip) took the 5.0 V delay
from 17.26 to 14.54 ns. With both tails doubled by hand on the same
netlist, a doubled output stage (M4P and M4N) saved 0.1 ns (14.37 to
14.25 ns).

The best figures, on commit 5ac20b2, are 14.46 / 16.99 ns at slow_cold
and 13.94 / 16.12 ns at fast_hot_low, still over 8 / 12 ns. slow_cold_high
was not run. Without any wiring the devices alone gave 5.8 ns (05dba40,
5.0 V, slow_cold), so the budget needs a faster circuit as well as shorter
wires. The node e remains the most sensitive, at about 0.2 ns per fF, and
a clamp that keeps its resting level near the trip is the next step.

Checks on commit 5ac20b2, with 05dba40 run the same way for comparison:

- signoff run of signoff/hebo_zcd.toml passed (DRC, LVS, extraction, the
  5.0 V trip row at tt, and the missing DAC unit caught by LVS).
- zcd_trim (signoff sim of signoff/hebo_zcd.toml, 10 samples): one edge
  in every ramp at tt and ff. Trips after trim at tt were -2.05 to
  +1.57 mV (5.0 V) and -2.04 to +1.35 mV (3.3 V), against -2.25 to +0.27
  and -2.44 to +0.35 mV. At ff they were -2.63 to +2.17 mV and -2.99 to
  +2.77 mV, against -3.03 to +1.65 and -3.28 to +2.17 mV, inside +-3 mV.
  The mismatch draws differ between the two layouts, as the extracted
  devices are renumbered. The offsets before trim moved up by about 4 mV
  at ff, and the hysteresis was 12.9 to 17.1 mV at ff (13.5 to 18.8 mV).
- regulation at tt, 1 mA on each output: turn-off currents -6.91 to
  -7.20 mA (3.3 V) and -10.45 to -11.65 mA (5.0 V), no timeouts.
- quiescent at tt: the bench as written gave no figure. The trim search
  of the kit-cell trim logic in that bench ended 10 clocks late (cal from
  20.0 to 46.0 us, against ready at 36.0 us in the regulation bench), so
  cal was still high at the start of the window and the measurement
  stopped. The bench's own comment records the same failure of its
  counter flip-flops with longer steps. The same deck run by hand with a
  10 ns step limit in place of 20 ns ended the search at 36.0 us and gave
  7.00 uA, as 05dba40 gives with the bench unchanged (7.00 uA). The step
  limit of the bench was left as it is.
