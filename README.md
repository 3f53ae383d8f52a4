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

Every figure below is from the schematic (no layout is drawn yet). The
specification rows come from the CI run of `bash .ci/run` on a clean clone of
this landing (30 minutes 24 seconds on 8 cores), which ended in
`SIGNOFF OPEN`.
The block figures come from runs of the block benches by hand during design
(the same decks, through `signoff sim` or ngspice), which CI does not repeat.

| Row or figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Both outputs within 3 %, 1 mA loads (function_typical) | 3 % | not reached | | | CI run, regulation bench stops at the first pulse after ready (28.3 us) |
| Efficiency, 1 mA loads | 70 % | not reached | not reached | not reached | CI run |
| Turn-off current 5.0 V / 3.3 V, whole circuit | +-20 mA | not reached | not reached | not reached | CI run |
| Wake-up to 3 % | 200 us | not reached | not reached | not reached | CI run, wake-up bench stops at the first pulses after ready |
| Quiescent current | 40 uA | not reached | | | CI run, 15-minute limit |
| Power-down current, vin + out3v3 + out5v0 | 2 uA | | | 0.91 uA (0.866 + 0.007 + 0.037) | CI run, powerdown bench |
| Bias start-up | 10 us | 0.26 us | 0.39 us | 0.20 us | CI run, bias bench |
| 3.3 V detector trip after trim, 10 samples | +-3 mV | -1.94 to 2.27 mV | -1.48 to 0.79 mV | -2.80 to 2.06 mV | CI run, zcd_trim bench |
| 5.0 V detector trip after trim, 10 samples | +-3 mV | -1.85 to 1.25 mV | -1.05 to 0.26 mV | -1.61 to 24.94 mV (1 sample out) | CI run, zcd_trim bench |
| 3.3 V / 5.0 V detector offset before trim, 30 samples | printed | | | | -15.7 to 13.1 mV / -16.7 to 10.3 mV, CI run |
| Single pulse: peak current | 100 mA +-20 % | 99.7 mA | | | single_pulse bench, tt |
| Single pulse: dead time | 1.5 ns | 0.91 ns | | | single_pulse bench, tt |
| Single pulse: turn-off current 5.0 V / 3.3 V | +-20 mA | -6.6 / -4.0 mA | | | single_pulse bench, tt |
| Single pulse: sw - vmax3 on the rising edge | 0.4 V | 0.37 V | | | single_pulse bench, tt |
| Single pulse: charge into out5v0 in a 3.3 V pulse | 0.15 nC | 0.033 nC | | | single_pulse bench, tt |
| Detector delay, 5.0 V at 1.0 mV/ns / 3.3 V at 0.5 mV/ns | 8 / 12 ns | 6.80 / 8.07 ns | 7.10 / 8.44 ns | 6.85 / 8.10 ns | zcd_delay bench |
| Output comparator hysteresis, delay, current | 3-5 mV, 0.5 us, 3 uA | 4.13 mV, 0.24 us, 1.47 uA | 3.70 mV, 0.24 us, 1.06 uA | 4.63 mV, 0.22 us, 1.97 uA | vcomp bench |

The whole circuit does not regulate in a sign-off run yet. With Gear
integration its transient stops at the first pulse after ready, because
neither high-side switch turns on after the charge and sw rises past
out5v0 with nothing to clamp it in the bench. With trapezoidal integration
and an earlier sequencer it ran on but took more than 40 CPU minutes for
150 us and its releases were cut short. The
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
power-down testbenches keep it running.

The whole-circuit testbenches share a board model (benches/include/) with
the package, the passives and 1 pF on each logic and reference pad. A
bench-side pacer holds every time step inside a pulse at 0.5 ns. They use
KLU, abstol 1e-10, vntol 1e-5, chgtol 1e-13, trapezoidal integration with
xmu 0.4 and xtrtol 7. The output error is read through a 20 MHz bandwidth
limit, as ripple is on a bench, because the 0.5 nH of each output
capacitor gives spikes of up to 0.35 V lasting 0.2 ns at every switch edge.
The regulation bench prints the unfiltered figure as vout_peak_error_pct.

## 3. Set-up

The machine needs ngspice, xschem, Icarus Verilog, Yosys, the SKY130 PDK under
`$PDK_ROOT` and the sign-off command `signoff`, which is the project's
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
| netlist/ | SPICE levels above the leaves: hebo_zcd.spice, hebo_top.spice |
| rtl/ | the trim search in SystemVerilog |
| benches/ | one ngspice deck a bench, board and passives in benches/include/ |
| measure/ | Python measurements, tested in tests/ |
| signoff/ | hebo.toml, the locked limits, the pending list |
| doc/ | design review table, design failure notes, the step check |
| tools/ | synthesis netlist conversion and the step-check comparison |
