==============================================
HEBO block testbenches at the corner crossings
==============================================

1. Method
=========

The locked corners pair the slow process with cold and the low supply (ss)
and the fast process with hot and the high supply (ff). The crossings run the
shortest testbench of each block at corners that the specification's ranges
allow but the lock does not pair, and the single-pulse testbench with the
inductor and the output capacitors 20 % away from their values. Every figure
in sections 2 and 3 is from the schematic, on the circuit of commit
7283062. Section 5 gives the run on commit 553501c with the drawn core
extracted, and section 6 the run on commit 324c0b1.

`make crossings` runs them one at a time through `signoff sim` with the
configuration crossings/hebo_crossings.toml. It includes the locked limits,
carries the leaf cells, simulator settings and testbenches of the sign-off
configuration, and adds the corners below and a row for each block budget
of the design plan (peak, junction time, turn-off current and cross charge
of a pulse, detector delays and trip, comparator hysteresis and delay, bias
start-up). It is kept outside signoff/, so CI never runs it and it signs
nothing off. Each run keeps its log and run folder under build/crossings.
`signoff sim` judges the rows, and crossings/summary.py collects the printed
figures and the row verdicts into build/crossings/summary.md, listing every
row missed or not measured and every run that failed. The summary judges
nothing itself. The runs recorded below were made while it still held its
own copy of the budgets; the rows carry the same bounds. The configuration
now also simulates the drawn ZCD core extracted, as the sign-off does; the
runs below had its schematic with estimated wire loads. `make -j2 crossings` runs the block testbenches and the passive runs
side by side. The figures below come from `make crossings`, whose
single-pulse runs were repeated in a second pass (CROSSING_BENCHES=single_pulse)
once the passive factors had been moved to scale= (see section 3.2).

The table below lists the added corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.62
     - -40
     - high
   * - slow_cold_high
     - ss
     - 1.98
     - -40
     - high
   * - fast_hot_low
     - ff
     - 1.62
     - 85
     - low

Note that slow_cold has exactly the settings of the locked ss corner, so its
figures are also the ss figures of these testbenches. slow_cold_high holds
the slow process and the cold end at the top of the supply range, which the
lock does not cover.

The table below lists the testbenches and the blocks they hold. Every block
testbench runs at the three added corners. The trim testbench runs the
nominal sample only (`--samples 0`).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Blocks
   * - bias
     - hebo_bias, one copy released from power-down and one on a supply ramp
   * - vcomp
     - hebo_vcomp with its own hebo_bias
   * - zcd_delay
     - hebo_zcd (both comparators and latches, trim DACs at mid code) with hebo_bias
   * - zcd_trim
     - hebo_zcd with hebo_bias and the trim search (RTL in Icarus)
   * - single_pulse
     - hebo_power, hebo_driver, hebo_isense, hebo_ctrl and hebo_zcd on the undamped board

For the passive runs the inductance and the output capacitance carry the
factors lscale and cscale (benches/include/passives.spice, 1 by default),
set per run with `--at`. The single-pulse testbench runs at the locked ss and
ff corners with both factors at 0.8 and at 1.2, with each factor alone at 0.8
and at 1.2, and with both at 1. The run decks carry the factors after the
defaults (for example `.param lscale=0.8`), and the charge time of each pulse
follows the inductance.

2. Results
==========

2.1 Bias reference
------------------

The table below lists the bias figures. The start-up limit is that of row
bias_startup. The copy on the supply ramp reached 90 % of its current before
the ramp ended at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up (us)
     - Limit (us)
     - Reference current from vin (uA)
     - Sink current (uA)
     - Power-down current (nA)
   * - slow_cold
     - 0.39
     - 10
     - 0.84
     - 0.71
     - 0.10
   * - slow_cold_high
     - 0.21
     - 10
     - 1.03
     - 0.77
     - 0.13
   * - fast_hot_low
     - 0.31
     - 10
     - 1.43
     - 1.29
     - 2.9

2.2 Output comparator
---------------------

The table below lists the output comparator figures against the hysteresis
of 3 to 5 mV and the delay of at most 0.5 us at 4 mV/us set by the design
review.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hysteresis (mV)
     - Offset (mV)
     - Delay (us)
     - Supply current (uA)
     - Power-down current (nA)
   * - slow_cold
     - 3.69
     - -0.04
     - 0.25
     - 1.06
     - 0.2
   * - slow_cold_high
     - 3.73
     - -0.07
     - 0.26
     - 1.11
     - 0.2
   * - fast_hot_low
     - 4.59
     - -0.05
     - 0.21
     - 1.90
     - 23

2.3 Detector delay
------------------

The table below lists the detector figures against the delay of at most 8 ns
at 1.0 mV/ns (5.0 V) and 12 ns at 0.5 mV/ns (3.3 V) set by the design review.
The trip points are static and untrimmed. The latch added 0.06 ns or less
at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay 5.0 V (ns)
     - Delay 3.3 V (ns)
     - Trip 5.0 V (mV)
     - Trip 3.3 V (mV)
     - Current enabled 5.0 V / 3.3 V (uA)
     - Current idle (nA)
   * - slow_cold
     - 7.12
     - 8.59
     - -0.91
     - -1.22
     - 53.0 / 46.7
     - 0.9
   * - slow_cold_high
     - 7.09
     - 8.49
     - -0.94
     - -1.27
     - 56.8 / 50.0
     - 0.8
   * - fast_hot_low
     - 6.67
     - 7.63
     - -1.37
     - -1.68
     - 84.9 / 80.2
     - 8.8

2.4 Detector trim
-----------------

The table below lists the trim figures of the nominal sample against the
trip limit of rows zcd_trip_3v3 and zcd_trip_5v0 (within 3 mV of zero).
Every ramp held exactly one comparator edge, and cal and ready rose at
18.252 and 34.252 us at every corner, against 18.25 and 34.25 us for the RTL.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset 5.0 V / 3.3 V (mV)
     - Code 5.0 V / 3.3 V
     - Trip 5.0 V / 3.3 V (mV)
     - Hysteresis 5.0 V / 3.3 V (mV)
   * - slow_cold
     - -0.92 / -1.42
     - 8 / 8
     - -0.88 / -1.27
     - 7.2 / 9.6
   * - slow_cold_high
     - -1.07 / -1.67
     - 8 / 8
     - -0.84 / -1.25
     - 7.6 / 9.7
   * - fast_hot_low
     - -1.55 / -1.71
     - 8 / 8
     - -1.38 / -1.67
     - 14.0 / 16.1

2.5 Single pulse at the added corners
-------------------------------------

The tables of the single-pulse testbench give each figure for the 5.0 V and
the 3.3 V pulse against a peak of 100 mA +-20 %, drain junction conduction of
at most 1.5 ns, sw at most 0.4 V above vmax3 on the rising edge, a turn-off
current within 20 mA of zero and at most 150 pC into the other output (into
out3v3 during the 5.0 V pulse, into out5v0 during the 3.3 V pulse). The
junction time is the time for which the emitter currents of the two drain
junctions add up to more than 1 mA. The table below lists the runs at the
added corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak 5.0 V / 3.3 V (mA)
     - Junction 5.0 V / 3.3 V (ns)
     - sw above vmax3 (V)
     - Turn-off 5.0 V / 3.3 V (mA)
     - Charge into the other output (pC)
   * - Limit
     - 80 to 120
     - 1.5
     - 0.4
     - -20 to 20
     - 150
   * - slow_cold
     - 98.8 / 98.8
     - 0.97 / 0.90
     - 0.33
     - -6.9 / -4.0
     - 9.1 / 0.07
   * - slow_cold_high
     - 100.0 / 99.7
     - 0.94 / 0.95
     - 0.32
     - -6.5 / -3.6
     - 8.9 / 0.05
   * - fast_hot_low
     - 106.5 / 106.5
     - 0.79 / 5.07 (miss)
     - 0.34
     - -6.8 / -4.3
     - 8.8 / 1.92

2.6 Single pulse with the passives off their values
---------------------------------------------------

The table below lists the single-pulse runs at the locked ss and ff corners
with the inductance (L) and the output capacitance (C) multiplied by the
factors given. The runs with both factors at 1 repeat the ss and ff figures
on the same circuit. MN's gate fell at 447, 501 and 554 ns in the 5.0 V pulse
at ss with L at 0.8, 1 and 1.2, which shows that the factor reached the
netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - L factor
     - C factor
     - Peak 5.0 V / 3.3 V (mA)
     - Junction 5.0 V / 3.3 V (ns)
     - sw above vmax3 (V)
     - Turn-off 5.0 V / 3.3 V (mA)
     - Charge into the other output (pC)
   * - Limit
     -
     -
     - 80 to 120
     - 1.5
     - 0.4
     - -20 to 20
     - 150
   * - ss
     - 1
     - 1
     - 98.8 / 98.8
     - 0.97 / 0.90
     - 0.33
     - -6.9 / -4.0
     - 9.1 / 0.07
   * - ss
     - 0.8
     - 0.8
     - 101.1 / 101.2
     - 1.04 / 1.21
     - 0.33
     - -7.7 / -4.3
     - 9.1 / 0.14
   * - ss
     - 1.2
     - 1.2
     - 97.2 / 97.2
     - 0.85 / 0.90
     - 0.32
     - -6.5 / -3.7
     - 9.7 / 0.06
   * - ss
     - 0.8
     - 1
     - 101.1 / 101.1
     - 1.04 / 0.97
     - 0.33
     - -7.8 / -4.5
     - 9.2 / 0.14
   * - ss
     - 1.2
     - 1
     - 97.2 / 97.2
     - 0.87 / 0.90
     - 0.32
     - -5.8 / -3.6
     - 9.2 / 0.04
   * - ss
     - 1
     - 0.8
     - 98.8 / 98.8
     - 0.94 / 0.95
     - 0.33
     - -7.0 / -4.0
     - 9.1 / 0.08
   * - ss
     - 1
     - 1.2
     - 98.7 / 98.8
     - 1.00 / 0.99
     - 0.32
     - -7.2 / -4.0
     - 9.5 / 0.07
   * - ff
     - 1
     - 1
     - 108.4 / 108.4
     - 0.79 / 1.43
     - 0.34
     - -6.2 / -3.8
     - 8.5 / 2.49
   * - ff
     - 0.8
     - 0.8
     - 111.2 / 111.3
     - 1.06 / 4.33 (miss)
     - 0.34
     - -6.8 / -4.4
     - 8.1 / 2.83
   * - ff
     - 1.2
     - 1.2
     - 106.5 / 106.4
     - 1.33 / 2.87 (miss)
     - 0.34
     - -5.6 / -3.3
     - 8.9 / 2.14
   * - ff
     - 0.8
     - 1
     - 111.3 / 111.1
     - 1.36 / 1.62 (miss)
     - 0.34
     - -6.9 / -4.3
     - 8.1 / 2.87
   * - ff
     - 1.2
     - 1
     - 106.5 / 116.3
     - 1.07 / 3.12 (miss)
     - 0.35
     - -5.7 / -3.4
     - 8.7 / 5.96
   * - ff
     - 1
     - 0.8
     - 108.4 / 108.4
     - 0.73 / 1.28
     - 0.34
     - -6.4 / -3.7
     - 8.3 / 2.46
   * - ff
     - 1
     - 1.2
     - 108.4 / 108.5
     - 0.79 / 1.98 (miss)
     - 0.34
     - -6.2 / no figure (failed)
     - 8.5 / 2.47

3. Misses
=========

Every block testbench met its limits at the three added corners, the
closest being the 5.0 V detector delay of 7.12 ns against 8 ns at slow_cold.
The single-pulse testbench met every limit at them except the junction time
of the 3.3 V pulse at fast_hot_low. The cases below were read from waveforms of
reruns of the same run decks through ngspice with more nodes saved.

3.1 Junction time of the 3.3 V pulse at ff
------------------------------------------

The junction time of the 3.3 V pulse missed 1.5 ns at fast_hot_low (5.07 ns)
and in five of the seven passive runs at ff (1.62 to 4.33 ns). In the two runs
examined (fast_hot_low, and ff with both factors at 0.8) the junction
conducted only at the turn-on of MP3. Once MP3 was on, sw stayed 1.5 V below
out5v0 while the emitter current of MP5's junction alternated between about
+1 and -1 mA on successive 0.5 ns steps, which is trapezoidal ringing of
the junction's charge current. The testbench counted every other one of those
steps. sw was 0.4 V or more above out5v0 or vmax3 for 0.39 and 0.41 ns of
those pulses. These misses therefore come from the measurement in the runs
examined, and the other ff runs were not examined. The junction time at ff
cannot be judged until the testbench stops counting this ringing.

3.2 Detector output rising after set
------------------------------------

In every waveform examined, the detector output (cmph5v0 or cmph3v3) rose
7.5 to 9 ns after the release began, after set had already risen, because
the comparator takes that long to leave its low state once sw has passed the
output. The
latch is meant to arm on the detector level while set is high, and what
followed the late edge differed from run to run:

- At ss, 5.0 V pulse: a run whose output capacitance differed from the
  plain 2.2 uF in its last bit only (the value written as an expression)
  fired the latch on the late edge itself. MP5 turned off 10 ns into the
  release with 83.7 mA in the inductor, the junction conducted for 10.0 ns
  and 4.9 nC went into out3v3, and the 3.3 V pulse of that run ended with
  88.8 mA. With the plain value the latch armed and the turn-off current was
  -6.9 mA. The factors are therefore applied with scale=, which leaves the
  nominal values exactly as they were.
- At ff with L at 1.2, 3.3 V pulse: the release ended as the detector output
  rose, 10 ns after it began, and a second charge followed in the same pulse
  up to 116.3 mA. The release after it ended on the latch at -3.4 mA.
- At ff with C at 1.2, 3.3 V pulse: the latch never fired (off3v3 stayed
  below 0.4 V). The release ended when the detector output fell, with about
  -3 mA in the inductor, but the testbench times the turn-off from off3v3,
  so the run ended with no turn-off figure and counts as failed.

The first release after a detector has been low is thus decided by the order
of the late detector edge and set, at the locked ss and ff corners as well as
at the crossings. No circuit was changed for these runs.

4. Not run
==========

The following were not run at the crossings:

- the regulation, wake-up, quiescent and power-down testbenches, whose
  whole-circuit transients are too long for this target,
- mismatch samples of the trim testbench, so the trim range and step are not
  exercised at the crossings (the nominal sample ends at the mid code),
- hebo_divider, which has no block testbench of its own and is simulated only
  inside the whole circuit,
- the passive factors at the added corners, which run at ss and ff only.

5. Run with the drawn core
==========================

`make -j2 crossings` was run again on the circuit of commit 553501c, with
the drawn ZCD core extracted (capacitance) and the other blocks from their
schematics. Every run ran to its end. The bias reference, the output
comparators and the trim search met every budget at the three added
corners, and the single pulse met every budget at slow_cold,
slow_cold_high and at every ss variant of the passives. The table below
lists every row missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Budget
     - Missed at
   * - zcd_delay_5v0
     - 8 ns
     - 21.46 ns (slow_cold), 20.75 ns (slow_cold_high), 19.78 ns
       (fast_hot_low)
   * - zcd_delay_3v3
     - 12 ns
     - 25.91 ns (slow_cold), 25.06 ns (slow_cold_high), 23.27 ns
       (fast_hot_low)
   * - pulse_junction_3v3
     - 1.5 ns
     - 2.67 ns (fast_hot_low), and at ff 2.77 ns (L and C x0.8),
       10.46 ns (L x0.8) and 1.61 ns (L x1.2)

The detector delays are those of the extracted core, which misses the
design plan's budgets at every corner (design failure note "Drawn ZCD core
three times slower than its schematic"), while the turn-off currents that
the budgets protect stay within their rows: -12.39 / -7.98 mA at
fast_hot_low and -10.4 to -12.8 / -5.9 to -7.5 mA over the passives. The
3.3 V pulse's junction time exceeds 1.5 ns only at the fast process with
the low supply or a short inductance. At the locked ff corner it is
1.0 ns. The earlier misses were read as ringing that the measurement
counted (section 3.1), and the measurement now reads the substrate
current instead, yet these misses remain. Their waveforms have not been
examined. All three stand in signoff/pending.

6. Run with the faster detector and the forward junction current
================================================================

The crossings were run again on commit 324c0b1: the drawn core with its
comparator's stage wiring shortened and its third-stage tail doubled, the
driver's cold-start holders, and the single-pulse testbench counting the
junction's forward current (collector current less the well's charge
current, design failure note "Junction time of the 3.3 V pulse at the fast
corners"). The 29 runs of `make crossings` were started five at a time
with the same `signoff sim` commands and collected by crossings/summary.py.
Every run ran to its end, and every row was met except the detector delays.
The table below lists the detector delays and the worst junction times.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - slow_cold_high
     - fast_hot_low
     - Passives at ss / ff
   * - Detector delay, 5.0 V (8 ns budget)
     - 14.46 ns
     - 13.76 ns
     - 13.94 ns
     -
   * - Detector delay, 3.3 V (12 ns budget)
     - 16.99 ns
     - 16.67 ns
     - 16.12 ns
     -
   * - Junction time, 5.0 / 3.3 V pulse (1.5 ns)
     - 0.14 / 0 ns
     - 0.16 / 0 ns
     - 0.32 / 0.33 ns
     - at most 0.16 / 0.05 ns and 0.36 / 0.36 ns
   * - Turn-off current, 5.0 / 3.3 V pulse
     - -8.8 / -4.4 mA
     - -7.8 / -3.7 mA
     - -8.2 / -4.5 mA
     - -9.8 to -8.0 / -5.0 to -3.9 mA and -7.6 to -6.2 / -3.9 to -2.9 mA
   * - Peak current
     - 98.9 mA
     - 100.0 mA
     - 106.6 mA
     - at most 101.2 mA and 111.2 mA

The trim search ended at the mid code or one above it, with trips of -1.65
to +0.54 mV, and the output comparators' hysteresis lay between 3.69 and
4.59 mV. The detector delays still miss the design plan's budgets and stand
in signoff/pending. The turn-off currents that those budgets protect are
met at every corner.

