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

RESULTS_TABLE

## 2. Design

The table below lists the blocks. Leaf cells are xschem schematics in
xschem/, each placed from the SPICE entry of the same name in xschem/src/ by
tools/spice2sch.py and checked against it by the sign-off's rebuilt check. The
levels above the leaves are hand-written SPICE in netlist/.

| Block | Function |
|---|---|
| hebo_power | MN (nfet_g5v0d10v5, 0.74 ohm), MP5 and MP3 (pfet_g5v0d10v5, 1.6 ohm), vmax3 selector and sw-to-well device |
| hebo_driver | level shifters, adaptive non-overlap and tapered gate drivers |
| hebo_isense | 1:960 sense FET into res_high_po, comparator against a vref divider, 30 ns blanking |
| hebo_ctrl | asynchronous pulse sequencer in kit cells, charge and release timeouts, internal power-down |
| hebo_zcd_comp | common-gate detector comparator in g5v0d10v5 devices with cal switches and hysteresis |
| hebo_trim_dac | 4-bit current-steering offset DAC with the half-step unit for cal |
| hebo_zcd_latch | level-armed release latch |
| hebo_vcomp | hysteretic output comparator, fb against vref |
| hebo_divider | res_high_po dividers to 1.2 V with power-down switches |
| hebo_bias | beta-multiplier reference with start-up and five 1 uA sinks |
| hebo_trim | SystemVerilog trim search behind a kit clock gate (rtl/) |

## 3. Set-up

The machine needs ngspice, xschem, Icarus Verilog, Yosys, the SKY130 PDK under
`$PDK_ROOT` and the sign-off command `signoff`, which is the project's
sign-off tool: only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

The main job, the regulation bench at the typical corner:

    python3 -m pip install -r requirements.txt && make regulation CORNER=tt

The tests and the whole sign-off, as CI runs them:

    bash .ci/run

## 4. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, and in xschem/src/ the SPICE entry each was placed from |
| netlist/ | SPICE levels above the leaves: hebo_zcd.spice, hebo_top.spice |
| rtl/ | the trim search in SystemVerilog |
| benches/ | one ngspice deck a bench, board and passives in benches/include/ |
| measure/ | Python measurements, tested in tests/ |
| signoff/ | hebo.toml, the locked limits, the pending list |
| doc/ | design review table, design failure notes |
| tools/ | schematic placement and synthesis helpers |
