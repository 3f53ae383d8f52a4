* HEBO first pulses from discharged outputs
* ------------------------------------------------------------------------------
* coldstart_pulses.sp  diode-mode start-up pulses on transistors
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/passives.spice
.include $ROOT/benches/include/board.spice
.include $ROOT/netlist/hebo_zcd.spice
.include $ROOT/netlist/hebo_top.spice
.include $ROOT/benches/include/pacer.spice

* The trim search is skipped by a stand-in that raises ready 5 us after pd
* falls, with mid-scale codes.
.include $ROOT/benches/include/trim_ready.spice

* A cold pulse takes about 4 us with the wait for its residual current, so
* the run holds four to five of them after ready.
.param tstop = 24u

* Supply, sensed into the board
Xsupply    vs       hebo_vin_source
Viin       vs       bvin     0
Xboard     bvin o3 o5 vref_s clk_s pd_s ready hebo_board

* Loads of 1 mA at the regulated outputs
Vio3       o3       l3       0
Rload3     l3       0        3.3k
Vio5       o5       l5       0
Rload5     l5       0        5k

* Outputs as left by a long sleep under load, held until pd falls: out5v0 a
* junction drop below vin through MP5's drain, out3v3 discharged
Spre3      o3       pre3     prectl   0        precharge
Spre5      o5       pre5     prectl   0        precharge
Vpre3      pre3     0        0
Vpre5      pre5     0        {vdd - 0.6}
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
+ v(xboard.xdut.cold) v(xboard.xdut.done5v0) v(xboard.xdut.done3v3)
+ v(xboard.xdut.xctrl.hand) v(xboard.xdut.xctrl.hold) v(xboard.xdut.xctrl.sagf)

* Solver settings of the regulation bench, with its pacer, but steps of at
* most 1 ns throughout. With the regulation bench's 20 ns idle steps the
* sequencer's choice and last-output latches flipped at the start of a
* pulse after the long cold wait, so the releases no longer alternated.
.option rshunt=1e12 xmu=0.4 klu abstol=1e-10 vntol=1e-5 chgtol=1e-13
.tran 1n {tstop} 0 1n

.control
set num_threads=1
run
let il = i(v.xboard.vinductor)
let lson = v(xboard.xdut.lson)
let gn = v(xboard.xdut.gn)
let rel5 = v(xboard.xdut.rel5v0)
let rel3 = v(xboard.xdut.rel3v3)
let cold = v(xboard.xdut.cold)
let vo5 = v(o5)
let vo3 = v(o3)
let last = length(il) - 1

* ------------------------------------------------------------------------------
* Pulses
* ------------------------------------------------------------------------------
* Each pulse runs from one rise of lson to the next, so it holds one charge
* and one release. A release that goes to both outputs is a hand-off. A
* measure that finds no such rise leaves its time at -1.
meas tran tready when v(ready)=0.9 rise=1
meas tran cold_at_ready find cold at=$&tready
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let t6 = -1
meas tran t1 when lson=0.9 rise=1 from=$&tready
meas tran t2 when lson=0.9 rise=2 from=$&tready
meas tran t3 when lson=0.9 rise=3 from=$&tready
meas tran t4 when lson=0.9 rise=4 from=$&tready
meas tran t5 when lson=0.9 rise=5 from=$&tready
meas tran t6 when lson=0.9 rise=6 from=$&tready
let tend = time[last]
let tt = vector(7)
let tt[0] = t1
let tt[1] = t2
let tt[2] = t3
let tt[3] = t4
let tt[4] = t5
let tt[5] = t6
let tt[6] = tend
let k = 0
let npulses = 0
let handoffs = 0
let releases_3v3 = 0
let istart_max = 0
while k lt 6
  let ta = tt[k]
  let tb = tt[k+1]
  if tb lt 0
    let tb = tend
  end
  if ta gt 0
    let npulses = npulses + 1
    meas tran ilst find il at=$&ta
    meas tran ilpk max il from=$&ta to=$&tb
    meas tran gnpk max gn from=$&ta to=$&tb
    meas tran r5 max rel5 from=$&ta to=$&tb
    meas tran r3 max rel3 from=$&ta to=$&tb
    let istart_ma = 1000*ilst
    let ipeak_ma = 1000*ilpk
    let to5v0 = r5 gt 0.9
    let to3v3 = r3 gt 0.9
    let handoff = to5v0 and to3v3
    let handoffs = handoffs + handoff
    let releases_3v3 = releases_3v3 + to3v3
    if ilst gt istart_max
      let istart_max = ilst
    end
    let n = k + 1
    echo "pulse $&n: il_start_ma = $&istart_ma, il_peak_ma = $&ipeak_ma, gn_max_v = $&gnpk, rel3v3 = $&to3v3, rel5v0 = $&to5v0, handoff = $&handoff"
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
let il_start_max_ma = 1000*istart_max
echo "pulses = $&npulses"
echo "releases_3v3 = $&releases_3v3"
echo "handoffs = $&handoffs"
echo "il_max_ma = $&il_max_ma"
echo "il_min_ma = $&il_min_ma"
echo "il_start_max_ma = $&il_start_max_ma"
echo "out5v0_start_v = $&vo5a"
echo "out5v0_end_v = $&vo5b"
echo "out3v3_start_v = $&vo3a"
echo "out3v3_end_v = $&vo3b"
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
let hand = v(xboard.xdut.xctrl.hand)
let hold = v(xboard.xdut.xctrl.hold)
let sagf = v(xboard.xdut.xctrl.sagf)
let done5 = v(xboard.xdut.done5v0)
let done3 = v(xboard.xdut.done3v3)
wrdata coldstart_pulses.txt il lson gn rel5 rel3 ipk sw gp5 gp3 vo5 vo3 sag5 sag3 cold hand hold sagf done5 done3
rusage time
.endc
.end
