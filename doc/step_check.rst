==========================================
HEBO first pulses against the time step
==========================================

1. Method
=========

The whole-circuit testbenches hold every time step inside a pulse at 0.5 ns
with a pacer and let steps grow to 100 ns between pulses. The step check
runs the first pulses of the whole circuit twice, once at these settings and
once with the maximum step at 0.1 ns everywhere, and compares them pulse by
pulse. The testbench (benches/step_check.sp) uses the trim stand-in, which
raises ready 5 us after pd falls, and holds both outputs below their
comparator thresholds until 1.5 us, so the sequencer alternates between
them. Both runs use the same netlists and options. `make step-check` runs
them and tools/compare_steps.py compares the first ten pulses.

2. Result
=========

The table below lists the output, peak and turn-off current of each pulse
from the run of `make step-check` at tt on the circuits of this work
(schematic, 15 us each run).

.. list-table::
   :header-rows: 1

   * - Pulse
     - Output
     - Peak, bench steps (mA)
     - Peak, 0.1 ns (mA)
     - Turn-off, bench steps (mA)
     - Turn-off, 0.1 ns (mA)
   * - 1
     - 3.3 V
     - 101.09
     - 101.15
     - -3.03
     - -3.06
   * - 2
     - 5.0 V
     - 101.04
     - 101.15
     - -4.27
     - -4.36
   * - 3
     - 3.3 V
     - 101.20
     - 101.24
     - -3.08
     - -3.12
   * - 4
     - 5.0 V
     - 101.13
     - 101.17
     - -4.23
     - -4.34
   * - 5
     - 3.3 V
     - 101.15
     - 101.25
     - -3.09
     - -3.13
   * - 6
     - 5.0 V
     - 101.13
     - 101.18
     - -4.28
     - -4.35
   * - 7
     - 3.3 V
     - 101.18
     - 101.28
     - -3.09
     - -3.14
   * - 8
     - 5.0 V
     - 101.15
     - 101.19
     - -4.26
     - -4.34
   * - 9
     - 3.3 V
     - 101.22
     - 101.25
     - -3.12
     - -3.15
   * - 10
     - 5.0 V
     - 101.10
     - 101.20
     - -4.27
     - -4.36

Both runs gave the same sequence of outputs. The peaks agree within
0.11 mA against the 2 mA required and the turn-off currents within 0.11 mA
against 1 mA. Neither run counted a spurious or a repeated charge in its 13
charges. The run at the bench's steps took 493 CPU-seconds (18,314 time
points) and the run at 0.1 ns took 2,323 CPU-seconds (151,612 time points),
with other simulations sharing the machine.

3. Earlier runs
===============

Two earlier versions of the circuit did not pass. On the circuit whose
charge-over latch was cleared at the next start, the run at the bench's
steps stopped with a time step too small at 11.69 us as MN turned on (see
the failure note on MN's turn-on). With the softer MN pull-up it finished,
but its fourth pulse went to out3v3 a second time while the 0.1 ns run
alternated. Its peaks agreed within 0.24 mA, and the turn-off currents of
pulses to the same output within 0.1 mA.

Run on the circuit with the start request filter
================================================

After the sequencer's 50 ns start request filter was added and the idle
step of the whole-circuit benches went from 100 ns to 20 ns, `make
step-check` was run again at tt with the bench step at 20 ns and at a fixed
0.1 ns. The peaks agreed within 0.11 mA (pass), but the check failed on the
other two criteria: the two runs served the outputs in opposite order from
the first pulse (3.3 V first at one step, 5.0 V first at the other), and the
turn-off currents, compared pulse by pulse, differed by up to 1.26 mA
against 1 mA. Both outputs were sagged at the first start, so the order
follows which request passes the filter first. This case is open.

Run on the circuit with the drawn ZCD core
==========================================

`make step-check` was run again at tt on commit f5eb5a6, with the drawn
ZCD core extracted (capacitance only) and the other blocks from their
schematics, the bench step at 20 ns against a fixed 0.1 ns. It passed on
all three criteria: the same sequence of outputs (3.3 V first, then
alternating), peaks within 0.10 mA against 2 mA, and turn-off currents
within 0.15 mA against 1 mA. The table below lists its pulses.

.. list-table::
   :header-rows: 1

   * - Pulse
     - Output
     - Peak at 20 ns (mA)
     - Peak at 0.1 ns (mA)
     - Turn-off at 20 ns (mA)
     - Turn-off at 0.1 ns (mA)
   * - 1
     - 3.3 V
     - 101.09
     - 101.15
     - -6.66
     - -6.73
   * - 2
     - 5.0 V
     - 101.08
     - 101.12
     - -10.29
     - -10.41
   * - 3
     - 3.3 V
     - 101.43
     - 101.47
     - -6.97
     - -7.01
   * - 4
     - 5.0 V
     - 101.38
     - 101.46
     - -10.64
     - -10.76
   * - 5
     - 3.3 V
     - 101.44
     - 101.47
     - -6.99
     - -7.07
   * - 6
     - 5.0 V
     - 101.42
     - 101.49
     - -10.71
     - -10.81
   * - 7
     - 3.3 V
     - 101.44
     - 101.47
     - -7.03
     - -7.10
   * - 8
     - 5.0 V
     - 101.43
     - 101.48
     - -10.72
     - -10.82
   * - 9
     - 3.3 V
     - 101.44
     - 101.49
     - -7.06
     - -7.12
   * - 10
     - 5.0 V
     - 101.38
     - 101.49
     - -10.68
     - -10.83

The run at the bench's steps took 343 CPU-seconds and the run at 0.1 ns
1,699 CPU-seconds, with other simulations sharing the machine. The later
changes to the comparator's wiring (pin and channel order, spacing of the
node e) were not checked this way.
