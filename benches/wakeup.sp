* HEBO wake-up with both outputs sagged 5 % under 1 mA loads
* ------------------------------------------------------------------------------
* wakeup.sp  enable, trim search and recovery
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/passives.spice
.include $ROOT/benches/include/board.spice
.include $ROOT/benches/include/trim_rtl.spice
.include $ROOT/netlist/hebo_zcd.spice
.include $ROOT/netlist/hebo_top.spice
.include $ROOT/benches/include/pacer.spice

* Supply, sensed into the board
Xsupply    vs       hebo_vin_source
Viin       vs       bvin     0
Xboard     bvin o3 o5 vref_s clk_s pd_s ready hebo_board

* Loads sized for 1 mA at the sagged voltage
Rload3     o3       0        {0.95*3.3/1m}
Rload5     o5       0        {0.95*5.0/1m}

* Outputs precharged by the bench until 1.5 us, because the operating point
* of the converter with free outputs is its unpowered state
Spre3      o3       pre3     prectl   0        precharge
Spre5      o5       pre5     prectl   0        precharge
Vpre3      pre3     0        3.135
Vpre5      pre5     0        4.75
Vprectl    prectl   0        pwl(0 1.8 1.5u 1.8 1.51u 0)
.model precharge sw vt=0.9 vh=0.1 ron=0.05 roff=1e12

* Reference, clock and enable at 5 us. The clock stops after 45 cycles, once
* ready has risen, because every clock edge costs the solver about 18 time
* points.
Vref       vref_s   0        1.2
Vclk       clk_s    0        pulse(0 {vdd} 1u 2n 2n 498n 1u 45)
Vpd        pd_s     0        pwl(0 {vdd} 5u {vdd} 5.002u 0)
Vvdd       vddref   0        {vdd}

* A whole wake-up takes about 104,000 time points and 75 pulses, 20 to 40
* CPU-minutes at each corner, which CI cannot afford. The run therefore stops
* after points time points, 10,000 by default (the trim search and the first
* pulses), and its figures come from runs given --at points=300000.
.param points = 10000
.csparam points = {points}

* Output monitors, 10 ns, so that the stop below does not fire on the
* capacitors' ESL spikes
Rmon3      o3       mon3     1k
Cmon3      mon3     0        10p
Rmon5      o5       mon5     1k
Cmon5      mon5     0        10p


.save v(mon3) v(mon5) v(o3) v(o5) v(pd_s) v(vddref) v(ready) v(xboard.xdut.cal) v(xboard.xdut.lson)
+ v(xboard.xdut.xctrl.act) v(xboard.xdut.sag3v3) v(xboard.xdut.sag5v0) i(l.xboard.xinductor.lmain)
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
.tran 2n 230u 0 20n

.control
set num_threads=1
* The run ends once both outputs are 50 mV inside their 3 % bands, because
* below their lower thresholds the converter can only raise them further.
* The 230 us stop time is kept for a run that never gets there.
stop when v(mon3) > 3.251 when v(mon5) > 4.9
stop after $&points
run
let vo3 = v(o3)
let vo5 = v(o5)
let pd = v(pd_s)
let vdd = v(vddref)
let ready = v(ready)
let cal = v(xboard.xdut.cal)
let lson = v(xboard.xdut.lson)
let act = v(xboard.xdut.xctrl.act)
let sag3 = v(xboard.xdut.sag3v3)
let sag5 = v(xboard.xdut.sag5v0)
let ilm = i(l.xboard.xinductor.lmain)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wakeup.txt vo3 vo5 pd vdd ready cal lson act sag3 sag5 ilm
rusage time
.endc
.end
