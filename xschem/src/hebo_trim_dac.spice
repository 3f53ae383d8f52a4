* ------------------------------------------------------------------------------
* hebo_trim_dac.spice  4-bit steered offset trim with cal half step
* ------------------------------------------------------------------------------
.subckt hebo_trim_dac vin vss ibias cal code3 code2 code1 code0 sinkr sinks

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------
XMIN0     codeb0  code0   vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP0     codeb0  code0   vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1     codeb1  code1   vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1     codeb1  code1   vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN2     codeb2  code2   vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2     codeb2  code2   vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN3     codeb3  code3   vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3     codeb3  code3   vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMINC     calb    cal     vss     vss   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIPC     calb    cal     vin     vin   sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* 20 units in parallel take the comparator's reference current
XMREF0    ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit, 0.1 uA, 3 % sigma
XMREF1    ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF2    ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF3    ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF4    ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF5    ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF6    ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF7    ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF8    ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF9    ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF10   ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF11   ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF12   ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF13   ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF14   ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF15   ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF16   ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF17   ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF18   ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF19   ibias   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Unit sources
* ------------------------------------------------------------------------------
* bit0
XMU0      ubit0   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1      ubit0   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit1
XMU2      ubit1   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3      ubit1   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4      ubit1   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5      ubit1   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit2
XMU6      ubit2   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU7      ubit2   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU8      ubit2   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU9      ubit2   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU10     ubit2   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU11     ubit2   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU12     ubit2   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU13     ubit2   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit3
XMU14     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU15     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU16     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU17     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU18     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU19     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU20     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU21     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU22     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU23     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU24     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU25     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU26     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU27     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU28     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU29     ubit3   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half
XMU30     uhalf   ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* halfcal
XMU31     uhalfcal ibias   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------
XMSR0     sinkr   code0   ubit0   vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSS0     sinks   codeb0  ubit0   vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSR1     sinkr   code1   ubit1   vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSS1     sinks   codeb1  ubit1   vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR2     sinkr   code2   ubit2   vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSS2     sinks   codeb2  ubit2   vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR3     sinkr   code3   ubit3   vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSS3     sinks   codeb3  ubit3   vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the half units are split outside cal and both sink from the sw side in cal
XMSH      sinks   vin     uhalf   vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSCR     sinkr   calb    uhalfcal vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSCS     sinks   cal     uhalfcal vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
