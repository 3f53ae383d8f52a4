Output choice latch left with floating inputs
=============================================

Cause
-----
The output choice was held in a sky130_fd_sc_hd__dlxtp_1. The schematic
placer reads a pin from a symbol only when its whole attribute block is on
one line, and the kit symbol of dlxtp_1 spreads the blocks of D and GATE
over two lines. Both pins were left without labels, xschem named them net1
and net2, and the netlisted latch floated. The operating point reported a
singular matrix at those nodes, and sel settled part-way, so rel5v0 followed
act whatever the sag inputs asked. In the single-pulse bench the pulse meant
for out3v3 went to out5v0, and from discharged outputs the 3.3 V and 5.0 V
pulses never alternated.

Fix
---
The latch is now a dlxbp_1, whose symbol pins are all read, and its Q_N
output replaces the separate inverter for selb. A testbench of hebo_ctrl
alone with a behavioural power stage (tt) shows the pulses alternating
between the outputs, each ended by the detector or by the 300 ns and 700 ns
timeouts (280 ns and 640 ns measured).
