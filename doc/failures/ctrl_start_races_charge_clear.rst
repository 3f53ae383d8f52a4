Start racing the clear of the charge-over latch
===============================================

Cause
-----
In the CI run of commit d203655 the regulation bench at ss, with 1 mA on
out3v3 and 100 uA on out5v0, ended one 3.3 V release at -48.7 mA against
+-20 mA. That pulse had no charge: act rose at 43.80 us, and within the same
4 ns step MP3's gate fell while lson stayed at 0.04 V, so MP3 drew out3v3
back into the inductor for 140 ns.

The charge-over latch e is cleared at rest by a NOR of act and the end
signals. The start gate waited for the detectors' done signals and the
100 ns off-time, but not for e itself. With the drawn core, done3v3 of the
previous release fell only after the off-time had run out, so the fall of
done started the next pulse and began to clear e in the same gate delays.
rel3v3, the AND of act, the output choice and e, rose for a moment, and the
release level shifter, itself a latch, held it.

Fix
---
The start gate's quiet input now takes every end signal (endany, which
adds the release timeouts to the detectors' done) and e itself in place of
the two done signals, so no pulse can start before e is clear.
