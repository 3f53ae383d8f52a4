zero-current detector offset and trip after the wake-up trim search
* ------------------------------------------------------------------------------
* zcd_trim.sp  ZCD offset before trim and trip point after trim
* ------------------------------------------------------------------------------
.include $ROOT/xschem/src/hebo_bias.spice
.include $ROOT/xschem/src/hebo_zcd_comp.spice
.include $ROOT/xschem/src/hebo_trim_dac.spice
.include $ROOT/xschem/src/hebo_zcd_latch.spice
.include $ROOT/netlist/hebo_zcd.spice
.include $ROOT/benches/include/trim_rtl.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vvin    vin     0  {vdd}
Vout5v0 out5v0  0  5.0
Vout3v3 out3v3  0  3.3

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* The trim logic is held in reset (code 8) while the untrimmed trip points are
* ramped, then released at 34 us. Its search ends near 68 us, after which the
* trimmed trip points are ramped. Every ramp falls at 10 mV/us, slow enough
* that the comparator delay moves the reading by less than 0.1 mV.
.param ramp = 10e3
Vbpd    bpd_s   0  pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
Rbpd    bpd_s   bpd 50
Vlpd    lpd_s   0  pwl(0 {vdd} 34u {vdd} 34.002u 0)
Rlpd    lpd_s   lpd 50
Vclk    clk_s   0  pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
Rclk    clk_s   clk 50

Vsw     sw      0  pwl(0 {vdd}
+ 11u {vdd}   11.1u 5.05   12u 5.05  {12u+0.1/ramp} 4.95
+ 22.1u 4.95  22.2u 3.35   23u 3.35  {23u+0.1/ramp} 3.25
+ 33.1u 3.25  33.2u {vdd}
+ 69u {vdd}   69.1u 5.04   70u 5.04  {70u+0.08/ramp} 4.96
+ 78.1u 4.96  78.2u 3.34   79u 3.34  {79u+0.08/ramp} 3.26)

* zen3v3 is off while sw sits near 5.0 V, as in a 5.0 V release
Vzen5   zen5v0  0  pwl(0 0 10u 0 10.002u {vdd})
Vzen3   zen3v3  0  pwl(0 0 22.1u 0 22.102u {vdd} 33.1u {vdd} 33.102u 0 78.1u 0 78.102u {vdd})
Vset5   set5v0  0  pwl(0 0 11.5u 0 11.502u 5 22.1u 5 22.102u 0 69.5u 0 69.502u 5 78.1u 5 78.102u 0)
Vset3   set3v3  0  pwl(0 0 22.5u 0 22.502u 5 33.1u 5 33.102u 0 78.5u 0 78.502u 5)

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xbias  vin 0 bpd ibvc3 ibvc5 ibisen ib3v3 ib5v0 hebo_bias
Xzcd   vin 0 out5v0 out3v3 sw ib3v3 ib5v0 zen3v3 zen5v0 cal
+      t33 t32 t31 t30 t53 t52 t51 t50
+      set3v3 set5v0 off3v3 off5v0 done3v3 done5v0 cmp3v3 cmp5v0 hebo_zcd
Xtrim  vin 0 clk lpd cmp3v3 cmp5v0 cal ready t33 t32 t31 t30 t53 t52 t51 t50 hebo_trim_logic

* The other bias outputs sink into the input rail.
Vbvc3  vin ibvc3  0
Vbvc5  vin ibvc5  0
Vbisen vin ibisen 0

.control
set num_threads=1
save sw cmp3v3 cmp5v0 cal ready off3v3 off5v0 t33 t32 t31 t30 t53 t52 t51 t50
tran 10n 87u

* Trip points
let half = vdd/2
meas tran sw_off5v0  find v(sw) when v(cmp5v0)=half fall=1 td=12u
meas tran sw_off3v3  find v(sw) when v(cmp3v3)=half fall=1 td=23u
meas tran sw_trip5v0 find v(sw) when v(cmp5v0)=half fall=1 td=70u
meas tran sw_trip3v3 find v(sw) when v(cmp3v3)=half fall=1 td=79u
meas tran t_ready    when v(ready)=half rise=1
let offset_5v0_mv = (sw_off5v0 - 5.0)*1000
let offset_3v3_mv = (sw_off3v3 - 3.3)*1000
let trip_5v0_mv   = (sw_trip5v0 - 5.0)*1000
let trip_3v3_mv   = (sw_trip3v3 - 3.3)*1000
let t_ready_us    = t_ready*1e6

* Codes left by the search
meas tran b33 find v(t33) at=86u
meas tran b32 find v(t32) at=86u
meas tran b31 find v(t31) at=86u
meas tran b30 find v(t30) at=86u
meas tran b53 find v(t53) at=86u
meas tran b52 find v(t52) at=86u
meas tran b51 find v(t51) at=86u
meas tran b50 find v(t50) at=86u
let code_3v3 = 8*(b33 > half) + 4*(b32 > half) + 2*(b31 > half) + (b30 > half)
let code_5v0 = 8*(b53 > half) + 4*(b52 > half) + 2*(b51 > half) + (b50 > half)

* The latch must have fired at each trimmed trip
meas tran off5v0_end find v(off5v0) at=78u
meas tran off3v3_end find v(off3v3) at=86u

print offset_5v0_mv offset_3v3_mv trip_5v0_mv trip_3v3_mv
print code_5v0 code_3v3 t_ready_us off5v0_end off3v3_end
rusage cputime
.endc
.end
