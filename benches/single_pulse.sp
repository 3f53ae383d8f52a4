* HEBO single pulse into each output with undamped package
* ------------------------------------------------------------------------------
* single_pulse.sp  one 5.0 V and one 3.3 V pulse on the power path
* ------------------------------------------------------------------------------
.include $ROOT/benches/include/passives.spice
.include $ROOT/netlist/hebo_zcd.spice

* ------------------------------------------------------------------------------
* Board and package
* ------------------------------------------------------------------------------
Xsupply    bvin     hebo_vin_source
Xpin_vin   bvin     vin      hebo_package_undamped
Xpin_pgnd  pgnd     0        hebo_package_undamped
Xpin_vss   vss      0        hebo_package_undamped

Vinductor  bvin     lin      0
Xinductor  lin      swb      hebo_inductor
Xpin_sw    swb      sw       hebo_package_undamped

Xpin_o3    out3v3   o3s      hebo_package_undamped
Vo3        o3s      o3       0
Xpin_o5    out5v0   o5       hebo_package_undamped
Xcap_o3    o3       0        hebo_cap_out_undamped
Xcap_o5    o5       0        hebo_cap_out_undamped

* The outputs are held at their targets through 1 ohm for the first 10 ns.
Bhold3     0        o3       I = time < 10n ? (3.3 - v(o3)) : 0
Bhold5     0        o5       I = time < 10n ? (5.0 - v(o5)) : 0

* ------------------------------------------------------------------------------
* Power path
* ------------------------------------------------------------------------------
Xpower   sw pgnd vss out3v3 out5v0 vmax3 gn gp5v0 gp3v3 ibwell hebo_power
Xdriver  vin vss pgnd out5v0 out3v3 vmax3 lson rel5v0 rel3v3 off5v0 off3v3
+        gn gp5v0 gp3v3 set5v0 set3v3 sw vss hebo_driver
Xisense  vin vss pgnd sw gn vref isen ibisen ibwell ipk hebo_isense
Xctrl    vin vss ready pd sag3v3 sag5v0 ipk done3v3 done5v0
+        lson isen zen3v3 zen5v0 rel3v3 rel5v0 pdi vss hebo_ctrl
Xzcd     vin vss out5v0 out3v3 sw ibzcd3 ibzcd5 zen3v3 zen5v0 vss
+        vin vss vss vss vin vss vss vss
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
* ready is tied high and the bias currents come from the bench. sag5v0 and
* then sag3v3 are raised for 100 ns, shorter than one pulse.
Vready     ready    0        {vdd}
Vpd        pd_source 0       0
Rpd        pd_source pd      50
Cpad_pd    pd       vss      1p
Vref       vref_source 0     1.2
Rref       vref_source vref  1k
Iisen      ibisen   0        1u
Izcd3      ibzcd3   0        1u
Izcd5      ibzcd5   0        1u
Vsag5      sag5v0   0        PWL(0 0 200n 0 202n {vdd} 300n {vdd} 302n 0)
Vsag3      sag3v3   0        PWL(0 0 1.5u 0 1.502u {vdd} 1.6u {vdd} 1.602u 0)

.control
set num_threads=1
save v(sw) v(vmax3) v(gn) v(gp5v0) v(gp3v3) v(out5v0) v(out3v3) v(off5v0) v(off3v3)
save i(vinductor) i(l.xinductor.lmain) i(vo3) v(lson) v(rel5v0) v(rel3v3) v(ipk)
save @q.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]
save @q.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]
save @q.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc] @q.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
tran 20p 3u 0 0.5n
rusage time > cpu_single_pulse.txt

* ------------------------------------------------------------------------------
* Junctions
* ------------------------------------------------------------------------------
* Emitter current of each drain junction, and its share lost to the substrate
let ic5 = @q.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let ib5 = @q.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]
let ic3 = @q.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let ib3 = @q.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]
let cq5 = @q.xpower.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
let cq3 = @q.xpower.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[cqbc]
let ie5 = -(ic5 + ib5)
let ie3 = -(ic3 + ib3)
let isub = -(ic5 + ic3)
* The kit's model puts the well capacitance between base and collector, so
* the collector current also carries the well's charge current: up to 13 mA
* while the outputs ring after MP3 takes over, and about 1 mA of alternating
* sign on every step after that. Conduction is read on the collector current
* less that charge current.
let iforward = -(ic5 - cq5 + ic3 - cq3)
let junction_on = iforward gt 1m
let il = i(vinductor)
let ilm = i(l.xinductor.lmain)
let swwell = v(sw) - v(vmax3)
let over5 = v(sw) - v(out5v0)
let over3 = v(sw) - v(out3v3)
let gp5on = v(out5v0) - 1.0 - v(gp5v0)
let gp3on = v(out3v3) - 1.0 - v(gp3v3)

* ------------------------------------------------------------------------------
* 5.0 V pulse (window 0.15 to 1.4 us)
* ------------------------------------------------------------------------------
* The peak is read in the winding itself, because its capacitance adds a
* spike to the terminal current at every sw edge. The turn-off is timed from
* the ZCD's off output, because the undamped package rings the PMOS gate
* through its threshold just after turn-on.
meas tran ipk5 max ilm from=0.15u to=1.4u
meas tran tgn5 when v(gn)=0.7 fall=1 from=0.15u
meas tran tp5 when gp5on=0 rise=1 from=$&tgn5
meas tran tin5 when v(off5v0)=2.5 rise=1 from=$&tp5
meas tran toff5 when gp5on=0 fall=1 from=$&tin5
meas tran ioff5 find il at=toff5
meas tran swwell5 max swwell from=0.15u to=1.4u
meas tran over_5v0 max over5 from=0.15u to=1.4u
meas tran tj5 integ junction_on from=0.15u to=1.4u
meas tran qsub5 integ isub from=0.15u to=1.4u
meas tran qj3_5 integ ie3 from=0.15u to=1.4u
meas tran q3_5 integ i(vo3) from=0.15u to=1.4u

* ------------------------------------------------------------------------------
* 3.3 V pulse (window 1.45 to 3 us)
* ------------------------------------------------------------------------------
meas tran ipk3 max ilm from=1.45u to=3u
meas tran tgn3 when v(gn)=0.7 fall=1 from=1.45u
meas tran tp3 when gp3on=0 rise=1 from=$&tgn3
meas tran tin3 when v(off3v3)=2.5 rise=1 from=$&tp3
meas tran toff3 when gp3on=0 fall=1 from=$&tin3
meas tran ioff3 find il at=toff3
meas tran swwell3 max swwell from=1.45u to=3u
meas tran over_3v3 max over3 from=1.45u to=3u
meas tran tj3 integ junction_on from=1.45u to=3u
meas tran qsub3 integ isub from=1.45u to=3u
meas tran qj3_3 integ ie3 from=1.45u to=3u
meas tran q5_3 integ ie5 from=1.45u to=3u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ipk_ma = 1000*max(ipk5, ipk3)
let ipk_5v0_ma = 1000*ipk5
let ipk_3v3_ma = 1000*ipk3
let dead_5v0_ns = 1e9*(tp5 - tgn5)
let dead_3v3_ns = 1e9*(tp3 - tgn3)
let junction_5v0_ns = 1e9*tj5
let junction_3v3_ns = 1e9*tj3
let junction_ns = max(junction_5v0_ns, junction_3v3_ns)
let sw_over_5v0_v = over_5v0
let sw_over_3v3_v = over_3v3
let sw_minus_vmax3_v = max(swwell5, swwell3)
let substrate_5v0_nc = 1e9*qsub5
let substrate_3v3_nc = 1e9*qsub3
let mp3_junction_nc = 1e9*max(qj3_5, qj3_3)
let q_out5v0_during_3v3_nc = 1e9*q5_3
let q_out3v3_during_5v0_nc = -1e9*q3_5
let ioff_5v0_ma = 1000*ioff5
let ioff_3v3_ma = 1000*ioff3
let mp_off_5v0_ns = 1e9*(toff5 - tin5)
let mp_off_3v3_ns = 1e9*(toff3 - tin3)
echo "ipk_ma = $&ipk_ma"
echo "ipk_5v0_ma = $&ipk_5v0_ma"
echo "ipk_3v3_ma = $&ipk_3v3_ma"
echo "dead_5v0_ns = $&dead_5v0_ns"
echo "dead_3v3_ns = $&dead_3v3_ns"
echo "junction_5v0_ns = $&junction_5v0_ns"
echo "junction_3v3_ns = $&junction_3v3_ns"
echo "junction_ns = $&junction_ns"
echo "sw_over_5v0_v = $&sw_over_5v0_v"
echo "sw_over_3v3_v = $&sw_over_3v3_v"
echo "sw_minus_vmax3_v = $&sw_minus_vmax3_v"
echo "substrate_5v0_nc = $&substrate_5v0_nc"
echo "substrate_3v3_nc = $&substrate_3v3_nc"
echo "mp3_junction_nc = $&mp3_junction_nc"
echo "q_out5v0_during_3v3_nc = $&q_out5v0_during_3v3_nc"
echo "q_out3v3_during_5v0_nc = $&q_out3v3_during_5v0_nc"
echo "ioff_5v0_ma = $&ioff_5v0_ma"
echo "ioff_3v3_ma = $&ioff_3v3_ma"
echo "mp_off_5v0_ns = $&mp_off_5v0_ns"
echo "mp_off_3v3_ns = $&mp_off_3v3_ns"
shell sed -n -e "s/^Total.analysis.time.*=/cpu_s @/p" cpu_single_pulse.txt | sed -e "s/@/=/"
.endc
.end
