Whole-circuit operating point does not converge
===============================================

Cause
-----
The whole macro with free outputs has no operating point that gmin or
source stepping reaches. ngspice then falls back to a transient operating
point, which ignores .ic, and settles in the unpowered state (out5v0 at
0.2 V, 50 mA through the half-powered drivers). Powered-down blocks leave
nodes with no DC path, which the gmin steps cannot resolve on their own.

Fix
---
The benches hold both outputs at their start value with a bench switch
that opens before pd falls, in place of .ic, and add a 1e12 ohm shunt from
every node to ground (.option rshunt). The operating point then converges
by dynamic gmin stepping. At 5 V the shunt adds 5 pA a node.
