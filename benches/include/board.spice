* ------------------------------------------------------------------------------
* board.spice  HEBO macro on its board with package
* ------------------------------------------------------------------------------

* The inductor current is read through Vinductor, the outputs at o3 and o5
* are the board side of the output capacitors.
.subckt hebo_board bvin o3 o5 vref_source clk_source pd_source ready

* Supply and ground pins
Xpin_vin   bvin     vin      hebo_package
Xpin_pgnd  pgnd     0        hebo_package
Xpin_vss   vss      0        hebo_package

* Inductor and switch pin
Vinductor  bvin     lin      0
Xinductor  lin      swb      hebo_inductor
Xpin_sw    swb      sw       hebo_package

* Outputs
Xpin_o3    out3v3   o3       hebo_package
Xpin_o5    out5v0   o5       hebo_package
Xcap_o3    o3       0        hebo_cap_out
Xcap_o5    o5       0        hebo_cap_out

* Reference, clock and power-down through their source impedance, each pad
* with 1 pF to the die's ground. Without the pads the 50 ohm inputs see only
* gate capacitance (a 0.3 ps time constant), which rings under trapezoidal
* integration when vss moves at a switch edge.
Rref       vref_source  vref  1k
Rclk       clk_source   clk   50
Rpd        pd_source    pd    50
Cpad_ref   vref     vss      1p
Cpad_clk   clk      vss      1p
Cpad_pd    pd       vss      1p
Cpad_rdy   ready    vss      1p

Xdut vin vss pgnd sw out3v3 out5v0 vref clk pd ready hebo_top
.ends
