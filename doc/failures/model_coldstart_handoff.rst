Cold start that overcharges out5v0 or stalls out3v3
===================================================

Cause
-----
A release into out3v3 below vin never reaches zero current, so while
out3v3 is below vin + 0.6 V a 3.3 V release is handed to out5v0 after a
short time in out3v3, and out5v0 takes the inductor's energy. The first
model of this (model bench figures of the tt corner, 1 mA on each output,
3 ms from pd falling) showed two failures in turn:

- Hand-off pulses started on out3v3's request alone, alternating with
  5.0 V pulses. Each delivered about 37 nJ to out5v0 whether it asked for
  it or not, and out5v0 rose to 6.26 V, above the 5.5 V rating of the
  g5v0d10v5 gates, before the outputs settled at 3.72 ms.
- With a hand-off pulse allowed only while out5v0 also sagged, out5v0 held
  its regulation, but out5v0's load then set the pulse rate and only every
  other pulse charged out3v3 (about 4.4 nC in 40 ns). out3v3 stalled at
  1.27 V, where that charge equals its load.

Fix
---
While out3v3 is low, out5v0's request starts a 3.3 V pulse whose release
is handed on to out5v0, and out3v3's own request starts nothing. Every
pulse then charges out3v3 and none charges out5v0 past its regulation. The
model reaches both outputs within 3 % 1.27 ms after pd falls with 1 mA
loads (1.17 ms with 100 uA), with out5v0 at most 5.02 V and no inductor
current above 115 mA. The 1 ms of the specification's stretch row is still
missed: the first 0.89 ms are diode-mode pulses into out5v0, of which only
about a quarter of the junction current reaches the output (power_stage
deck, 23 % at 50 mA and tt). The circuit's sequencer steers the requests
in the same way while its out3v3-low detector is high.
