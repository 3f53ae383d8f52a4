Release NANDs waited on the level shifter's weak pull-up
========================================================

Cause
-----
With the sw-high detector in place the 3.3 V pulse of the single-pulse
bench at tt still showed 1.94 ns of junction conduction. swhi rose about
1.1 ns after lson fell, but the release NAND took another 0.5 ns to pull
pon3b down, because its third input lshb is the output of the lson level
shifter and rises through that latch's 0.5 um by 1 um PMOS, loaded by the
gates of both NANDs and the detector precharge.

Fix
---
An inverter from lsh (pulled down by the shifter's 8 um NMOS) makes a fast
copy lshf that drives the release NANDs and the precharge. The 3.3 V
junction conduction fell to 1.41 ns and the 5.0 V one stayed at 1.20 ns
(single-pulse bench, tt).
