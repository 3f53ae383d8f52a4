High-side switch on at the start of a pulse
===========================================

Cause
-----
In the regulation bench at tt with 100 uA loads, one pulse that started
after 270 us of idle turned MP3 on before its charge and drew out3v3 down
into sw until the detector ended it at -11.2 mA. The charge-over latch was
cleared by startd, so it stayed set through the idle time, and rel3v3 (act,
the output choice and the charge-over latch) rose with act before startd
had cleared it. The VH level shifter of rel3v3 is a latch, so the short
glitch held, and with sw resting at vin the sw-high detector already
allowed the release.

Fix
---
The charge-over latch is cleared at rest, by a NOR of act and endany, so it
is clear before any pulse starts and rel cannot rise ahead of the charge.
