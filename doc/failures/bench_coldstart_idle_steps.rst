Sequencer latches flipped after the cold wait
=============================================

Cause
-----
The cold-start bench first ran with a 50 ns step limit and no pacer. At ss
the active latch of hebo_ctrl cleared within one 0.4 ns step in the middle
of a charge with none of its inputs moving. With the regulation bench's
settings (pacer, xmu 0.4, 20 ns between pulses) the choice and
last-output latches still flipped within one step as a pulse started after
the 3 us cold wait, so the releases at tt went 3.3, 3.3, 3.3, 5.0 V in place
of alternating. Sharpening the end of the wait with a second inverter did
not change this. The same run with steps of at most 0.5 ns alternated.

Fix
---
The cold-start bench keeps the regulation bench's settings and limits every
step to 1 ns. Its releases then alternate at tt (five pulses) and ff (six
pulses). At ss two 5.0 V releases still follow each other once in five
pulses, which was not traced.
