* HEBO regulation with fixed loads, from regulated outputs through wake-up
* ------------------------------------------------------------------------------
* regulation.sp  both outputs under resistive loads
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/passives.spice
.include $ROOT/benches/include/board.spice
.include $ROOT/benches/include/trim_rtl.spice
.include $ROOT/netlist/hebo_zcd.spice
.include $ROOT/netlist/hebo_top.spice
.include $ROOT/benches/include/pacer.spice

* The window after the trim holds two burst cycles of each output: about
* 40 us a cycle at 1 mA and 400 us where an output carries 100 uA. With one
* output at 1 mA and the other at 100 uA that window holds 70 to 150 pulses
* of the heavy output, an estimated 50 to 110 CPU-minutes here, so the run stops at 150 us
* and the measurement refuses the light output's incomplete cycle.
.param light = {max(iload_3v3, iload_5v0) < 0.5m}
.param tstop = {light ? 1.1m : 150u}

* Supply, sensed into the board
Xsupply    vs       hebo_vin_source
Viin       vs       bvin     0
Xboard     bvin o3 o5 vref_s clk_s pd_s ready hebo_board

* Loads
Vio3       o3       l3       0
Rload3     l3       0        {3.3/iload_3v3}
Vio5       o5       l5       0
Rload5     l5       0        {5.0/iload_5v0}

* Outputs held by the bench until just before ready, a little above the
* comparators' upper thresholds, so the window opens on regulation rather
* than on the recovery from the droop of the trim search, and because the
* operating point of the converter with free outputs is its unpowered state
Spre3      o3       pre3     prectl   0        precharge
Spre5      o5       pre5     prectl   0        precharge
Vpre3      pre3     0        3.32
Vpre5      pre5     0        5.025
Vprectl    prectl   0        pwl(0 1.8 35.5u 1.8 35.51u 0)
.model precharge sw vt=0.9 vh=0.1 ron=0.05 roff=1e12

* Reference, clock and wake-up. The clock stops after 39 cycles, once ready
* has risen, because every clock edge costs the solver about 18 time points.
Vref       vref_s   0        1.2
Vclk       clk_s    0        pulse(0 {vdd} 1u 2n 2n 498n 1u 39)
Vpd        pd_s     0        pwl(0 {vdd} 2u {vdd} 2.002u 0)
Vvdd       vddref   0        {vdd}


.save v(bvin) i(viin) v(o3) v(o5) i(vio3) i(vio5) i(v.xboard.vinductor)
+ v(xboard.xdut.gp3v3) v(xboard.xdut.vmax3) v(xboard.xdut.gp5v0)
+ v(xboard.xdut.sag3v3) v(xboard.xdut.sag5v0) v(ready) v(xboard.out5v0) v(vddref) i(l.xboard.xinductor.lmain)
+ v(xboard.xdut.lson) v(xboard.xdut.xctrl.act) v(xboard.xdut.cal) v(xboard.sw)
* The shunt to ground (5 pA a node at 5 V) gives the floating nodes of the
* powered-down blocks a defined operating point. The tolerances and KLU are
* the measured settings of the whole-circuit transient. xmu 0.4 damps the
* trapezoidal ringing that set the sequencer's latches at rest after long
* idle steps. The pacer keeps steps inside a pulse at 0.5 ns, so the 100 ns
* limit applies only between pulses.
.option rshunt=1e12 xmu=0.4 klu abstol=1e-10 vntol=1e-5 chgtol=1e-13
.tran 2n {tstop} 0 100n

.control
set num_threads=1
run
let vin = v(bvin)
let iin = i(viin)
let vo3 = v(o3)
let vo5 = v(o5)
let io3 = i(vio3)
let io5 = i(vio5)
let il = i(v.xboard.vinductor)
let gp3 = v(xboard.xdut.gp3v3)
let vmax3 = v(xboard.xdut.vmax3)
let gp5 = v(xboard.xdut.gp5v0)
let sag3 = v(xboard.xdut.sag3v3)
let sag5 = v(xboard.xdut.sag5v0)
let ready = v(ready)
let vh = v(xboard.out5v0)
let vdd = v(vddref)
let lson = v(xboard.xdut.lson)
let act = v(xboard.xdut.xctrl.act)
let cal = v(xboard.xdut.cal)
let sw = v(xboard.sw)
let ilm = i(l.xboard.xinductor.lmain)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata regulation.txt vin iin vo3 vo5 io3 io5 il gp3 vmax3 gp5 vh sag3 sag5 ready vdd lson act cal sw ilm
rusage time
.endc
.end
