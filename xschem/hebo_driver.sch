v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_driver.sch  gate drivers, level shifters and non-overlap} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=pgnd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=out5v0}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=out3v3}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vmax3}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=lson}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=rel5v0}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=rel3v3}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=off5v0}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=off3v3}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=gn}
C {devices/iopin.sym} -200 480 0 0 {name=p13 lab=gp5v0}
C {devices/iopin.sym} -200 520 0 0 {name=p14 lab=gp3v3}
C {devices/iopin.sym} -200 560 0 0 {name=p15 lab=set5v0}
C {devices/iopin.sym} -200 600 0 0 {name=p16 lab=set3v3}
C {devices/iopin.sym} -200 640 0 0 {name=p17 lab=sw}
C {devices/iopin.sym} -200 680 0 0 {name=p18 lab=cold}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNlsi spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_D lab=lsb}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G lab=lson}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_S lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPlsi spiceprefix=X model=pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 30 0 0 {name=l1_D lab=lsb}
C {devices/lab_pin.sym} 600 0 0 1 {name=l1_G lab=lson}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l1_S lab=vin}
C {devices/lab_pin.sym} 640 0 0 0 {name=l1_B lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MNlsa spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_D lab=lshb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_G lab=lson}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_S lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vss}
T {overcomes the latch at 1.62 V input} 1110 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 0 0 0 {name=MNlsb spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l3_D lab=lsh}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l3_G lab=lsb}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l3_S lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l3_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 0 0 0 {name=MPlsa spiceprefix=X model=pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l4_D lab=lshb}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l4_G lab=lsh}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l4_S lab=vgd}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l4_B lab=vgd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=MPlsb spiceprefix=X model=pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l5_D lab=lsh}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l5_G lab=lshb}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l5_S lab=vgd}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l5_B lab=vgd}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNr5i spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6_D lab=r5b}
C {devices/lab_pin.sym} 180 160 0 1 {name=l6_G lab=rel5v0}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6_S lab=vss}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 160 0 0 {name=MPr5i spiceprefix=X model=pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 190 0 0 {name=l7_D lab=r5b}
C {devices/lab_pin.sym} 600 160 0 1 {name=l7_G lab=rel5v0}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7_S lab=vin}
C {devices/lab_pin.sym} 640 160 0 0 {name=l7_B lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 160 0 0 {name=MNr5a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l8_D lab=r5hb}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l8_G lab=rel5v0}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l8_S lab=vss}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l8_B lab=vss}
T {overcomes the latch at 1.62 V input} 1110 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 160 0 0 {name=MNr5b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l9_D lab=r5h}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l9_G lab=r5b}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l9_S lab=vss}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l9_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 160 0 0 {name=MPr5a spiceprefix=X model=pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l10_D lab=r5hb}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l10_G lab=r5h}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l10_S lab=out5v0}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l10_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 160 0 0 {name=MPr5b spiceprefix=X model=pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 190 0 0 {name=l11_D lab=r5h}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l11_G lab=r5hb}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l11_S lab=out5v0}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l11_B lab=out5v0}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MNr3i spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l12_D lab=r3b}
C {devices/lab_pin.sym} 180 320 0 1 {name=l12_G lab=rel3v3}
C {devices/lab_pin.sym} 220 350 0 0 {name=l12_S lab=vss}
C {devices/lab_pin.sym} 220 320 0 0 {name=l12_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 320 0 0 {name=MPr3i spiceprefix=X model=pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 350 0 0 {name=l13_D lab=r3b}
C {devices/lab_pin.sym} 600 320 0 1 {name=l13_G lab=rel3v3}
C {devices/lab_pin.sym} 640 290 0 0 {name=l13_S lab=vin}
C {devices/lab_pin.sym} 640 320 0 0 {name=l13_B lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 320 0 0 {name=MNr3a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l14_D lab=r3hb}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l14_G lab=rel3v3}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l14_S lab=vss}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l14_B lab=vss}
T {overcomes the latch at 1.62 V input} 1110 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 320 0 0 {name=MNr3b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 1480 290 0 0 {name=l15_D lab=r3h}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l15_G lab=r3b}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l15_S lab=vss}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l15_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 320 0 0 {name=MPr3a spiceprefix=X model=pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l16_D lab=r3hb}
C {devices/lab_pin.sym} 1860 320 0 1 {name=l16_G lab=r3h}
C {devices/lab_pin.sym} 1900 290 0 0 {name=l16_S lab=out5v0}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l16_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 320 0 0 {name=MPr3b spiceprefix=X model=pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 350 0 0 {name=l17_D lab=r3h}
C {devices/lab_pin.sym} 2280 320 0 1 {name=l17_G lab=r3hb}
C {devices/lab_pin.sym} 2320 290 0 0 {name=l17_S lab=out5v0}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l17_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 480 0 0 {name=MPwarm spiceprefix=X model=pfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 510 0 0 {name=l18_D lab=warm}
C {devices/lab_pin.sym} 180 480 0 1 {name=l18_G lab=vin}
C {devices/lab_pin.sym} 220 450 0 0 {name=l18_S lab=out5v0}
C {devices/lab_pin.sym} 220 480 0 0 {name=l18_B lab=out5v0}
T {on above vin + |Vtp|, near 2.8 V} 270 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 480 0 0 {name=MNwarm spiceprefix=X model=nfet_g5v0d10v5 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 640 450 0 0 {name=l19_D lab=warm}
C {devices/lab_pin.sym} 600 480 0 1 {name=l19_G lab=lson}
C {devices/lab_pin.sym} 640 510 0 0 {name=l19_S lab=vss}
C {devices/lab_pin.sym} 640 480 0 0 {name=l19_B lab=vss}
T {5 uA, only while lson is high} 690 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 480 0 0 {name=MPgd5 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 mult=1}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l20_D lab=vgd}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l20_G lab=vin}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l20_S lab=out5v0}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l20_B lab=vgd}
T {twice the MN pull-up} 1110 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 480 0 0 {name=MPgdv spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 mult=1}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l21_D lab=vgd}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l21_G lab=warm}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l21_S lab=vin}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l21_B lab=vgd}
C {devices/capa.sym} 1880 480 0 0 {name=Cwvgd value=0.3p m=1}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l22_p lab=vgd}
C {devices/lab_pin.sym} 1880 510 0 0 {name=l22_m lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 480 0 0 {name=MNdet spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l23_D lab=swlo}
C {devices/lab_pin.sym} 2280 480 0 1 {name=l23_G lab=sw}
C {devices/lab_pin.sym} 2320 510 0 0 {name=l23_S lab=vss}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l23_B lab=vss}
T {trips as sw passes 0.8 V, off at 0.1 V in the charge} 2370 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 640 0 0 {name=MPdet spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 670 0 0 {name=l25_D lab=swlo}
C {devices/lab_pin.sym} 600 640 0 1 {name=l25_G lab=lshf}
C {devices/lab_pin.sym} 640 610 0 0 {name=l25_S lab=out5v0}
C {devices/lab_pin.sym} 640 640 0 0 {name=l25_B lab=out5v0}
T {precharge in the charge, weaker than MNdet} 690 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 640 0 0 {name=MNswhi spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 610 0 0 {name=l24_D lab=swhi}
C {devices/lab_pin.sym} 180 640 0 1 {name=l24_G lab=swlo}
C {devices/lab_pin.sym} 220 670 0 0 {name=l24_S lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l24_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 480 0 0 {name=MPswhi spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1}
C {devices/lab_pin.sym} 2740 510 0 0 {name=l23b_D lab=swhi}
C {devices/lab_pin.sym} 2700 480 0 1 {name=l23b_G lab=swlo}
C {devices/lab_pin.sym} 2740 450 0 0 {name=l23b_S lab=out5v0}
C {devices/lab_pin.sym} 2740 480 0 0 {name=l23b_B lab=out5v0}
T {strong pull-up, so swhi rises early in the swlo fall} 2790 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 640 0 0 {name=MNoff5 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l26_D lab=off5b}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l26_G lab=off5v0}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l26_S lab=vss}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l26_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 640 0 0 {name=MPoff5 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l27_D lab=off5b}
C {devices/lab_pin.sym} 1440 640 0 1 {name=l27_G lab=off5v0}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l27_S lab=out5v0}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l27_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 640 0 0 {name=MPen5a spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l28_D lab=en5m}
C {devices/lab_pin.sym} 1860 640 0 1 {name=l28_G lab=r5hb}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l28_S lab=out5v0}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l28_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 640 0 0 {name=MPen5b spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l29_D lab=en5}
C {devices/lab_pin.sym} 2280 640 0 1 {name=l29_G lab=off5v0}
C {devices/lab_pin.sym} 2320 610 0 0 {name=l29_S lab=en5m}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l29_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MNen5a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 770 0 0 {name=l30_D lab=en5}
C {devices/lab_pin.sym} 180 800 0 1 {name=l30_G lab=r5hb}
C {devices/lab_pin.sym} 220 830 0 0 {name=l30_S lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l30_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 800 0 0 {name=MNen5b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l31_D lab=en5}
C {devices/lab_pin.sym} 600 800 0 1 {name=l31_G lab=off5v0}
C {devices/lab_pin.sym} 640 830 0 0 {name=l31_S lab=vss}
C {devices/lab_pin.sym} 640 800 0 0 {name=l31_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 800 0 0 {name=MNpon5a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l32_D lab=pon5b}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l32_G lab=swhi}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l32_S lab=pon5m1}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l32_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 800 0 0 {name=MNpon5b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l33_D lab=pon5m1}
C {devices/lab_pin.sym} 1440 800 0 1 {name=l33_G lab=en5}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l33_S lab=pon5m2}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l33_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 800 0 0 {name=MNpon5c spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l34_D lab=pon5m2}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l34_G lab=lshf}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l34_S lab=vss}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l34_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 800 0 0 {name=MPpon5a spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l35_D lab=pon5b}
C {devices/lab_pin.sym} 2280 800 0 1 {name=l35_G lab=swhi}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l35_S lab=out5v0}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l35_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 960 0 0 {name=MPpon5b spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 990 0 0 {name=l36_D lab=pon5b}
C {devices/lab_pin.sym} 180 960 0 1 {name=l36_G lab=en5}
C {devices/lab_pin.sym} 220 930 0 0 {name=l36_S lab=out5v0}
C {devices/lab_pin.sym} 220 960 0 0 {name=l36_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 960 0 0 {name=MPpon5c spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 640 990 0 0 {name=l37_D lab=pon5b}
C {devices/lab_pin.sym} 600 960 0 1 {name=l37_G lab=lshf}
C {devices/lab_pin.sym} 640 930 0 0 {name=l37_S lab=out5v0}
C {devices/lab_pin.sym} 640 960 0 0 {name=l37_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 960 0 0 {name=MNset5a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l38_D lab=set5b}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l38_G lab=swhi}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l38_S lab=set5m}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l38_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 960 0 0 {name=MNset5b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1480 930 0 0 {name=l39_D lab=set5m}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l39_G lab=r5h}
C {devices/lab_pin.sym} 1480 990 0 0 {name=l39_S lab=vss}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l39_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 960 0 0 {name=MPset5a spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 990 0 0 {name=l40_D lab=set5b}
C {devices/lab_pin.sym} 1860 960 0 1 {name=l40_G lab=swhi}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l40_S lab=out5v0}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l40_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 960 0 0 {name=MPset5b spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 990 0 0 {name=l41_D lab=set5b}
C {devices/lab_pin.sym} 2280 960 0 1 {name=l41_G lab=r5h}
C {devices/lab_pin.sym} 2320 930 0 0 {name=l41_S lab=out5v0}
C {devices/lab_pin.sym} 2320 960 0 0 {name=l41_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1120 0 0 {name=MNset5 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l42_D lab=set5v0}
C {devices/lab_pin.sym} 180 1120 0 1 {name=l42_G lab=set5b}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l42_S lab=vss}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l42_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1120 0 0 {name=MPset5 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 640 1150 0 0 {name=l43_D lab=set5v0}
C {devices/lab_pin.sym} 600 1120 0 1 {name=l43_G lab=set5b}
C {devices/lab_pin.sym} 640 1090 0 0 {name=l43_S lab=out5v0}
C {devices/lab_pin.sym} 640 1120 0 0 {name=l43_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1120 0 0 {name=MNoff3 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 1090 0 0 {name=l44_D lab=off3b}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l44_G lab=off3v3}
C {devices/lab_pin.sym} 1060 1150 0 0 {name=l44_S lab=vss}
C {devices/lab_pin.sym} 1060 1120 0 0 {name=l44_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 1120 0 0 {name=MPoff3 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 1150 0 0 {name=l45_D lab=off3b}
C {devices/lab_pin.sym} 1440 1120 0 1 {name=l45_G lab=off3v3}
C {devices/lab_pin.sym} 1480 1090 0 0 {name=l45_S lab=out5v0}
C {devices/lab_pin.sym} 1480 1120 0 0 {name=l45_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 1120 0 0 {name=MPen3a spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1900 1150 0 0 {name=l46_D lab=en3m}
C {devices/lab_pin.sym} 1860 1120 0 1 {name=l46_G lab=r3hb}
C {devices/lab_pin.sym} 1900 1090 0 0 {name=l46_S lab=out5v0}
C {devices/lab_pin.sym} 1900 1120 0 0 {name=l46_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1120 0 0 {name=MPen3b spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 2320 1150 0 0 {name=l47_D lab=en3}
C {devices/lab_pin.sym} 2280 1120 0 1 {name=l47_G lab=off3v3}
C {devices/lab_pin.sym} 2320 1090 0 0 {name=l47_S lab=en3m}
C {devices/lab_pin.sym} 2320 1120 0 0 {name=l47_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1280 0 0 {name=MNen3a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l48_D lab=en3}
C {devices/lab_pin.sym} 180 1280 0 1 {name=l48_G lab=r3hb}
C {devices/lab_pin.sym} 220 1310 0 0 {name=l48_S lab=vss}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l48_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1280 0 0 {name=MNen3b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 1250 0 0 {name=l49_D lab=en3}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l49_G lab=off3v3}
C {devices/lab_pin.sym} 640 1310 0 0 {name=l49_S lab=vss}
C {devices/lab_pin.sym} 640 1280 0 0 {name=l49_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1280 0 0 {name=MNpon3a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l50_D lab=pon3b}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l50_G lab=swhi}
C {devices/lab_pin.sym} 1060 1310 0 0 {name=l50_S lab=pon3m1}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l50_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1280 0 0 {name=MNpon3b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l51_D lab=pon3m1}
C {devices/lab_pin.sym} 1440 1280 0 1 {name=l51_G lab=en3}
C {devices/lab_pin.sym} 1480 1310 0 0 {name=l51_S lab=pon3m2}
C {devices/lab_pin.sym} 1480 1280 0 0 {name=l51_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1280 0 0 {name=MNpon3c spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1}
C {devices/lab_pin.sym} 1900 1250 0 0 {name=l52_D lab=pon3m2}
C {devices/lab_pin.sym} 1860 1280 0 1 {name=l52_G lab=lshf}
C {devices/lab_pin.sym} 1900 1310 0 0 {name=l52_S lab=vss}
C {devices/lab_pin.sym} 1900 1280 0 0 {name=l52_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1280 0 0 {name=MPpon3a spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 2320 1310 0 0 {name=l53_D lab=pon3b}
C {devices/lab_pin.sym} 2280 1280 0 1 {name=l53_G lab=swhi}
C {devices/lab_pin.sym} 2320 1250 0 0 {name=l53_S lab=out5v0}
C {devices/lab_pin.sym} 2320 1280 0 0 {name=l53_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1440 0 0 {name=MPpon3b spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l54_D lab=pon3b}
C {devices/lab_pin.sym} 180 1440 0 1 {name=l54_G lab=en3}
C {devices/lab_pin.sym} 220 1410 0 0 {name=l54_S lab=out5v0}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l54_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1440 0 0 {name=MPpon3c spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l55_D lab=pon3b}
C {devices/lab_pin.sym} 600 1440 0 1 {name=l55_G lab=lshf}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l55_S lab=out5v0}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l55_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1440 0 0 {name=MNset3a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1060 1410 0 0 {name=l56_D lab=set3b}
C {devices/lab_pin.sym} 1020 1440 0 1 {name=l56_G lab=swhi}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l56_S lab=set3m}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l56_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1440 0 0 {name=MNset3b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1480 1410 0 0 {name=l57_D lab=set3m}
C {devices/lab_pin.sym} 1440 1440 0 1 {name=l57_G lab=r3h}
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l57_S lab=vss}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l57_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 1440 0 0 {name=MPset3a spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 1470 0 0 {name=l58_D lab=set3b}
C {devices/lab_pin.sym} 1860 1440 0 1 {name=l58_G lab=swhi}
C {devices/lab_pin.sym} 1900 1410 0 0 {name=l58_S lab=out5v0}
C {devices/lab_pin.sym} 1900 1440 0 0 {name=l58_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1440 0 0 {name=MPset3b spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 1470 0 0 {name=l59_D lab=set3b}
C {devices/lab_pin.sym} 2280 1440 0 1 {name=l59_G lab=r3h}
C {devices/lab_pin.sym} 2320 1410 0 0 {name=l59_S lab=out5v0}
C {devices/lab_pin.sym} 2320 1440 0 0 {name=l59_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1600 0 0 {name=MNset3 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l60_D lab=set3v3}
C {devices/lab_pin.sym} 180 1600 0 1 {name=l60_G lab=set3b}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l60_S lab=vss}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l60_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1600 0 0 {name=MPset3 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l61_D lab=set3v3}
C {devices/lab_pin.sym} 600 1600 0 1 {name=l61_G lab=set3b}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l61_S lab=out5v0}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l61_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1600 0 0 {name=MNgp5p spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 mult=1}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l62_D lab=gp5p}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l62_G lab=pon5b}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l62_S lab=vss}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l62_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 1600 0 0 {name=MPgp5p spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 mult=1}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=l63_D lab=gp5p}
C {devices/lab_pin.sym} 1440 1600 0 1 {name=l63_G lab=pon5b}
C {devices/lab_pin.sym} 1480 1570 0 0 {name=l63_S lab=out5v0}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l63_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1600 0 0 {name=MNgp5 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 mult=1}
C {devices/lab_pin.sym} 1900 1570 0 0 {name=l64_D lab=gp5v0}
C {devices/lab_pin.sym} 1860 1600 0 1 {name=l64_G lab=gp5p}
C {devices/lab_pin.sym} 1900 1630 0 0 {name=l64_S lab=vss}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l64_B lab=vss}
T {7 pF gate} 1950 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1600 0 0 {name=MPgp5 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 mult=1}
C {devices/lab_pin.sym} 2320 1630 0 0 {name=l65_D lab=gp5v0}
C {devices/lab_pin.sym} 2280 1600 0 1 {name=l65_G lab=gp5p}
C {devices/lab_pin.sym} 2320 1570 0 0 {name=l65_S lab=out5v0}
C {devices/lab_pin.sym} 2320 1600 0 0 {name=l65_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1760 0 0 {name=MNgp3p spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 mult=1}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l66_D lab=pon3}
C {devices/lab_pin.sym} 180 1760 0 1 {name=l66_G lab=pon3b}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l66_S lab=vss}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l66_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1760 0 0 {name=MPgp3p spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 mult=1}
C {devices/lab_pin.sym} 640 1790 0 0 {name=l67_D lab=pon3}
C {devices/lab_pin.sym} 600 1760 0 1 {name=l67_G lab=pon3b}
C {devices/lab_pin.sym} 640 1730 0 0 {name=l67_S lab=out5v0}
C {devices/lab_pin.sym} 640 1760 0 0 {name=l67_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1760 0 0 {name=MNgp3 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 mult=1}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l68_D lab=gp3v3}
C {devices/lab_pin.sym} 1020 1760 0 1 {name=l68_G lab=pon3}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l68_S lab=vss}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l68_B lab=vss}
T {8 pF gate} 1110 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 1760 0 0 {name=MPpull3a spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1}
C {devices/lab_pin.sym} 1480 1790 0 0 {name=l69_D lab=pull3m}
C {devices/lab_pin.sym} 1440 1760 0 1 {name=l69_G lab=pon3}
C {devices/lab_pin.sym} 1480 1730 0 0 {name=l69_S lab=out5v0}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l69_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 1760 0 0 {name=MPpull3b spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1}
C {devices/lab_pin.sym} 1900 1790 0 0 {name=l70_D lab=pull3}
C {devices/lab_pin.sym} 1860 1760 0 1 {name=l70_G lab=r5h}
C {devices/lab_pin.sym} 1900 1730 0 0 {name=l70_S lab=pull3m}
C {devices/lab_pin.sym} 1900 1760 0 0 {name=l70_B lab=out5v0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1760 0 0 {name=MNpull3a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 2320 1730 0 0 {name=l71_D lab=pull3}
C {devices/lab_pin.sym} 2280 1760 0 1 {name=l71_G lab=pon3}
C {devices/lab_pin.sym} 2320 1790 0 0 {name=l71_S lab=vss}
C {devices/lab_pin.sym} 2320 1760 0 0 {name=l71_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1920 0 0 {name=MNpull3b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 1890 0 0 {name=l72_D lab=pull3}
C {devices/lab_pin.sym} 180 1920 0 1 {name=l72_G lab=r5h}
C {devices/lab_pin.sym} 220 1950 0 0 {name=l72_S lab=vss}
C {devices/lab_pin.sym} 220 1920 0 0 {name=l72_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1920 0 0 {name=MNup spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 mult=1}
C {devices/lab_pin.sym} 640 1890 0 0 {name=l73_D lab=upm}
C {devices/lab_pin.sym} 600 1920 0 1 {name=l73_G lab=pull3}
C {devices/lab_pin.sym} 640 1950 0 0 {name=l73_S lab=gp3v3}
C {devices/lab_pin.sym} 640 1920 0 0 {name=l73_B lab=vss}
T {turn-off from out3v3} 690 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1920 0 0 {name=MPhold spiceprefix=X model=pfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 1950 0 0 {name=l74_D lab=gp3v3}
C {devices/lab_pin.sym} 1020 1920 0 1 {name=l74_G lab=hold3}
C {devices/lab_pin.sym} 1060 1890 0 0 {name=l74_S lab=vmax3}
C {devices/lab_pin.sym} 1060 1920 0 0 {name=l74_B lab=vmax3}
T {weak, so it never drains vmax3 at turn-off} 1110 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1920 0 0 {name=MNh3a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 1890 0 0 {name=l75_D lab=hold3b}
C {devices/lab_pin.sym} 1440 1920 0 1 {name=l75_G lab=r3h}
C {devices/lab_pin.sym} 1480 1950 0 0 {name=l75_S lab=vss}
C {devices/lab_pin.sym} 1480 1920 0 0 {name=l75_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1920 0 0 {name=MNh3b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 1890 0 0 {name=l76_D lab=hold3}
C {devices/lab_pin.sym} 1860 1920 0 1 {name=l76_G lab=r3hb}
C {devices/lab_pin.sym} 1900 1950 0 0 {name=l76_S lab=vss}
C {devices/lab_pin.sym} 1900 1920 0 0 {name=l76_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1920 0 0 {name=MPh3a spiceprefix=X model=pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 1950 0 0 {name=l77_D lab=hold3b}
C {devices/lab_pin.sym} 2280 1920 0 1 {name=l77_G lab=hold3}
C {devices/lab_pin.sym} 2320 1890 0 0 {name=l77_S lab=vmax3}
C {devices/lab_pin.sym} 2320 1920 0 0 {name=l77_B lab=vmax3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2080 0 0 {name=MPh3b spiceprefix=X model=pfet_g5v0d10v5 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 2110 0 0 {name=l78_D lab=hold3}
C {devices/lab_pin.sym} 180 2080 0 1 {name=l78_G lab=hold3b}
C {devices/lab_pin.sym} 220 2050 0 0 {name=l78_S lab=vmax3}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l78_B lab=vmax3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 2080 0 0 {name=MNgnba spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1}
C {devices/lab_pin.sym} 640 2050 0 0 {name=l79_D lab=gnb}
C {devices/lab_pin.sym} 600 2080 0 1 {name=l79_G lab=lsh}
C {devices/lab_pin.sym} 640 2110 0 0 {name=l79_S lab=gnbm1}
C {devices/lab_pin.sym} 640 2080 0 0 {name=l79_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2080 0 0 {name=MNgnbb spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1}
C {devices/lab_pin.sym} 1060 2050 0 0 {name=l80_D lab=gnbm1}
C {devices/lab_pin.sym} 1020 2080 0 1 {name=l80_G lab=pon5b}
C {devices/lab_pin.sym} 1060 2110 0 0 {name=l80_S lab=gnbm2}
C {devices/lab_pin.sym} 1060 2080 0 0 {name=l80_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 2080 0 0 {name=MNgnbc spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1}
C {devices/lab_pin.sym} 1480 2050 0 0 {name=l81_D lab=gnbm2}
C {devices/lab_pin.sym} 1440 2080 0 1 {name=l81_G lab=pon3b}
C {devices/lab_pin.sym} 1480 2110 0 0 {name=l81_S lab=vss}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l81_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 2080 0 0 {name=MPgnba spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1}
C {devices/lab_pin.sym} 1900 2110 0 0 {name=l82_D lab=gnb}
C {devices/lab_pin.sym} 1860 2080 0 1 {name=l82_G lab=lsh}
C {devices/lab_pin.sym} 1900 2050 0 0 {name=l82_S lab=vgd}
C {devices/lab_pin.sym} 1900 2080 0 0 {name=l82_B lab=vgd}
T {from vgd, so MN turns off with out5v0 at vin - 0.6 V} 1950 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 2080 0 0 {name=MPgnbb spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1}
C {devices/lab_pin.sym} 2320 2110 0 0 {name=l83_D lab=gnb}
C {devices/lab_pin.sym} 2280 2080 0 1 {name=l83_G lab=pon5b}
C {devices/lab_pin.sym} 2320 2050 0 0 {name=l83_S lab=vgd}
C {devices/lab_pin.sym} 2320 2080 0 0 {name=l83_B lab=vgd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2240 0 0 {name=MPgnbc spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l84_D lab=gnb}
C {devices/lab_pin.sym} 180 2240 0 1 {name=l84_G lab=pon3b}
C {devices/lab_pin.sym} 220 2210 0 0 {name=l84_S lab=vgd}
C {devices/lab_pin.sym} 220 2240 0 0 {name=l84_B lab=vgd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 2240 0 0 {name=MNgn1 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 640 2210 0 0 {name=l85_D lab=gn1}
C {devices/lab_pin.sym} 600 2240 0 1 {name=l85_G lab=gnb}
C {devices/lab_pin.sym} 640 2270 0 0 {name=l85_S lab=vss}
C {devices/lab_pin.sym} 640 2240 0 0 {name=l85_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2240 0 0 {name=MPgn1 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 1060 2270 0 0 {name=l86_D lab=gn1}
C {devices/lab_pin.sym} 1020 2240 0 1 {name=l86_G lab=gnb}
C {devices/lab_pin.sym} 1060 2210 0 0 {name=l86_S lab=vgd}
C {devices/lab_pin.sym} 1060 2240 0 0 {name=l86_B lab=vgd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 2240 0 0 {name=MNgn2 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 mult=1}
C {devices/lab_pin.sym} 1480 2210 0 0 {name=l87_D lab=gn2}
C {devices/lab_pin.sym} 1440 2240 0 1 {name=l87_G lab=gn1}
C {devices/lab_pin.sym} 1480 2270 0 0 {name=l87_S lab=vss}
C {devices/lab_pin.sym} 1480 2240 0 0 {name=l87_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 2240 0 0 {name=MPgn2 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 mult=1}
C {devices/lab_pin.sym} 1900 2270 0 0 {name=l88_D lab=gn2}
C {devices/lab_pin.sym} 1860 2240 0 1 {name=l88_G lab=gn1}
C {devices/lab_pin.sym} 1900 2210 0 0 {name=l88_S lab=vgd}
C {devices/lab_pin.sym} 1900 2240 0 0 {name=l88_B lab=vgd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 2240 0 0 {name=MNgn spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 mult=1}
C {devices/lab_pin.sym} 2320 2210 0 0 {name=l89_D lab=gn}
C {devices/lab_pin.sym} 2280 2240 0 1 {name=l89_G lab=gn2}
C {devices/lab_pin.sym} 2320 2270 0 0 {name=l89_S lab=pgnd}
C {devices/lab_pin.sym} 2320 2240 0 0 {name=l89_B lab=pgnd}
T {5 pF gate} 2370 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2400 0 0 {name=MPgn spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=30 nf=3 ad=4.35 as=5.8 pd=30.87 ps=41.16 mult=1}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l90_D lab=gn}
C {devices/lab_pin.sym} 180 2400 0 1 {name=l90_G lab=gn2}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l90_S lab=vgd}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l90_B lab=vgd}
T {soft turn-on at zero current, less sw discharge spike} 270 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 640 0 0 {name=MNlsf spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 2740 610 0 0 {name=l91_D lab=lshf}
C {devices/lab_pin.sym} 2700 640 0 1 {name=l91_G lab=lsh}
C {devices/lab_pin.sym} 2740 670 0 0 {name=l91_S lab=vss}
C {devices/lab_pin.sym} 2740 640 0 0 {name=l91_B lab=vss}
T {fast copy of the slow latch output lshb} 2790 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3140 640 0 0 {name=MPlsf spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1}
C {devices/lab_pin.sym} 3160 670 0 0 {name=l92_D lab=lshf}
C {devices/lab_pin.sym} 3120 640 0 1 {name=l92_G lab=lsh}
C {devices/lab_pin.sym} 3160 610 0 0 {name=l92_S lab=out5v0}
C {devices/lab_pin.sym} 3160 640 0 0 {name=l92_B lab=out5v0}
T {drives both release NANDs and the precharge} 3210 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 2560 0 0 {name=MPcut spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 mult=1}
C {devices/lab_pin.sym} 640 2590 0 0 {name=l93_D lab=upm}
C {devices/lab_pin.sym} 600 2560 0 1 {name=l93_G lab=low3}
C {devices/lab_pin.sym} 640 2530 0 0 {name=l93_S lab=out3v3}
C {devices/lab_pin.sym} 640 2560 0 0 {name=l93_B lab=vmax3}
T {cuts MNup while out3v3 is below sw at rest, twice its width} 690 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2560 0 0 {name=MPlow spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1060 2590 0 0 {name=l94_D lab=low3}
C {devices/lab_pin.sym} 1020 2560 0 1 {name=l94_G lab=out3v3}
C {devices/lab_pin.sym} 1060 2530 0 0 {name=l94_S lab=vin}
C {devices/lab_pin.sym} 1060 2560 0 0 {name=l94_B lab=vin}
T {on where MP3 with its gate at out3v3 would be} 1110 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 2560 0 0 {name=MNlow spiceprefix=X model=nfet_g5v0d10v5 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1480 2530 0 0 {name=l95_D lab=low3}
C {devices/lab_pin.sym} 1440 2560 0 1 {name=l95_G lab=out3v3}
C {devices/lab_pin.sym} 1480 2590 0 0 {name=l95_S lab=vss}
C {devices/lab_pin.sym} 1480 2560 0 0 {name=l95_B lab=vss}
T {weak, so low3 falls only once MPlow is off} 1530 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 2560 0 0 {name=MNk3a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1900 2530 0 0 {name=l96_D lab=pon3}
C {devices/lab_pin.sym} 1860 2560 0 1 {name=l96_G lab=cold}
C {devices/lab_pin.sym} 1900 2590 0 0 {name=l96_S lab=k3m1}
C {devices/lab_pin.sym} 1900 2560 0 0 {name=l96_B lab=vss}
T {MNgp3 off between cold pulses, where out5v0 holds no state} 1950 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 2560 0 0 {name=MNk3b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 2320 2530 0 0 {name=l97_D lab=k3m1}
C {devices/lab_pin.sym} 2280 2560 0 1 {name=l97_G lab=r3b}
C {devices/lab_pin.sym} 2320 2590 0 0 {name=l97_S lab=vss}
C {devices/lab_pin.sym} 2320 2560 0 0 {name=l97_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2720 0 0 {name=MNk3c spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 2690 0 0 {name=l98_D lab=hold3}
C {devices/lab_pin.sym} 180 2720 0 1 {name=l98_G lab=cold}
C {devices/lab_pin.sym} 220 2750 0 0 {name=l98_S lab=k3m2}
C {devices/lab_pin.sym} 220 2720 0 0 {name=l98_B lab=vss}
T {sets MPhold on, beats MPh3b at 1.62 V} 270 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 2720 0 0 {name=MNk3d spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 640 2690 0 0 {name=l99_D lab=k3m2}
C {devices/lab_pin.sym} 600 2720 0 1 {name=l99_G lab=r3b}
C {devices/lab_pin.sym} 640 2750 0 0 {name=l99_S lab=vss}
C {devices/lab_pin.sym} 640 2720 0 0 {name=l99_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2720 0 0 {name=MNk5a spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1060 2690 0 0 {name=l100_D lab=gp5p}
C {devices/lab_pin.sym} 1020 2720 0 1 {name=l100_G lab=cold}
C {devices/lab_pin.sym} 1060 2750 0 0 {name=l100_S lab=k5m1}
C {devices/lab_pin.sym} 1060 2720 0 0 {name=l100_B lab=vss}
T {MNgp5 off between cold pulses} 1110 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 2720 0 0 {name=MNk5b spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1480 2690 0 0 {name=l101_D lab=k5m1}
C {devices/lab_pin.sym} 1440 2720 0 1 {name=l101_G lab=r5b}
C {devices/lab_pin.sym} 1480 2750 0 0 {name=l101_S lab=vss}
C {devices/lab_pin.sym} 1480 2720 0 0 {name=l101_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 2720 0 0 {name=MNk5c spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1900 2690 0 0 {name=l102_D lab=vin}
C {devices/lab_pin.sym} 1860 2720 0 1 {name=l102_G lab=cold}
C {devices/lab_pin.sym} 1900 2750 0 0 {name=l102_S lab=k5m2}
C {devices/lab_pin.sym} 1900 2720 0 0 {name=l102_B lab=vss}
T {lifts gp5v0 to a threshold below vin, off above it} 1950 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 2720 0 0 {name=MNk5d spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 2320 2690 0 0 {name=l103_D lab=k5m2}
C {devices/lab_pin.sym} 2280 2720 0 1 {name=l103_G lab=r5b}
C {devices/lab_pin.sym} 2320 2750 0 0 {name=l103_S lab=gp5v0}
C {devices/lab_pin.sym} 2320 2720 0 0 {name=l103_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2880 0 0 {name=MNk3e spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 220 2850 0 0 {name=l104_D lab=vin}
C {devices/lab_pin.sym} 180 2880 0 1 {name=l104_G lab=cold}
C {devices/lab_pin.sym} 220 2910 0 0 {name=l104_S lab=k3m3}
C {devices/lab_pin.sym} 220 2880 0 0 {name=l104_B lab=vss}
T {MP3 off soon after a cold hand-off, MPhold finishes} 270 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 2880 0 0 {name=MNk3f spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 640 2850 0 0 {name=l105_D lab=k3m3}
C {devices/lab_pin.sym} 600 2880 0 1 {name=l105_G lab=r3b}
C {devices/lab_pin.sym} 640 2910 0 0 {name=l105_S lab=gp3v3}
C {devices/lab_pin.sym} 640 2880 0 0 {name=l105_B lab=vss}
