* ------------------------------------------------------------------------------
* hebo_vcomp.spice  hysteretic output comparator
* ------------------------------------------------------------------------------

.subckt hebo_vcomp vin vss pd fb vref ib sag

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The ib sink of hebo_bias is the tail. Each side has ten units in weak
* inversion. An eleventh unit joins the vref side through its source while
* sag is high, so the rising trip sits n VT ln(11/10), about 4 mV, above the
* falling one. Its gate stays on vref to keep switching charge off that input.
XMF1  d1   fb   ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak inversion at 50 nA
XMF2  d1   fb   ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3  d1   fb   ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF4  d1   fb   ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF5  d1   fb   ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF6  d1   fb   ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF7  d1   fb   ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF8  d1   fb   ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF9  d1   fb   ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF10 d1   fb   ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1  o1   vref ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2  o1   vref ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3  o1   vref ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4  o1   vref ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5  o1   vref ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6  o1   vref ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR7  o1   vref ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR8  o1   vref ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR9  o1   vref ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR10 o1   vref ib   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH   o1   vref sh   vss  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hysteresis unit
XMHS  sh   sag  ib   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 1 mV drop at 50 nA

* ------------------------------------------------------------------------------
* Load and second stage
* ------------------------------------------------------------------------------
XMLD  d1   d1   vin  vin  sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low Vt keeps d1 above the tail at 1.62 V
XMLO  o1   d1   vin  vin  sky130_fd_pr__pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB   nb   d1   vin  vin  sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the load current
XMBD  nb   nb   vss  vss  sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS   o2   o1   vin  vin  sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches XMB, no systematic offset
XMSN  o2   nb   vss  vss  sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
XMI1P sagb o2   vin  vin  sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, limits crowbar on slow o2
XMI1N sagb o2   vss  vss  sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P sag  sagb vin  vin  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2N sag  sagb vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwsag sag  vss  5f ; wire to hebo_ctrl

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* ib stops with the bias; the switches hold every node so that sag is low.
XMP1  pdb  pd   vin  vin  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2  pdb  pd   vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1  d1   pdb  vin  vin  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2  o1   pdb  vin  vin  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3  nb   pd   vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4  o2   pd   vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends hebo_vcomp
