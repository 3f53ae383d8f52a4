KLU fails the first time step
=============================

Cause
-----
With .option klu the whole-circuit transient stopped at its initial time
point ("Timestep too small; initial timepoint") with a singular matrix
reported at the vin pin, while the same deck with the SPARSE solver ran.

Fix
---
The whole-circuit benches use the SPARSE solver.
