* HEBO pulse energy, one 5.0 V and one 3.3 V pulse
* ------------------------------------------------------------------------------
* pulse_energy.sp  figures of one pulse for the converter model
* ------------------------------------------------------------------------------
.include $ROOT/benches/include/passives.spice
.include $ROOT/netlist/hebo_zcd.spice

* ------------------------------------------------------------------------------
* Board and package
* ------------------------------------------------------------------------------
* The control blocks draw from vin through Vctl and from the outputs through
* Vvh5 and Vvh3, so that their energy is read apart from the power path.
Xsupply    bvin     hebo_vin_source
Xpin_vin   bvin     vin      hebo_package
Xpin_pgnd  pgnd     0        hebo_package
Xpin_vss   vss      0        hebo_package
Vctl       vin      vinc     0

Vinductor  bvin     lin      0
Xinductor  lin      swb      hebo_inductor
Xpin_sw    swb      sw       hebo_package

Xpin_o3    out3v3   o3s      hebo_package
Vo3        o3s      o3       0
Xpin_o5    out5v0   o5s      hebo_package
Vo5        o5s      o5       0
Xcap_o3    o3       0        hebo_cap_out
Xcap_o5    o5       0        hebo_cap_out
Vvh5       out5v0   vh5      0
Vvh3       out3v3   vh3      0

* The outputs are held at their targets through 1 ohm for the first 10 ns.
Bhold3     0        o3       I = time < 10n ? (3.3 - v(o3)) : 0
Bhold5     0        o5       I = time < 10n ? (5.0 - v(o5)) : 0

* ------------------------------------------------------------------------------
* Power path and control
* ------------------------------------------------------------------------------
Xpower   sw pgnd vss out3v3 out5v0 vmax3 gn gp5v0 gp3v3 ibwell hebo_power
Xdriver  vinc vss pgnd vh5 vh3 vmax3 lson rel5v0 rel3v3 off5v0 off3v3
+        gn gp5v0 gp3v3 set5v0 set3v3 sw vss hebo_driver
Xisense  vinc vss pgnd sw gn vref isen ibisen ibwell ipk hebo_isense
Xctrl    vinc vss ready pd sag3v3 sag5v0 ipk done3v3 done5v0
+        lson isen zen3v3 zen5v0 rel3v3 rel5v0 pdi vss hebo_ctrl
Xzcd     vinc vss vh5 vh3 sw ibzcd3 ibzcd5 zen3v3 zen5v0 vss
+        vinc vss vss vss vinc vss vss vss
+        set3v3 set5v0 off3v3 off5v0 done3v3 done5v0 cmp3v3 cmp5v0 hebo_zcd

* Wire loads as in hebo_top
Cwsw       sw       vss      1p
Cwgn       gn       vss      0.3p
Cwgp5      gp5v0    vss      0.3p
Cwgp3      gp3v3    vss      0.3p
Cwvmax3    vmax3    vss      0.5p
Cwset3     set3v3   vss      50f
Cwset5     set5v0   vss      50f

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* ready is tied high, cold low (outputs in regulation), and the bias
* currents come from the bench. After 1 us
* at rest, sag5v0 and then sag3v3 are raised for 100 ns, shorter than one
* pulse.
Vready     ready    0        {vdd}
Vpd        pd_source 0       0
Rpd        pd_source pd      50
Cpad_pd    pd       vss      1p
Vref       vref_source 0     1.2
Rref       vref_source vref  1k
Iisen      ibisen   0        1u
Izcd3      ibzcd3   0        1u
Izcd5      ibzcd5   0        1u
Vsag5      sag5v0   0        PWL(0 0 1u 0 1.002u {vdd} 1.1u {vdd} 1.102u 0)
Vsag3      sag3v3   0        PWL(0 0 2.4u 0 2.402u {vdd} 2.5u {vdd} 2.502u 0)

.option klu
.control
set num_threads=1
save v(sw) v(gn) v(gp5v0) v(gp3v3) v(out5v0) v(out3v3) v(off5v0) v(off3v3) v(pgnd)
save v(bvin) v(vin) v(o3) v(o5) v(lson)
save i(vinductor) i(l.xinductor.lmain) i(vctl) i(vvh5) i(vvh3) i(vo3) i(vo5)
save @q.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
tran 20p 4u 0 0.5n
rusage time > cpu_pulse_energy.txt

let il = i(vinductor)
let ilm = i(l.xinductor.lmain)
let isub = -(@q.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])
let p_ctl = v(vin) * i(vctl)
let p_vh5 = v(out5v0) * i(vvh5)
let p_vh3 = v(out3v3) * i(vvh3)
let p_in = v(bvin) * il
let p_o5 = v(o5) * i(vo5)
let p_o3 = v(o3) * i(vo3)
let gp5on = v(out5v0) - 1.0 - v(gp5v0)
let gp3on = v(out3v3) - 1.0 - v(gp3v3)
let ron_mn = (v(sw) - v(pgnd)) / ilm
let ron_mp5 = (v(sw) - v(out5v0)) / ilm
let ron_mp3 = (v(sw) - v(out3v3)) / ilm

* ------------------------------------------------------------------------------
* Rest
* ------------------------------------------------------------------------------
meas tran p_ctl_rest avg p_ctl from=0.6u to=0.95u
meas tran p_vh5_rest avg p_vh5 from=0.6u to=0.95u
meas tran p_vh3_rest avg p_vh3 from=0.6u to=0.95u

* ------------------------------------------------------------------------------
* 5.0 V pulse (window 0.95 to 2.35 us)
* ------------------------------------------------------------------------------
* The on-resistances are read at 50 mA on the way up and down, the
* detector delay from the zero of the winding current to the PMOS gate
* crossing its threshold. The turn-off is read on the gate alone, so that a
* release ended by its timeout still gives a figure.
meas tran ipk5 max ilm from=0.95u to=2.35u
meas tran tpk5 when ilm=0.08 rise=1 from=0.95u
meas tran rmn5 find ron_mn when ilm=0.05 rise=1 from=0.95u
meas tran rmp5 find ron_mp5 when ilm=0.05 fall=1 from=$&tpk5
meas tran tzero5 when ilm=0 fall=1 from=$&tpk5
meas tran toff5 when gp5on=0 fall=1 from=$&tpk5
meas tran ioff5 find il at=toff5
meas tran e_ctl5 integ p_ctl from=0.95u to=2.35u
meas tran e_vh5_5 integ p_vh5 from=0.95u to=2.35u
meas tran e_vh3_5 integ p_vh3 from=0.95u to=2.35u
meas tran qsub5 integ isub from=0.95u to=2.35u
meas tran e_in5 integ p_in from=0.95u to=2.35u
meas tran e_o5 integ p_o5 from=0.95u to=2.35u

* ------------------------------------------------------------------------------
* 3.3 V pulse (window 2.35 to 4 us)
* ------------------------------------------------------------------------------
meas tran ipk3 max ilm from=2.35u to=4u
meas tran tpk3 when ilm=0.08 rise=1 from=2.35u
meas tran rmn3 find ron_mn when ilm=0.05 rise=1 from=2.35u
meas tran rmp3 find ron_mp3 when ilm=0.05 fall=1 from=$&tpk3
meas tran tzero3 when ilm=0 fall=1 from=$&tpk3
meas tran toff3 when gp3on=0 fall=1 from=$&tpk3
meas tran ioff3 find il at=toff3
meas tran e_ctl3 integ p_ctl from=2.35u to=4u
meas tran e_vh5_3 integ p_vh5 from=2.35u to=4u
meas tran e_vh3_3 integ p_vh3 from=2.35u to=4u
meas tran qsub3 integ isub from=2.35u to=4u
meas tran e_in3 integ p_in from=2.35u to=4u
meas tran e_o3 integ p_o3 from=2.35u to=4u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Control and gate energy above rest, in joules
let w5 = 1.4u
let w3 = 1.65u
let drive_vin5 = e_ctl5 - p_ctl_rest * w5
let drive_vin3 = e_ctl3 - p_ctl_rest * w3
let drive_vh5 = e_vh5_5 - p_vh5_rest * w5 + e_vh3_5 - p_vh3_rest * w5
let drive_vh3 = e_vh5_3 - p_vh5_rest * w3 + e_vh3_3 - p_vh3_rest * w3
let t_detect5 = toff5 - tzero5
let t_detect3 = toff3 - tzero3
let pulse_eff5 = 100 * e_o5 / (e_in5 + drive_vin5 + drive_vh5)
let pulse_eff3 = 100 * e_o3 / (e_in3 + drive_vin3 + drive_vh3)
echo "ipk5 = $&ipk5"
echo "ipk3 = $&ipk3"
echo "r_mn = $&rmn5"
echo "r_mn_3v3 = $&rmn3"
echo "r_mp5 = $&rmp5"
echo "r_mp3 = $&rmp3"
echo "t_detect5 = $&t_detect5"
echo "t_detect3 = $&t_detect3"
echo "ioff5 = $&ioff5"
echo "ioff3 = $&ioff3"
echo "e_drive_vin5 = $&drive_vin5"
echo "e_drive_vin3 = $&drive_vin3"
echo "e_drive_vh5 = $&drive_vh5"
echo "e_drive_vh3 = $&drive_vh3"
echo "q_sub5 = $&qsub5"
echo "q_sub3 = $&qsub3"
echo "pulse_efficiency_5v0_pct = $&pulse_eff5"
echo "pulse_efficiency_3v3_pct = $&pulse_eff3"
echo "pulse_input_5v0_j = $&e_in5"
echo "pulse_output_5v0_j = $&e_o5"
echo "pulse_input_3v3_j = $&e_in3"
echo "pulse_output_3v3_j = $&e_o3"
shell sed -n -e "s/^Total.analysis.time.*=/cpu_s @/p" cpu_pulse_energy.txt | sed -e "s/@/=/"
.endc
.end
