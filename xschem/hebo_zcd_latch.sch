v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_zcd_latch.sch  release latch, armed by level, set by fall} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vh}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=set}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=cmp}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=off}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MCN spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_D lab=cmpb}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G lab=cmp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_S lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=MCP spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 640 30 0 0 {name=l1_D lab=cmpb}
C {devices/lab_pin.sym} 600 0 0 1 {name=l1_G lab=cmp}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l1_S lab=vh}
C {devices/lab_pin.sym} 640 0 0 0 {name=l1_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MAN1 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_D lab=armb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_G lab=set}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_S lab=an1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 0 0 0 {name=MAN2 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l3_D lab=an1}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l3_G lab=cmp}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l3_S lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l3_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 0 0 0 {name=MAN3 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l4_D lab=an1}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l4_G lab=arm}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l4_S lab=vss}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l4_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=MAP1 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l5_D lab=armb}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l5_G lab=set}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l5_S lab=vh}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l5_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 160 0 0 {name=MAP2 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6_D lab=armb}
C {devices/lab_pin.sym} 180 160 0 1 {name=l6_G lab=cmp}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6_S lab=ap1}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 160 0 0 {name=MAP3 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 190 0 0 {name=l7_D lab=ap1}
C {devices/lab_pin.sym} 600 160 0 1 {name=l7_G lab=arm}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7_S lab=vh}
C {devices/lab_pin.sym} 640 160 0 0 {name=l7_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 160 0 0 {name=MARN spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l8_D lab=arm}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l8_G lab=armb}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l8_S lab=vss}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l8_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 160 0 0 {name=MARP spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l9_D lab=arm}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l9_G lab=armb}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l9_S lab=vh}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l9_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 160 0 0 {name=MFN1 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l10_D lab=offb}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l10_G lab=cmpb}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l10_S lab=fn1}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l10_B lab=vss}
T {fast path from the comparator fall} 1950 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 160 0 0 {name=MFN2 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l11_D lab=fn1}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l11_G lab=arm}
C {devices/lab_pin.sym} 2320 190 0 0 {name=l11_S lab=fn2}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l11_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 320 0 0 {name=MFN3 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l12_D lab=fn2}
C {devices/lab_pin.sym} 180 320 0 1 {name=l12_G lab=set}
C {devices/lab_pin.sym} 220 350 0 0 {name=l12_S lab=vss}
C {devices/lab_pin.sym} 220 320 0 0 {name=l12_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 320 0 0 {name=MFN4 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 290 0 0 {name=l13_D lab=offb}
C {devices/lab_pin.sym} 600 320 0 1 {name=l13_G lab=off}
C {devices/lab_pin.sym} 640 350 0 0 {name=l13_S lab=fn2}
C {devices/lab_pin.sym} 640 320 0 0 {name=l13_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 320 0 0 {name=MFP1 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l14_D lab=offb}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l14_G lab=set}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l14_S lab=vh}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l14_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 320 0 0 {name=MFP2 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l15_D lab=offb}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l15_G lab=off}
C {devices/lab_pin.sym} 1480 290 0 0 {name=l15_S lab=fp1}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l15_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 320 0 0 {name=MFP3 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l16_D lab=fp1}
C {devices/lab_pin.sym} 1860 320 0 1 {name=l16_G lab=cmpb}
C {devices/lab_pin.sym} 1900 290 0 0 {name=l16_S lab=vh}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l16_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 320 0 0 {name=MFP4 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 350 0 0 {name=l17_D lab=fp1}
C {devices/lab_pin.sym} 2280 320 0 1 {name=l17_G lab=arm}
C {devices/lab_pin.sym} 2320 290 0 0 {name=l17_S lab=vh}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l17_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 480 0 0 {name=MON spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l18_D lab=off}
C {devices/lab_pin.sym} 180 480 0 1 {name=l18_G lab=offb}
C {devices/lab_pin.sym} 220 510 0 0 {name=l18_S lab=vss}
C {devices/lab_pin.sym} 220 480 0 0 {name=l18_B lab=vss}
T {drives the gate driver input} 270 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 480 0 0 {name=MOP spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 640 510 0 0 {name=l19_D lab=off}
C {devices/lab_pin.sym} 600 480 0 1 {name=l19_G lab=offb}
C {devices/lab_pin.sym} 640 450 0 0 {name=l19_S lab=vh}
C {devices/lab_pin.sym} 640 480 0 0 {name=l19_B lab=vh}
