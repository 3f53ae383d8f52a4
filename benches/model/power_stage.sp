* HEBO power stage, switch node capacitance and MP5 junction
* ------------------------------------------------------------------------------
* power_stage.sp  switch node and cold-start junction of the power stage
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Every switch is off: MN's gate at ground, each PMOS gate at its source.
* sw first takes 50 mA with out5v0 a junction below vin and out3v3 at zero,
* as after a long sleep. It then sits at 2.5 V, between every junction's
* turn-on, with a 1 MHz test signal through a blocking capacitor.
Vout5   out5v0 0   {vdd - 0.6}
Vout3   out3v3 0   0
Vsw     swd    0   dc 0 ac 1
Vswi    swd    swc 0
Cblock  swc    sw  1
Vbias   swb    0   2.5
Rbias   swb    sw  1meg
Isw     0      sw  50m
Vgn     gn     0   0
Egp5    gp5v0  0   out5v0 0 1
Egp3    gp3v3  0   vmax3 0 1
Vwell   ibwell out3v3 0
Xpower  sw 0 0 out3v3 out5v0 vmax3 gn gp5v0 gp3v3 ibwell hebo_power
Cwsw    sw     0   1p

.control
set num_threads=1

* MP5 junction with 50 mA. The output takes the base current, which enters
* Vout5 at its positive node.
op
let v_junction = v(sw) - v(out5v0)
let junction_share = i(vout5) / 50m
echo "v_junction = $&v_junction"
echo "junction_share = $&junction_share"

* Switch node capacitance at 1 MHz
alter vout5 dc = 5.0
alter vout3 dc = 3.3
alter isw dc = 0
ac lin 1 1meg 1meg
let c_sw = abs(imag(i(vswi))) / (2 * pi * 1e6)
echo "c_sw = $&c_sw"
.endc
.end
