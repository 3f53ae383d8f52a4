Sequencer started a pulse at rest
=================================

Cause
-----
With trapezoidal integration the 150 us regulation run at tt showed one
charge that started with neither output sagged: the pulse-active latch
rose from 0 to 1.2 V within one 0.65 ns step after a long idle step, with
start and both sag inputs low. Gear integration does not ring this way,
but it stopped on the charge start (see the note on the input pads).

Fix
---
The whole-circuit benches take xmu = 0.4, which mixes a share of backward
Euler into the trapezoidal rule. The same run then counted no spurious and
no repeated charge in 30 charges, and the pulse figures did not move
(peaks 101.2 to 101.6 mA, turn-off currents within 0.1 mA).

Later runs with more pulses showed the same event under xmu = 0.4 and
under gear, at the same instant, so the integration rule was not its
cause. The note on the sequencer latches set with no request gives the
cause and the fix.
