# HEBO dual-output PFM boost converter

## 1. Design

HEBO is a single-inductor dual-output boost converter macro for a SKY130
sensor chip. From a 1.62 V to 1.98 V rail it makes 3.3 V for the sensor's
analog front end and 5.0 V for its bias, each at 100 uA to 1 mA. On the
converter model it does not start from discharged outputs (section 7).
Its figures hold from outputs near regulation, as after a wake-up. It runs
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
| pd | input | VIN | power-down, high asleep. It must be high while vin rises, and its fall starts a wake-up |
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

The table gives each row of the specification at each corner it runs, from
the CI run of commit 07b49eb: the detector core is its extracted layout
and the other blocks are schematics. Output error is read through a
20 MHz bandwidth limit. Efficiency is read over a window that begins and
ends with the inductor at rest.

| Parameter | Condition | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Output error | 1 mA / 1 mA | 3 % | 0.68 % | 0.60 % | 0.56 % |
| Output error | 100 uA / 100 uA | 3 % | 0.51 % | 0.47 % | 0.59 % |
| Output error | 1 mA on out3v3, 100 uA on out5v0 | 3 % | 0.68 % | 0.62 % | 0.57 % |
| Output error | 100 uA on out3v3, 1 mA on out5v0 | 3 % | 0.51 % | 0.47 % | 0.62 % |
| Efficiency | 1 mA / 1 mA | 70 % (80 % stretch at tt) | 88.7 % | 88.8 % | 88.6 % |
| Efficiency, other load points | no row | | 87.9 to 89.2 % | 88.0 to 89.3 % | 88.0 to 89.0 % |
| Turn-off current, 3.3 V | all four load points | +-20 mA | -7.3 to -7.0 mA | -6.9 to -6.1 mA | -5.9 to -5.7 mA |
| Turn-off current, 5.0 V | all four load points | +-20 mA | -11.7 to -10.4 mA | -11.7 to -9.7 mA | -10.0 to -9.1 mA |
| Peak current | all four load points | 100 mA +-20 % (design plan) | 101.2 to 101.6 mA | 101.2 to 101.9 mA | 105.6 to 106.2 mA |
| Junction conduction a release | all four load points, worst release | 1.5 ns (design review) | 0.27 ns | 0.16 ns | 0.34 ns |
| sw over out5v0 in a release | all four load points, worst release | printed | 0.92 V | 0.97 V | 0.86 V |
| Wake-up to 3 % | outputs 5 % low, 1 mA loads | 200 us | 79.5 us (by hand) | 86.5 us (by hand) | 71.8 us (by hand) |
| Quiescent current | dividers included, no pulse | 40 uA | 7.00 uA | | |
| Power-down current | vin + out3v3 + out5v0, clk running | 2 uA | | | 0.91 uA |
| Bias start-up | pd falling to 90 % | 10 us | 0.26 us | 0.39 us | 0.20 us |
| 3.3 V detector trip after trim | 10 mismatch samples | +-3 mV | -2.04 to 1.35 mV | -1.67 to 0.83 mV | -2.99 to 2.77 mV |
| 5.0 V detector trip after trim | 10 mismatch samples | +-3 mV | -2.05 to 1.57 mV | -1.07 to 0.46 mV | -2.63 to 2.17 mV |
| 3.3 V detector offset before trim | 10 samples | printed | -2.3 to 11.9 mV | -4.2 to 10.7 mV | -0.2 to 13.0 mV |
| 5.0 V detector offset before trim | 10 samples | printed | 0.4 to 13.4 mV | -1.4 to 11.3 mV | 2.4 to 15.4 mV |
| Detector hysteresis 3.3 V / 5.0 V | 10 samples | printed | 11.7 to 13.7 / 10.5 to 12.7 mV | 8.8 to 10.7 / 7.1 to 8.7 mV | 14.5 to 17.1 / 12.9 to 15.3 mV |
| Model agreement | efficiency, model less transistors, 1 mA / 1 mA | +-3 points | -0.18 points | | |

The wake-up figures come from hand runs (section 5), because CI stops each
wake-up after 10,000 time points. No regulation run counted a charge
started with no output sagged, a charge repeated inside a pulse, or a
release ended by its timeout.

## 5. Wake-up and trim sequence

When pd falls, the bias starts within a microsecond (bias_startup row). The
clock gate of the trim logic opens, and a two-flop synchroniser releases
the logic's reset on a clock edge. The logic waits 16 clocks, raises cal
(each comparator's inputs shorted at its output, hysteresis off, the
half-step unit in), waits 4 clocks, and then runs the successive
approximation on both detectors at once, three clocks a bit through
two-flop synchronisers. It then clears cal and raises ready, and switching
starts. At 1 MHz, cal rises about 18 us and ready about 34 us after pd
falls. In every regulation run of the CI run, with pd falling at 2 us, cal
rose at 20.002 to 20.003 us and ready at 36.005 to 36.009 us, against 20.001 and
36.001 us for the RTL alone in Icarus with the same clock and pd.

The clock is needed only for this search. The macro's clock gate closes
once ready has risen and while pd is high, so a clock left running costs no
trim-logic power, and the host may stop it after ready. The codes hold
without a clock until the next wake-up.

With both outputs sagged 5 % and 1 mA loads, pd falling at 5 us, both
outputs are back within 3 % after the times below (wakeup_time row,
200 us allowed). A whole wake-up costs 26 to 34 CPU-minutes, so CI stops
each run after 10,000 time points and the row stays open there. The figures
come from `make wakeup-hand` on commit 07b49eb (drawn core extracted,
300,000 time points).

| Corner | Back within 3 % | Pulses | CPU time |
|---|---|---|---|
| tt | 79.5 us | 92 | 29.7 min |
| ss | 86.5 us | 100 | 34.0 min |
| ff | 71.8 us | 77 | 26.3 min |

No run counted a charge started with no output sagged or a charge repeated
inside a pulse, and the peaks lay between 100.8 and 105.8 mA. cal rose at
23.0 us and ready at 39.0 us in these runs, 18 and 34 us after pd fell.

## 6. Power-down

While pd is high the trim logic is held in reset with its clock gated off,
ready is low, and the bias, the comparators and the divider switches are
off. MN's gate is held at ground and the PMOS gates at their own rails by
drivers that stay powered from the outputs. The trim logic has no power-on
reset and is reset by pd alone, so pd must be held high while vin rises
into its range. A pd that rises during a pulse takes effect once the pulse
has ended, so ready never falls in the middle of a pulse.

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
out3v3 is below vin + 0.6 V (0.56 to 0.68 V over the corners and supply, from a DC sweep of the schematic cell by hand on commit 89879ef whose deck was not kept),
and while cold is high the sequencer changes three things:

- out5v0's request starts a 3.3 V pulse, and out3v3's own request starts
  nothing, so that every pulse charges out3v3 and none charges out5v0 past
  its regulation.
- About 30 ns into that release the current is handed to out5v0 through
  MP5, where the 5.0 V detector or its 300 ns timeout ends it. Until
  out5v0 passes about 3 V these are diode-mode releases, mostly through
  MP5's drain junction, whose current is shared with the substrate.
- After each pulse the next charge waits about 3 us (3.2 us at tt, 3.5 us
  at ss, 2.6 us at ff in the cold-start bench by hand on commit 89879ef), because the current left after a release into a
  low out5v0 decays only through that junction.

In regulation cold is low and none of this acts. The quiescent current
includes the detector's 0.2 to 0.6 uA (same DC sweep). The CI run of 07b49eb
measured 7.00 uA in all at tt, against 6.64 uA before the detector (CI run
of 7bf4bc4).

The coldstart_pulses bench (run by hand, whole circuit with the drawn core
extracted, a stand-in for the trim logic that raises ready 5 us after pd
falls, 1 mA loads, out5v0 at vin - 0.6 V and out3v3 at 0 V) shows the
first pulses at each corner. The table gives its figures.

| Figure (commit ee38406) | tt | ss | ff |
|---|---|---|---|
| Pulses in the run / 3.3 V releases handed to out5v0 | 5 / 5 | 5 / 4 | 6 / 6 |
| Inductor current when the first charge starts | 0.07 mA | 0.03 mA | 0.78 mA |
| Highest inductor current (120 mA allowed) | 92.7 mA | 85.7 mA | 106.1 mA |
| Highest current at a later charge start | 0.05 mA | 0.11 mA | 0.51 mA |
| out5v0 from / to | 1.20 / 1.28 V | 1.02 / 1.04 V | 1.38 / 1.49 V |
| out3v3 from / to | 0.00 / 0.008 V | 0.00 / 0.0003 V | 0.00 / 0.011 V |

At ss the fifth pulse's 3.3 V release was cut by the end of the run.
With out5v0 a junction below vin the out5v0 domain of the driver holds no
state, so the driver keeps MP3 and MP5 off from vin while cold is high. A
series PMOS cuts MP3's turn-off device while out3v3 is below vin, because
that device would otherwise pull MP3's gate down to the discharged out3v3,
and holders from vin keep both gates high between cold pulses. Before them
(commit 553501c) 123 mA flowed from vin into out3v3 ahead of the first
charge at ff and the first pulse peaked at 140.0 mA. At ss the cold
releases now pass through the drain junctions alone. The detector of out3v3
below vin draws no current in regulation (quiescent bench by hand at tt on commit ee38406,
7.0047 uA against 7.0046 uA before).

The model carries the same path (section 8). On the model the path keeps
the current within its limit, but it does not bring out3v3 into regulation
at any corner. In the CI run of commit 07b49eb, 10 ms after pd falls with
1 mA loads, out3v3 has reached 2.00, 1.96 and 1.49 V and out5v0 2.88, 4.96
and 5.00 V at tt, ss and ff, with no inductor current above 119.8 mA and
out5v0 never above its regulation. A hand run of the model with the tt
block figures and 100 uA loads has out5v0 in regulation after 3.8 ms,
while out3v3 stalls at 1.88 V, where the charge of the 30 ns hand-offs
equals its load. The cold start to regulation therefore misses the
specification's stretch row of 1 ms on the model, and the row has no
figure (section 11).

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
cells that the sign-off hands over, and takes every model figure from
them. The table below lists what each deck gives.

| Figure | Block deck |
|---|---|
| MN, MP5 and MP3 on-resistance, peak current, detector and turn-off delay, gate and control energy a pulse, substrate charge a pulse | pulse_energy: one 5.0 V and one 3.3 V pulse of the power stage, driver, sense, sequencer and drawn core |
| switch node capacitance, MP5 junction drop and the share of its current that reaches out5v0 | power_stage: hebo_power at rest and with 50 mA into a low out5v0 |
| idle currents of vin and the outputs, divider ratios | idle_current: bias, both output comparators and the dividers |
| comparator thresholds and delay | vcomp |

A few figures are constants of the model rather than block results: the
board's passives, the release timeouts (300 and 700 ns), the 100 ns
off-time, the time from pd to ready (36 us), and the cold-start path's
threshold (vin + 0.6 V), hand-off (30 ns), wait (3.2 us, the tt value of
the cold-start bench) and diode-mode limit (3.0 V). These are the design's
values and are the same at every corner.

At tt it also runs the transistor regulation bench with 1 mA on both
outputs and compares the efficiencies (model_agreement). Both are read over
a window that begins and ends with the inductor at rest.

The table gives the block figures and the model's results at each corner,
from the CI run of commit 07b49eb. The block figures are those of the
schematic blocks with the drawn core extracted. Every figure on the model's
side is the model's.

| Figure | tt | ss | ff |
|---|---|---|---|
| MN / MP5 / MP3 on-resistance at 50 mA | 0.80 / 1.65 / 1.62 ohm | 0.68 / 1.41 / 1.40 ohm | 0.90 / 1.84 / 1.77 ohm |
| Peak current, 5.0 V pulse | 101.7 mA | 98.8 mA | 108.4 mA |
| Detector and turn-off delay from zero current, 5.0 V / 3.3 V | 8.1 / 10.2 ns | 9.1 / 12.4 ns | 8.0 / 9.6 ns |
| Gate and control energy from out5v0, 5.0 V pulse | 1.11 nJ | 1.10 nJ | 1.17 nJ |
| Switch node capacitance | 4.8 pF | 4.7 pF | 5.4 pF |
| MP5 junction at 50 mA: drop / share into out5v0 | 0.90 V / 23 % | 0.98 V / 33 % | 0.82 V / 23 % |
| Model efficiency, 1 mA / 1 mA, 1 ms window | 88.5 % | 88.1 % | 88.8 % |
| Transistor efficiency, same loads | 88.7 % | | |
| efficiency_delta_pts (model_agreement, +-3) | -0.18 | | |
| Model turn-off current 3.3 V / 5.0 V | -3.4 / -5.7 mA | -4.6 / -6.8 mA | -2.8 / -5.2 mA |
| Largest output error in 1 ms load steps, 3.3 V / 5.0 V | 0.49 / 0.42 % | 0.53 / 0.38 % | 0.36 / 0.11 % |
| Cold start, 1 mA loads, 10 ms: out3v3 / out5v0 reached | 2.00 / 2.88 V | 1.96 / 4.96 V | 1.49 / 5.00 V |
| Cold start, largest inductor current | 112.0 mA | 108.2 mA | 119.8 mA |

The load steps take each output in turn from 100 uA to 1 mA and back,
each level held for 1 ms, with the other output at 1 mA. No release ended
by its timeout in them. The model's turn-off currents are 1.5 to 6 mA less
negative than those of the transistor regulation runs (section 4). Its
detector delay is read from one pulse of the pulse_energy deck, and the
cause of the difference has not been examined. The cold start reaches regulation at no
corner within 10 ms, so the stretch row coldstart_model has no figure
(section 7).

The planted fault in a circuit ties MP3's n-well to out3v3 instead of
vmax3 (tests/faults/mp3_well_on_output.patch). Every 5.0 V pulse then
drives MP3's drain junction, the transistor efficiency falls far from the
model's, and model_agreement fails.

## 9. Drawn core

The detector core hebo_zcd holds the two comparators, their 4-bit trim
DACs, the two release latches and the level shifters of their enables and
cal input. layout/ draws it with short Magic scripts from kit devices: the
comparators' input pairs in common centroid, each DAC's units in one row
between dummies, and a grounded guard ring around each detector. Every pin
is labelled on metal in the top cell (`make layout`, image below). The
script writes into build/, and no GDS is kept in the repository.

signoff/hebo_zcd.toml checks the core. In the CI run of 1f0a1cb the sign-off's DRC
(the kit's KLayout deck and Magic's full rules) found no error in the core
or its three leaf cells, LVS matched all four cells, and the planted
missing DAC unit failed LVS as it must. The core's area, as the sign-off
printed it in that run, is 75,618 um2.
Every bench of signoff/hebo.toml simulates the core from its extracted
layout with its capacitances.

![Drawn detector core](zcd_core_layout.png)

Extraction slowed the comparators, as the wiring of their second and third
stages added capacitance. The device rows now end at the trunks of those
stages, the second-stage tail is 20 uA and the third-stage tail about 80 uA.
The extracted detectors' delays (zcd_delay bench by hand on commit 5ac20b2,
drawn core extracted)
are then 14.5 ns (5.0 V) and 17.0 ns (3.3 V) at slow_cold and 13.9 and
16.1 ns at fast_hot_low, against 21.5 and 25.9 ns at slow_cold on commit
553501c. That still
misses the design plan's budget of 8 and 12 ns, but the turn-off currents
that the budget protects are met at every corner (section 4).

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

The table below gives the logic's figures from the CI run of 07b49eb
(Icarus RTL and gate level, and the routed layout's own extraction).

| Row | Figure | Limit | CI run |
|---|---|---|---|
| logic_bench | failed checks of 1186 in 70 searches | 0 | 0 |
| logic_reset | unknown or floating outputs in 360 samples, RTL and gate level each | 0 | 0 |
| flow_setup_slack | worst setup slack, ss_100C_1v60 and ff_n40C_1v95, 5 % derate | at least 0 ns | 17.53 ns (an output path, slow corner) |
| flow_hold_slack | worst hold slack, same corners | at least 0 ns | 0.104 ns (fast corner) |
| flow_violations | routing DRC, antenna, KLayout DRC, slew, fanout, capacitance, setup and hold counts | 0 | 0 |

The planted fault in the logic keeps the last SAR bit on the wrong
comparator polarity (tests/faults/sar_polarity.patch), and the logic bench
catches it.

## 11. Not met

The items below are not met or not built. Each stands in signoff/pending
with its best figure. The stretch row gates nothing.

| Item | Best figure | Reason |
|---|---|---|
| wakeup_time in CI | met by hand at every corner (section 5) | A whole wake-up costs 26 to 34 CPU-minutes, so the CI run stops after 10,000 time points and gives no figure. |
| Regulation run cost | 422 to 572 CPU-seconds for the mixed-load runs in the CI run of d041e38 and 325 to 461 s in that of 1f0a1cb, 396 to 461 s alone by hand on 07b49eb, against 480 s (schematic blocks, drawn core extracted) | The window must hold the light output's first burst while the heavy output pulses, and the CPU time moves with the machine's load. |
| coldstart_model (stretch) | no figure: out3v3 at 1.5 to 2.0 V and out5v0 at 2.9 to 5.0 V after 10 ms (model, CI run of 07b49eb) | The hand-off keeps the current within its limit but gives out3v3 little charge a pulse, so out3v3 does not reach regulation and the macro does not start from discharged outputs (section 7, design failure note "Cold start that overcharges out5v0 or stalls out3v3"). |
| Detector delay budget of the design plan | 13.8 to 14.5 ns (5.0 V) and 16.1 to 17.0 ns (3.3 V) against 8 and 12 ns, at the crossing corners (make crossings on commit 324c0b1, drawn core extracted) | The extracted core's stage wiring slows the comparator. Seven attempts are recorded in the design failure note "Drawn ZCD core three times slower than its schematic", and without any stage wiring the comparator gives 5.8 ns. The turn-off rows that the budget protects are met at every corner. |

The crossing results are in doc/crossings.rst (section 6).

## 12. Plots

The plots are made by tools/plots.py (`make plots`) from the runs named
under each of them.

![Efficiency and output error against load](plots/efficiency_error.png)

![Detector trip points after trim](plots/trip_histogram.png)

![Wake-up](plots/wakeup.png)

![Model cold start and load steps](plots/model_coldstart_loadstep.png)
