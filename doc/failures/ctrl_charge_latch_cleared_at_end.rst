Second charge inside one pulse from a short end of release
==========================================================

Cause
-----
In the single-pulse bench at tt the 3.3 V release ended through the
detector, but done3v3 stayed high for only 2 ns. The end-of-release signal
is the charge-over latch and the detector's done, and the charge-over latch
was cleared by actqb as the pulse-active latch began to flip. It cleared
within the same gate delays that were still flipping the active latch, so
endrel fell before the active latch had settled. The active latch came
back high, the cleared charge-over latch raised lson again, and a second
charge of 101.6 mA started with no output sagged.

Fix
---
The charge-over latch is now cleared only at rest, by act low and every
end signal gone (a NOR of act and endany). It holds endrel high until the
detector's done falls, so the active latch always finishes its flip, and it
is already clear when the next pulse starts. A first fix cleared it from
startd at the next start instead, which left it set through the idle time
and is described in the note on the stale charge-over latch.
