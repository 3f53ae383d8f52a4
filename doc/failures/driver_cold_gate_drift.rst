High-side gates drift on while out5v0 is near 1 V
=================================================

Cause
-----
At ss and -40 C with out5v0 at vin - 0.6 V (1.02 V), the out5v0 domain of
hebo_driver sits below the thresholds of its thick-oxide devices and holds
no state between pulses. After a cold release gp3v3 and gp5v0 drift to 0 V
within 0.8 us, MP3 and MP5 conduct with the drive that sw gives them, and
the inductor current grows again to about 80 mA from vin into both outputs
before sw rises and the gates recover (cold-start bench at ss). tt and ff
do not show it.

Fix
---
Not fixed. The current stays below the charge peak (85.6 mA at ss), flows
into the outputs and is over before the cold wait ends, so every charge in
the bench still started below 0.1 mA. Holding the gates off needs a
pull-up that works from about 1 V on out5v0.

From a discharged out3v3 (cold-start bench by hand on commit 553501c) the
same lack of hold lets MP3 conduct before the first charge, from vin
through the inductor into out3v3. The inductor carried 81.5 mA at tt,
17.4 mA at ss and 122.9 mA at ff when the first charge began, and that
charge peaked at 140.0 mA at ff, against 120 mA. Later pulses started
below 17 mA and peaked at 111 mA at most. This stays open.
