# HEBO

HEBO is a single-inductor dual-output PFM boost converter macro for a SKY130
sensor chip. From a 1.62 V to 1.98 V rail it makes 3.3 V and 5.0 V at 100 uA
to 1 mA on each output. Each pulse charges a 4.7 uH inductor through the
low-side switch to about 100 mA and releases it into the output that has
sagged. A trimmed zero-current detector ends each release as the switch node
falls to that output, so no reverse current flows through the high-side
switch. A power-down pin puts the macro to sleep, and every wake-up runs a
successive-approximation trim of both detectors before switching starts.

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

Every figure below is from the schematic, since no layout is drawn yet. The
specification rows come from a run of `bash .ci/run` on a clean clone of this
work with the shared material beside it and an empty HOME (30 min 52 s on
8 cores, 204 CPU-minutes), which ended in `SIGNOFF OPEN`. An earlier run on
the same circuits and benches gave the same figures. The single-pulse
figures come from runs of that bench through `signoff sim`, which CI does
not repeat.

The table gives each row at each corner it runs.

| Row or figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Output error, 1 mA / 1 mA (function_typical, vout_regulation) | 3 % | 0.68 % | 0.62 % | 0.60 % |
| Output error, 100 uA / 100 uA (vout_regulation) | 3 % | 0.63 % | 0.60 % | 0.63 % |
| Output error, one output at 1 mA and one at 100 uA | 3 % | no figure | no figure | no figure |
| Efficiency, 1 mA / 1 mA | 70 % (80 % stretch at tt) | 89.4 % | 89.4 % | 89.5 % |
| Efficiency, 100 uA / 100 uA (printed, no row) | | 87.3 % | 87.4 % | 86.3 % |
| Turn-off current 3.3 V, 1 mA / 100 uA loads on both | +-20 mA | -4.06 to -3.98 mA | -4.65 to -4.58 mA | -8.02 to -3.54 mA |
| Turn-off current 5.0 V, 1 mA / 100 uA loads on both | +-20 mA | -6.45 to -6.24 mA | -7.18 to -6.85 mA | -5.64 to -5.49 mA |
| Peak current in the window | 100 mA +-20 % | 101.2 to 101.6 mA | 101.3 to 101.8 mA | 105.6 to 106.1 mA |
| Wake-up to 3 % | 200 us | no figure | no figure | no figure |
| Quiescent current | 40 uA | 6.64 uA | | |
| Power-down current, vin + out3v3 + out5v0 | 2 uA | | | 0.91 uA |
| Bias start-up | 10 us | 0.26 us | 0.39 us | 0.20 us |
| 3.3 V detector trip after trim, 10 samples | +-3 mV | -1.86 to 2.01 mV | -1.78 to 1.45 mV | -2.74 to 2.15 mV |
| 5.0 V detector trip after trim, 10 samples | +-3 mV | -2.06 to 1.53 mV | -1.12 to 0.75 mV | -2.13 to 1.90 mV |
| 3.3 V / 5.0 V detector offset before trim, 10 samples | printed | -15.6 to 11.5 / -17.8 to 7.3 mV | -15.2 to 12.5 / -17.4 to 7.3 mV | -15.2 to 10.4 / -17.1 to 7.4 mV |
| Detector hysteresis 3.3 V / 5.0 V, 10 samples | printed | 10.8 to 14.9 / 9.3 to 12.2 mV | 7.3 to 11.3 / 6.0 to 8.0 mV | 14.0 to 18.3 / 12.3 to 15.2 mV |
| Single pulse: peak | 100 mA +-20 % | 101.4 mA | 98.8 mA | 108.4 mA |
| Single pulse: junction conduction, 5.0 V / 3.3 V pulse | 1.5 ns | 0.92 / 0.96 ns | 0.97 / 0.90 ns | 0.79 / 1.43 ns |
| Single pulse: sw - vmax3 on the rising edge | 0.4 V | 0.35 V | 0.33 V | 0.34 V |
| Single pulse: turn-off current 5.0 V / 3.3 V | +-20 mA | -6.6 / -4.0 mA | -6.9 / -4.0 mA | -6.2 / -3.8 mA |
| Single pulse: charge into out3v3 in a 5.0 V pulse | 0.15 nC | 8.5 pC | 9.1 pC | 8.5 pC |

Every run of the regulation bench printed cal and ready at 20.002 and
36.005 to 36.009 us, against 20.001 and 36.001 us for the RTL in Icarus
with the same clock and pd, and no release ran to its timeout. The first
ten pulses at the benches' own steps match a run at a fixed 0.1 ns step
within 0.11 mA, in the same sequence (doc/step_check.rst). The output
error is read through a 20 MHz bandwidth limit. The one-output-heavy points
and the wake-up have no figure because their transients cost more than CI
can run. The counts of charges started with no output sagged were 0 at ss,
4 at tt and 1 to 5 at ff, each a latch of the sequencer set within one step
after a long idle step under trapezoidal integration (doc/failures). The
open items, with their reasons, are in `signoff/pending`, which CI prints.

## 2. Design

The table below lists the blocks. Leaf cells are xschem schematics in
xschem/, which are the sources of their netlists (`make netlists`). The
levels above the leaves are hand-written SPICE in netlist/.

| Block | Function |
|---|---|
| hebo_power | MN (nfet_g5v0d10v5, 0.74 ohm), MP5 and MP3 (pfet_g5v0d10v5, 1.6 ohm), vmax3 selector, sw-to-well device, and the drain junctions of MP5 and MP3 as the kit's pnp_05v5 |
| hebo_driver | level shifters, sw-high dead-time detector, release NANDs and tapered gate drivers |
| hebo_isense | 1:960 sense FET into res_high_po, comparator against a vref divider, 30 ns blanking |
| hebo_ctrl | asynchronous pulse sequencer in kit cells, charge and release timeouts, 100 ns off-time, internal power-down |
| hebo_zcd_comp | common-gate detector comparator in g5v0d10v5 devices with cal switches and hysteresis steered between its branches |
| hebo_trim_dac | 4-bit current-steering offset DAC with the half-step unit for cal |
| hebo_zcd_latch | level-armed release latch |
| hebo_vcomp | hysteretic output comparator, fb against vref |
| hebo_divider | res_high_po dividers to 1.2 V with power-down switches |
| hebo_bias | beta-multiplier reference with start-up and five 1 uA sinks |
| hebo_trim | SystemVerilog trim search behind a kit clock gate that closes while pd is high and once ready has risen (rtl/) |

A pulse ends its dead time on sw itself. A thick-oxide detector of sw,
precharged only during the charge, lets the chosen PMOS turn on once sw has
risen past about 0.8 V, so the drain junction conducts for about 1 ns. The
trim search needs the clock only during the wake-up. The macro gates the
clock off once ready rises, and the regulation and wake-up testbenches also
stop the bench clock after ready to save simulation time. The quiescent and
power-down testbenches keep it running, and simulate the trim logic as kit
cells at steps of at most 20 ns, since longer steps let its counter jump.

The ZCD core (hebo_zcd) is drawn: Magic scripts in layout/ place its two
comparators with common-centroid input devices, the two DACs with their
units in one row between dummies, the two latches and the level shifters,
with vss guard rings, and label every port on metal (`make layout`,
doc/zcd_core_layout.png). signoff/hebo_zcd.toml checks it (DRC, LVS,
extraction, its trip row, and a planted missing DAC unit that LVS must
catch), and every bench of signoff/hebo.toml simulates it extracted with
its capacitances. The comparator's second and third stages sit next to
their trunks and run on 20 and 40 uA, because the drawn wiring of those
nodes tripled the detector's delay (doc/failures).

The sequencer filters its start request for 50 ns and clears the filter as
soon as the request ends, so that no single solver step can carry a request
into the start latch (doc/failures).

The whole-circuit testbenches share a board model (benches/include/) with
the package, the passives and 1 pF on each logic and reference pad. A
bench-side pacer holds every time step inside a pulse at 0.5 ns, and no
step between pulses is longer than 20 ns. They use
KLU, abstol 1e-10, vntol 1e-5, chgtol 1e-13, trapezoidal integration with
xmu 0.4 and xtrtol 7. The output error is read through a 20 MHz bandwidth
limit, as ripple is on a bench, because the 0.5 nH of each output
capacitor gives spikes of up to 0.35 V lasting 0.2 ns at every switch edge.
The regulation bench prints the unfiltered figure as vout_peak_error_pct.

## 3. Set-up

The machine needs ngspice, xschem, Icarus Verilog, Yosys, Magic, Netgen,
KLayout, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`, which is the project's
sign-off tool: only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

The main job, the regulation bench at the typical corner with 1 mA on both
outputs:

    python3 -m pip install -r requirements.txt && make regulation CORNER=tt

The tests and the whole sign-off, as CI runs them:

    bash .ci/run

## 4. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the sources of their netlists |
| layout/ | Magic scripts of the drawn ZCD core and its leaf cells |
| netlist/ | SPICE levels above the leaves: hebo_zcd.spice, hebo_top.spice |
| rtl/ | the trim search in SystemVerilog |
| benches/ | one ngspice deck a bench, board and passives in benches/include/ |
| measure/ | Python measurements, tested in tests/ |
| signoff/ | hebo.toml, hebo_zcd.toml, the locked limits, the pending list |
| crossings/ | configuration and summary of the corner crossings (make crossings, outside CI) |
| tests/ | tests of the measurements, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, design failure notes, the step check, the crossings, the layout plot |
| tools/ | synthesis netlist conversion, the step-check comparison, the layout plot |
