MP3 turn-off drained vmax3
==========================

Cause
-----
The MP3 gate had a strong pull-up from vmax3 that was enabled as soon as the
sequencer dropped rel3v3, right after the ZCD turned MP3 off. At that moment
sw is close to out3v3, both selector devices are off and vmax3 floats. The
8 pF gate took its charge from vmax3, which fell to 2.76 V with sw and
out3v3 at 3.3 V, forward-biasing MP3's source and drain junctions.

Fix
---
The turn-off charge now comes from out3v3 through an NMOS pull-up, which is
held off during a 5.0 V pulse. The device from vmax3 is reduced to a 1/1 um
keeper that only holds gp3v3 at vmax3 between pulses and in a 5.0 V pulse,
where the gate-to-well capacitance carries gp3v3 up with the well.

Well device after the junction model change
-------------------------------------------
Once MP3's drain junction became the kit's pnp_05v5, only the base share of
the junction current charges the well, so vmax3 lagged sw further and the
single-pulse bench at tt showed sw - vmax3 = 0.446 V on the rising edge,
over the 0.4 V bound. XMW went from 400 to 800 um, which gives 0.346 V and
shortens the junction conduction to 1.00 ns (5.0 V) and 1.18 ns (3.3 V).
