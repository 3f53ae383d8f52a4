* ------------------------------------------------------------------------------
* hebo_driver.spice  gate drivers, level shifters and non-overlap
* ------------------------------------------------------------------------------
.subckt hebo_driver vin vss pgnd out5v0 out3v3 vmax3 lson rel5v0 rel3v3 off5v0 off3v3 gn gp5v0 gp3v3 set5v0 set3v3

* ------------------------------------------------------------------------------
* VIN to VH level shifters
* ------------------------------------------------------------------------------
XMNlsi  lsb     lson    vss     vss     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPlsi  lsb     lson    vin     vin     sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNlsa  lshb    lson    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; overcomes the latch at 1.62 V input
XMNlsb  lsh     lsb     vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPlsa  lshb    lsh     vgd     vgd     sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPlsb  lsh     lshb    vgd     vgd     sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNr5i  r5b     rel5v0  vss     vss     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPr5i  r5b     rel5v0  vin     vin     sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNr5a  r5hb    rel5v0  vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; overcomes the latch at 1.62 V input
XMNr5b  r5h     r5b     vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPr5a  r5hb    r5h     out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPr5b  r5h     r5hb    out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNr3i  r3b     rel3v3  vss     vss     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPr3i  r3b     rel3v3  vin     vin     sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNr3a  r3hb    rel3v3  vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; overcomes the latch at 1.62 V input
XMNr3b  r3h     r3b     vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPr3a  r3hb    r3h     out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPr3b  r3h     r3hb    out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* MN gate supply
* ------------------------------------------------------------------------------
* vgd follows out5v0 once out5v0 is a PMOS threshold above vin. Below that,
* as after a long sleep under load, warm is pulled low during the charge and
* vgd is taken from vin, so MN still gets the full vin gate drive.
XMPwarm warm    vin     out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on above vin + |Vtp|, near 2.8 V
XMNwarm warm    lson    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 5 uA, only while lson is high
XMPgd5  vgd     vin     out5v0  vgd     sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 ; twice the MN pull-up
XMPgdv  vgd     warm    vin     vgd     sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
Cwvgd   vgd     vss     0.3p

* ------------------------------------------------------------------------------
* MN gate below threshold
* ------------------------------------------------------------------------------
* The node is held low while lson is high and goes high only once the
* charge is over and the strong NMOS lets go near the MN threshold.
XMNdet  gnlow   gn      pgnd    vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; trips near 1 V on the falling gate
XMNdetl gnlow   lsh     vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; clears the node as soon as lson rises
XMPdet  gnlow   lsh     out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Release switch MP5 control
* ------------------------------------------------------------------------------
XMNoff5 off5b   off5v0  vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPoff5 off5b   off5v0  out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPen5a en5m    r5hb    out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPen5b en5     off5v0  en5m    out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNen5a en5     r5hb    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNen5b en5     off5v0  vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNpon5a pon5b   gnlow   pon5m1  vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNpon5b pon5m1  en5     pon5m2  vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNpon5c pon5m2  lshb    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPpon5a pon5b   gnlow   out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPpon5b pon5b   en5     out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPpon5c pon5b   lshb    out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNset5a set5b   gnlow   set5m   vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNset5b set5m   r5h     vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPset5a set5b   gnlow   out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPset5b set5b   r5h     out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNset5 set5v0  set5b   vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPset5 set5v0  set5b   out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Release switch MP3 control
* ------------------------------------------------------------------------------
XMNoff3 off3b   off3v3  vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPoff3 off3b   off3v3  out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPen3a en3m    r3hb    out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPen3b en3     off3v3  en3m    out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNen3a en3     r3hb    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNen3b en3     off3v3  vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNpon3a pon3b   gnlow   pon3m1  vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNpon3b pon3m1  en3     pon3m2  vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNpon3c pon3m2  lshb    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPpon3a pon3b   gnlow   out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPpon3b pon3b   en3     out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPpon3c pon3b   lshb    out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNset3a set3b   gnlow   set3m   vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNset3b set3m   r3h     vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPset3a set3b   gnlow   out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPset3b set3b   r3h     out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNset3 set3v3  set3b   vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPset3 set3v3  set3b   out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* MP5 gate
* ------------------------------------------------------------------------------
XMNgp5p gp5p    pon5b   vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMPgp5p gp5p    pon5b   out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMNgp5  gp5v0   gp5p    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 7 pF gate
XMPgp5  gp5v0   gp5p    out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* ------------------------------------------------------------------------------
* MP3 gate
* ------------------------------------------------------------------------------
* The pull-up charge comes from out3v3 through XMNup at turn-off and from
* vmax3 (fed by sw) through XMPhold, which is kept off for the whole 3.3 V
* pulse. XMNup is kept off in a 5.0 V pulse, when gp3v3 rises above out3v3.
XMNgp3p pon3    pon3b   vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMPgp3p pon3    pon3b   out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMNgp3  gp3v3   pon3    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 8 pF gate
XMPpull3a pull3m  pon3    out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPpull3b pull3   r5h     pull3m  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNpull3a pull3   pon3    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNpull3b pull3   r5h     vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNup   out3v3  pull3   gp3v3   vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; turn-off from out3v3
XMPhold gp3v3   hold3   vmax3   vmax3   sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so it never drains vmax3 at turn-off
XMNh3a  hold3b  r3h     vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNh3b  hold3   r3hb    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPh3a  hold3b  hold3   vmax3   vmax3   sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPh3b  hold3   hold3b  vmax3   vmax3   sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* MN gate
* ------------------------------------------------------------------------------
* MN waits for both PMOS commands to be off.
XMNgnba gnb     lsh     gnbm1   vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNgnbb gnbm1   pon5b   gnbm2   vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNgnbc gnbm2   pon3b   vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPgnba gnb     lsh     out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPgnbb gnb     pon5b   out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPgnbc gnb     pon3b   out5v0  out5v0  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNgn1  gn1     gnb     vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPgn1  gn1     gnb     vgd     vgd     sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNgn2  gn2     gn1     vss     vss     sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMPgn2  gn2     gn1     vgd     vgd     sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMNgn   gn      gn2     pgnd    pgnd    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; 5 pF gate
XMPgn   gn      gn2     vgd     vgd     sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
.ends hebo_driver
