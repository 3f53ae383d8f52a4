zero-current detector delay at the release ramps, latch delay and supply current
* ------------------------------------------------------------------------------
* zcd_delay.sp  ZCD comparator and latch delay, enabled and idle current
* ------------------------------------------------------------------------------
.include $ROOT/netlist/hebo_zcd.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vvin    vin     0  {vdd}
Vout5v0 out5v0  0  5.0
Vout3v3 out3v3  0  3.3
Vcode   code    0  {vdd}
Vbpd    bpd_s   0  pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
Rbpd    bpd_s   bpd 50

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Each detector first settles high for 0.9 us at 100 mV above its output,
* clear of the re-arm threshold (trip plus up to 18 mV of hysteresis at
* ff), then sees a ramp at 10 mV/us from 20 mV above that finds its static
* falling trip, then the release ramp from 200 mV above its output (1.0 mV/ns
* at 5.0 V, 0.5 mV/ns at 3.3 V). The delay is counted from the static trip.
Vsw     sw      0  pwl(0 {vdd}
+ 6u {vdd}      6.1u 5.10    7u 5.10      7.1u 5.02    11u 4.98
+ 11.1u 5.2     12u 5.2      12.3u 4.9
+ 12.5u 4.9     12.6u 3.40   13u 3.40     13.1u 3.32   17u 3.28
+ 17.1u 3.5     18u 3.5      18.6u 3.2)
Vzen5   zen5v0  0  pwl(0 0 5u 0 5.002u {vdd} 12.5u {vdd} 12.502u 0)
Vzen3   zen3v3  0  pwl(0 0 12.5u 0 12.502u {vdd})
Vset5   set5v0  0  pwl(0 0 11.5u 0 11.502u 5 12.4u 5 12.402u 0)
Vset3   set3v3  0  pwl(0 0 17.5u 0 17.502u 5)
Vcal    cal     0  0

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xbias  vin 0 bpd ibvc3 ibvc5 ibisen ib3v3 ib5v0 hebo_bias
Xzcd   vin 0 out5v0 out3v3 sw ib3v3 ib5v0 zen3v3 zen5v0 cal
+      code 0 0 0 code 0 0 0
+      set3v3 set5v0 off3v3 off5v0 done3v3 done5v0 cmp3v3 cmp5v0 hebo_zcd
Vbvc3  vin ibvc3  0
Vbvc5  vin ibvc5  0
Vbisen vin ibisen 0

.control
set num_threads=1
save sw xzcd.cmph5v0 xzcd.cmph3v3 off3v3 off5v0 i(Vout5v0) i(Vout3v3) i(Vsw)
tran 1n 19u

* Static trips
let half = 2.5
meas tran trip5 find v(sw) when v(xzcd.cmph5v0)=half fall=1 td=7u
meas tran trip3 find v(sw) when v(xzcd.cmph3v3)=half fall=1 td=13u

* Release ramps
meas tran tx5 when v(sw)=trip5 fall=1 td=12u
meas tran tc5 when v(xzcd.cmph5v0)=half fall=1 td=12u
meas tran tx3 when v(sw)=trip3 fall=1 td=18u
meas tran tc3 when v(xzcd.cmph3v3)=half fall=1 td=18u
let delay_5v0_ns = (tc5 - tx5)*1e9
let delay_3v3_ns = (tc3 - tx3)*1e9

* Latch
meas tran to5 when v(off5v0)=half rise=1 td=12u
meas tran to3 when v(off3v3)=half rise=1 td=18u
let latch_5v0_ns = (to5 - tc5)*1e9
let latch_3v3_ns = (to3 - tc3)*1e9

* Supply current, outputs and sw together
let isupply = -(i(Vout5v0) + i(Vout3v3) + i(Vsw))
meas tran i_idle avg isupply from=3u to=4.9u
meas tran i_on5  avg isupply from=8.5u to=8.9u
meas tran i_on3  avg isupply from=14.5u to=14.9u
let i_idle_ua = i_idle*1e6
let i_on_5v0_ua = i_on5*1e6
let i_on_3v3_ua = i_on3*1e6
let trip_5v0_mv = (trip5 - 5.0)*1000
let trip_3v3_mv = (trip3 - 3.3)*1000

print delay_5v0_ns delay_3v3_ns latch_5v0_ns latch_3v3_ns
print trip_5v0_mv trip_3v3_mv i_idle_ua i_on_5v0_ua i_on_3v3_ua
rusage time
.endc
.end
