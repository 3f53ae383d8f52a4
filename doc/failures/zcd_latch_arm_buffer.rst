Release latch armed from a buffered comparator output
=====================================================

Cause
-----
The crossing runs showed the detector output rising 7.5 to 9 ns after the
release began, after set had risen, and in some single-pulse variants the
release ended at that late edge (83.7 mA at turn-off at ss). The latch arms
on cmp through an NMOS threshold near 0.8 V, while its fire path reads
cmpb, whose inverter switches near 2.3 V, so a slow rising cmp can arm the
latch while cmpb is still high.

Attempt
-------
The arm path was fed from a second inverter (cmpd from cmpb). The
single-pulse bench at ss then ended the 5.0 V release at 83.6 mA, worse
than the 6.9 mA of the unchanged latch, and at ff with the inductance or
the output capacitance 20 % high no 5.0 V turn-off was found at all. The
change was reverted, and the waveform run that was to find why was not
finished. The case stays open.
