zero-current detector offset, trip and hysteresis around the wake-up trim search
* ------------------------------------------------------------------------------
* zcd_trim.sp  ZCD offset before trim, trip and hysteresis after trim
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
* The trim logic leaves reset at 2.25 us and holds the mid code until cal
* rises at 18.25 us, so the untrimmed trip points are ramped at 25 mV/us in
* between. Ready rises at 34.25 us, after which the trimmed trip points are
* ramped at 10 mV/us and the re-arm points at 20 mV/us.
*
* Every falling ramp starts 100 mV above the output after the comparator has
* been high for 0.9 us, because a ramp that starts at the re-arm threshold
* reads an edge of the comparator settling there instead of its trip. The
* 3.3 V detector is enabled with its step, and the drawn core takes up to
* 0.12 us (ff) to come up, so its ramps start 1.1 us after the step. The
* slow part of each trimmed ramp begins 20 mV above the output.
* measure.ramps holds the same times.
Vbpd    bpd_s   0  pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
Rbpd    bpd_s   bpd 50
Vlpd    lpd_s   0  pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rlpd    lpd_s   lpd 50
Vclk    clk_s   0  pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
Rclk    clk_s   clk 50

Vsw     sw      0  pwl(0 {vdd}
+ 2.9u  {vdd}   3.0u  5.100   4.0u  5.100   10.0u 4.950
+ 10.1u 3.400   11.2u 3.400   17.1u 3.250
+ 17.2u {vdd}   34.5u {vdd}
+ 34.6u 5.100   35.6u 5.100   36.4u 5.020   39.9u 4.985
+ 40.4u 4.985   43.4u 5.045
+ 43.5u 3.400   44.6u 3.400   45.3u 3.320   48.8u 3.285
+ 49.3u 3.285   52.3u 3.345)

* zen3v3 is off while sw sits near 5.0 V, as in a 5.0 V release
Vzen5   zen5v0  0  pwl(0 0 2.5u 0 2.502u {vdd})
Vzen3   zen3v3  0  pwl(0 0 10.1u 0 10.102u {vdd} 17.2u {vdd} 17.202u 0 43.5u 0 43.502u {vdd})
Vset5   set5v0  0  pwl(0 0 3.5u 0 3.502u 5 10.1u 5 10.102u 0 35.0u 0 35.002u 5 40.0u 5 40.002u 0)
Vset3   set3v3  0  pwl(0 0 10.6u 0 10.602u 5 17.2u 5 17.202u 0 44.0u 0 44.002u 5 49.0u 5 49.002u 0)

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
* ngspice forces trtol to 1 with XSPICE devices, and d_cosim then delivers a
* clock edge again after every rejected step.
set xtrtol=7
set num_threads=1
save vin sw out5v0 out3v3 xzcd.cmph5v0 xzcd.cmph3v3 cal ready off3v3 off5v0
+ t33 t32 t31 t30 t53 t52 t51 t50
tran 20n 52.4u

* Codes left by the search
let half = v(vin)[0]/2
meas tran b33 find v(t33) at=52u
meas tran b32 find v(t32) at=52u
meas tran b31 find v(t31) at=52u
meas tran b30 find v(t30) at=52u
meas tran b53 find v(t53) at=52u
meas tran b52 find v(t52) at=52u
meas tran b51 find v(t51) at=52u
meas tran b50 find v(t50) at=52u
let code_3v3 = 8*(b33 gt half) + 4*(b32 gt half) + 2*(b31 gt half) + (b30 gt half)
let code_5v0 = 8*(b53 gt half) + 4*(b52 gt half) + 2*(b51 gt half) + (b50 gt half)

* The latch must have fired at each trimmed trip
meas tran off5v0_end find v(off5v0) at=39.9u
meas tran off3v3_end find v(off3v3) at=48.8u
print code_5v0 code_3v3 off5v0_end off3v3_end

* Trip points, edges, hysteresis and sequence are measured from this table
let cmph5v0 = v(xzcd.cmph5v0)
let cmph3v3 = v(xzcd.cmph3v3)
set wr_singlescale
set wr_vecnames
wrdata zcd_trim.txt sw out5v0 out3v3 cmph5v0 cmph3v3 cal ready vin
rusage time
.endc
.end
