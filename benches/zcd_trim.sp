zero-current detector offset and trip after the wake-up trim search
* ------------------------------------------------------------------------------
* zcd_trim.sp  ZCD offset before trim and trip point after trim
* ------------------------------------------------------------------------------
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
* The trim logic leaves reset at 1 us and holds the mid code until cal rises
* near 19 us, so the untrimmed trip points are ramped at 20 mV/us in between.
* The search ends near 35 us, after which the trimmed trip points are ramped
* at 10 mV/us, where the comparator delay moves the reading by under 0.2 mV.
Vbpd    bpd_s   0  pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
Rbpd    bpd_s   bpd 50
Vlpd    lpd_s   0  pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rlpd    lpd_s   lpd 50
Vclk    clk_s   0  pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
Rclk    clk_s   clk 50

Vsw     sw      0  pwl(0 {vdd}
+ 4.4u {vdd}  4.5u 5.04   5u 5.04    9u 4.96
+ 9.1u 4.96   9.2u 3.34   10u 3.34   14u 3.26
+ 14.1u 3.26  14.2u {vdd}
+ 35.5u {vdd} 35.6u 5.025 36u 5.025  41u 4.975
+ 41.1u 4.975 41.2u 3.325 42u 3.325  47u 3.275)

* zen3v3 is off while sw sits near 5.0 V, as in a 5.0 V release
Vzen5   zen5v0  0  pwl(0 0 4u 0 4.002u {vdd})
Vzen3   zen3v3  0  pwl(0 0 9.1u 0 9.102u {vdd} 14.1u {vdd} 14.102u 0 41.1u 0 41.102u {vdd})
Vset5   set5v0  0  pwl(0 0 4.7u 0 4.702u 5 9.1u 5 9.102u 0 35.8u 0 35.802u 5 41.1u 5 41.102u 0)
Vset3   set3v3  0  pwl(0 0 9.5u 0 9.502u 5 14.1u 5 14.102u 0 41.5u 0 41.502u 5)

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
save vin sw cmp3v3 cmp5v0 cal ready off3v3 off5v0 t33 t32 t31 t30 t53 t52 t51 t50
tran 20n 47.5u

* Trip points
meas tran vin_level find v(vin) at=1u
let half = vin_level/2
meas tran sw_off5v0  find v(sw) when v(cmp5v0)=half fall=1 td=5u
meas tran sw_off3v3  find v(sw) when v(cmp3v3)=half fall=1 td=10u
meas tran sw_trip5v0 find v(sw) when v(cmp5v0)=half fall=1 td=36u
meas tran sw_trip3v3 find v(sw) when v(cmp3v3)=half fall=1 td=42u
meas tran t_ready    when v(ready)=half rise=1
let offset_5v0_mv = (sw_off5v0 - 5.0)*1000
let offset_3v3_mv = (sw_off3v3 - 3.3)*1000
let trip_5v0_mv   = (sw_trip5v0 - 5.0)*1000
let trip_3v3_mv   = (sw_trip3v3 - 3.3)*1000
let t_ready_us    = t_ready*1e6

* Codes left by the search
meas tran b33 find v(t33) at=47u
meas tran b32 find v(t32) at=47u
meas tran b31 find v(t31) at=47u
meas tran b30 find v(t30) at=47u
meas tran b53 find v(t53) at=47u
meas tran b52 find v(t52) at=47u
meas tran b51 find v(t51) at=47u
meas tran b50 find v(t50) at=47u
let code_3v3 = 8*(b33 gt half) + 4*(b32 gt half) + 2*(b31 gt half) + (b30 gt half)
let code_5v0 = 8*(b53 gt half) + 4*(b52 gt half) + 2*(b51 gt half) + (b50 gt half)

* The latch must have fired at each trimmed trip
meas tran off5v0_end find v(off5v0) at=41u
meas tran off3v3_end find v(off3v3) at=47u

print offset_5v0_mv offset_3v3_mv trip_5v0_mv trip_3v3_mv
print code_5v0 code_3v3 t_ready_us off5v0_end off3v3_end
rusage time
.endc
.end
