* ------------------------------------------------------------------------------
* hebo_top.spice  HEBO boost macro, top level
* ------------------------------------------------------------------------------
* Leaf cells come from their schematics and hebo_zcd from netlist/hebo_zcd.spice.
* hebo_trim_logic is defined by the bench, as RTL or as synthesized cells.

.subckt hebo_top vin vss pgnd sw out3v3 out5v0 vref clk pd ready

* ------------------------------------------------------------------------------
* Power stage
* ------------------------------------------------------------------------------
Xpower    sw pgnd vss out3v3 out5v0 vmax3 gn gp5v0 gp3v3 ibwell hebo_power

Xdriver   vin vss pgnd out5v0 out3v3 vmax3 lson rel5v0 rel3v3 off5v0 off3v3
+         gn gp5v0 gp3v3 set5v0 set3v3 sw cold hebo_driver

Xisense   vin vss pgnd sw gn vref isen ibisen ibwell ipk hebo_isense

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* pdi is pd held off until the pulse in progress has finished. It powers
* down the analog blocks and resets the trim logic, so ready cannot fall
* in the middle of a pulse.
Xctrl     vin vss ready pd sag3v3 sag5v0 ipk done3v3 done5v0
+         lson isen zen3v3 zen5v0 rel3v3 rel5v0 pdi cold hebo_ctrl

* cold is high while out3v3 is below vin + 0.6 V, where a 3.3 V release
* cannot reach zero current.
Xcold     vin vss out3v3 pdi cold hebo_cold

* ------------------------------------------------------------------------------
* Zero-current detector and trim
* ------------------------------------------------------------------------------
Xzcd      vin vss out5v0 out3v3 sw ibzcd3 ibzcd5 zen3v3 zen5v0 cal
+         trim3v3_3 trim3v3_2 trim3v3_1 trim3v3_0 trim5v0_3 trim5v0_2 trim5v0_1 trim5v0_0
+         set3v3 set5v0 off3v3 off5v0 done3v3 done5v0 cmp3v3 cmp5v0 hebo_zcd

Xtrim     vin vss clk pdi cmp3v3 cmp5v0 cal ready
+         trim3v3_3 trim3v3_2 trim3v3_1 trim3v3_0 trim5v0_3 trim5v0_2 trim5v0_1 trim5v0_0
+         hebo_trim_logic

* ------------------------------------------------------------------------------
* Regulation loop
* ------------------------------------------------------------------------------
Xdivider  out3v3 out5v0 vin vss pdi fb3v3 fb5v0 hebo_divider
Xvcomp3v3 vin vss pdi fb3v3 vref ibvc3 sag3v3 hebo_vcomp
Xvcomp5v0 vin vss pdi fb5v0 vref ibvc5 sag5v0 hebo_vcomp
Xbias     vin vss pdi ibvc3 ibvc5 ibisen ibzcd3 ibzcd5 hebo_bias

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwsw      sw       vss      1p
Cwgn      gn       vss      0.3p
Cwgp5v0   gp5v0    vss      0.3p
Cwgp3v3   gp3v3    vss      0.3p
Cwvmax3   vmax3    vss      0.5p
Cwset3v3  set3v3   vss      50f
Cwset5v0  set5v0   vss      50f
Cwout3v3  out3v3   vss      1p
Cwout5v0  out5v0   vss      1p
Cwvref    vref     vss      0.2p
.ends hebo_top
