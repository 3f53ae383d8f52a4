v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_vcomp.sch  hysteretic output comparator} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=sag}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MF1 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_D lab=d1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G lab=fb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_S lab=ib}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=vss}
T {weak inversion at 50 nA} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MF2 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l1_D lab=d1}
C {devices/lab_pin.sym} 600 0 0 1 {name=l1_G lab=fb}
C {devices/lab_pin.sym} 640 30 0 0 {name=l1_S lab=ib}
C {devices/lab_pin.sym} 640 0 0 0 {name=l1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MF3 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_D lab=d1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_G lab=fb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_S lab=ib}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MF4 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l3_D lab=d1}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l3_G lab=fb}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l3_S lab=ib}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MF5 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l4_D lab=d1}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l4_G lab=fb}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l4_S lab=ib}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MF6 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l5_D lab=d1}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l5_G lab=fb}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l5_S lab=ib}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l5_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MF7 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6_D lab=d1}
C {devices/lab_pin.sym} 180 160 0 1 {name=l6_G lab=fb}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6_S lab=ib}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 160 0 0 {name=MF8 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7_D lab=d1}
C {devices/lab_pin.sym} 600 160 0 1 {name=l7_G lab=fb}
C {devices/lab_pin.sym} 640 190 0 0 {name=l7_S lab=ib}
C {devices/lab_pin.sym} 640 160 0 0 {name=l7_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MF9 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l8_D lab=d1}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l8_G lab=fb}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l8_S lab=ib}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l8_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 160 0 0 {name=MF10 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l9_D lab=d1}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l9_G lab=fb}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l9_S lab=ib}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l9_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 160 0 0 {name=MR1 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l10_D lab=o1}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l10_G lab=vref}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l10_S lab=ib}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l10_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 160 0 0 {name=MR2 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l11_D lab=o1}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l11_G lab=vref}
C {devices/lab_pin.sym} 2320 190 0 0 {name=l11_S lab=ib}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l11_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MR3 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l12_D lab=o1}
C {devices/lab_pin.sym} 180 320 0 1 {name=l12_G lab=vref}
C {devices/lab_pin.sym} 220 350 0 0 {name=l12_S lab=ib}
C {devices/lab_pin.sym} 220 320 0 0 {name=l12_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=MR4 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 290 0 0 {name=l13_D lab=o1}
C {devices/lab_pin.sym} 600 320 0 1 {name=l13_G lab=vref}
C {devices/lab_pin.sym} 640 350 0 0 {name=l13_S lab=ib}
C {devices/lab_pin.sym} 640 320 0 0 {name=l13_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MR5 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l14_D lab=o1}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l14_G lab=vref}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l14_S lab=ib}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l14_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 320 0 0 {name=MR6 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 290 0 0 {name=l15_D lab=o1}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l15_G lab=vref}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l15_S lab=ib}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l15_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 320 0 0 {name=MR7 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 290 0 0 {name=l16_D lab=o1}
C {devices/lab_pin.sym} 1860 320 0 1 {name=l16_G lab=vref}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l16_S lab=ib}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l16_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 320 0 0 {name=MR8 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 290 0 0 {name=l17_D lab=o1}
C {devices/lab_pin.sym} 2280 320 0 1 {name=l17_G lab=vref}
C {devices/lab_pin.sym} 2320 350 0 0 {name=l17_S lab=ib}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l17_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MR9 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l18_D lab=o1}
C {devices/lab_pin.sym} 180 480 0 1 {name=l18_G lab=vref}
C {devices/lab_pin.sym} 220 510 0 0 {name=l18_S lab=ib}
C {devices/lab_pin.sym} 220 480 0 0 {name=l18_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=MR10 spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 450 0 0 {name=l19_D lab=o1}
C {devices/lab_pin.sym} 600 480 0 1 {name=l19_G lab=vref}
C {devices/lab_pin.sym} 640 510 0 0 {name=l19_S lab=ib}
C {devices/lab_pin.sym} 640 480 0 0 {name=l19_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MH spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l20_D lab=o1}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l20_G lab=vref}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l20_S lab=sh}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l20_B lab=vss}
T {hysteresis unit} 1110 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 480 0 0 {name=MHS spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l21_D lab=sh}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l21_G lab=sag}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l21_S lab=ib}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l21_B lab=vss}
T {about 1 mV drop at 50 nA} 1530 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 480 0 0 {name=MLD spiceprefix=X model=pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l22_D lab=d1}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l22_G lab=d1}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l22_S lab=vin}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l22_B lab=vin}
T {low Vt keeps d1 above the tail at 1.62 V} 1950 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 480 0 0 {name=MLO spiceprefix=X model=pfet_01v8_lvt L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 2320 510 0 0 {name=l23_D lab=o1}
C {devices/lab_pin.sym} 2280 480 0 1 {name=l23_G lab=d1}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l23_S lab=vin}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l23_B lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 640 0 0 {name=MB spiceprefix=X model=pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 220 670 0 0 {name=l24_D lab=nb}
C {devices/lab_pin.sym} 180 640 0 1 {name=l24_G lab=d1}
C {devices/lab_pin.sym} 220 610 0 0 {name=l24_S lab=vin}
C {devices/lab_pin.sym} 220 640 0 0 {name=l24_B lab=vin}
T {half the load current} 270 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 640 0 0 {name=MBD spiceprefix=X model=nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 610 0 0 {name=l25_D lab=nb}
C {devices/lab_pin.sym} 600 640 0 1 {name=l25_G lab=nb}
C {devices/lab_pin.sym} 640 670 0 0 {name=l25_S lab=vss}
C {devices/lab_pin.sym} 640 640 0 0 {name=l25_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 640 0 0 {name=MS spiceprefix=X model=pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l26_D lab=o2}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l26_G lab=o1}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l26_S lab=vin}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l26_B lab=vin}
T {matches XMB, no systematic offset} 1110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 640 0 0 {name=MSN spiceprefix=X model=nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l27_D lab=o2}
C {devices/lab_pin.sym} 1440 640 0 1 {name=l27_G lab=nb}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l27_S lab=vss}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l27_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 640 0 0 {name=MI1P spiceprefix=X model=pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l28_D lab=sagb}
C {devices/lab_pin.sym} 1860 640 0 1 {name=l28_G lab=o2}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l28_S lab=vin}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l28_B lab=vin}
T {long, limits crowbar on slow o2} 1950 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 640 0 0 {name=MI1N spiceprefix=X model=nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 2320 610 0 0 {name=l29_D lab=sagb}
C {devices/lab_pin.sym} 2280 640 0 1 {name=l29_G lab=o2}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l29_S lab=vss}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l29_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MI2P spiceprefix=X model=pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1}
C {devices/lab_pin.sym} 220 830 0 0 {name=l30_D lab=sag}
C {devices/lab_pin.sym} 180 800 0 1 {name=l30_G lab=sagb}
C {devices/lab_pin.sym} 220 770 0 0 {name=l30_S lab=vin}
C {devices/lab_pin.sym} 220 800 0 0 {name=l30_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=MI2N spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l31_D lab=sag}
C {devices/lab_pin.sym} 600 800 0 1 {name=l31_G lab=sagb}
C {devices/lab_pin.sym} 640 830 0 0 {name=l31_S lab=vss}
C {devices/lab_pin.sym} 640 800 0 0 {name=l31_B lab=vss}
C {devices/capa.sym} 1040 800 0 0 {name=Cwsag value=5f m=1}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l32_p lab=sag}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l32_m lab=vss}
T {wire to hebo_ctrl} 1110 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 800 0 0 {name=MP1 spiceprefix=X model=pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l33_D lab=pdb}
C {devices/lab_pin.sym} 1440 800 0 1 {name=l33_G lab=pd}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l33_S lab=vin}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l33_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1880 800 0 0 {name=MP2 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l34_D lab=pdb}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l34_G lab=pd}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l34_S lab=vss}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l34_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=MD1 spiceprefix=X model=pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l35_D lab=d1}
C {devices/lab_pin.sym} 2280 800 0 1 {name=l35_G lab=pdb}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l35_S lab=vin}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l35_B lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MD2 spiceprefix=X model=pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 220 990 0 0 {name=l36_D lab=o1}
C {devices/lab_pin.sym} 180 960 0 1 {name=l36_G lab=pdb}
C {devices/lab_pin.sym} 220 930 0 0 {name=l36_S lab=vin}
C {devices/lab_pin.sym} 220 960 0 0 {name=l36_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 620 960 0 0 {name=MD3 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 640 930 0 0 {name=l37_D lab=nb}
C {devices/lab_pin.sym} 600 960 0 1 {name=l37_G lab=pd}
C {devices/lab_pin.sym} 640 990 0 0 {name=l37_S lab=vss}
C {devices/lab_pin.sym} 640 960 0 0 {name=l37_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 960 0 0 {name=MD4 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l38_D lab=o2}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l38_G lab=pd}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l38_S lab=vss}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l38_B lab=vss}
