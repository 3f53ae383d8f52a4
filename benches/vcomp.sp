output comparator hysteresis, offset, delay and current
* ------------------------------------------------------------------------------
* vcomp.sp  hebo_vcomp trips, delay and supply current
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
* The bias has a supply of its own, so that Vvc carries only the comparator.
* fb falls and rises through vref at 0.1 mV/us for the static trips, then
* falls at 4 mV/us for the delay; pd is raised at the end.
.param vr=1.2
Vvc     vc     0  {vdd}
Vvb     vb     0  {vdd}
Vref    vref_s 0  {vr}
Rref    vref_s vref 1k
Vfb     fb     0  pwl(0 {vr+10m} 20u {vr+10m} 220u {vr-10m} 230u {vr-10m}
+                     430u {vr+10m} 440u {vr+10m} 445u {vr-10m} 460u {vr-10m})
Vpd     pd_s   0  pwl(0 0 450u 0 450.002u {vdd})
Rpd     pd_s   pd 50

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
Xbias vb 0 pd ib nc1 nc2 nc3 nc4 hebo_bias
Xdut  vc 0 pd fb vref ib sag hebo_vcomp
Rnc1  vb nc1 1e9
Rnc2  vb nc2 1e9
Rnc3  vb nc3 1e9
Rnc4  vb nc4 1e9

.control
set num_threads=1
save fb vref sag vc i(Vvc)
tran 20n 456u

* Static trips
meas tran vsupply avg v(vc) from=1u to=2u
let half = vsupply/2
meas tran vfall find v(fb) when v(sag)=half rise=1
meas tran vrise find v(fb) when v(sag)=half fall=1
meas tran vref_dc avg v(vref) from=20u to=30u
let offset_mv     = (vfall - vref_dc)*1e3
let hysteresis_mv = (vrise - vfall)*1e3

* Delay at 4 mV/us from the falling trip
meas tran t_cross when v(fb)=vfall fall=2
meas tran t_sag   when v(sag)=half rise=2
let delay_us = (t_sag - t_cross)*1e6

* Supply current, sag low and high, then in power-down
meas tran i_low  avg i(Vvc) from=20u to=30u
meas tran i_high avg i(Vvc) from=222u to=230u
meas tran i_off  avg i(Vvc) from=453u to=456u
meas tran sag_pd find v(sag) at=455u
let i_ua    = -1e6*(i_low + i_high - abs(i_low - i_high))/2
let i_pd_ua = abs(i_off)*1e6
print hysteresis_mv offset_mv delay_us i_ua i_pd_ua
rusage cputime
.endc
.end
