Junction time of the 3.3 V pulse at the fast corners
====================================================

Cause
-----
The single-pulse testbench of the crossing configuration (signoff sim,
schematic, drawn ZCD core extracted, commit 05dba40) gave a junction time
of 2.67 ns for the 3.3 V pulse at fast_hot_low and 10.46 ns at ff with the
inductance at 0.8 and the output capacitance at 1, the figures of the
crossing run of 553501c. Both decks were run again through ngspice with the
driver's nodes and the charge current of each PNP's collector junction
(cqbc) saved.

The drain junctions conduct only at the start of the release. MN's gate
passed 0.7 V at 1854.8 ns (fast_hot_low), sw passed out5v0 0.3 ns later,
and MP5's junction carried a forward current of more than 1 mA into the
substrate from 1855.20 to 1855.49 ns, until MP3 took the inductor current.
Nothing conducted at the end of the release, where the inductor current
had already reversed (turn-off at -8.0 mA, and -7.5 mA at ff with L at
0.8), and MP3 did not turn on late at the short inductance (dead time
0.62 and 0.61 ns).

The testbench reads the collector current, which carries the charge
current of the n-well to the substrate as well as the junction's forward
current, since the kit's model places the well capacitance between base
and collector, behind a collector resistance of 100 ohm a unit. Wherever
both junctions were reverse biased by more than 0.1 V, the collector
current equalled cqbc to within 0.01 uA. The counted time beyond the
forward conduction came from three sources:

- As sw rose, vmax3 was carried up and charged the well of Q3 with 1 to
  3 mA before either junction was forward biased.
- When MP3 took the current, the 106 mA in the out5v0 pin stopped within
  0.1 ns. out5v0 on the die then rang against the pin's 0.5 nH and the
  capacitor's 0.5 nH at about 1.9 GHz (about 7 pF on the die) between 4.2
  and 5.8 V, and out3v3 between 2.2 and 3.9 V. The well currents reached
  13 mA while sw stayed below out5v0.
- The well current behind the collector resistance is a pole of about
  1.5 ps, which the trapezoidal rule leaves undamped at 20 to 500 ps steps.
  Its sign alternated from step to step for up to 20 ns after the ringing
  had decayed, with sw 1.5 V below out5v0 and not above vmax3, and its
  peaks of up to 1.3 mA (fast_hot_low) and 1.75 mA (ff, L 0.8) were
  counted.

The table below splits the counted time of the 3.3 V pulse.

.. list-table::
   :header-rows: 1

   * - Part (ns)
     - fast_hot_low
     - ff, L 0.8, C 1
   * - Counted by the testbench
     - 2.67
     - 10.46
   * - Forward current over 1 mA
     - 0.32
     - 0.33
   * - Counted before the forward current
     - 0.41
     - 0.43
   * - Counted during the forward current
     - 0.24
     - 0.27
   * - Counted in the 1.5 ns after it
     - 0.73
     - 0.74
   * - Counted later
     - 1.29
     - 9.02

The same fast_hot_low deck with a 0.1 ns maximum step gave 2.87 ns, of
which 0.31 ns was forward current, so the ringing of the pins is physical
in this testbench and the alternation adds to it. The same split of hand
runs of the decks of 05dba40 at the locked corners gave 0.98 ns counted
and 0.23 ns of forward current at tt, 0.97 and 0 ns at ss (the forward
substrate current peaked at 0.60 mA) and 1.00 and 0.32 ns at ff. The
5.0 V pulse counted 0.89 to 1.04 ns with 0.14 to 0.34 ns of forward
current in every run examined.

Fix
---
1. Decoupling MIM capacitors from out5v0 and out3v3 to pgnd, added to the
   fast_hot_low deck by hand (ngspice, circuit of 05dba40). With 100 pF
   each the 3.3 V release never started. lson fell, but the sequencer had
   ended the pulse and rel3v3 stayed low, so sw sat at out5v0 + 0.9 V on
   MP5's junction for 5.3 ns. With 200 pF each the 3.3 V pulse counted
   1.68 ns (0.18 ns of forward current), the ringing moved to the pgnd and
   vss pins, and the 5.0 V pulse counted 1.65 ns because a second charge
   started at 711.5 ns (see below). Not kept.
2. A 10 ohm (res_generic_po, 20 by 4 um), 40 pF (MIM) series RC from each
   output to pgnd in hebo_power, to damp the pins' resonance, commit
   6592e82. The table below gives its single-pulse figures (signoff sim,
   schematic, core extracted).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Junction 5.0 V / 3.3 V (ns)
        - Turn-off 5.0 V / 3.3 V (mA)
        - Charge into the other output (pC)
      * - fast_hot_low
        - 6.23 (second charge) / 0.74
        - -12.0 / -8.0
        - -7832 / 1.2
      * - ff, L 0.8, C 1
        - 0.82 / 0.76
        - -11.7 / -7.5
        - 8.2 / 1.6
      * - tt
        - 1.02 / 0.85
        - -10.6 / -6.5
        - 8.7 / 0.5
      * - ss
        - 0.97 / 0.72
        - -11.7 / -6.5
        - 9.7 / 0.06
      * - ff
        - 1.06 / 1.14
        - -10.6 / -6.7
        - 8.6 / 1.3

   The peaks were 101.7 mA (tt), 98.8 mA (ss), 108.4 mA (ff), 106.6 mA
   (fast_hot_low) and 111.2 mA (ff, L 0.8), sw above vmax3 at most
   0.34 V. At ff the 3.3 V pulse rose from 1.00 to 1.14 ns, because the
   10 ohm lets out3v3 jump to 4.06 V when MP3 takes the current. The
   regulation bench at tt with 1 mA on both outputs met every row
   (0.65 %, 88.7 %, turn-off -8.6 to -7.6 mA and -15.0 to -12.2 mA, peaks
   101.2 to 101.6 mA, no timeout, spurious or repeated charge). The
   quiescent bench at tt gave no figure. The trim logic's counter stopped
   at 5 from 10 us, its first bit falling and rising again within 1 ns on
   every clock, and cal rose at 54 us, where the same deck without the
   snubbers (ngspice by hand) gave cal at 19.5 us, ready at 36.0 us and
   7.00 uA. The snubbers were taken out again in the next commit, so the
   circuit is that of 05dba40.

A third attempt was not made. In the runs of fix 2 at fast_hot_low with
the 0.5 ns step, and of fix 1 with 200 pF, the charge-over latch e fell
from 1.62 to 0.42 V within one 373 ps step at 711.6 ns, as the 5.0 V
detector fired, with act high and endany low, and a second charge started
with no request. The same deck with a 0.1 ns step showed no second charge
and gave 1.04 / 0.66 ns. This is the retried-step hazard of the note on
the sequencer latches set with no request, now on the charge-over latch,
which no filter protects. With that hazard and the one of the quiescent
bench, any change to the power stage moves the steps of the other benches
and can leave a row without a figure.

The forward conduction of the 3.3 V pulse is at most 0.33 ns at every
corner examined, well within 1.5 ns. The testbench would count it alone
if it subtracted each PNP's cqbc from its collector current before the
1 mA test.

The testbench's comment said that the collector current carries the
forward current without the junction's charge current, which the kit's
model does not bear out, so the testbench measured something other than
conduction. It now saves each PNP's cqbc and counts the collector current
less cqbc above 1 mA (commit 324c0b1). The substrate charge a pulse is
still read on the whole collector current. With that, single_pulse (signoff
sim, schematic, core extracted) gives 0.24 / 0.25 ns at tt, 0.35 / 0.33 ns
at ff, 0.32 / 0.33 ns at fast_hot_low and 0.35 / 0.34 ns at ff with the
inductance at 0.8 (5.0 V / 3.3 V pulse). The regulation testbench counts
the same forward current in every release.
