* ------------------------------------------------------------------------------
* hebo_zcd_comp.spice  zero-current comparator, common-gate input
* ------------------------------------------------------------------------------
.subckt hebo_zcd_comp vh vss sw outp ib zen cal hyst trims trimr idac cmp

* ------------------------------------------------------------------------------
* Enable and mode logic
* ------------------------------------------------------------------------------
* on = zen or cal
XMLN1     onb     zen     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN2     onb     cal     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP1     lnor    zen     vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP2     onb     cal     lnor    vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN3     on      onb     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP3     on      onb     vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN4     calb    cal     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP4     calb    cal     vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sw switch gate, low while on and not in cal
XMLN5     gsw     on      lnd1    vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN6     lnd1    calb    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP5     gsw     on      vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP6     gsw     calb    vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hysteresis enable, low while hyst is set outside cal
XMLN7     henb    hyst    lnd2    vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN8     lnd2    calb    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP7     henb    hyst    vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP8     henb    calb    vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMH       vhe     onb     vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; header, cuts every branch when off
XMR       ib      ib      vhe     vh    sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes the 1 uA sink, L=4 for output resistance
XMRN      vbn     ib      vhe     vh    sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA into the nmos reference
XMBN      vbn     vbn     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nmos reference at 2 uA
XMBOFF    vbn     onb     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the sinks off when disabled
XMRD1     idac    ib      vhe     vh    sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA to the trim dac in two diode copies
XMRD2     idac    ib      vhe     vh    sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------
XMSOUT    inout   onb     outp    vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the sw switch drop, about 1.2 kohm
XMSSW     insw    gsw     sw      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sw side, passes 5.7 V with the well at vh
XMSCAL    insw    calb    outp    vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; identical to the sw switch

* ------------------------------------------------------------------------------
* Common-gate stage
* ------------------------------------------------------------------------------
* The wells sit on outp, so both detectors see the same thresholds and trim step.
XMGB      vg      vg      outp    outp  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; half the pair, 8 uA
XMGS      vg      vbn     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 uA
XMIR      trimr   vg      inout   outp  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 16 uA, sigma(dVth) 2.7 mV over 40 um2, L=2 keeps the two outputs within 16 % in step
XMIS      trims   vg      insw    outp  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to MIR
XMLR      trimr   trimr   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gain about 2, node near 1.1 V for the dac
XMLS      trims   trims   vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to MLR

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
XMT2      tail2   ib      vhe     vh    sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
XMBS      ds      trims   tail2   vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide for gain, small gate load on stage 1
XMBR      dr      trimr   tail2   vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to MBS
XMDS      ds      ds      vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, gain about 4
XMDR      dr      dr      vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to MDS

* ------------------------------------------------------------------------------
* Third stage
* ------------------------------------------------------------------------------
XMT3      tail3   ib      vhe     vh    sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 20 uA, sets the slew of the high-gain node
XMCS      dm      ds      tail3   vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small, its offset is divided by 8
XMCR      e       dr      tail3   vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to MCS
XMMA      dm      dm      vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
XMMB      e       dm      vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
XM4N      f       e       vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; trips near 0.95 V on e
XM4P      f       ib      vhe     vh    sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
* vhe floats near 3 V when the header is off, so f is held low to keep
* the following inverter out of crowbar current.
XM4OFF    f       onb     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN      fb      f       vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP      fb      f       vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cmp = not fb and on
XMON1     cmp     fb      vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON2     cmp     onb     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOP1     opx     fb      vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOP2     cmp     onb     opx     vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* hs = not cmp and not henb
XMHN1     hs      cmp     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN2     hs      henb    vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP1     hsp     cmp     vh      vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHP2     hs      henb    hsp     vh    sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHS      trims   hs      hx      vss   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; closes only while cmp is low
XMHC      hx      vbn     vss     vss   sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA, about 13 mV on the rising trip
.ends
