Trim logic cells view counted wrongly at the default time step
===============================================================

Cause
-----
The synthesized trim logic was simulated at tt with ngspice's default
truncation-error tolerance (trtol = 7). The solver stepped through a whole
clock edge of 2 ns in steps of about 0.8 ns, so some flops took the new value
of their D input in the same step as the clock. The 5-bit count jumped
(24 to 27, 30 to 11), cal fell two clocks early and ready never rose, while
the same gate-level netlist in Icarus and the RTL in d_cosim were correct.

Fix
---
Decks that simulate the kit-cell view need ``.option trtol=1`` (or a smaller
value). With it, ready rises 33.3 us after pd falls and both codes match the
RTL, with or without ``method=gear``.
