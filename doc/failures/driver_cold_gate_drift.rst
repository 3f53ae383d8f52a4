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
