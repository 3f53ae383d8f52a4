* HEBO idle currents and divider ratios
* ------------------------------------------------------------------------------
* idle_current.sp  bias, output comparators and dividers at rest
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The outputs are held at their targets, so the dividers draw from them alone.
* The unused bias outputs return to vin, as their mirrors do in the macro.
Vvin    vin    0   {vdd}
Vout3   out3v3 0   3.3
Vout5   out5v0 0   5.0
Vref    vref_s 0   1.2
Rref    vref_s vref 1k
Vpd     pd_s   0   pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rpd     pd_s   pd  50

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xdivider  out3v3 out5v0 vin 0 pd fb3v3 fb5v0 hebo_divider
Xvcomp3v3 vin 0 pd fb3v3 vref ibvc3 sag3v3 hebo_vcomp
Xvcomp5v0 vin 0 pd fb5v0 vref ibvc5 sag5v0 hebo_vcomp
Xbias     vin 0 pd ibvc3 ibvc5 ibisen ibzcd3 ibzcd5 hebo_bias
Risen   vin ibisen 1e9
Rzcd3   vin ibzcd3 1e9
Rzcd5   vin ibzcd5 1e9

.control
set num_threads=1
tran 10n 30u
rusage time > cpu_idle_current.txt
meas tran ivin avg i(vvin) from=20u to=30u
meas tran iout3 avg i(vout3) from=20u to=30u
meas tran iout5 avg i(vout5) from=20u to=30u
meas tran fb3 avg v(fb3v3) from=20u to=30u
meas tran fb5 avg v(fb5v0) from=20u to=30u
let i_idle_vin = -ivin
let i_idle_out3 = -iout3
let i_idle_out5 = -iout5
let ratio3 = fb3 / 3.3
let ratio5 = fb5 / 5.0
echo "i_idle_vin = $&i_idle_vin"
echo "i_idle_out3 = $&i_idle_out3"
echo "i_idle_out5 = $&i_idle_out5"
echo "ratio3 = $&ratio3"
echo "ratio5 = $&ratio5"
shell sed -n -e "s/^Total.analysis.time.*=/cpu_s @/p" cpu_idle_current.txt | sed -e "s/@/=/"
.endc
.end
