# HEBO

HEBO is a single-inductor dual-output PFM boost converter macro for a SKY130
sensor chip. From a 1.62 V to 1.98 V rail it makes 3.3 V and 5.0 V at 100 uA
to 1 mA on each output. On the converter model it does not start from
discharged outputs (datasheet, section 7). Its figures hold from outputs
near regulation, as after a wake-up. Each pulse charges a 4.7 uH inductor
through the low-side switch to about 100 mA and releases it into the output
that has sagged. A trimmed zero-current detector ends each release as the
switch node falls to that output, so no reverse current flows through the
high-side switch. A power-down pin puts the macro to sleep, and every
wake-up runs a successive-approximation trim of both detectors before
switching starts.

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

## 1. Results

The figures below come from a run of `bash .ci/run` on a clean clone of
commit 07b49eb, with the shared material beside it and an empty HOME. Runs
on commits d041e38 and 1f0a1cb, which change only documents, plots and the
pending list, printed the same figures. All three ended in `SIGNOFF OPEN`
for hebo and `SIGNOFF PASS` for hebo_zcd. They took 38 min 32 s, 47 min
19 s and 33 min 42 s on 8 cores, and 128, 171 and 125.5 CPU-minutes (user
and system time of every process), against the design plan's
200 CPU-minutes and 45 minutes. The run of d041e38 was over in wall time.
The ZCD core is the drawn layout, extracted with its capacitances, in every
bench. The other blocks are simulated from their schematics, as no layout
is drawn for them. The datasheet (doc/datasheet.md) gives every figure with
its conditions.

The table gives each row at each corner it runs.

| Row or figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Output error, 1 mA / 1 mA (function_typical, vout_regulation) | 3 % | 0.68 % | 0.60 % | 0.56 % |
| Output error, 100 uA / 100 uA (vout_regulation) | 3 % | 0.51 % | 0.47 % | 0.59 % |
| Output error, 1 mA / 100 uA (vout_regulation) | 3 % | 0.68 % | 0.62 % | 0.57 % |
| Output error, 100 uA / 1 mA (vout_regulation) | 3 % | 0.51 % | 0.47 % | 0.62 % |
| Efficiency, 1 mA / 1 mA | 70 % (80 % stretch at tt) | 88.7 % | 88.8 % | 88.6 % |
| Turn-off current 3.3 V, all four load points | +-20 mA | -7.3 to -7.0 mA | -6.9 to -6.1 mA | -5.9 to -5.7 mA |
| Turn-off current 5.0 V, all four load points | +-20 mA | -11.7 to -10.4 mA | -11.7 to -9.7 mA | -10.0 to -9.1 mA |
| Peak current in the window | 100 mA +-20 % | 101.2 to 101.6 mA | 101.2 to 101.9 mA | 105.6 to 106.2 mA |
| Junction conduction, worst release, all four load points | 1.5 ns | 0.27 ns | 0.16 ns | 0.34 ns |
| Wake-up to 3 % | 200 us | no figure in CI | no figure in CI | no figure in CI |
| Quiescent current | 40 uA | 7.00 uA | | |
| Power-down current, vin + out3v3 + out5v0 | 2 uA | | | 0.91 uA |
| Bias start-up | 10 us | 0.26 us | 0.39 us | 0.20 us |
| 3.3 V detector trip after trim, 10 samples | +-3 mV | -2.04 to 1.35 mV | -1.67 to 0.83 mV | -2.99 to 2.77 mV |
| 5.0 V detector trip after trim, 10 samples | +-3 mV | -2.05 to 1.57 mV | -1.07 to 0.46 mV | -2.63 to 2.17 mV |
| 3.3 V / 5.0 V detector offset before trim, 10 samples | printed | -2.3 to 11.9 / 0.4 to 13.4 mV | -4.2 to 10.7 / -1.4 to 11.3 mV | -0.2 to 13.0 / 2.4 to 15.4 mV |
| Model efficiency less transistor efficiency, 1 mA / 1 mA (model_agreement) | +-3 points | -0.18 points (88.5 % / 88.7 %) | | |
| Cold start to regulation on the model (stretch) | 1 ms | no figure | no figure | no figure |
| Trim logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | |
| Routed trim logic: setup slack, hold slack, violations | 0 ns, 0 ns, 0 | 17.53 ns, 0.104 ns, 0 | | |
| hebo_zcd: 5.0 V trip after trim, drawn core, 10 samples | +-3 mV | -2.05 to 1.57 mV | | |

The drawn core and its three leaf cells have no error in the sign-off's
DRC and match their schematics in LVS. Its area is 75,618 um2. The four
planted faults are each caught: a bias start-up device on the wrong node
(bias_startup), MP3's well on out3v3 (model_agreement), a SAR bit on the
wrong comparator polarity (logic_bench) and a missing DAC unit (LVS of
hebo_zcd). Every regulation run printed cal at 20.002 to 20.003 us and
ready at 36.005 to 36.009 us, against 20.001 and 36.001 us for the RTL in
Icarus with the same clock and pd. No run counted a charge started with no
output sagged, a charge repeated inside a pulse, or a release ended by its
timeout. The junction time counts the drain junctions' forward current in
every release, and sw rose at most 0.97 V over out5v0. The output error is
read through a 20 MHz bandwidth limit. Efficiency is read over a window
whose ends have the inductor at rest (doc/failures), and ranged from 87.9
to 89.3 % over the other load points. The regulation runs took 236 to 572
CPU-seconds each in the run of d041e38, and three of the six mixed-load
runs were over the 8 CPU-minutes aimed at (signoff/pending). The same
deterministic runs took up to 669 s in the run of 07b49eb, 180 to 461 s in
the run of 1f0a1cb and 396 to 461 s alone by hand on 07b49eb, so the CPU
time of a run on this machine moves with its load.

The wake-up has no figure in CI because a whole wake-up costs 26 to 34
CPU-minutes. `make wakeup-hand` on commit 07b49eb, with the drawn core,
took 79.5 us at tt, 86.5 us at ss and 71.8 us at ff (schematic blocks,
drawn core extracted). The converter model's
cold start does not reach regulation within 10 ms at any corner, so the
stretch row has no figure (datasheet, section 7). The corner crossings
(make crossings on commit 324c0b1, schematic blocks, drawn core extracted)
miss only the design plan's detector
delay. These stand in `signoff/pending`, which CI prints, with their
reasons. The cold-start bench by hand (commit ee38406, schematic blocks,
drawn core extracted) peaks at 92.7,
85.7 and 106.1 mA at tt, ss and ff from a discharged out3v3, within the
120 mA allowed.

`make step-check` on commit f5eb5a6 (drawn core) matched the first ten
pulses at the benches' own steps with a fixed 0.1 ns step
(doc/step_check.rst). It was not repeated on the present circuit.

## 2. Design

The table below lists the blocks. Leaf cells are xschem schematics in
xschem/, which are the sources of their netlists (`make netlists`). The
levels above the leaves are hand-written SPICE in netlist/.

| Block | Function |
|---|---|
| hebo_power | MN (nfet_g5v0d10v5, 0.80 ohm), MP5 and MP3 (pfet_g5v0d10v5, 1.65 and 1.62 ohm, all at 50 mA and tt in the model bench of the CI run of 07b49eb, schematic), vmax3 selector, sw-to-well device, and the drain junctions of MP5 and MP3 as the kit's pnp_05v5 |
| hebo_driver | level shifters, sw-high dead-time detector, release NANDs and tapered gate drivers, MN's gate chain from vgd (vin while out5v0 is low) |
| hebo_isense | 1:960 sense FET into res_high_po, comparator against a vref divider, 30 ns blanking |
| hebo_ctrl | asynchronous pulse sequencer in kit cells, charge and release timeouts, 100 ns off-time, internal power-down, cold-start hand-off and wait |
| hebo_cold | static detector of out3v3 below vin + 0.6 V, VIN-level output, off in power-down |
| hebo_zcd_comp | common-gate detector comparator in g5v0d10v5 devices with cal switches and hysteresis steered between its branches |
| hebo_trim_dac | 4-bit current-steering offset DAC with the half-step unit for cal |
| hebo_zcd_latch | level-armed release latch |
| hebo_vcomp | hysteretic output comparator, fb against vref |
| hebo_divider | res_high_po dividers to 1.2 V with power-down switches |
| hebo_bias | beta-multiplier reference with start-up and five 1 uA sinks |
| hebo_trim | SystemVerilog trim search behind a kit clock gate that closes while pd is high and once ready has risen (rtl/) |

A pulse ends its dead time on sw itself. A thick-oxide detector of sw,
precharged only during the charge, lets the chosen PMOS turn on once sw has
risen past about 0.8 V. The drain junctions then conduct for at most
0.34 ns a release against 1.5 ns (section 1, CI run of 07b49eb, drawn core
extracted). The trim search needs the clock only during the wake-up. The
macro gates the clock off once ready rises, and the regulation and wake-up
testbenches also stop the bench clock after ready to save simulation time.
The quiescent and power-down testbenches keep it running, and simulate the
trim logic as kit cells at steps of at most 20 ns, since longer steps let
its counter jump.

The trim logic is also placed and routed by the stock OpenROAD flow on
sky130hd (`make flow`, outputs in build/flow). It is timed on the final
database with its extracted parasitics at the kit's ss_100C_1v60 and
ff_n40C_1v95 Liberty corners, one corner per OpenSTA session, with a 5 %
derate early and late. pd, cmp3v3 and cmp5v0 have no clock, so they are
bounded at 20 ns to their first synchroniser stage and the clock gate, and
the outputs at 20 ns from the clock pin, with no hold check on either. The
flow repairs hold with a 0.1 ns margin once the clock tree is built. The
tie cell is kept one site from its neighbours because conb_1 beside some
cells breaks the npc.2 rule, which the flow's own DRC deck does not check.

The ZCD core (hebo_zcd) is drawn: Magic scripts in layout/ place its two
comparators with common-centroid input devices, the two DACs with their
units in one row between dummies, the two latches and the level shifters,
with vss guard rings, and label every port on metal (`make layout`,
doc/zcd_core_layout.png). signoff/hebo_zcd.toml checks it (DRC, LVS,
extraction, its trip row, and a planted missing DAC unit that LVS must
catch), and every bench of signoff/hebo.toml simulates it extracted with
its capacitances. The comparator's second and third stages sit next to
their trunks and run on 20 and about 80 uA, because the drawn wiring of those
nodes had tripled the detector's delay (zcd_delay bench by hand, extracted
core, doc/failures).

The sequencer filters its start request for 50 ns and clears the filter as
soon as the request ends, so that no single solver step can carry a request
into the start latch. A pulse starts only once every end signal of the one
before is gone and its charge-over latch is clear (doc/failures).

The trim search is checked in Icarus against a real-number model of each
detector (model/hebo_detector.sv). The model's comparator is high when the
offset plus (code - 8) steps is positive during cal, and the residual after
cal is the offset plus (code - 7.5) steps, so the search must end on the
rounded code. The testbench in tests/logic/ runs 70 searches with both
detectors at different offsets and steps of 3.5 and 4.5 mV. They cover a
quarter step either side of every code boundary, the clamps at both ends,
pd released at ten clock phases and pd raised at twelve points of a
search. It also checks that the clock gate passes no edge to the trim flops
while pd is high or after ready. The reset test samples every output after
each pd edge on the RTL and on the gate-level netlist from `make synth`.
`make logic` runs both, and the trim_logic bench of signoff/hebo.toml runs
the same script.

After a long sleep under load out5v0 sits a junction drop below vin and
out3v3 lower still. A release into an output below vin never reaches zero
current, so the macro has its own cold-start path. hebo_cold raises cold
while out3v3 is below vin + 0.6 V (0.56 to 0.68 V over corners and supply, from a DC sweep of the schematic cell by hand on commit 89879ef whose deck was not kept).
While cold is high, out5v0's request starts a 3.3 V pulse and out3v3's
starts none, and hebo_ctrl ends each such 3.3 V release after about 30 ns
and hands the current to out5v0 through MP5, where the 5.0 V detector or
its 300 ns timeout ends it. Until out5v0
passes about 3 V those pulses run in diode mode, through MP5's drain
junction and the little drive its gate gets. The current left after such a
release decays through that junction for 1.4 to 3.2 us, so while cold is
high each pulse is followed by a wait of 2.6 to 3.5 us before the next
charge may start (cold-start bench by hand on commit 89879ef, schematic
blocks with the drawn core extracted). MN's whole gate chain runs from vgd, which follows vin while out5v0
is low. In regulation cold stays low, and no pulse changes.

model/hebo_model.sv is a real-number SystemVerilog model of the converter
(Icarus). It integrates each pulse's charge and release with the switch,
winding and core losses, ends releases at the detector's trip plus its
delay or at a timeout, and books the gate and control energy, the
substrate charge, the idle currents and the output comparators'
hysteresis and delay. The model bench (`python3 -m measure.model`, a
command bench of signoff/hebo.toml) simulates three block decks in
benches/model/ and the output comparator's bench at its corner with the
cells that the sign-off hands over, takes every model figure from them,
and at tt runs the transistor regulation with 1 mA on both outputs to
compare the efficiencies. It also prints the model's cold start and its
response to 1 ms load steps between 100 uA and 1 mA on each output. The
datasheet (doc/datasheet.md) describes the model and the cold-start path.

The whole-circuit testbenches share a board model (benches/include/) with
the package, the passives and 1 pF on each logic and reference pad. A
bench-side pacer holds every time step inside a pulse at 0.5 ns, and no
step between pulses is longer than 20 ns. They use
KLU, abstol 1e-10, vntol 1e-5, chgtol 1e-13, trapezoidal integration with
xmu 0.4 and xtrtol 7. The output error is read through a 20 MHz bandwidth
limit, as ripple is on a bench, because the 0.5 nH of each output
capacitor gives a sub-nanosecond spike at every switch edge. The regulation
bench prints the unfiltered figure as vout_peak_error_pct, 9.1 to 10.2 % in
the CI run of 07b49eb (extracted core).

## 3. Set-up

The machine needs ngspice, xschem, Icarus Verilog, Yosys, Magic, Netgen,
KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130
PDK under `$PDK_ROOT` and the sign-off command `signoff`, which is the project's
sign-off tool: only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

The main job, the regulation bench at the typical corner with 1 mA on both
outputs:

    python3 -m pip install -r requirements.txt && make regulation CORNER=tt

The tests and the whole sign-off, as CI runs them:

    bash .ci/run

The datasheet plots (`make plots`, outside CI) also need
`python3 -m pip install -r tools/requirements-plots.txt`.

## 4. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the sources of their netlists |
| layout/ | Magic scripts of the drawn ZCD core and its leaf cells |
| netlist/ | SPICE levels above the leaves: hebo_zcd.spice, hebo_top.spice |
| rtl/ | the trim search in SystemVerilog |
| model/ | real-number SystemVerilog models: the converter (hebo_model.sv) and the ZCD detector as the trim search sees it |
| flow/ | Yosys script for the transistor benches, and the OpenROAD flow of the trim logic with its SDC (make flow) |
| benches/ | one ngspice deck a bench, board and passives in benches/include/, the model's block decks in benches/model/ |
| measure/ | Python measurements, tested in tests/ |
| signoff/ | hebo.toml, hebo_zcd.toml, the locked limits, the pending list |
| crossings/ | configuration and summary of the corner crossings (make crossings, outside CI) |
| tests/ | tests of the measurements, test inputs in tests/cases/, the trim logic testbenches in tests/logic/, planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, design review table, design failure notes, the step check, the crossings, the layout plot |
| tools/ | synthesis netlist conversion, the step-check comparison, the layout plot, the datasheet plots |
