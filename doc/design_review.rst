==================================
HEBO design review of the plan
==================================

1. Method
=========

The plan was read against the specification by reviews that worked concrete
cases through it (headroom, range, stability and start-up at the worst corner,
the logic's sequences and the CPU time of the longest run). Nothing was
simulated in the reviews. Each finding that held was fixed in the plan, and no
limit of the specification was eased. The column "covered by" names the bench,
row or test that exercises the case in this project, or the open item of
signoff/pending that will carry it where that part is not built yet.

2. First review
===============

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A plain 4-bit successive approximation truncates, so a quarter of
       mismatch samples end more than 3 mV from zero.
     - serious
     - A half-step DAC unit is switched in while cal is high, so the search
       rounds. Step 3.5-4.5 mV, range at least +-26 mV.
     - Rows zcd_trip_3v3 and zcd_trip_5v0 (bench zcd_trim, 10 samples at
       tt, ss, ff). The step grows to about 5 mV at ff and the rounding
       leans to the negative side. With the drawn core extracted the rows
       missed at ff by up to 0.3 mV until the comparator's stage wiring was
       shortened. Since then the 10 ff samples lie within -2.99 to +2.77 mV
       (zcd_trim by hand on commit 5ac20b2), on new mismatch draws and with
       the rounding unchanged (doc/failures/zcd_trim_rounding_ff.rst). Row logic_bench (bench trim_logic) runs the
       search against a detector model at offsets a quarter step either
       side of every code boundary, with steps of 3.5 and 4.5 mV, and
       checks each code against the rounded one.
   * - 2
     - At 100 uA the hysteresis band takes up to 730 us to droop through, so
       a 300 us window can hold no 5.0 V turn-off.
     - serious
     - The regulation window holds at least two burst cycles of each output
       (1.1 ms where an output carries 100 uA). The measurement fails on
       fewer than two turn-offs or no whole burst cycle.
     - Unit tests of measure/turnoff.py and measure/benches.py; rows
       vout_regulation, turnoff_current_3v3 and turnoff_current_5v0 at the
       100 uA points. As built, the bench holds each output just above its
       lower threshold until just before ready, so that one whole burst of
       each output falls inside a 94 us window at 100 uA (24 us at 1 mA),
       and the measurement fails unless both outputs are at rest at ready
       and each has a burst that starts and ends in the window.
   * - 3
     - CI time was undercounted, and an undamped 0.5 nH package rings at
       1 GHz after every edge.
     - serious
     - 5 ohm across every package and ESL inductance in the long benches,
       the single-pulse bench undamped, CPU time printed by every bench.
     - cpu_s of every bench; CI wall time recorded with each landing.
   * - 4
     - The bench clock keeps running in power-down, and the clock pins of
       the trim flops alone draw 0.6-0.7 uA at ff and 85 C.
     - serious
     - The trim logic sits behind a kit clock gate closed by pd.
     - Row powerdown_current, with clk running at 1 MHz and the trim logic
       as kit transistor cells. Row logic_bench counts every gated clock
       edge and trim flop change while pd is high or after ready.
   * - 5
     - The model's cold start began normal pulses into a discharged 3.3 V
       output, whose release never reaches zero current.
     - serious
     - Shortened 3.3 V releases handed to the 5.0 V output until out3v3 is
       above vin + 0.6 V, and a model test bounding the release current.
     - Model test tests/test_model.py (no cold-start current above 1.2
       times the peak, out5v0 below 5.5 V) and the cold-start figures of
       the model bench. The model showed that the rule as planned
       overcharges out5v0 and then stalls out3v3
       (doc/failures/model_coldstart_handoff.rst). As built, out5v0's
       request starts the hand-off pulses while out3v3 is low, each
       handed on after about 30 ns, and the model's current stays below
       112 mA. out3v3 does not reach regulation at any corner, and the
       stretch row coldstart_model has no figure (datasheet, section 11).
   * - 6
     - The vmax3 pair conducts only |Vtp| past the crossing, while MP3's
       drain junction opens first and injects into the substrate.
     - moderate
     - A sw-to-well device that conducts before the junction, and the
       kit's pnp_05v5 in the power-stage benches.
     - Single-pulse bench (sw_minus_vmax3_v, mp3_junction_nc), a make
       target.
   * - 7
     - The ZCD delay was set at a ramp it never sees.
     - moderate
     - Delay at most 8 ns at 1.0 mV/ns (5.0 V) and 12 ns at 0.5 mV/ns
       (3.3 V).
     - Bench zcd_delay (make crossings, with the budgets as rows of the
       crossing configuration); rows turnoff_current_3v3 and
       turnoff_current_5v0. The drawn core, extracted, misses the budget
       (19.8 to 25.9 ns in make crossings on commit 553501c, 13.9 to
       17.0 ns in zcd_delay by hand on commit 5ac20b2 at slow_cold and
       fast_hot_low, doc/failures/zcd_core_extracted_delay.rst) while the
       turn-off rows hold; listed as hebo_crossings:spec:zcd_delay_5v0 and _3v3 in
       signoff/pending.
   * - 8
     - One 1 us release timeout lets a missed 5.0 V detection pull 2.4 % of
       a burst back out of out5v0.
     - moderate
     - Timeouts of 300 ns (5.0 V) and 700 ns (3.3 V).
     - timeouts printed by the regulation bench.
   * - 9
     - With a fast comparator, sw passes the output before an edge-armed
       latch is set, so the release runs to the timeout.
     - moderate
     - The latch arms on the comparator's level while set, and the dead
       time ends as MN's gate falls below threshold.
     - timeouts printed by the regulation bench at every corner.
   * - 10
     - Dead-time current of a 3.3 V pulse flows into out5v0 through MP5's
       junction.
     - moderate
     - The short adaptive dead time keeps it under 0.15 nC a pulse.
     - Single-pulse bench (q_out5v0_during_3v3_nc).
   * - 11
     - pd's fall releases the trim reset asynchronously to clk.
     - moderate
     - Two-flop reset synchroniser.
     - Row logic_bench: pd released at ten clock phases, six of them
       within 4 ns of a rising edge, and raised at twelve points of the
       search. Row logic_reset: no output unknown after pd rises or falls,
       on the RTL and the gate-level netlist.
   * - 12
     - The regulation budget left out a pulse step and the output
       comparator's delay.
     - moderate
     - Hysteresis 3-5 mV and delay at most 0.5 us at 4 mV/us, for a budget
       of 2.45 %.
     - Row vout_regulation; bench vcomp (a make target).
   * - 13
     - The worst switch resistance is at ff and 85 C, not at ss.
     - minor
     - Text corrected.
     - Row efficiency at every corner.
   * - 14
     - Wake-up loads sized at the target draw only 0.95 mA when sagged.
     - minor
     - Loads sized for 1 mA at the sagged voltage.
     - Row wakeup_time.
   * - 15
     - The cal wording read as tying both comparator inputs to sw.
     - minor
     - A third switch feeds the sw-side input from the output in cal.
     - Bench zcd_trim.

3. Review of the first circuit
==============================

The first circuit on transistors was read as a design review would read it,
with short runs of the single-pulse circuit on the whole-circuit board and of
one failing mismatch sample. The table below lists what it found. Figures are
from the schematic, from runs of the benches named in the last column through
signoff sim.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The dead time ended when MN's gate fell below about 1 V, but MN gives
       up its current on its Miller plateau near 1.35 V and sw slews in
       0.3 ns, so sw overshot out5v0 by 1.9 V before a high-side switch
       turned on.
     - serious
     - The dead time ends on sw itself: a thick-oxide detector of sw, armed
       by the end of the charge, takes the place of the gate-low signal.
       The release NANDs take a fast copy of the level-shifted lson.
     - Bench single_pulse prints the junction conduction time and the peak
       of sw over the chosen output, and the regulation bench prints both
       for its worst release. The junction time counts the forward current,
       the collector current less the well's charge current, which the
       kit's model also sends to the collector and which the first count
       took for conduction (doc/failures/power_junction_3v3_fast.rst). On
       commit 324c0b1 the junction conducts for 0.24 / 0.25 ns at tt,
       0.14 / 0 ns at ss and 0.35 / 0.33 ns at ff (5.0 V / 3.3 V pulse,
       single_pulse by hand and in make crossings), against 1.5 ns, with sw
       0.85 to 0.95 V above out5v0. The regulation run at tt with 1 mA
       loads gave 0.26 ns at most over its releases.
   * - 17
     - The whole-circuit board had no junction PNP, and the single-pulse
       bench counted the drain junction twice.
     - serious
     - MP3's and MP5's drain junctions are the kit's pnp_05v5 inside
       hebo_power (40 and 55 units), with the MOSFET drain areas at zero,
       so every bench carries them once.
     - Bench single_pulse prints the substrate charge a pulse (0.07 to
       3.2 pC over the corners). Efficiency counts it as lost because it
       returns through vss.
   * - 18
     - A 100 ns maximum step put the peak comparator and the sw edge inside
       one step, which gave the 121 mA first peak and the cut releases.
     - serious
     - A bench-side pacer (benches/include/pacer.spice) holds every step
       inside a pulse at 0.5 ns. The whole-circuit benches count charges
       started with no output sagged and charges repeated inside a pulse.
     - Figures spurious_charges and repeated_charges of the regulation and
       wake-up benches. Up to 5 charges a run had started ahead of their
       sag signal: a retried step starts from the rejected solution, and a
       rejected 100 ns idle step set the sequencer's latches
       (doc/failures/ctrl_start_latch_rejected_step.rst). A 50 ns filter on
       the start request in hebo_ctrl and a 20 ns idle step in the benches
       removed them: 0 spurious and 0 repeated charges in each hand run of
       the regulation bench (tt, ss and ff, six load points) and of the
       wake-up bench (tt, ss, ff), signoff sim, schematic. make step-check
       compares the first ten pulses with a fixed 0.1 ns step: on the
       circuit with the filter and the schematic core the order of the
       outputs differed, and on commit f5eb5a6 with the drawn core it
       passed, with the same sequence, peaks within 0.10 mA and turn-off
       currents within 0.15 mA (doc/step_check.rst).
   * - 19
     - ngspice forces trtol to 1 with any XSPICE device, so d_cosim
       delivered clock edges again and cal rose at 12 us.
     - serious
     - set xtrtol=7 for every run (signoff/hebo.toml). The input bridges
       have a single threshold, since a step inside a two-threshold band
       gave an unknown clock that Icarus counted as a second edge.
     - The regulation, wake-up and zcd_trim benches print t_cal_us and
       t_ready_us. tests/test_trim_sequence.py gives the RTL's times in
       Icarus for the same clock and pd (20.001 / 36.001 us for the
       regulation bench, which printed 20.002 / 36.002 us at tt).
   * - 20
     - A new charge started as soon as a release ended, on top of any
       current left, and the peaks ratcheted up.
     - serious
     - A 100 ns off-time timer in hebo_ctrl holds the next start until the
       ring of sw has died down. The charge-over latch is now cleared by
       the next start, so a short end of release can no longer restart the
       charge inside the pulse.
     - The regulation bench prints ipk_min_ma and ipk_max_ma: 101.2 to
       106.1 mA over the six load points it measures at tt, ss and ff.
   * - 21
     - The trip measurement took a chatter edge at the re-arm threshold for
       the trip point.
     - serious
     - The ramps start 100 mV above the output after the comparator has
       been high for 1 us, and a run with the comparator low at a ramp
       start fails.
     - Bench zcd_trim prints the edges in every ramp (one) and each
       sample's hysteresis; tests/test_zcd_ramps.py.
   * - 22
     - The whole-circuit decks spent 2 s a microsecond idle and 25 s a
       pulse.
     - serious
     - KLU with current-output bridges, abstol 1e-10, vntol 1e-5,
       chgtol 1e-13, xtrtol 7, trapezoidal integration with xmu 0.4,
       a clock that stops after ready, and outputs held until ready in the
       regulation bench.
     - cpu_s of every bench. The CI runs of commits 07b49eb, d041e38 and
       1f0a1cb, with the same circuit and figures, took 128, 171 and 125.5
       CPU-minutes and 38 min 32 s, 47 min 19 s and 33 min 42 s on 8 cores,
       against the design plan's 200 CPU-minutes and 45 minutes. Each holds
       the model bench at three corners, with one transistor regulation run
       at tt, and the planted MP3 well fault, which reruns the model bench
       (the faults check took 896, 1266 and 893 s). The six regulation runs
       with one output at 100 uA and the other at 1 mA took 422 to 572 s in
       the run of d041e38, three of them over the 8 CPU-minutes aimed at
       (signoff/pending), and 325 to 461 s in the run of 1f0a1cb, as their
       window must hold the light output's whole burst while the heavy one
       pulses 14 to 20 times. Alone by hand on 07b49eb the three slowest
       took 396 to 461 s. The wake-up run stops after 10,000 time points in
       CI.
   * - 23
     - The detector's hysteresis switch kicked charge against its own flip
       and chattered at the re-arm threshold.
     - moderate
     - The hysteresis current is steered between the two branches, with
       matched dummies on both.
     - Bench zcd_trim (edges and hysteresis of 30 samples). The drawn
       core chattered again once its hysteresis net hr ran beside the
       second stage's ds (9.7 fF); the layout now keeps them apart
       (doc/failures/zcd_core_extracted_delay.rst).
   * - 24
     - out3v3 rose during 5.0 V bursts while sw overshot past MP3's
       lagging gate.
     - moderate
     - Follows from 16.
     - Bench single_pulse prints the charge into out3v3 during a 5.0 V
       pulse: 8.5 pC (tt), 9.1 pC (ss), 8.5 pC (ff), against 0.15 nC.
   * - 25
     - The trim image was found by a path relative to the run folder.
     - moderate
     - The deck names it from $ROOT.
     - All runs of this work used --out folders of other depths.
   * - 26
     - The leaf schematics were written by a script from SPICE entries.
     - rule
     - The script and the entries are gone and the .sch files are the
       sources.
     - make netlists builds every netlist from the schematics alone.

4. Cases of power-down and start-up
===================================

A further reading of the plan and the specification found the cases below.
They are worked through on transistors where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - pd rising in the middle of a pulse forces the switches off with up to
       100 mA in the inductor, which then flows through MP5's junction
       (mostly into the substrate). The sequencer is not reset, so when pd
       falls MN can be left on with unpowered bias and sensing.
     - serious
     - pd blocks new pulses, the pulse in progress finishes, and only then
       are the analog blocks and the trim logic powered down (pdi = pd and
       idle in hebo_ctrl). The sequencer stays idle until ready.
     - Bench pd_pulse by hand at tt on commit fa51465 (drawn core
       extracted, trim RTL, the regulation bench's solver settings, current
       read in the winding). With pd raised 102 ns into a charge the pulse
       ran to its detector's end (-7.5 mA) 502 ns after pd, its peak was
       101.5 mA, the gates were held at their rails, and after the next
       wake-up the peaks were at most 101.7 mA. With pd raised 27 ns into
       the release, the release ran to its detector's end (-7.5 mA) 297 ns
       after pd, and after the next wake-up the peaks were at most
       101.5 mA. Only tt was run.
   * - 28
     - After a long sleep with load, out5v0 decays to about vin - 0.6 V. The
       MN driver, supplied from out5v0, then gives MN about 1.2 V of gate
       drive, the peak current is never reached, and without a charge
       timeout no release follows.
     - serious
     - hebo_driver feeds MN's whole gate chain, gnb included, from a rail
       that follows vin while out5v0 is low, and hebo_ctrl ends a charge
       after about 1 us when the peak is not seen. hebo_cold flags out3v3
       below vin + 0.6 V. While it does and out5v0 still asks for charge,
       out5v0's request starts a 3.3 V pulse (out3v3's starts none),
       hebo_ctrl hands each such release to out5v0 after about 30 ns, and every
       cold pulse holds the next charge about 3 us, until the current left
       in the inductor has decayed through MP5's junction.
     - Bench coldstart_pulses by hand on commit ee38406 (out5v0 at
       vin - 0.6 V, out3v3 at 0 V, 1 mA loads). MN's gate reaches vin and
       every cold 3.3 V release is handed to out5v0. The highest current is
       92.7 mA at tt, 85.7 mA at ss and 106.1 mA at ff, against 120 mA, and
       every charge starts below 0.8 mA. On commit 553501c it was 140.0 mA
       at ff, because MNup pulled MP3's gate down to the discharged out3v3
       and 123 mA flowed from vin into out3v3 before the first charge. A
       series PMOS now cuts MNup while out3v3 is below vin, and holders
       from vin keep MP3 and MP5 off between cold pulses
       (doc/failures/driver_cold_gate_drift.rst).
   * - 29
     - A signed sum of supply currents in power-down lets high-side leakage
       that leaves the held outputs and returns into vin cancel against the
       rest of the quiescent draw.
     - moderate
     - ipd_ua is the sum of the currents drawn from each source, a current
       returned to a source counting as zero, and all three are printed.
     - measure/supply.py and its test with one negative current; row
       powerdown_current.
