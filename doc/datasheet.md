# HEBO dual-output PFM boost converter

## 1. Design

HEBO is a single-inductor dual-output boost converter macro for a SKY130
sensor chip. From a 1.62 V to 1.98 V rail it makes 3.3 V for the sensor's
analog front end and 5.0 V for its bias, each at 100 uA to 1 mA. It runs
in discontinuous conduction with pulse-frequency modulation. Each pulse
charges a 4.7 uH inductor through the low-side switch MN until a sense-FET
comparator sees about 100 mA, then releases the energy through one
high-side PMOS (MP5 or MP3) into the output that has sagged. A trimmed
zero-current detector (ZCD) for each output ends the release as the switch
node falls to that output, so no reverse current flows. Two hysteretic
comparators on resistive dividers against the bench reference steer the
pulses, and alternate between the outputs when both sag.

```
 vin ──[L 4.7u]──┬── sw ──────────────┬─[MP5]── out5v0 ─┬─ 2.2u ─ load
                 │                    └─[MP3]── out3v3 ─┼─ 2.2u ─ load
               [MN]──pgnd   vmax3 = max(sw, out3v3) ──┘ (MP3 well and off level)
                 │                                      │
  hebo_isense ◄──┘ sense FET      hebo_divider ◄────────┘  fb3v3, fb5v0
       │ ipk                          │
       ▼                              ▼
  hebo_ctrl ◄──── sag3v3, sag5v0 ── hebo_vcomp x2 ◄── vref
   │  lson, rel3v3/rel5v0, zen, isen
   ▼
  hebo_driver (non-overlap, level shifters) ──► gn, gp5v0, gp3v3
  hebo_zcd (2 comparators, 2 trim DACs, 2 latches) ──► off3v3, off5v0
  hebo_trim (SystemVerilog, clk) ──► trim codes, cal, ready
  hebo_bias (self-biased, pd) ──► bias currents
```

The VIN domain (1.8 V devices) holds the bias, the output comparators, the
current-sense comparator, the sequencer and the trim logic. The VH domain
runs from out5v0 and holds the detectors, their latches, the gate drivers
and the power switches in g5v0d10v5 devices. MP3's well and off level come
from vmax3, the higher of sw and out3v3. The detector core (hebo_zcd) is
drawn and extracted (section 9). Every other block is a schematic.

Every figure in this datasheet names the run that made it and whether it
comes from the model, the schematics or the extracted layout. "CI run"
means `bash .ci/run` on a clean clone of the named commit. In those runs
the detector core is its extracted layout (capacitance) and the other
blocks are schematics.

## 2. Pins

The macro has the pins below. Digital inputs are at the VIN level.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | input rail and VIN-domain supply |
| vss | ground | 0 V | analog ground |
| pgnd | ground | 0 V | power ground of MN |
| sw | inout | -0.7 to 5.7 V | switch node, to the inductor |
| out3v3 | output | 3.3 V | 3.3 V output, to 2.2 uF |
| out5v0 | output | 5.0 V | 5.0 V output, to 2.2 uF, and the VH supply |
| vref | input | 1.20 V | reference from the chip |
| clk | input | VIN | 1 MHz clock for the trim search |
| pd | input | VIN | power-down, high asleep; its fall starts a wake-up |
| ready | output | VIN | trim done and switching enabled |

## 3. Operating conditions

The macro is specified over the conditions below. The passives are those of
the testbenches.

| Condition | Value |
|---|---|
| Input voltage | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Process corners | tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 85 C) |
| Load on each output | 100 uA to 1 mA |
| Inductor | 4.7 uH, 0.2 ohm DCR, Q = 40 at 1 MHz, 2 pF |
| Output capacitors | 2.2 uF, 10 mohm ESR, 0.5 nH ESL |
| vref | 1.20 V through 1 kohm |
| clk | 1 MHz during the wake-up, 2 ns edges through 50 ohm |

## 4. Electrical characteristics

ELECTRICAL_TABLE

## 5. Wake-up and trim sequence

When pd falls, the bias starts within a microsecond (bias_startup row). The
clock gate of the trim logic opens, and a two-flop synchroniser releases
the logic's reset on a clock edge. The logic waits 16 clocks, raises cal
(each comparator's inputs shorted at its output, hysteresis off, the
half-step unit in), waits 4 clocks, and then runs the successive
approximation on both detectors at once, three clocks a bit through
two-flop synchronisers. It then clears cal and raises ready, and switching
starts. At 1 MHz, cal rises about 20 us and ready about 36 us after pd
falls (20.002 and 36.005 to 36.009 us in every regulation run of the CI
run, against 20.001 and 36.001 us for the RTL in Icarus).

The clock is needed only for this search. The macro's clock gate closes
once ready has risen and while pd is high, so a clock left running costs no
trim-logic power, and the host may stop it after ready. The codes hold
without a clock until the next wake-up.

WAKEUP_TEXT

## 6. Power-down

While pd is high the trim logic is held in reset with its clock gated off,
ready is low, and the bias, the comparators and the divider switches are
off. MN's gate is held at ground and the PMOS gates at their own rails by
drivers that stay powered from the outputs. A pd that rises during a pulse
takes effect once the pulse has ended, so ready never falls in the middle of
a pulse.

The pd_pulse bench (by hand at tt on commit fa51465, whole circuit with the
drawn core extracted and the trim RTL) raises pd inside a pulse and wakes
the macro again. With pd raised 102 ns into a charge, the pulse ran to its
detector's end (-7.5 mA) 502 ns after pd and peaked at 101.5 mA. With pd
raised 27 ns into a release, the release ended on its detector 297 ns
after pd. In both runs every gate was then held at its rail, ready rose
again 33.2 to 33.4 us after pd fell, and no later peak exceeded 101.7 mA.
ss and ff were not run.

The power-down current (powerdown_current row, section 4) is read with the
outputs held at 3.3 V and 5.0 V by sources, the loads off and clk running
at 1 MHz, with the trim logic as synthesized kit cells.

## 7. Cold start

After a long sleep under load out5v0 sits a junction drop below vin,
held there through the inductor and MP5's drain junction, and out3v3 is
discharged. MN's gate chain runs from a rail that follows vin while
out5v0 is low, so charges end on the peak detector. A release into an
output below vin never reaches zero current, so hebo_cold raises cold while
out3v3 is below vin + 0.6 V (0.56 to 0.68 V over the corners and supply),
and while cold is high the sequencer changes three things:

- out5v0's request starts a 3.3 V pulse, and out3v3's own request starts
  nothing, so that every pulse charges out3v3 and none charges out5v0 past
  its regulation.
- About 30 ns into that release the current is handed to out5v0 through
  MP5, where the 5.0 V detector or its 300 ns timeout ends it. Until
  out5v0 passes about 3 V these are diode-mode releases, mostly through
  MP5's drain junction, whose current is shared with the substrate.
- After each pulse the next charge waits about 3 us (3.2 us at tt, 3.5 us
  at ss, 2.6 us at ff), because the current left after a release into a
  low out5v0 decays only through that junction.

In regulation cold is low and none of this acts. The quiescent current
includes the detector's 0.2 to 0.6 uA.

The coldstart_pulses bench (run by hand, whole circuit with the drawn core
extracted, a stand-in for the trim logic that raises ready 5 us after pd
falls, 1 mA loads, out5v0 at vin - 0.6 V and out3v3 at 0 V) shows the
first pulses at each corner. The table gives its figures.

| Figure (commit 553501c) | tt | ss | ff |
|---|---|---|---|
| Pulses in the run / 3.3 V releases handed to out5v0 | 5 / 5 | 5 / 4 | 6 / 6 |
| Inductor current when the first charge starts | 81.5 mA | 17.4 mA | 122.9 mA |
| Highest inductor current (120 mA allowed) | 103.7 mA | 95.3 mA | 140.0 mA |
| Highest current at a later charge start | 15.5 mA | 0.1 mA | 87.1 mA |
| out5v0 from / to | 1.20 / 1.26 V | 1.02 / 1.13 V | 1.38 / 1.46 V |
| out3v3 from / to | 0.25 / 0.38 V | 0.09 / 0.19 V | 0.38 / 0.64 V |

At ss the fifth pulse's 3.3 V release was cut by the end of the run. The
current that flows before the first charge is not the cold-start path's.
With out5v0 a junction below vin the out5v0 domain of the driver holds no
state, MP3's gate is not held off, and current flows from vin through the
inductor and MP3 into the discharged out3v3 (out3v3 had risen to 0.25 V at
tt by the first charge). At ff that current plus the first charge reaches
140 mA. The same lack of hold lets the high-side gates drift on between
cold pulses at ss. This is open (section 11).

The model carries the same path (section 8). It shows that the path is
safe but slow: with 1 mA loads, 10 ms after pd falls out5v0 has reached
2.88 V and out3v3 2.00 V, and with 100 uA loads out5v0 regulates after
3.8 ms while out3v3 stalls at 1.88 V, where the charge of the 30 ns
hand-offs equals its load (model bench figures of commit MODELCOMMIT at
tt). The cold start to regulation therefore misses the specification's
stretch row of 1 ms on the model, and the row has no figure (section 11).

## 8. Converter model

model/hebo_model.sv is a real-number SystemVerilog model of the converter
that runs in Icarus. It integrates each pulse's charge and release from
vin, the inductor and the peak current with the switch and winding
resistances and the core loss, charges the switch node from the inductor,
ends each release at the detector's trip plus its delay (or at a timeout),
and books the substrate charge, the gate and control energy of each pulse,
the idle currents and the dividers. The output comparators act with their
thresholds, hysteresis and delay, and the sequencer alternates between
sagged outputs with its off-time. It also carries the cold-start path of
section 7.

The model bench (command bench "model") simulates, at its corner, three
block decks in benches/model/ and the output comparator's bench, with the
cells that the sign-off hands over, and takes every model figure from them.

| Figure | Block deck |
|---|---|
| MN, MP5 and MP3 on-resistance, peak current, detector and turn-off delay, gate and control energy a pulse, substrate charge a pulse | pulse_energy: one 5.0 V and one 3.3 V pulse of the power stage, driver, sense, sequencer and drawn core |
| switch node capacitance, MP5 junction drop and the share of its current that reaches out5v0 | power_stage: hebo_power at rest and with 50 mA into a low out5v0 |
| idle currents of vin and the outputs, divider ratios | idle_current: bias, both output comparators and the dividers |
| comparator thresholds and delay | vcomp |

At tt it also runs the transistor regulation bench with 1 mA on both
outputs and compares the efficiencies (model_agreement). Both are read over
a window that begins and ends with the inductor at rest.

MODEL_TABLE

## 9. Drawn core

The detector core hebo_zcd holds the two comparators, their 4-bit trim
DACs, the two release latches and the level shifters of their enables and
cal input. layout/ draws it with short Magic scripts from kit devices: the
comparators' input pairs in common centroid, each DAC's units in one row
between dummies, and a grounded guard ring around each detector. Every pin
is labelled on metal in the top cell (`make layout`, image below). The
script writes into build/, and no GDS is kept in the repository.

signoff/hebo_zcd.toml checks the core. In the CI run the sign-off's DRC
(the kit's KLayout deck and Magic's full rules) found no error in the core
or its three leaf cells, LVS matched all four cells, and the planted
missing DAC unit failed LVS as it must. The core's area is 80,422 um2.
Every bench of signoff/hebo.toml simulates the core from its extracted
layout with its capacitances.

![Drawn detector core](zcd_core_layout.png)

Extraction slowed the comparators, as the wiring of their second and third
stages added capacitance. With those stages moved next to their trunks and
their tails at 20 and 40 uA, the extracted detectors' delays (zcd_delay
bench by hand on commit d25fff0) are 19.6 ns (5.0 V) and 23.2 ns (3.3 V)
at ff and 21.5 and 25.9 ns at ss. That misses the design plan's budget of
8 and 12 ns, but the turn-off currents that the budget protects are met at
every corner (section 4).

## 10. Trim logic

The trim search (rtl/hebo_trim.sv behind a kit clock gate in
rtl/hebo_trim_top.sv) is checked in Icarus against a real-number model of
each detector (model/hebo_detector.sv). During cal the model's comparator
is high when its offset plus (code - 8) steps is positive, and after cal
the residual is the offset plus (code - 7.5) steps, so a correct search
ends on the rounded code. The self-checking testbench (tests/logic/) runs
the searches listed below, and the reset test samples every output after
each pd edge on the RTL and on the gate-level netlist of `make synth`.
`make logic` runs both, and so does the trim_logic bench.

| Case | Searches |
|---|---|
| Offsets a quarter step either side of every code boundary, both detectors at once with different offsets and steps of 3.5 and 4.5 mV | 30 |
| Offsets beyond the range at both ends | 6 |
| pd released at ten phases of clk, from 4 ns before to 4 ns after an edge | 10 |
| pd raised at twelve points of a search, each followed by a new wake-up | 24 |

Each case also checks the clock of cal and ready, and that the clock gate
passes no edge to the trim flops while pd is high or after ready.

The logic is also placed and routed by the kit's stock OpenROAD flow on
sky130hd (`make flow`, flow/). It is timed on the final database with its
extracted parasitics at the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty,
one corner a session, with a 5 % derate early and late. pd and the
comparator inputs have no clock and are bounded at 20 ns, as are the
outputs, with no hold check on either.

LOGIC_TABLE

## 11. Not met

The items below are not met or not built. Each stands in signoff/pending
with its best figure, except the stretch row, which gates nothing.

NOTMET_LIST

## 12. Plots

The plots are made by tools/plots.py (`make plots`) from the runs named
under each of them.

![Efficiency and output error against load](plots/efficiency_error.png)

![Detector trip points after trim](plots/trip_histogram.png)

![Wake-up](plots/wakeup.png)

![Model cold start and load steps](plots/model_coldstart_loadstep.png)
