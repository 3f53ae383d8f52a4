* HEBO first pulses from discharged outputs
* ------------------------------------------------------------------------------
* coldstart_pulses.sp  diode-mode start-up pulses on transistors
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/passives.spice
.include $ROOT/benches/include/board.spice
.include $ROOT/netlist/hebo_zcd.spice
.include $ROOT/netlist/hebo_top.spice

* The trim search is skipped by a stand-in that raises ready 5 us after pd
* falls, with mid-scale codes.
.include $ROOT/benches/include/trim_ready.spice

.param tstop = 14u

* Supply, sensed into the board
Xsupply    vs       hebo_vin_source
Viin       vs       bvin     0
Xboard     bvin o3 o5 vref_s clk_s pd_s ready hebo_board

* Loads of 1 mA at the regulated outputs
Vio3       o3       l3       0
Rload3     l3       0        3.3k
Vio5       o5       l5       0
Rload5     l5       0        5k

* Outputs as left by a long sleep under load, held until pd falls
Spre3      o3       pre3     prectl   0        precharge
Spre5      o5       pre5     prectl   0        precharge
Vpre3      pre3     0        1.0
Vpre5      pre5     0        1.2
Vprectl    prectl   0        pwl(0 1.8 2u 1.8 2.01u 0)
.model precharge sw vt=0.9 vh=0.1 ron=0.05 roff=1e12

* Reference, clock and wake-up at 2 us
Vref       vref_s   0        1.2
Vclk       clk_s    0        pulse(0 {vdd} 1u 2n 2n 498n 1u)
Vpd        pd_s     0        pwl(0 {vdd} 2u {vdd} 2.002u 0)

.save v(ready) v(o3) v(o5) i(v.xboard.vinductor) i(vio5) i(vio3)
+ v(xboard.xdut.lson) v(xboard.xdut.gn) v(xboard.xdut.rel5v0)
+ v(xboard.xdut.rel3v3) v(xboard.xdut.ipk) v(xboard.sw) v(xboard.out5v0)
+ v(xboard.xdut.gp5v0) v(xboard.xdut.gp3v3) v(xboard.xdut.sag5v0) v(xboard.xdut.sag3v3)
+ v(xboard.xdut.fb5v0) v(xboard.xdut.fb3v3)
* KLU for speed; the shunt to ground (5 pA a node at 5 V) gives the floating
* nodes of the powered-down blocks a defined operating point
.option klu rshunt=1e12
.tran 2n {tstop} 0 50n

.control
set num_threads=1
run
let il = i(v.xboard.vinductor)
let lson = v(xboard.xdut.lson)
let gn = v(xboard.xdut.gn)
let rel5 = v(xboard.xdut.rel5v0)
let rel3 = v(xboard.xdut.rel3v3)
let vo5 = v(o5)
let vo3 = v(o3)
let last = length(il) - 1

* ------------------------------------------------------------------------------
* Pulses
* ------------------------------------------------------------------------------
* Each pulse runs from one rise of lson to the next. A measure that finds
* no such rise leaves its figure at -1.
meas tran tready when v(ready)=0.9 rise=1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let t6 = -1
let t7 = -1
meas tran t1 when lson=0.9 rise=1 from=$&tready
meas tran t2 when lson=0.9 rise=2 from=$&tready
meas tran t3 when lson=0.9 rise=3 from=$&tready
meas tran t4 when lson=0.9 rise=4 from=$&tready
meas tran t5 when lson=0.9 rise=5 from=$&tready
meas tran t6 when lson=0.9 rise=6 from=$&tready
meas tran t7 when lson=0.9 rise=7 from=$&tready
let tend = time[last]
let tt = vector(8)
let tt[0] = t1
let tt[1] = t2
let tt[2] = t3
let tt[3] = t4
let tt[4] = t5
let tt[5] = t6
let tt[6] = t7
let tt[7] = tend
let k = 0
let npulses = 0
while k lt 7
  let ta = tt[k]
  let tb = tt[k+1]
  if tb lt 0
    let tb = tend
  end
  if ta gt 0
    let npulses = npulses + 1
    meas tran ilpk max il from=$&ta to=$&tb
    meas tran gnpk max gn from=$&ta to=$&tb
    meas tran r5 max rel5 from=$&ta to=$&tb
    meas tran r3 max rel3 from=$&ta to=$&tb
    let ipk_ma = 1000*ilpk
    let to5v0 = r5 gt 0.9
    let to3v3 = r3 gt 0.9
    let n = k + 1
    echo "pulse $&n: il_peak_ma = $&ipk_ma, gn_max_v = $&gnpk, rel5v0 = $&to5v0, rel3v3 = $&to3v3"
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
meas tran vo5a find vo5 at=$&tready
meas tran vo3a find vo3 at=$&tready
meas tran ilmax max il from=$&tready
meas tran ilmin min il from=$&tready
let vo5b = vo5[last]
let vo3b = vo3[last]
let out5v0_rise_mv = 1000*(vo5b - vo5a)
let out3v3_rise_mv = 1000*(vo3b - vo3a)
let out5v0_rises = out5v0_rise_mv gt 1
let il_max_ma = 1000*ilmax
let il_min_ma = 1000*ilmin
echo "pulses = $&npulses"
echo "il_max_ma = $&il_max_ma"
echo "il_min_ma = $&il_min_ma"
echo "out5v0_start_v = $&vo5a"
echo "out5v0_end_v = $&vo5b"
echo "out5v0_rise_mv = $&out5v0_rise_mv"
echo "out3v3_rise_mv = $&out3v3_rise_mv"
echo "out5v0_rises = $&out5v0_rises"
set wr_singlescale
set wr_vecnames
option numdgt=7
let sw = v(xboard.sw)
let gp5 = v(xboard.xdut.gp5v0)
let gp3 = v(xboard.xdut.gp3v3)
let ipk = v(xboard.xdut.ipk)
let sag5 = v(xboard.xdut.sag5v0)
let sag3 = v(xboard.xdut.sag3v3)
let fb5 = v(xboard.xdut.fb5v0)
let fb3 = v(xboard.xdut.fb3v3)
wrdata coldstart_pulses.txt il lson gn rel5 rel3 ipk sw gp5 gp3 vo5 vo3 sag5 sag3 fb5 fb3
rusage time
.endc
.end
