MN gate drive lost with out5v0 discharged
=========================================

Cause
-----
The MN gate chain and the lson level shifter were supplied from out5v0. After
a long sleep under load out5v0 sits near vin - 0.6 V (1.2 V at 1.8 V in), so
MN's gate reached only 1.2 V. In the cold-start bench at tt the inductor
current crept to 82 to 92 mA in the 1 us charge timeout instead of reaching
the isense trip, because MN's channel was several ohms.

Fix
---
The gate chain and the lson shifter now run from vgd. Two PMOS switches make
vgd: one from out5v0 with its gate at vin, which conducts once out5v0 is a
threshold above vin, and one from vin whose gate (warm) is pulled low during
the charge by a weak NMOS on lson unless out5v0 pulls it up through a PMOS
gated by vin. The detector draws a few microamperes only while lson is high.
From 1.2 V on out5v0 MN's gate now reaches 1.80 V and the first charge ends
at the isense trip (100 mA after 270 ns at tt).
