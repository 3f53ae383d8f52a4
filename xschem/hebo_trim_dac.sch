v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_trim_dac.sch  4-bit steered offset trim with cal half step} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=cal}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=code3}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=code2}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=code1}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=code0}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=sinkr}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=sinks}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MIN0 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_D lab=codeb0}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G lab=code0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_S lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MIP0 spiceprefix=X model=pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1}
C {devices/lab_pin.sym} 640 30 0 0 {name=l1_D lab=codeb0}
C {devices/lab_pin.sym} 600 0 0 1 {name=l1_G lab=code0}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l1_S lab=vin}
C {devices/lab_pin.sym} 640 0 0 0 {name=l1_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MIN1 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_D lab=codeb1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_G lab=code1}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_S lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=MIP1 spiceprefix=X model=pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l3_D lab=codeb1}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l3_G lab=code1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l3_S lab=vin}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l3_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MIN2 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l4_D lab=codeb2}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l4_G lab=code2}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l4_S lab=vss}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l4_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MIP2 spiceprefix=X model=pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l5_D lab=codeb2}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l5_G lab=code2}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l5_S lab=vin}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l5_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MIN3 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6_D lab=codeb3}
C {devices/lab_pin.sym} 180 160 0 1 {name=l6_G lab=code3}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6_S lab=vss}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 160 0 0 {name=MIP3 spiceprefix=X model=pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1}
C {devices/lab_pin.sym} 640 190 0 0 {name=l7_D lab=codeb3}
C {devices/lab_pin.sym} 600 160 0 1 {name=l7_G lab=code3}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7_S lab=vin}
C {devices/lab_pin.sym} 640 160 0 0 {name=l7_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MINC spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l8_D lab=calb}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l8_G lab=cal}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l8_S lab=vss}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l8_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 160 0 0 {name=MIPC spiceprefix=X model=pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l9_D lab=calb}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l9_G lab=cal}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l9_S lab=vin}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l9_B lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 160 0 0 {name=MREF0 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l10_D lab=ibias}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l10_G lab=ibias}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l10_S lab=vss}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l10_B lab=vss}
T {unit, 0.1 uA, 3 % sigma} 1950 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 160 0 0 {name=MREF1 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l11_D lab=ibias}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l11_G lab=ibias}
C {devices/lab_pin.sym} 2320 190 0 0 {name=l11_S lab=vss}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l11_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 320 0 0 {name=MREF2 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l12_D lab=ibias}
C {devices/lab_pin.sym} 180 320 0 1 {name=l12_G lab=ibias}
C {devices/lab_pin.sym} 220 350 0 0 {name=l12_S lab=vss}
C {devices/lab_pin.sym} 220 320 0 0 {name=l12_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 320 0 0 {name=MREF3 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 640 290 0 0 {name=l13_D lab=ibias}
C {devices/lab_pin.sym} 600 320 0 1 {name=l13_G lab=ibias}
C {devices/lab_pin.sym} 640 350 0 0 {name=l13_S lab=vss}
C {devices/lab_pin.sym} 640 320 0 0 {name=l13_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 320 0 0 {name=MREF4 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l14_D lab=ibias}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l14_G lab=ibias}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l14_S lab=vss}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l14_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 320 0 0 {name=MREF5 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1480 290 0 0 {name=l15_D lab=ibias}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l15_G lab=ibias}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l15_S lab=vss}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l15_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 320 0 0 {name=MREF6 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 290 0 0 {name=l16_D lab=ibias}
C {devices/lab_pin.sym} 1860 320 0 1 {name=l16_G lab=ibias}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l16_S lab=vss}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l16_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 320 0 0 {name=MREF7 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 290 0 0 {name=l17_D lab=ibias}
C {devices/lab_pin.sym} 2280 320 0 1 {name=l17_G lab=ibias}
C {devices/lab_pin.sym} 2320 350 0 0 {name=l17_S lab=vss}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l17_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 480 0 0 {name=MREF8 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l18_D lab=ibias}
C {devices/lab_pin.sym} 180 480 0 1 {name=l18_G lab=ibias}
C {devices/lab_pin.sym} 220 510 0 0 {name=l18_S lab=vss}
C {devices/lab_pin.sym} 220 480 0 0 {name=l18_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 480 0 0 {name=MREF9 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 640 450 0 0 {name=l19_D lab=ibias}
C {devices/lab_pin.sym} 600 480 0 1 {name=l19_G lab=ibias}
C {devices/lab_pin.sym} 640 510 0 0 {name=l19_S lab=vss}
C {devices/lab_pin.sym} 640 480 0 0 {name=l19_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 480 0 0 {name=MREF10 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l20_D lab=ibias}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l20_G lab=ibias}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l20_S lab=vss}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l20_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 480 0 0 {name=MREF11 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l21_D lab=ibias}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l21_G lab=ibias}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l21_S lab=vss}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l21_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 480 0 0 {name=MREF12 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l22_D lab=ibias}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l22_G lab=ibias}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l22_S lab=vss}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l22_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 480 0 0 {name=MREF13 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l23_D lab=ibias}
C {devices/lab_pin.sym} 2280 480 0 1 {name=l23_G lab=ibias}
C {devices/lab_pin.sym} 2320 510 0 0 {name=l23_S lab=vss}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l23_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 640 0 0 {name=MREF14 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 610 0 0 {name=l24_D lab=ibias}
C {devices/lab_pin.sym} 180 640 0 1 {name=l24_G lab=ibias}
C {devices/lab_pin.sym} 220 670 0 0 {name=l24_S lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l24_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 640 0 0 {name=MREF15 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 640 610 0 0 {name=l25_D lab=ibias}
C {devices/lab_pin.sym} 600 640 0 1 {name=l25_G lab=ibias}
C {devices/lab_pin.sym} 640 670 0 0 {name=l25_S lab=vss}
C {devices/lab_pin.sym} 640 640 0 0 {name=l25_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 640 0 0 {name=MREF16 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l26_D lab=ibias}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l26_G lab=ibias}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l26_S lab=vss}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l26_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 640 0 0 {name=MREF17 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l27_D lab=ibias}
C {devices/lab_pin.sym} 1440 640 0 1 {name=l27_G lab=ibias}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l27_S lab=vss}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l27_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 640 0 0 {name=MREF18 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l28_D lab=ibias}
C {devices/lab_pin.sym} 1860 640 0 1 {name=l28_G lab=ibias}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l28_S lab=vss}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l28_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 640 0 0 {name=MREF19 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 610 0 0 {name=l29_D lab=ibias}
C {devices/lab_pin.sym} 2280 640 0 1 {name=l29_G lab=ibias}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l29_S lab=vss}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l29_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MU0 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 770 0 0 {name=l30_D lab=ubit0}
C {devices/lab_pin.sym} 180 800 0 1 {name=l30_G lab=ibias}
C {devices/lab_pin.sym} 220 830 0 0 {name=l30_S lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l30_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 800 0 0 {name=MU1 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l31_D lab=ubit0}
C {devices/lab_pin.sym} 600 800 0 1 {name=l31_G lab=ibias}
C {devices/lab_pin.sym} 640 830 0 0 {name=l31_S lab=vss}
C {devices/lab_pin.sym} 640 800 0 0 {name=l31_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 800 0 0 {name=MU2 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l32_D lab=ubit1}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l32_G lab=ibias}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l32_S lab=vss}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l32_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 800 0 0 {name=MU3 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l33_D lab=ubit1}
C {devices/lab_pin.sym} 1440 800 0 1 {name=l33_G lab=ibias}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l33_S lab=vss}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l33_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 800 0 0 {name=MU4 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l34_D lab=ubit1}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l34_G lab=ibias}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l34_S lab=vss}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l34_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 800 0 0 {name=MU5 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l35_D lab=ubit1}
C {devices/lab_pin.sym} 2280 800 0 1 {name=l35_G lab=ibias}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l35_S lab=vss}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l35_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 960 0 0 {name=MU6 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 930 0 0 {name=l36_D lab=ubit2}
C {devices/lab_pin.sym} 180 960 0 1 {name=l36_G lab=ibias}
C {devices/lab_pin.sym} 220 990 0 0 {name=l36_S lab=vss}
C {devices/lab_pin.sym} 220 960 0 0 {name=l36_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 960 0 0 {name=MU7 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 640 930 0 0 {name=l37_D lab=ubit2}
C {devices/lab_pin.sym} 600 960 0 1 {name=l37_G lab=ibias}
C {devices/lab_pin.sym} 640 990 0 0 {name=l37_S lab=vss}
C {devices/lab_pin.sym} 640 960 0 0 {name=l37_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 960 0 0 {name=MU8 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l38_D lab=ubit2}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l38_G lab=ibias}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l38_S lab=vss}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l38_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 960 0 0 {name=MU9 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1480 930 0 0 {name=l39_D lab=ubit2}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l39_G lab=ibias}
C {devices/lab_pin.sym} 1480 990 0 0 {name=l39_S lab=vss}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l39_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 960 0 0 {name=MU10 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l40_D lab=ubit2}
C {devices/lab_pin.sym} 1860 960 0 1 {name=l40_G lab=ibias}
C {devices/lab_pin.sym} 1900 990 0 0 {name=l40_S lab=vss}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l40_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 960 0 0 {name=MU11 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 930 0 0 {name=l41_D lab=ubit2}
C {devices/lab_pin.sym} 2280 960 0 1 {name=l41_G lab=ibias}
C {devices/lab_pin.sym} 2320 990 0 0 {name=l41_S lab=vss}
C {devices/lab_pin.sym} 2320 960 0 0 {name=l41_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1120 0 0 {name=MU12 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l42_D lab=ubit2}
C {devices/lab_pin.sym} 180 1120 0 1 {name=l42_G lab=ibias}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l42_S lab=vss}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l42_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1120 0 0 {name=MU13 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 640 1090 0 0 {name=l43_D lab=ubit2}
C {devices/lab_pin.sym} 600 1120 0 1 {name=l43_G lab=ibias}
C {devices/lab_pin.sym} 640 1150 0 0 {name=l43_S lab=vss}
C {devices/lab_pin.sym} 640 1120 0 0 {name=l43_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1120 0 0 {name=MU14 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1060 1090 0 0 {name=l44_D lab=ubit3}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l44_G lab=ibias}
C {devices/lab_pin.sym} 1060 1150 0 0 {name=l44_S lab=vss}
C {devices/lab_pin.sym} 1060 1120 0 0 {name=l44_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1120 0 0 {name=MU15 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1480 1090 0 0 {name=l45_D lab=ubit3}
C {devices/lab_pin.sym} 1440 1120 0 1 {name=l45_G lab=ibias}
C {devices/lab_pin.sym} 1480 1150 0 0 {name=l45_S lab=vss}
C {devices/lab_pin.sym} 1480 1120 0 0 {name=l45_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1120 0 0 {name=MU16 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 1090 0 0 {name=l46_D lab=ubit3}
C {devices/lab_pin.sym} 1860 1120 0 1 {name=l46_G lab=ibias}
C {devices/lab_pin.sym} 1900 1150 0 0 {name=l46_S lab=vss}
C {devices/lab_pin.sym} 1900 1120 0 0 {name=l46_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1120 0 0 {name=MU17 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 1090 0 0 {name=l47_D lab=ubit3}
C {devices/lab_pin.sym} 2280 1120 0 1 {name=l47_G lab=ibias}
C {devices/lab_pin.sym} 2320 1150 0 0 {name=l47_S lab=vss}
C {devices/lab_pin.sym} 2320 1120 0 0 {name=l47_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1280 0 0 {name=MU18 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l48_D lab=ubit3}
C {devices/lab_pin.sym} 180 1280 0 1 {name=l48_G lab=ibias}
C {devices/lab_pin.sym} 220 1310 0 0 {name=l48_S lab=vss}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l48_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1280 0 0 {name=MU19 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 640 1250 0 0 {name=l49_D lab=ubit3}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l49_G lab=ibias}
C {devices/lab_pin.sym} 640 1310 0 0 {name=l49_S lab=vss}
C {devices/lab_pin.sym} 640 1280 0 0 {name=l49_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1280 0 0 {name=MU20 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l50_D lab=ubit3}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l50_G lab=ibias}
C {devices/lab_pin.sym} 1060 1310 0 0 {name=l50_S lab=vss}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l50_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1280 0 0 {name=MU21 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l51_D lab=ubit3}
C {devices/lab_pin.sym} 1440 1280 0 1 {name=l51_G lab=ibias}
C {devices/lab_pin.sym} 1480 1310 0 0 {name=l51_S lab=vss}
C {devices/lab_pin.sym} 1480 1280 0 0 {name=l51_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1280 0 0 {name=MU22 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 1250 0 0 {name=l52_D lab=ubit3}
C {devices/lab_pin.sym} 1860 1280 0 1 {name=l52_G lab=ibias}
C {devices/lab_pin.sym} 1900 1310 0 0 {name=l52_S lab=vss}
C {devices/lab_pin.sym} 1900 1280 0 0 {name=l52_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1280 0 0 {name=MU23 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 1250 0 0 {name=l53_D lab=ubit3}
C {devices/lab_pin.sym} 2280 1280 0 1 {name=l53_G lab=ibias}
C {devices/lab_pin.sym} 2320 1310 0 0 {name=l53_S lab=vss}
C {devices/lab_pin.sym} 2320 1280 0 0 {name=l53_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1440 0 0 {name=MU24 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 1410 0 0 {name=l54_D lab=ubit3}
C {devices/lab_pin.sym} 180 1440 0 1 {name=l54_G lab=ibias}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l54_S lab=vss}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l54_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1440 0 0 {name=MU25 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l55_D lab=ubit3}
C {devices/lab_pin.sym} 600 1440 0 1 {name=l55_G lab=ibias}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l55_S lab=vss}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l55_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1440 0 0 {name=MU26 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1060 1410 0 0 {name=l56_D lab=ubit3}
C {devices/lab_pin.sym} 1020 1440 0 1 {name=l56_G lab=ibias}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l56_S lab=vss}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l56_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1440 0 0 {name=MU27 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1480 1410 0 0 {name=l57_D lab=ubit3}
C {devices/lab_pin.sym} 1440 1440 0 1 {name=l57_G lab=ibias}
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l57_S lab=vss}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l57_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1440 0 0 {name=MU28 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 1410 0 0 {name=l58_D lab=ubit3}
C {devices/lab_pin.sym} 1860 1440 0 1 {name=l58_G lab=ibias}
C {devices/lab_pin.sym} 1900 1470 0 0 {name=l58_S lab=vss}
C {devices/lab_pin.sym} 1900 1440 0 0 {name=l58_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1440 0 0 {name=MU29 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 1410 0 0 {name=l59_D lab=ubit3}
C {devices/lab_pin.sym} 2280 1440 0 1 {name=l59_G lab=ibias}
C {devices/lab_pin.sym} 2320 1470 0 0 {name=l59_S lab=vss}
C {devices/lab_pin.sym} 2320 1440 0 0 {name=l59_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1600 0 0 {name=MU30 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l60_D lab=uhalf}
C {devices/lab_pin.sym} 180 1600 0 1 {name=l60_G lab=ibias}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l60_S lab=vss}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l60_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1600 0 0 {name=MU31 spiceprefix=X model=nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l61_D lab=uhalfcal}
C {devices/lab_pin.sym} 600 1600 0 1 {name=l61_G lab=ibias}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l61_S lab=vss}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l61_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1600 0 0 {name=MSR0 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l62_D lab=sinkr}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l62_G lab=code0}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l62_S lab=ubit0}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l62_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1600 0 0 {name=MSS0 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1480 1570 0 0 {name=l63_D lab=sinks}
C {devices/lab_pin.sym} 1440 1600 0 1 {name=l63_G lab=codeb0}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=l63_S lab=ubit0}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l63_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1600 0 0 {name=MSR1 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 1570 0 0 {name=l64_D lab=sinkr}
C {devices/lab_pin.sym} 1860 1600 0 1 {name=l64_G lab=code1}
C {devices/lab_pin.sym} 1900 1630 0 0 {name=l64_S lab=ubit1}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l64_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1600 0 0 {name=MSS1 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 1570 0 0 {name=l65_D lab=sinks}
C {devices/lab_pin.sym} 2280 1600 0 1 {name=l65_G lab=codeb1}
C {devices/lab_pin.sym} 2320 1630 0 0 {name=l65_S lab=ubit1}
C {devices/lab_pin.sym} 2320 1600 0 0 {name=l65_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1760 0 0 {name=MSR2 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l66_D lab=sinkr}
C {devices/lab_pin.sym} 180 1760 0 1 {name=l66_G lab=code2}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l66_S lab=ubit2}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l66_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1760 0 0 {name=MSS2 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 1730 0 0 {name=l67_D lab=sinks}
C {devices/lab_pin.sym} 600 1760 0 1 {name=l67_G lab=codeb2}
C {devices/lab_pin.sym} 640 1790 0 0 {name=l67_S lab=ubit2}
C {devices/lab_pin.sym} 640 1760 0 0 {name=l67_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1760 0 0 {name=MSR3 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l68_D lab=sinkr}
C {devices/lab_pin.sym} 1020 1760 0 1 {name=l68_G lab=code3}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l68_S lab=ubit3}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l68_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1760 0 0 {name=MSS3 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1480 1730 0 0 {name=l69_D lab=sinks}
C {devices/lab_pin.sym} 1440 1760 0 1 {name=l69_G lab=codeb3}
C {devices/lab_pin.sym} 1480 1790 0 0 {name=l69_S lab=ubit3}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l69_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1760 0 0 {name=MSH spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 1730 0 0 {name=l70_D lab=sinks}
C {devices/lab_pin.sym} 1860 1760 0 1 {name=l70_G lab=vin}
C {devices/lab_pin.sym} 1900 1790 0 0 {name=l70_S lab=uhalf}
C {devices/lab_pin.sym} 1900 1760 0 0 {name=l70_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1760 0 0 {name=MSCR spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 1730 0 0 {name=l71_D lab=sinkr}
C {devices/lab_pin.sym} 2280 1760 0 1 {name=l71_G lab=calb}
C {devices/lab_pin.sym} 2320 1790 0 0 {name=l71_S lab=uhalfcal}
C {devices/lab_pin.sym} 2320 1760 0 0 {name=l71_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1920 0 0 {name=MSCS spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 1890 0 0 {name=l72_D lab=sinks}
C {devices/lab_pin.sym} 180 1920 0 1 {name=l72_G lab=cal}
C {devices/lab_pin.sym} 220 1950 0 0 {name=l72_S lab=uhalfcal}
C {devices/lab_pin.sym} 220 1920 0 0 {name=l72_B lab=vss}
