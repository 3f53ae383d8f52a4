* HEBO wake-up with both outputs sagged 5 % under 1 mA loads
* ------------------------------------------------------------------------------
* wakeup.sp  enable, trim search and recovery
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/passives.spice
.include $ROOT/benches/include/board.spice
.include $ROOT/benches/include/trim_rtl.spice
.include $ROOT/netlist/hebo_zcd.spice
.include $ROOT/netlist/hebo_top.spice

* Supply, sensed into the board
Xsupply    vs       hebo_vin_source
Viin       vs       bvin     0
Xboard     bvin o3 o5 vref_s clk_s pd_s ready hebo_board

* Loads sized for 1 mA at the sagged voltage
Rload3     o3       0        {0.95*3.3/1m}
Rload5     o5       0        {0.95*5.0/1m}

* Outputs precharged by the bench until 1.5 us, because the operating point
* of the converter with free outputs is its unpowered state
Spre3      o3       pre3     prectl   0        precharge
Spre5      o5       pre5     prectl   0        precharge
Vpre3      pre3     0        3.135
Vpre5      pre5     0        4.75
Vprectl    prectl   0        pwl(0 1.8 1.5u 1.8 1.51u 0)
.model precharge sw vt=0.9 vh=0.1 ron=0.05 roff=1e12

* Reference, clock and enable at 5 us
Vref       vref_s   0        1.2
Vclk       clk_s    0        pulse(0 {vdd} 1u 2n 2n 498n 1u)
Vpd        pd_s     0        pwl(0 {vdd} 5u {vdd} 5.002u 0)
Vvdd       vddref   0        {vdd}


.save v(o3) v(o5) v(pd_s) v(vddref)
* The shunt to ground (5 pA a node at 5 V) gives the floating nodes of the
* powered-down blocks a defined operating point. KLU is not used because it
* fails the first time step of this circuit where SPARSE does not. Gear
* integration is used because trapezoidal ringing over long steps flipped
* latches of the sequencer with their inputs at rest.
.option rshunt=1e12 method=gear
.tran 2n 230u 0 100n

.control
set num_threads=1
run
let vo3 = v(o3)
let vo5 = v(o5)
let pd = v(pd_s)
let vdd = v(vddref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wakeup.txt vo3 vo5 pd vdd
rusage time
.endc
.end
