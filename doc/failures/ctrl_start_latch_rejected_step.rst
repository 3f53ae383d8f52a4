Sequencer latches set with no request
=====================================

Cause
-----
In the regulation runs a charge, and once a release with no charge before
it, started at the first short step after a long idle step, with neither
output's request high. Each time the request of one output was about to
rise, and the pulse-active latch went from 0 to 1.3 V within one step of
about 0.9 ns with start and startd low. Gear integration gave the same
event at the same instant (72.55 us at tt), so the trapezoidal ringing that
the note on the trapezoidal latch flip blamed was not the cause, and xmu =
0.4 had not removed it.

ngspice starts the Newton iteration of a retried step from the solution of
the step it has just rejected. A rejected 100 ns idle step that holds the
comparator's trip holds a whole start of pulse, and the bistable latches
of the sequencer keep that state in the short retry, where nothing holds
them back. In the 1 mA run at tt this left the charge-over latch set as
well, so MP5 turned on with no charge and the release ended at -22.6 mA,
past the specification's 20 mA.

Fix
---
Three changes were tried, each in the 1 mA and 100 uA regulation runs at
tt (signoff sim, schematic):

1. Gear integration in place of trapezoidal with xmu = 0.4: 3 spurious
   charges in 18, against 4 before.
2. A 10 ns RC filter (49 kohm, 0.2 pF) between the requests and the start
   gate: 1 spurious charge in 27 at 1 mA with the release at -22.6 mA
   described above, and 1 in 8 at 100 uA.
3. A 50 ns filter (49 kohm, 1 pF) with the benches' idle step limited to
   20 ns, so that no single step can carry a request through to the start
   latch.
