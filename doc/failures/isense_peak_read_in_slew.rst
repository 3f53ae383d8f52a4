Peak current read during the sw slew
====================================

Cause
-----
The single-pulse bench read the peak at the terminal of the inductor model
as MN's gate fell through 0.7 V. By then sw is slewing, and the winding
capacitance of 2 pF carries about 20 mA against the winding current, so
the bench printed 99.7 mA where the winding itself carried 120 mA. The
peak comparator trips about 30 ns after the sense voltage crosses its
threshold, and the threshold sat near 108 mA once the ground drop of the
package was counted.

Fix
---
The bench reads the peak from the winding's own current (i(l.xinductor.
lmain)), as do the regulation and wake-up benches. The threshold divider's
lower resistor went from L = 12.1 to 9.7 um, so the comparator trips near
88 mA and the charge ends at 101.6 mA at tt (single-pulse bench).
