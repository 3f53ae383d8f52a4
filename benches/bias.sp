bias reference start-up after power-down release and on a vin ramp
* ------------------------------------------------------------------------------
* bias.sp  hebo_bias start-up, current and power-down
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Copy A sees pd fall at 5 us with vin steady; copy B keeps pd low while vin
* ramps from 0 in 10 us.
Vvina   vina   0  {vdd}
Vvinb   vinb   0  pwl(0 0 2u 0 12u {vdd})
Vvh     vh     0  5.0
Vvcons  vcons  0  {vdd}
Vpd     pd_s   0  pwl(0 {vdd} 5u {vdd} 5.002u 0)
Rpd     pd_s   pda 50
Vpdb    pdb    0  0

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
XA vina 0 pda  ia1 ia2 ia3 ia4 ia5 hebo_bias
XB vinb 0 pdb  ib1 ib2 ib3 ib4 ib5 hebo_bias

* ------------------------------------------------------------------------------
* Consumers
* ------------------------------------------------------------------------------
* Diode-connected PMOS as each block makes its own, the ZCD pair on out5v0.
* The consumers of copy A have their own supply, so vina carries only the bias.
Va1 vcons ca1 0
Va2 vcons ca2 0
Va3 vcons ca3 0
Va4 vh   ca4 0
Va5 vh   ca5 0
XPa1 ia1 ia1 ca1 ca1 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa2 ia2 ia2 ca2 ca2 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa3 ia3 ia3 ca3 ca3 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa4 ia4 ia4 ca4 ca4 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa5 ia5 ia5 ca5 ca5 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vb1 vinb cb1 0
XPb1 ib1 ib1 cb1 cb1 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb2 ib2 ib2 vinb vinb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb3 ib3 ib3 vinb vinb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb4 ib4 ib4 vh vh sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb5 ib5 ib5 vh vh sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vina vinb pda i(Vvina) i(Vvcons) i(Va1) i(Va2) i(Va3) i(Va4) i(Va5) i(Vb1) i(Vvh)
tran 20n 40u

* Settled currents
meas tran isink_vc3_a  avg i(Va1) from=35u to=40u
meas tran isink_vc5_a  avg i(Va2) from=35u to=40u
meas tran isink_isen_a avg i(Va3) from=35u to=40u
meas tran isink_zcd3_a avg i(Va4) from=35u to=40u
meas tran isink_zcd5_a avg i(Va5) from=35u to=40u
meas tran ivin_on       avg i(Vvina) from=35u to=40u
meas tran ivin_pd       avg i(Vvina) from=3u to=5u
meas tran ivh_pd        avg i(Vvh) from=3u to=5u
meas tran icons_pd      avg i(Vvcons) from=3u to=5u
meas tran iramp_end     avg i(Vb1) from=35u to=40u

* Start-up
let ia1 = i(Va1)
let ib1 = i(Vb1)
let ia_90 = 0.9*isink_vc3_a
let ib_90 = 0.9*iramp_end
* A reference that never starts reads as the whole record
let t_pd_90 = 40u
let t_ramp_90 = 40u
if isink_vc3_a > 0.5u
  meas tran t_pd_90   when ia1=ia_90 rise=1
end
if iramp_end > 0.5u
  meas tran t_ramp_90 when ib1=ib_90 rise=1
end

let t_start_us = (t_pd_90 - 5.001u)*1e6
let t_ramp_late = (t_ramp_90 - 12u)*1e6
let t_ramp_us  = (t_ramp_late + abs(t_ramp_late))/2
let i_bias_ua  = -ivin_on*1e6
let i_pd_ua    = abs(ivin_pd + ivh_pd + icons_pd)*1e6
let isink_vc3_ua  = isink_vc3_a*1e6
let isink_vc5_ua  = isink_vc5_a*1e6
let isink_isen_ua = isink_isen_a*1e6
let isink_zcd3_ua = isink_zcd3_a*1e6
let isink_zcd5_ua = isink_zcd5_a*1e6
print t_start_us t_ramp_us i_bias_ua i_pd_ua
print isink_vc3_ua isink_vc5_ua isink_isen_ua isink_zcd3_ua isink_zcd5_ua
rusage time
.endc
.end
