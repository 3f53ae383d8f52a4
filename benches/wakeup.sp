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

* Reference, clock and enable at 5 us
Vref       vref_s   0        1.2
Vclk       clk_s    0        pulse(0 {vdd} 1u 2n 2n 498n 1u)
Vpd        pd_s     0        pwl(0 {vdd} 5u {vdd} 5.002u 0)
Vvdd       vddref   0        {vdd}

.ic v(o3)=3.135 v(o5)=4.75 v(xboard.xcap_o3.esr)=3.135 v(xboard.xcap_o5.esr)=4.75
+ v(xboard.out3v3)=3.135 v(xboard.out5v0)=4.75

.save v(o3) v(o5) v(pd_s) v(vddref)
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
