ZCD comparator chattered at its re-arm threshold
================================================

On a 10 mV/us rising ramp the 5.0 V detector at tt, with no mismatch, gave
eleven edges within 32 ns at +15.3 mV instead of one rising edge. The first
trim testbench read one of these edges as a trip point in an ff sample, and
the hysteresis read from such edges spread from 13 mV to 24 mV.

Cause
-----
The hysteresis was a 2 uA sink switched on and off on trims by one NMOS.
When cmp rose, the falling gate of that switch pulled 60 mV out of trims
within 0.4 ns, against the flip that had just turned it off, and the
comparator fell back. While the switch was off its source node sat at 0 V,
so each turn-on also drew charge from trims.

Fix
---
A 0.66 uA tail (MHC, W=4 L=12) is steered by a matched pair, to trims while
cmp is low and to trimr while cmp is high or cal is high. A matched constant
sink (MHK) on trims balances the tail on trimr, so the falling trip is the
trimmed one and the hysteresis only raises the re-arm threshold. The tail
node no longer collapses, and dummies gated with each switch cancel its
gate charge (see the note on the hysteresis dummies). On the same ramp, 30
mismatch samples at each of tt, ss and ff gave one falling and one rising
edge, with a hysteresis of 5.9 to 8.6 mV (ss), 9.6 to 13.0 mV (tt) and 12.3
to 16.3 mV (ff).
