Release switch set at the start of a charge
===========================================

Cause
-----
hebo_ctrl raised rel together with lson at the start of a pulse. rel
reaches the driver's set logic through a faster level shifter than lson,
while the MN gate is still low, so set3v3 rose to 4.9 V for about 0.6 ns
and pulled gp3v3 down as MN turned on. MP3 and MN then conducted together
and shorted out3v3 through the switch node. In the regulation bench at tt
this stopped the simulation with a time step too small at the first pulse
after ready (27.0 us), at the vss pin or in the driver.

Fix
---
rel is the product of act, the selected output and the charge-over latch,
so it rises only once the charge is over. The driver's lson gating of the
PMOS command stays as it was.
