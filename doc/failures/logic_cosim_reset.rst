Trim RTL in d_cosim stayed unknown with pd high from the start
===============================================================

Cause
-----
The Icarus shim of d_cosim writes its first input values at the start of
simulation, before any always block waits on an edge. A pd that was already
high at time zero therefore gave no posedge, the asynchronous resets never
acted, and every output of the trim logic stayed unknown (read as 0 by the
bridges) after pd fell. The kit cells reset on the level of RESET_B and do
not show this.

Fix
---
The d_cosim image is built from a simulation-only top, hebo_trim_cosim, that
applies pd again 1 ps after time zero. The synthesized design does not
contain it.
