* HEBO quiescent current after trim, outputs held in regulation
* ------------------------------------------------------------------------------
* quiescent.sp  controller current with no pulse pending
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/passives.spice
.include $ROOT/benches/include/board.spice
.include $ROOT/build/synth/hebo_trim_cells.spice
.include $ROOT/netlist/hebo_zcd.spice
.include $ROOT/netlist/hebo_top.spice

* Supply, sensed into the board
Xsupply    vs       hebo_vin_source
Viin       vs       bvin     0
Xboard     bvin o3 o5 vref_s clk_s pd_s ready hebo_board

* Outputs held 1 % above target, inside regulation and above the
* comparators' falling trip, so that no pulse is pending
Vhold3     h3       0        3.333
Rsense3    h3       o3       10m
Vhold5     h5       0        5.05
Rsense5    h5       o5       10m

* Reference, clock and wake-up
Vref       vref_s   0        1.2
Vclk       clk_s    0        pulse(0 {vdd} 1u 2n 2n 498n 1u)
Vvdd       vddref   0        {vdd}
Vpd        pd_s     0        pwl(0 {vdd} 2u {vdd} 2.002u 0)


.save i(viin) i(vhold3) i(vhold5) v(xboard.xdut.lson) v(vddref) v(xboard.xdut.cal) v(ready)
* The shunt to ground (5 pA a node at 5 V) gives the floating nodes of the
* powered-down blocks a defined operating point. With no XSPICE device in
* the deck, Gear integration and the measured tolerances with KLU run it.
* The trim logic is kit cells here. With 100 ns steps, flip-flops of its
* counter changed state on a step just after a clock breakpoint with no
* clock edge, so the search ran short or long and left cal high with the
* ZCD comparators biased (154 uA). At 20 ns the search still ended ten
* clocks late once the drawn comparator's third stage was sped up, so the
* longest step is 10 ns.
.option rshunt=1e12 method=gear klu abstol=1e-10 vntol=1e-5 chgtol=1e-13
.tran 5n 60u 0 10n

.control
set num_threads=1
run
let ivin = i(viin)
let iout3v3 = -i(vhold3)
let iout5v0 = -i(vhold5)
let lson = v(xboard.xdut.lson)
let vdd = v(vddref)
let cal = v(xboard.xdut.cal)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata quiescent.txt ivin iout3v3 iout5v0 lson vdd cal ready
rusage time
.endc
.end
