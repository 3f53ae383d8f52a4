Release switch never turns on after the charge
==============================================

Cause
-----
In the regulation bench at tt (Gear integration, trim logic in d_cosim)
ready rose at 28.0 us and the first pulse charged to 121 mA. When lson
fell, MN's gate came down through 0.9 V within 1 ns, but the driver's
gate-low detector (a 2 um pull-up against the MN gate sense) was still
below 1.5 V when sw had already passed out5v0. set5v0 and set3v3 never
rose, no high-side switch conducted, and sw climbed 1.4 V above out5v0
into MP5's drain junction, whose diode alone in the whole-circuit bench
cannot take 100 mA. The transient stopped at 28.3 us with a time step too
small in hebo_driver. MN gives up its current on its Miller plateau, with
the gate still near 1.35 V, so any detector of the gate falling below its
threshold fires after sw has slewed.

Fix
---
The dead time now ends on sw itself. A g5v0d10v5 NMOS with its gate on sw
discharges a node that is precharged from out5v0 only while lson is high,
when sw sits near 0.1 V, so the detector draws no current at rest. Its
inverted output swhi takes the place of the gate-low signal in both
release NANDs and both latch-set gates. The drain junctions are now the
kit's pnp_05v5 inside hebo_power (MP3 and MP5 drain areas set to zero),
so the whole-circuit benches carry them too. In the single-pulse bench at
tt (signoff sim, schematic) the junction conducts for 1.20 ns in the
5.0 V pulse and 1.41 ns in the 3.3 V pulse, with the peak of sw 0.93 V
above out5v0.
