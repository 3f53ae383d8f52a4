* ------------------------------------------------------------------------------
* pacer.spice  time-step pacer of the whole-circuit benches
* ------------------------------------------------------------------------------
* Bench only. While the sequencer's pulse-active net is high, a 1 GHz square
* wave puts a breakpoint every 0.5 ns, so no step inside a pulse is longer
* than the converged 0.5 ns, and steps grow again between pulses. Its output
* is a current into 1 Mohm, because KLU finds a voltage-output code model
* singular.
Apace  xboard.xdut.xctrl.act  %i(pace)  pacer
Rpace  pace   0   1meg
.model pacer square (cntl_array=[0 0.6 0.8 1.8] freq_array=[1k 1k 1g 1g]
+                    out_low=0 out_high=1u duty_cycle=0.5 rise_time=0.5n fall_time=0.5n)
