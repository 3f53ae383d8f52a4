* ------------------------------------------------------------------------------
* trim_rtl.spice  trim logic as RTL in d_cosim with kit buffers
* ------------------------------------------------------------------------------
* The Icarus image is built from rtl/ into build/hebo_trim.vvp and found from
* the project root, so a run under any output folder loads the same logic.

.subckt hebo_trim_logic vin vss clk pd cmp3v3 cmp5v0 cal ready
+ trim3v3_3 trim3v3_2 trim3v3_1 trim3v3_0 trim5v0_3 trim5v0_2 trim5v0_1 trim5v0_0

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
Xbclk   clk     vss vss vin vin clk_b     sky130_fd_sc_hd__buf_2
Xbpd    pd      vss vss vin vin pd_b      sky130_fd_sc_hd__buf_2
Xbc3    cmp3v3  vss vss vin vin cmp3v3_b  sky130_fd_sc_hd__buf_2
Xbc5    cmp5v0  vss vss vin vin cmp5v0_b  sky130_fd_sc_hd__buf_2

Aadc [clk_b pd_b cmp3v3_b cmp5v0_b] [clk_d pd_d cmp3v3_d cmp5v0_d] trim_adc

* ------------------------------------------------------------------------------
* RTL
* ------------------------------------------------------------------------------
Artl [clk_d pd_d cmp3v3_d cmp5v0_d]
+ [cal_d ready_d t33_d t32_d t31_d t30_d t53_d t52_d t51_d t50_d] trim_vvp

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* The bridges drive current into 1 kohm, because KLU finds voltage-output
* bridges singular at the operating point.
Adac [cal_d ready_d t33_d t32_d t31_d t30_d t53_d t52_d t51_d t50_d]
+ [%id(vss cal_a) %id(vss ready_a) %id(vss t33_a) %id(vss t32_a) %id(vss t31_a)
+  %id(vss t30_a) %id(vss t53_a) %id(vss t52_a) %id(vss t51_a) %id(vss t50_a)] trim_dac
Rcal_a  cal_a   vss 1k
Rrdy_a  ready_a vss 1k
R33_a   t33_a   vss 1k
R32_a   t32_a   vss 1k
R31_a   t31_a   vss 1k
R30_a   t30_a   vss 1k
R53_a   t53_a   vss 1k
R52_a   t52_a   vss 1k
R51_a   t51_a   vss 1k
R50_a   t50_a   vss 1k

Xbcal   cal_a   vss vss vin vin cal        sky130_fd_sc_hd__buf_2
Xbrdy   ready_a vss vss vin vin ready      sky130_fd_sc_hd__buf_2
Xb33    t33_a   vss vss vin vin trim3v3_3  sky130_fd_sc_hd__buf_2
Xb32    t32_a   vss vss vin vin trim3v3_2  sky130_fd_sc_hd__buf_2
Xb31    t31_a   vss vss vin vin trim3v3_1  sky130_fd_sc_hd__buf_2
Xb30    t30_a   vss vss vin vin trim3v3_0  sky130_fd_sc_hd__buf_2
Xb53    t53_a   vss vss vin vin trim5v0_3  sky130_fd_sc_hd__buf_2
Xb52    t52_a   vss vss vin vin trim5v0_2  sky130_fd_sc_hd__buf_2
Xb51    t51_a   vss vss vin vin trim5v0_1  sky130_fd_sc_hd__buf_2
Xb50    t50_a   vss vss vin vin trim5v0_0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bridge models
* ------------------------------------------------------------------------------
* The buffers set the analog edges, so the bridges add only 10 ps. The flop
* clock-to-output delay of about 0.3 ns stands in the d_cosim delay. The
* 1.8 mA into 1 kohm suits every supply corner because the output buffers
* restore the vin rail. The input bridges have one threshold, because a time
* step that ends between two thresholds gives an unknown state, and Icarus
* counts both 0 to x and x to 1 as rising clock edges.
.model trim_adc  adc_bridge (in_low=0.8 in_high=0.8 rise_delay=10p fall_delay=10p)
.model trim_vvp  d_cosim    (simulation="ivlng" sim_args=["$ROOT/build/hebo_trim.vvp"]
+                            delay=0.3n)
.model trim_dac  dac_bridge (out_low=0 out_high=1.8m out_undef=0.9m t_rise=100p t_fall=100p)

.ends hebo_trim_logic
