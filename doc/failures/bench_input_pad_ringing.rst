Solver stop at the start of a charge
====================================

Cause
-----
With the pacer and trapezoidal integration the regulation bench at tt
stopped with a time step too small 2 to 3 ns after lson rose, at the 2nd
to the 7th pulse after ready depending on small changes anywhere in the
circuit, and Gear integration stopped the same way. The node named was
always the branch of the pd or clk source. A dump of every node at the
stop showed the currents in those sources swinging by +-16 uA from one
femtosecond step to the next while vss moved by 40 mV as MN turned on.
The logic inputs were driven through 50 ohm into nothing but gate
capacitance, a time constant of about 0.3 ps, which rings under the
integration as the die ground moves.

Fix
---
The board gives each logic and reference pad 1 pF to the die's vss, as a
pad with its protection has. The same run then finished its 150 us.
