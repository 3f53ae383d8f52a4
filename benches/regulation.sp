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

* An output at 1 mA ends its first burst within 15 us of its release and one
* at 100 uA within 85 us, so runs with a light output are longer.
.param light = {min(iload_3v3, iload_5v0) < 0.5m}
.param tstop = {light ? 130u : 60u}

* Supply, sensed into the board
Xsupply    vs       hebo_vin_source
Viin       vs       bvin     0
Xboard     bvin o3 o5 vref_s clk_s pd_s ready hebo_board

* Loads
Vio3       o3       l3       0
Rload3     l3       0        {3.3/iload_3v3}
Vio5       o5       l5       0
Rload5     l5       0        {5.0/iload_5v0}

* Outputs held by the bench until just before ready, because the operating
* point of the converter with free outputs is its unpowered state. The hold
* starts above the comparators' upper thresholds, so both are at rest, and
* steps at 30 us to 1.3 to 3.5 mV above their lower thresholds (3.3025 to
* 3.3047 V and 5.0012 to 5.0021 V over the corners). Each output then starts
* a burst soon after its release, and the window holds its lowest and highest
* points without a whole cycle, which at 100 uA lasts about 250 us.
Spre3      o3       pre3     prectl   0        precharge
Spre5      o5       pre5     prectl   0        precharge
Vpre3      pre3     0        pwl(0 3.32  30u 3.32  30.1u 3.306)
Vpre5      pre5     0        pwl(0 5.025 30u 5.025 30.1u 5.004)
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
+ v(xboard.xdut.lson) v(xboard.xdut.xctrl.act) v(xboard.xdut.cal) v(xboard.sw) v(xboard.out3v3)
+ @q.xboard.xdut.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ @q.xboard.xdut.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ @q.xboard.xdut.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
+ @q.xboard.xdut.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
* The shunt to ground (5 pA a node at 5 V) gives the floating nodes of the
* powered-down blocks a defined operating point. The tolerances and KLU are
* the measured settings of the whole-circuit transient. xmu 0.4 damps the
* trapezoidal ringing that set the sequencer's latches at rest after long
* idle steps. The pacer keeps steps inside a pulse at 0.5 ns, and the 20 ns
* limit between pulses is shorter than the sequencer's 50 ns request filter.
* ngspice starts the retry of a rejected step from the rejected solution, so
* a longer step in which a request started a whole pulse left the sequencer's
* latches set with no request (a release at -22.6 mA, no charge before it).
.option rshunt=1e12 xmu=0.4 klu abstol=1e-10 vntol=1e-5 chgtol=1e-13
.tran 2n {tstop} 0 20n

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
let vd3 = v(xboard.out3v3)

* Forward current of the drain junctions, the collector current less the
* well's charge current, which the kit's model also sends to the collector
let ic5 = @q.xboard.xdut.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let ic3 = @q.xboard.xdut.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let cq5 = @q.xboard.xdut.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
let cq3 = @q.xboard.xdut.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
let ifwd = -(ic5 - cq5 + ic3 - cq3)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata regulation.txt vin iin vo3 vo5 io3 io5 il gp3 vmax3 gp5 vh sag3 sag5 ready vdd lson act cal sw ilm vd3 ifwd
rusage time
.endc
.end
