High-side gates drift on while out5v0 is near 1 V
=================================================

Cause
-----
At ss and -40 C with out5v0 at vin - 0.6 V (1.02 V), the out5v0 domain of
hebo_driver sits below the thresholds of its thick-oxide devices and holds
no state between pulses. After a cold release gp3v3 and gp5v0 drift to 0 V
within 0.8 us, MP3 and MP5 conduct with the drive that sw gives them, and
the inductor current grows again to about 80 mA from vin into both outputs
before sw rises and the gates recover (cold-start bench at ss). tt and ff
do not show it.

From a discharged out3v3 (cold-start bench by hand on commit 553501c) the
same lack of hold lets MP3 conduct before the first charge, from vin
through the inductor into out3v3. The inductor carried 81.5 mA at tt,
17.4 mA at ss and 122.9 mA at ff when the first charge began, and that
charge peaked at 140.0 mA at ff, against 120 mA. Later pulses started
below 17 mA and peaked at 111 mA at most.

The saved vectors and operating points of the same bench on commit 05dba40
show two mechanisms:

- MNup, the NMOS that turns MP3 off from out3v3, is on whenever its NOR
  (pull3) rests high, and it conducts both ways. With out3v3 below sw it
  pulls gp3v3 down to out3v3 and turns MP3 on. This needs no drift. The
  operating point in power-down, with out3v3 held at 0 V, already had
  gp3v3 at 19 mV and 196 mA in the inductor at ff (66 mA at ss), and that
  current was still flowing when the first charge began.
- At ss the PMOS pull-ups of the out5v0 domain pass only nanoamperes at
  1.02 V, while its NMOS pull-downs still work. The chain that turns MP3
  and MP5 on for a release acts late and does not let go, so MNgp3 and
  MNgp5 hold both gates at 0 V for 1 to 2 us after the release has ended.

Fix
---
hebo_driver takes cold from hebo_cold as a new input and holds the gates
with devices whose gates swing to vin, so they work at every corner from
the first cold pulse.

- MPcut, a PMOS in series with MNup, takes its gate from low3, a ratioed
  inverter on vin with out3v3 as its input (MPlow strong, MNlow weak).
  low3 is high, and MNup cut, whenever vin exceeds out3v3 by a PMOS
  threshold, which is when MP3 with its gate at out3v3 would conduct. The
  pair needs no bias, so it also holds in power-down, and it draws no
  current once out3v3 is in regulation. A DC sweep of the pair by hand
  (deck not kept) put its switching point at out3v3 = 0.78, 0.98 and
  1.19 V at ss, tt and ff.
- While cold is asserted and the output's release is not, series NMOS
  pairs gated by cold and r3b (or r5b) pull pon3 and gp5p low, so MNgp3
  and MNgp5 are off, set the hold3 latch, so MPhold pulls gp3v3 to vmax3,
  and lift gp3v3 and gp5v0 from vin to a threshold below vin as source
  followers. A follower turns off by itself once its gate node is higher.
  A release lowers r3b or r5b before the driver acts, so the pairs never
  fight a switch being turned on. Outside cold every pair is off.

The table gives the cold-start bench (coldstart_pulses by hand, schematic
with the drawn ZCD core extracted, 1 mA loads) before the fix and for each
attempt: the highest inductor current in the run and the highest current
at a charge start.

============================  ===============  ===============  ===============
Run (commit)                  ff peak / start  tt peak / start  ss peak / start
============================  ===============  ===============  ===============
Before the fix (05dba40)      140.0 / 122.9    103.7 / 81.5     95.3 / 17.4
Attempt 1 (faa0b03)           112.9 / 0.8      100.2 / 0.08     90.7 / 0.03
Attempt 2 (42b94f8)           112.7 / 0.8      103.7 / 0.07     85.7 / 0.11
Attempt 3 (a3df586)           106.4 / 0.8      93.4 / 0.08      85.7 / 0.11
Attempt 3, final (ee38406)    106.1 / 0.8      92.7 / 0.07      85.7 / 0.11
============================  ===============  ===============  ===============

All currents are in mA.

1. MPcut (W=80) and the low3 detector alone. The current before the first
   charge was gone at every corner and ff met 120 mA, but at ss MNgp3 and
   MNgp5 still held both gates at 0 V after the first two cold releases,
   and the current grew to 90.7 and 82.3 mA between pulses.
2. The pairs on pon3, gp5p and hold3 and the follower on gp5v0 added.
   Between the cold pulses at ss gp3v3 stayed at vmax3, gp5v0 at most
   0.64 V below sw and the inductor below 0.14 mA. The tt peak rose from
   100.2 to 103.7 mA, because in the hand-off to out5v0 MP3's gate rose
   only through MPhold. MP3 stayed on for about 300 ns of the 5.0 V
   release and held sw below vin, where the current still grows. From
   the fall of rel3v3 it took 420 to 431 ns until MP3's source-to-gate
   voltage was below 0.8 V.
3. A follower on gp3v3 added. MP3's source-to-gate voltage then fell
   below 0.8 V 113 to 120 ns after the fall of rel3v3 at tt and 63 to
   76 ns at ff. MPcut was also widened to W=160 to win back the 3.3 V
   turn-off it had cost in the single-pulse bench at ff (mp_off_3v3_ns
   2.23 ns on 05dba40, 2.77 ns on 42b94f8, 2.30 ns on a3df586, against the
   driver's 7 ns). Its printed junction_3v3_ns rose from 1.00 to 2.54 ns,
   so MPcut went back to W=80 (ee38406, mp_off_3v3_ns 2.73 ns), where the
   same figure printed 6.42 ns.

The junction figure counts time steps with more than 1 mA of substrate
current. The three single-pulse runs were repeated by hand from copies of
the bench deck that also write the vectors (not kept). In those vectors
the excess comes after MP3 is on, with sw 1.5 V below out5v0 and 0.2 V
below vmax3, from a substrate current in MP5's PNP that changes sign on
every step (about +-1.0 mA at ee38406), the trapezoidal ringing that the
bench's comment describes. Counted on the mean of each two steps the
conduction is 0.99 ns on 05dba40 and a3df586 and 1.03 ns on ee38406. The
crossing row pulse_junction_3v3 reads this figure.

At ss the cold releases now pass through the drain junctions alone,
because the out5v0 chain cannot turn MP3 or MP5 on within a release and
the pairs hold them off once it ends. The outputs rise less in the run
(out5v0 by 25 mV and out3v3 by 0.2 mV, against 111 and 94 mV before, when
most of the rise came from conduction after each release). At tt and ff
out3v3 rises by 8 and 11 mV, against 129 and 259 mV before, when MP3
conducted from vin into out3v3 between pulses. The bench covers 24 us,
and the cold start to regulation on transistors was not run.

Regression runs, each one bench at one corner on the schematic with the
drawn ZCD core extracted, compare the commits before and after the fix.

=================================  ===================  ===================
Figure                             Before (05dba40)     After (ee38406)
=================================  ===================  ===================
regulation tt, output error        0.67 %               0.66 %
regulation tt, efficiency          88.68 %              88.68 %
regulation tt, turn-off 3.3 V      -8.60 to -7.64 mA    -8.68 to -7.71 mA
regulation tt, turn-off 5.0 V      -15.01 to -12.20 mA  -15.04 to -12.27 mA
regulation tt, peak current        101.16 to 101.58 mA  101.17 to 101.58 mA
quiescent tt, iq_ua                7.0046 uA            7.0047 uA
powerdown ff, ipd_ua               0.9111 uA            0.9116 uA
single_pulse ff, mp_off_3v3_ns     2.23 ns              2.73 ns
single_pulse ff, mp_off_5v0_ns     1.57 ns              1.57 ns
single_pulse ff, ioff_3v3_ma       -6.72 mA             -6.84 mA
single_pulse ff, junction_3v3_ns   1.00 ns              6.42 ns (1.03 ns)
single_pulse ff, sw_minus_vmax3_v  0.335 V              0.341 V
=================================  ===================  ===================

The regulation run is at 1 mA on each output. The junction figure in
parentheses is the two-step mean described above. Every patch in
tests/faults/ still applies (git apply --check). The crossing benches, the
other corners and load points of the regulation bench and the wake-up bench
were not run.
