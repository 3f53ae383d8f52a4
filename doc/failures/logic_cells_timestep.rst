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

Recurrence in the quiescent testbench
-------------------------------------
The quiescent testbench later ran the kit-cell view with Gear integration
and 100 ns steps and no trtol setting. In the CI run of commit c31f413 it
printed 154 uA at tt against 40 uA. Its run, repeated by hand with every
node saved, showed cal still high at the end with the ZCD comparators
biased from out5v0 (116 uA) and out3v3 (37 uA). The count had gone from 23
to 20 at 28 us. In a second run, on the same bench with the wire estimates
of the ZCD core removed, it had gone from 2 to 7 at 7.5 us, and the figure
happened to be right (6.64 uA). Each jump came in the step just after a
clock breakpoint, with no clock edge: a flip-flop's internal nodes moved to
the other state within one 0.2 ns step. This is the mechanism recorded for
the sequencer's latches (a retried step starts from the rejected
solution). The gate-level netlist in Icarus, with the same clock and pd,
gives cal at 20.001 us and ready at 36.001 us.

Fix: the testbench's longest step is 20 ns. It saves cal and ready, and its
measurement fails unless each rose once and the search had ended (cal low,
ready high) before the window. Four variants were run by hand at tt
(ngspice on the testbench's deck, schematic core and extracted core).
With 20 ns and 10 ns steps, cal rose at 20.002 us and ready at 36.009 us
in all four, matching Icarus. Trapezoidal integration with 100 ns steps
gave cal at 4.5 us and at 31.5 us.

Second recurrence
-----------------
Once the drawn comparator's third stage was sped up (commit 5ac20b2), the
quiescent testbench at tt with 20 ns steps ended the search ten clocks late
(ready at 46 us in place of 36 us) and gave no figure, because its window
opens only after the search has ended. The longest step is now 10 ns. The
testbench then gave cal at 20.002 us, ready at 36.009 us and 7.00 uA at tt
(signoff sim quiescent on the merge of that commit with the driver's cold
holders, 249 CPU-seconds).
