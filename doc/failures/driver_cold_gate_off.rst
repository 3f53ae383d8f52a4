MN turned off late with out5v0 a junction below vin
===================================================

Cause
-----
In the cold-start bench at ss (1.62 V, -40 C) with out5v0 at vin - 0.6 V
(1.02 V), lson fell at 78 mA but MN stayed on for another 300 ns, and the
inductor current reached 157 mA. The NAND that makes gnb, the input of MN's
gate chain, pulled up from out5v0. With 1.02 V of gate drive its
thick-oxide PMOS, whose threshold is near 1.2 V there, raised gnb at
4 mV/ns. The rest of the chain already ran from vgd.

Fix
---
The three pull-ups of gnb run from vgd, which follows vin during the
charge and out5v0 once out5v0 is high. The same bench at ss then ends every
charge at 85.6 mA.
