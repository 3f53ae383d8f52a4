* HEBO power-down raised in the middle of a pulse, then a fresh wake-up
* ------------------------------------------------------------------------------
* pd_pulse.sp  power-down during a charge or a release
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/passives.spice
.include $ROOT/benches/include/board.spice
.include $ROOT/benches/include/trim_rtl.spice
.include $ROOT/netlist/hebo_zcd.spice
.include $ROOT/netlist/hebo_top.spice
.include $ROOT/benches/include/pacer.spice

* 0 raises pd during the charge, 1 during the release
.param phase = 0
.param tstop = 76u

* Supply, sensed into the board
Xsupply    vs       hebo_vin_source
Viin       vs       bvin     0
Xboard     bvin o3 o5 vref_s clk_s pd_s ready hebo_board

* Light loads, so the outputs stay sagged through both wake-ups
Rload3     o3       0        33k
Rload5     o5       0        50k

* Outputs precharged 1 % low until 1.5 us
Spre3      o3       pre3     prectl   0        precharge
Spre5      o5       pre5     prectl   0        precharge
Vpre3      pre3     0        3.267
Vpre5      pre5     0        4.95
Vprectl    prectl   0        pwl(0 1.8 1.5u 1.8 1.51u 0)
.model precharge sw vt=0.9 vh=0.1 ron=0.05 roff=1e12

* Reference and clock
Vref       vref_s   0        1.2
Vclk       clk_s    0        pulse(0 {vdd} 1u 2n 2n 498n 1u)
Vvdd       vddref   0        {vdd}

* ------------------------------------------------------------------------------
* Power-down trigger
* ------------------------------------------------------------------------------
* Bench only. Cchg integrates the time lson is high, so it crosses 1 V 100 ns
* into the first charge. Crel integrates the time lson is low after that, so
* it crosses 1 V 30 ns into the first release. pd then stays high for 1.5 us,
* timed by Chold, and never rises again.
Bchg       0        tchg     I = v(xboard.xdut.lson) > 0.9 ? 10u : 0
Cchg       tchg     0        1p
Brel       0        trel     I = (v(tchg) > 0.05 && v(xboard.xdut.lson) < 0.9) ? 33u : 0
Crel       trel     0        1p
Bfire      fire     0        V = ({phase} > 0.5 ? v(trel) : v(tchg)) > 1 ? 1 : 0
Bhold      0        thold    I = v(fire) > 0.5 ? 0.667u : 0
Chold      thold    0        1p
Bpd        pdraw    0        V = (time < 2u || (v(fire) > 0.5 && v(thold) < 1)) ? {vdd} : 0
Rpdraw     pdraw    pd_s     1k
Cpdraw     pd_s     0        2p

.save v(pd_s) v(ready) v(o3) v(o5) i(l.xboard.xinductor.lmain) v(vddref)
+ v(xboard.xdut.lson) v(xboard.xdut.pdi) v(xboard.xdut.gn) v(xboard.xdut.gp5v0)
+ v(xboard.xdut.gp3v3) v(xboard.xdut.vmax3) v(xboard.out5v0) v(xboard.out3v3)
+ v(xboard.xdut.done5v0) v(xboard.xdut.done3v3) v(xboard.xdut.rel5v0)
+ v(xboard.xdut.rel3v3) v(xboard.xdut.trim5v0_3) v(xboard.xdut.trim5v0_2)
+ v(xboard.xdut.trim5v0_1) v(xboard.xdut.trim5v0_0) v(xboard.xdut.trim3v3_3)
+ v(xboard.xdut.trim3v3_2) v(xboard.xdut.trim3v3_1) v(xboard.xdut.trim3v3_0)
* The solver settings and the pacer of the regulation bench
.option rshunt=1e12 xmu=0.4 klu abstol=1e-10 vntol=1e-5 chgtol=1e-13
.tran 2n {tstop} 0 20n

.control
set num_threads=1
run
* The current is read in the winding itself, because its capacitance adds a
* spike to the terminal current at every sw edge
let il = i(l.xboard.xinductor.lmain)
let vh = v(xboard.out5v0)
let v3 = v(xboard.out3v3)
let gp5below = v(xboard.out5v0) - v(xboard.xdut.gp5v0)
let gp3below = v(xboard.out3v3) - v(xboard.xdut.gp3v3)
let done = max(v(xboard.xdut.done5v0), v(xboard.xdut.done3v3))
let code5 = 8*(v(xboard.xdut.trim5v0_3) gt 0.9) + 4*(v(xboard.xdut.trim5v0_2) gt 0.9) + 2*(v(xboard.xdut.trim5v0_1) gt 0.9) + (v(xboard.xdut.trim5v0_0) gt 0.9)
let code3 = 8*(v(xboard.xdut.trim3v3_3) gt 0.9) + 4*(v(xboard.xdut.trim3v3_2) gt 0.9) + 2*(v(xboard.xdut.trim3v3_1) gt 0.9) + (v(xboard.xdut.trim3v3_0) gt 0.9)

* ------------------------------------------------------------------------------
* First wake-up and the interrupted pulse
* ------------------------------------------------------------------------------
meas tran tready1 when v(ready)=0.9 rise=1
meas tran tlson when v(xboard.xdut.lson)=0.9 rise=1
meas tran tpdr when v(pd_s)=0.9 rise=1
meas tran tpdf when v(pd_s)=0.9 fall=2
meas tran tpdi when v(xboard.xdut.pdi)=0.9 rise=1 from=$&tpdr
meas tran tlsonf when v(xboard.xdut.lson)=0.9 fall=1 from=$&tlson
let tsettle = tpdi + 100e-9
meas tran ilpk find il at=$&tlsonf
meas tran ilmax_pd max il from=$&tpdr to=$&tpdf
meas tran ilend find il at=$&tpdi
meas tran donemax max done from=$&tpdr to=$&tpdi
meas tran gnmax max v(xboard.xdut.gn) from=$&tsettle to=$&tpdf
meas tran gp5max max gp5below from=$&tsettle to=$&tpdf
meas tran gp3max max gp3below from=$&tsettle to=$&tpdf
meas tran code5a find code5 at=$&tpdr
meas tran code3a find code3 at=$&tpdr

* ------------------------------------------------------------------------------
* Second wake-up
* ------------------------------------------------------------------------------
meas tran tready2 when v(ready)=0.9 rise=2
meas tran lsonwait max v(xboard.xdut.lson) from=$&tpdf to=$&tready2
meas tran ilwake max il from=$&tready2
meas tran ilwakemin min il from=$&tready2
meas tran tpulse3 when v(xboard.xdut.lson)=0.9 rise=3 from=$&tready2
meas tran vh1 find vh at=$&tready2
meas tran v31 find v3 at=$&tready2

let last = length(il) - 1
let code5b = code5[last]
let code3b = code3[last]
let vh2 = vh[last]
let v32 = v3[last]
let pd_into_lson_ns = 1e9*(tpdr - tlson)
let il_at_turnoff_ma = 1000*ilpk
let il_peak_after_pd_ma = 1000*ilmax_pd
* The pulse has ended when the analog blocks power down, with the release
* ended within the turn-off limit of +-20 mA
let pulse_done_after_pd = (tpdi lt tpdf) * (abs(ilend) lt 20e-3)
let release_end_zcd = donemax gt 0.9
let pulse_end_after_pd_ns = 1e9*(tpdi - tpdr)
let gn_after_pd_v = gnmax
let gp5v0_below_out5v0_v = gp5max
let gp3v3_below_out3v3_v = gp3max
let lson_before_ready_v = lsonwait
let wake_ready_us = 1e6*(tready2 - tpdf)
let il_max_after_wake_ma = 1000*ilwake
let il_min_after_wake_ma = 1000*ilwakemin
let pulses_after_wake_3 = tpulse3 gt tready2
let trim_unchanged = (code5a = code5b) * (code3a = code3b)
let out5v0_after_wake_mv = 1000*(vh2 - vh1)
let out3v3_after_wake_mv = 1000*(v32 - v31)
echo "ready1_us = $&tready1"
echo "pd_into_lson_ns = $&pd_into_lson_ns"
echo "il_at_turnoff_ma = $&il_at_turnoff_ma"
echo "il_peak_after_pd_ma = $&il_peak_after_pd_ma"
echo "pulse_done_after_pd = $&pulse_done_after_pd"
echo "release_end_zcd = $&release_end_zcd"
echo "pulse_end_after_pd_ns = $&pulse_end_after_pd_ns"
echo "gn_after_pd_v = $&gn_after_pd_v"
echo "gp5v0_below_out5v0_v = $&gp5v0_below_out5v0_v"
echo "gp3v3_below_out3v3_v = $&gp3v3_below_out3v3_v"
echo "lson_before_ready_v = $&lson_before_ready_v"
echo "wake_ready_us = $&wake_ready_us"
echo "il_max_after_wake_ma = $&il_max_after_wake_ma"
echo "il_min_after_wake_ma = $&il_min_after_wake_ma"
echo "pulses_after_wake_3 = $&pulses_after_wake_3"
echo "trim5v0_code = $&code5a $&code5b"
echo "trim3v3_code = $&code3a $&code3b"
echo "trim_unchanged = $&trim_unchanged"
echo "out5v0_after_wake_mv = $&out5v0_after_wake_mv"
echo "out3v3_after_wake_mv = $&out3v3_after_wake_mv"
set wr_singlescale
set wr_vecnames
option numdgt=7
let pd = v(pd_s)
let lson = v(xboard.xdut.lson)
let pdi = v(xboard.xdut.pdi)
let gn = v(xboard.xdut.gn)
let ready = v(ready)
wrdata pd_pulse.txt pd ready lson pdi gn il vh v3 gp5below gp3below done code5 code3
rusage time
.endc
.end
