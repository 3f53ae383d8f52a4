* HEBO first ten pulses at the bench's own steps and at a fixed fine step
* ------------------------------------------------------------------------------
* step_check.sp  pulse figures against the maximum time step
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/passives.spice
.include $ROOT/benches/include/board.spice
.include $ROOT/benches/include/trim_ready.spice
.include $ROOT/netlist/hebo_zcd.spice
.include $ROOT/netlist/hebo_top.spice
.include $ROOT/benches/include/pacer.spice

* Bench step by default; make step-check runs it again at 0.1 ns
.param maxstep = 20n

* Supply, sensed into the board
Xsupply    vs       hebo_vin_source
Viin       vs       bvin     0
Xboard     bvin o3 o5 vref_s clk_s pd_s ready hebo_board

* Loads of 1 mA
Rload3     o3       0        3.3k
Rload5     o5       0        5k

* Outputs precharged below their comparator thresholds until 1.5 us, so that
* both sag once the stand-in raises ready 5 us after pd falls
Spre3      o3       pre3     prectl   0        precharge
Spre5      o5       pre5     prectl   0        precharge
Vpre3      pre3     0        3.25
Vpre5      pre5     0        4.93
Vprectl    prectl   0        pwl(0 1.8 1.5u 1.8 1.51u 0)
.model precharge sw vt=0.9 vh=0.1 ron=0.05 roff=1e12

* Reference, idle clock and wake-up
Vref       vref_s   0        1.2
Vclk       clk_s    0        0
Vpd        pd_s     0        pwl(0 {vdd} 2u {vdd} 2.002u 0)
Vvdd       vddref   0        {vdd}

.save v(o3) v(o5) v(ready) v(vddref) v(xboard.sw) i(l.xboard.xinductor.lmain)
+ v(xboard.xdut.lson) v(xboard.xdut.xctrl.act) v(xboard.xdut.sag3v3) v(xboard.xdut.sag5v0)
+ v(xboard.xdut.gp3v3) v(xboard.xdut.vmax3) v(xboard.xdut.gp5v0) v(xboard.out5v0)
.option rshunt=1e12 xmu=0.4 klu abstol=1e-10 vntol=1e-5 chgtol=1e-13
.tran 2n 15u 0 {maxstep}

.control
run
let vo3 = v(o3)
let vo5 = v(o5)
let ready = v(ready)
let vdd = v(vddref)
let sw = v(xboard.sw)
let ilm = i(l.xboard.xinductor.lmain)
let lson = v(xboard.xdut.lson)
let act = v(xboard.xdut.xctrl.act)
let sag3 = v(xboard.xdut.sag3v3)
let sag5 = v(xboard.xdut.sag5v0)
let gp3 = v(xboard.xdut.gp3v3)
let vmax3 = v(xboard.xdut.vmax3)
let gp5 = v(xboard.xdut.gp5v0)
let vh = v(xboard.out5v0)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step_check.txt vo3 vo5 ready vdd sw ilm lson act sag3 sag5 gp3 vmax3 gp5 vh
rusage time
.endc
.end
