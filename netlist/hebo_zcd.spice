* ------------------------------------------------------------------------------
* hebo_zcd.spice  zero-current detector core
* ------------------------------------------------------------------------------
.subckt hebo_zcd vin vss out5v0 out3v3 sw ib3v3 ib5v0 zen3v3 zen5v0 cal
+ trim3v3_3 trim3v3_2 trim3v3_1 trim3v3_0 trim5v0_3 trim5v0_2 trim5v0_1 trim5v0_0
+ set3v3 set5v0 off3v3 off5v0 done3v3 done5v0 cmp3v3 cmp5v0

* ------------------------------------------------------------------------------
* 3.3 V detector
* ------------------------------------------------------------------------------
Xcomp3v3  out5v0 vss sw out3v3 ib3v3 zenh3v3 calh out5v0 trims3v3 trimr3v3 idac3v3 cmph3v3 hebo_zcd_comp
Xdac3v3   vin vss idac3v3 cal trim3v3_3 trim3v3_2 trim3v3_1 trim3v3_0 trimr3v3 trims3v3 hebo_trim_dac
Xlatch3v3 out5v0 vss set3v3 cmph3v3 off3v3 hebo_zcd_latch

* ------------------------------------------------------------------------------
* 5.0 V detector
* ------------------------------------------------------------------------------
Xcomp5v0  out5v0 vss sw out5v0 ib5v0 zenh5v0 calh out5v0 trims5v0 trimr5v0 idac5v0 cmph5v0 hebo_zcd_comp
Xdac5v0   vin vss idac5v0 cal trim5v0_3 trim5v0_2 trim5v0_1 trim5v0_0 trimr5v0 trims5v0 hebo_trim_dac
Xlatch5v0 out5v0 vss set5v0 cmph5v0 off5v0 hebo_zcd_latch

* ------------------------------------------------------------------------------
* Level shifters up
* ------------------------------------------------------------------------------
* zen3v3 up
XMUZ3IN   UZ3_b   zen3v3  vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUZ3IP   UZ3_b   zen3v3  vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMUZ3NA   UZ3_l   zen3v3  vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls down against the weak pair at 1.62 V
XMUZ3NB   UZ3_h   UZ3_b   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUZ3PA   UZ3_l   UZ3_h   out5v0  out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak cross-coupled pair
XMUZ3PB   UZ3_h   UZ3_l   out5v0  out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUZ3ON   zenh3v3 UZ3_l   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUZ3OP   zenh3v3 UZ3_l   out5v0  out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* zen5v0 up
XMUZ5IN   UZ5_b   zen5v0  vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUZ5IP   UZ5_b   zen5v0  vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMUZ5NA   UZ5_l   zen5v0  vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls down against the weak pair at 1.62 V
XMUZ5NB   UZ5_h   UZ5_b   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUZ5PA   UZ5_l   UZ5_h   out5v0  out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak cross-coupled pair
XMUZ5PB   UZ5_h   UZ5_l   out5v0  out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUZ5ON   zenh5v0 UZ5_l   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUZ5OP   zenh5v0 UZ5_l   out5v0  out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cal up
XMUCALIN  UCAL_b  cal     vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUCALIP  UCAL_b  cal     vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMUCALNA  UCAL_l  cal     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls down against the weak pair at 1.62 V
XMUCALNB  UCAL_h  UCAL_b  vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUCALPA  UCAL_l  UCAL_h  out5v0  out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak cross-coupled pair
XMUCALPB  UCAL_h  UCAL_l  out5v0  out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUCALON  calh    UCAL_l  vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUCALOP  calh    UCAL_l  out5v0  out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Level shifters down
* ------------------------------------------------------------------------------
* off3v3 down
XMDD3DP   DD3_d   off3v3  vin     vin   sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; thick gate takes the 5 V input
XMDD3DN   DD3_d   off3v3  vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDD3ON   done3v3 DD3_d   vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDD3OP   done3v3 DD3_d   vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off5v0 down
XMDD5DP   DD5_d   off5v0  vin     vin   sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; thick gate takes the 5 V input
XMDD5DN   DD5_d   off5v0  vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDD5ON   done5v0 DD5_d   vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDD5OP   done5v0 DD5_d   vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cmph3v3 down
XMDC3DP   DC3_d   cmph3v3 vin     vin   sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; thick gate takes the 5 V input
XMDC3DN   DC3_d   cmph3v3 vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC3ON   cmp3v3  DC3_d   vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC3OP   cmp3v3  DC3_d   vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cmph5v0 down
XMDC5DP   DC5_d   cmph5v0 vin     vin   sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; thick gate takes the 5 V input
XMDC5DN   DC5_d   cmph5v0 vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC5ON   cmp5v0  DC5_d   vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC5OP   cmp5v0  DC5_d   vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
