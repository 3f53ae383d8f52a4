Release switch turned on at the start of a pulse
================================================

Cause
-----
The first driver detected "MN gate below threshold" with a node that was
only pulled up while lson was low and only pulled down by MN's gate. At the
start of a pulse rel5v0 reached the driver through its level shifter at the
same time as lson, while the node still read "gate low". MP5 turned on, and
since MN waits for both PMOS commands to be off, MN's gate never rose. The
pulse hung with MP5 on until the 5.0 V output discharged into the inductor.

Fix
---
The detector node is cleared by an NMOS on the shifted lson, the PMOS
command NAND also takes the fast complement of the lson shifter, and the
sequencer raises rel only once lson is high (rel = act AND sel AND
(lson OR charge over)).
