v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_zcd_comp.sch  zero-current comparator, common-gate input} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vh}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=sw}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=zen}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=cal}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=hyst}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=trims}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=trimr}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=idac}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=cmp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MLN1 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_D lab=onb}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G lab=zen}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_S lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 0 0 0 {name=MLN2 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l1_D lab=onb}
C {devices/lab_pin.sym} 600 0 0 1 {name=l1_G lab=cal}
C {devices/lab_pin.sym} 640 30 0 0 {name=l1_S lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l1_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MLP1 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_D lab=lnor}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_G lab=zen}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_S lab=vh}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=MLP2 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l3_D lab=onb}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l3_G lab=cal}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l3_S lab=lnor}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l3_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 0 0 0 {name=MLN3 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l4_D lab=on}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l4_G lab=onb}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l4_S lab=vss}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l4_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=MLP3 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l5_D lab=on}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l5_G lab=onb}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l5_S lab=vh}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l5_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 160 0 0 {name=MLN4 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6_D lab=calb}
C {devices/lab_pin.sym} 180 160 0 1 {name=l6_G lab=cal}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6_S lab=vss}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 160 0 0 {name=MLP4 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 190 0 0 {name=l7_D lab=calb}
C {devices/lab_pin.sym} 600 160 0 1 {name=l7_G lab=cal}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7_S lab=vh}
C {devices/lab_pin.sym} 640 160 0 0 {name=l7_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 160 0 0 {name=MLN5 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l8_D lab=gsw}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l8_G lab=on}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l8_S lab=lnd1}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l8_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 160 0 0 {name=MLN6 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l9_D lab=lnd1}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l9_G lab=calb}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l9_S lab=vss}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l9_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 160 0 0 {name=MLP5 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l10_D lab=gsw}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l10_G lab=on}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l10_S lab=vh}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l10_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 160 0 0 {name=MLP6 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 190 0 0 {name=l11_D lab=gsw}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l11_G lab=calb}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l11_S lab=vh}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l11_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 320 0 0 {name=MLN7 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l12_D lab=henb}
C {devices/lab_pin.sym} 180 320 0 1 {name=l12_G lab=hyst}
C {devices/lab_pin.sym} 220 350 0 0 {name=l12_S lab=lnd2}
C {devices/lab_pin.sym} 220 320 0 0 {name=l12_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 320 0 0 {name=MLN8 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 290 0 0 {name=l13_D lab=lnd2}
C {devices/lab_pin.sym} 600 320 0 1 {name=l13_G lab=calb}
C {devices/lab_pin.sym} 640 350 0 0 {name=l13_S lab=vss}
C {devices/lab_pin.sym} 640 320 0 0 {name=l13_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 320 0 0 {name=MLP7 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l14_D lab=henb}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l14_G lab=hyst}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l14_S lab=vh}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l14_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 320 0 0 {name=MLP8 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l15_D lab=henb}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l15_G lab=calb}
C {devices/lab_pin.sym} 1480 290 0 0 {name=l15_S lab=vh}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l15_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 320 0 0 {name=MH spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l16_D lab=vhe}
C {devices/lab_pin.sym} 1860 320 0 1 {name=l16_G lab=onb}
C {devices/lab_pin.sym} 1900 290 0 0 {name=l16_S lab=vh}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l16_B lab=vh}
T {header, cuts every branch when off} 1950 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 320 0 0 {name=MR spiceprefix=X model=pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 350 0 0 {name=l17_D lab=ib}
C {devices/lab_pin.sym} 2280 320 0 1 {name=l17_G lab=ib}
C {devices/lab_pin.sym} 2320 290 0 0 {name=l17_S lab=vhe}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l17_B lab=vh}
T {takes the 1 uA sink, L=4 for output resistance} 2370 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 480 0 0 {name=MRN spiceprefix=X model=pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 510 0 0 {name=l18_D lab=vbn}
C {devices/lab_pin.sym} 180 480 0 1 {name=l18_G lab=ib}
C {devices/lab_pin.sym} 220 450 0 0 {name=l18_S lab=vhe}
C {devices/lab_pin.sym} 220 480 0 0 {name=l18_B lab=vh}
T {2 uA into the nmos reference} 270 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 480 0 0 {name=MBN spiceprefix=X model=nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 450 0 0 {name=l19_D lab=vbn}
C {devices/lab_pin.sym} 600 480 0 1 {name=l19_G lab=vbn}
C {devices/lab_pin.sym} 640 510 0 0 {name=l19_S lab=vss}
C {devices/lab_pin.sym} 640 480 0 0 {name=l19_B lab=vss}
T {nmos reference at 2 uA} 690 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 480 0 0 {name=MBOFF spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l20_D lab=vbn}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l20_G lab=onb}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l20_S lab=vss}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l20_B lab=vss}
T {holds the sinks off when disabled} 1110 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 480 0 0 {name=MRD1 spiceprefix=X model=pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l21_D lab=idac}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l21_G lab=ib}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l21_S lab=vhe}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l21_B lab=vh}
T {2 uA to the trim dac in two diode copies} 1530 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 480 0 0 {name=MRD2 spiceprefix=X model=pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l22_D lab=idac}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l22_G lab=ib}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l22_S lab=vhe}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l22_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 480 0 0 {name=MSOUT spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 2320 510 0 0 {name=l23_D lab=inout}
C {devices/lab_pin.sym} 2280 480 0 1 {name=l23_G lab=onb}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l23_S lab=outp}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l23_B lab=vh}
T {matches the sw switch drop, about 1.2 kohm} 2370 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 640 0 0 {name=MSSW spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 670 0 0 {name=l24_D lab=insw}
C {devices/lab_pin.sym} 180 640 0 1 {name=l24_G lab=gsw}
C {devices/lab_pin.sym} 220 610 0 0 {name=l24_S lab=sw}
C {devices/lab_pin.sym} 220 640 0 0 {name=l24_B lab=vh}
T {sw side, passes 5.7 V with the well at vh} 270 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 640 0 0 {name=MSCAL spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 640 670 0 0 {name=l25_D lab=insw}
C {devices/lab_pin.sym} 600 640 0 1 {name=l25_G lab=calb}
C {devices/lab_pin.sym} 640 610 0 0 {name=l25_S lab=outp}
C {devices/lab_pin.sym} 640 640 0 0 {name=l25_B lab=vh}
T {identical to the sw switch} 690 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 640 0 0 {name=MGB spiceprefix=X model=pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l26_D lab=vg}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l26_G lab=vg}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l26_S lab=outp}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l26_B lab=outp}
T {half the pair, 8 uA} 1110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 640 0 0 {name=MGS spiceprefix=X model=nfet_g5v0d10v5 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l27_D lab=vg}
C {devices/lab_pin.sym} 1440 640 0 1 {name=l27_G lab=vbn}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l27_S lab=vss}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l27_B lab=vss}
T {8 uA} 1530 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 640 0 0 {name=MIR spiceprefix=X model=pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l28_D lab=trimr}
C {devices/lab_pin.sym} 1860 640 0 1 {name=l28_G lab=vg}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l28_S lab=inout}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l28_B lab=outp}
T {16 uA, sigma(dVth) 2.7 mV over 40 um2, L=2 keeps the two outputs within 16 % in step} 1950 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 640 0 0 {name=MIS spiceprefix=X model=pfet_g5v0d10v5 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l29_D lab=trims}
C {devices/lab_pin.sym} 2280 640 0 1 {name=l29_G lab=vg}
C {devices/lab_pin.sym} 2320 610 0 0 {name=l29_S lab=insw}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l29_B lab=outp}
T {matched to MIR} 2370 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MLR spiceprefix=X model=nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 770 0 0 {name=l30_D lab=trimr}
C {devices/lab_pin.sym} 180 800 0 1 {name=l30_G lab=trimr}
C {devices/lab_pin.sym} 220 830 0 0 {name=l30_S lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l30_B lab=vss}
T {gain about 2, node near 1.1 V for the dac} 270 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 800 0 0 {name=MLS spiceprefix=X model=nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l31_D lab=trims}
C {devices/lab_pin.sym} 600 800 0 1 {name=l31_G lab=trims}
C {devices/lab_pin.sym} 640 830 0 0 {name=l31_S lab=vss}
C {devices/lab_pin.sym} 640 800 0 0 {name=l31_B lab=vss}
T {matched to MLR} 690 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 800 0 0 {name=MT2 spiceprefix=X model=pfet_g5v0d10v5 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l32_D lab=tail2}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l32_G lab=ib}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l32_S lab=vhe}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l32_B lab=vh}
T {20 uA, as the drawn ds and dr carry 40 fF of wiring} 1110 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 800 0 0 {name=MBS spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l33_D lab=ds}
C {devices/lab_pin.sym} 1440 800 0 1 {name=l33_G lab=trims}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l33_S lab=tail2}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l33_B lab=vh}
T {wide for gain, small gate load on stage 1} 1530 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 800 0 0 {name=MBR spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l34_D lab=dr}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l34_G lab=trimr}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l34_S lab=tail2}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l34_B lab=vh}
T {matched to MBS} 1950 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 800 0 0 {name=MDS spiceprefix=X model=nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l35_D lab=ds}
C {devices/lab_pin.sym} 2280 800 0 1 {name=l35_G lab=ds}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l35_S lab=vss}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l35_B lab=vss}
T {long, gain about 4} 2370 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 960 0 0 {name=MDR spiceprefix=X model=nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 930 0 0 {name=l36_D lab=dr}
C {devices/lab_pin.sym} 180 960 0 1 {name=l36_G lab=dr}
C {devices/lab_pin.sym} 220 990 0 0 {name=l36_S lab=vss}
C {devices/lab_pin.sym} 220 960 0 0 {name=l36_B lab=vss}
T {matched to MDS} 270 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 960 0 0 {name=MT3 spiceprefix=X model=pfet_g5v0d10v5 L=2 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 mult=1}
C {devices/lab_pin.sym} 640 990 0 0 {name=l37_D lab=tail3}
C {devices/lab_pin.sym} 600 960 0 1 {name=l37_G lab=ib}
C {devices/lab_pin.sym} 640 930 0 0 {name=l37_S lab=vhe}
C {devices/lab_pin.sym} 640 960 0 0 {name=l37_B lab=vh}
T {about 80 uA at half the length of MR, sets the slew of the high-gain node e, short row} 690 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 960 0 0 {name=MCS spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l38_D lab=dm}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l38_G lab=ds}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l38_S lab=tail3}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l38_B lab=vh}
T {small, its offset is divided by 8} 1110 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 960 0 0 {name=MCR spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1480 990 0 0 {name=l39_D lab=e}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l39_G lab=dr}
C {devices/lab_pin.sym} 1480 930 0 0 {name=l39_S lab=tail3}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l39_B lab=vh}
T {matched to MCS} 1530 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 960 0 0 {name=MMA spiceprefix=X model=nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l40_D lab=dm}
C {devices/lab_pin.sym} 1860 960 0 1 {name=l40_G lab=dm}
C {devices/lab_pin.sym} 1900 990 0 0 {name=l40_S lab=vss}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l40_B lab=vss}
T {mirror load} 1950 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 960 0 0 {name=MMB spiceprefix=X model=nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 930 0 0 {name=l41_D lab=e}
C {devices/lab_pin.sym} 2280 960 0 1 {name=l41_G lab=dm}
C {devices/lab_pin.sym} 2320 990 0 0 {name=l41_S lab=vss}
C {devices/lab_pin.sym} 2320 960 0 0 {name=l41_B lab=vss}
T {mirror load} 2370 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1120 0 0 {name=M4N spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l42_D lab=f}
C {devices/lab_pin.sym} 180 1120 0 1 {name=l42_G lab=e}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l42_S lab=vss}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l42_B lab=vss}
T {trips near 0.95 V on e} 270 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1120 0 0 {name=M4P spiceprefix=X model=pfet_g5v0d10v5 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1}
C {devices/lab_pin.sym} 640 1150 0 0 {name=l43_D lab=f}
C {devices/lab_pin.sym} 600 1120 0 1 {name=l43_G lab=ib}
C {devices/lab_pin.sym} 640 1090 0 0 {name=l43_S lab=vhe}
C {devices/lab_pin.sym} 640 1120 0 0 {name=l43_B lab=vh}
T {10 uA} 690 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1120 0 0 {name=M4OFF spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 1090 0 0 {name=l44_D lab=f}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l44_G lab=onb}
C {devices/lab_pin.sym} 1060 1150 0 0 {name=l44_S lab=vss}
C {devices/lab_pin.sym} 1060 1120 0 0 {name=l44_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1120 0 0 {name=MGN spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 1090 0 0 {name=l45_D lab=fb}
C {devices/lab_pin.sym} 1440 1120 0 1 {name=l45_G lab=f}
C {devices/lab_pin.sym} 1480 1150 0 0 {name=l45_S lab=vss}
C {devices/lab_pin.sym} 1480 1120 0 0 {name=l45_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 1120 0 0 {name=MGP spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 1150 0 0 {name=l46_D lab=fb}
C {devices/lab_pin.sym} 1860 1120 0 1 {name=l46_G lab=f}
C {devices/lab_pin.sym} 1900 1090 0 0 {name=l46_S lab=vh}
C {devices/lab_pin.sym} 1900 1120 0 0 {name=l46_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1120 0 0 {name=MON1 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 1090 0 0 {name=l47_D lab=cmp}
C {devices/lab_pin.sym} 2280 1120 0 1 {name=l47_G lab=fb}
C {devices/lab_pin.sym} 2320 1150 0 0 {name=l47_S lab=vss}
C {devices/lab_pin.sym} 2320 1120 0 0 {name=l47_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1280 0 0 {name=MON2 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l48_D lab=cmp}
C {devices/lab_pin.sym} 180 1280 0 1 {name=l48_G lab=onb}
C {devices/lab_pin.sym} 220 1310 0 0 {name=l48_S lab=vss}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l48_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1280 0 0 {name=MOP1 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 640 1310 0 0 {name=l49_D lab=opx}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l49_G lab=fb}
C {devices/lab_pin.sym} 640 1250 0 0 {name=l49_S lab=vh}
C {devices/lab_pin.sym} 640 1280 0 0 {name=l49_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1280 0 0 {name=MOP2 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1060 1310 0 0 {name=l50_D lab=cmp}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l50_G lab=onb}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l50_S lab=opx}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l50_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1280 0 0 {name=MHN1 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l51_D lab=hs}
C {devices/lab_pin.sym} 1440 1280 0 1 {name=l51_G lab=cmp}
C {devices/lab_pin.sym} 1480 1310 0 0 {name=l51_S lab=vss}
C {devices/lab_pin.sym} 1480 1280 0 0 {name=l51_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1280 0 0 {name=MHN2 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 1250 0 0 {name=l52_D lab=hs}
C {devices/lab_pin.sym} 1860 1280 0 1 {name=l52_G lab=henb}
C {devices/lab_pin.sym} 1900 1310 0 0 {name=l52_S lab=vss}
C {devices/lab_pin.sym} 1900 1280 0 0 {name=l52_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1280 0 0 {name=MHP1 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 1310 0 0 {name=l53_D lab=hsp}
C {devices/lab_pin.sym} 2280 1280 0 1 {name=l53_G lab=cmp}
C {devices/lab_pin.sym} 2320 1250 0 0 {name=l53_S lab=vh}
C {devices/lab_pin.sym} 2320 1280 0 0 {name=l53_B lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1440 0 0 {name=MHP2 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l54_D lab=hs}
C {devices/lab_pin.sym} 180 1440 0 1 {name=l54_G lab=henb}
C {devices/lab_pin.sym} 220 1410 0 0 {name=l54_S lab=hsp}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l54_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1440 0 0 {name=MHS spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l55_D lab=trims}
C {devices/lab_pin.sym} 600 1440 0 1 {name=l55_G lab=hs}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l55_S lab=hx}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l55_B lab=vss}
T {steers the tail to trims while cmp is low, minimum length for little gate charge} 690 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1440 0 0 {name=MHC spiceprefix=X model=nfet_g5v0d10v5 L=12 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1060 1410 0 0 {name=l56_D lab=hx}
C {devices/lab_pin.sym} 1020 1440 0 1 {name=l56_G lab=vbn}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l56_S lab=vss}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l56_B lab=vss}
T {0.66 uA tail, 48 um2 so the hysteresis follows MBN, not its own mismatch} 1110 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1440 0 0 {name=MHR spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1}
C {devices/lab_pin.sym} 1480 1410 0 0 {name=l57_D lab=trimr}
C {devices/lab_pin.sym} 1440 1440 0 1 {name=l57_G lab=hr}
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l57_S lab=hx}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l57_B lab=vss}
T {matched to MHS, holds the tail on trimr while cmp is high and in cal} 1530 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1440 0 0 {name=MHK spiceprefix=X model=nfet_g5v0d10v5 L=12 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1900 1410 0 0 {name=l58_D lab=trims}
C {devices/lab_pin.sym} 1860 1440 0 1 {name=l58_G lab=vbn}
C {devices/lab_pin.sym} 1900 1470 0 0 {name=l58_S lab=vss}
C {devices/lab_pin.sym} 1900 1440 0 0 {name=l58_B lab=vss}
T {matched to MHC, balances trimr so the falling trip keeps the cal trim} 1950 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1440 0 0 {name=MHIN spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 1410 0 0 {name=l59_D lab=hr}
C {devices/lab_pin.sym} 2280 1440 0 1 {name=l59_G lab=hs}
C {devices/lab_pin.sym} 2320 1470 0 0 {name=l59_S lab=vss}
C {devices/lab_pin.sym} 2320 1440 0 0 {name=l59_B lab=vss}
T {hr is the complement of hs} 2370 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1600 0 0 {name=MHIP spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l60_D lab=hr}
C {devices/lab_pin.sym} 180 1600 0 1 {name=l60_G lab=hs}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l60_S lab=vh}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l60_B lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1600 0 0 {name=MHDS spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l61_D lab=trims}
C {devices/lab_pin.sym} 600 1600 0 1 {name=l61_G lab=hr}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l61_S lab=trims}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l61_B lab=vss}
T {dummy as MHR, so each hr edge kicks trims and trimr alike} 690 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1600 0 0 {name=MHDR spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l62_D lab=trimr}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l62_G lab=hs}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l62_S lab=trimr}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l62_B lab=vss}
T {dummy as MHS, so each hs edge kicks trims and trimr alike} 1110 1550 0 0 0.2 0.2 {}
