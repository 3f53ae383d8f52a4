v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_isense.sch  sense-FET peak current comparator} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=pgnd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=sw}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=gn}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vref}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=isen}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=ibisen}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=ibwell}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=ipk}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MS spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_D lab=sw}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G lab=gn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_S lab=sense}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=vss}
T {1:960 of MN} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=RS spiceprefix=X model=res_high_po W=2 L=0.7 mult=1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l1_M lab=sense}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l1_P lab=pgnd}
C {devices/lab_pin.sym} 600 0 0 1 {name=l1_B lab=vss}
T {300 ohm} 690 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RA spiceprefix=X model=res_high_po W=0.35 L=640 mult=1}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l2_M lab=vref}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l2_P lab=thr}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_B lab=vss}
T {2 uA from vref while enabled} 1110 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 0 0 0 {name=RB spiceprefix=X model=res_high_po W=0.35 L=9.7 mult=1}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l3_M lab=thr}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l3_P lab=thrlo}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l3_B lab=vss}
T {trips near 88 mA, so the 30 ns comparator delay ends the charge near 100 mA} 1530 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MNthr spiceprefix=X model=nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l4_D lab=thrlo}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l4_G lab=isen}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l4_S lab=pgnd}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l4_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPb spiceprefix=X model=pfet_01v8 L=2 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 mult=1}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l5_D lab=ibisen}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l5_G lab=ibisen}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l5_S lab=vin}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l5_B lab=vin}
T {1 uA from hebo_bias} 2370 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MPtail spiceprefix=X model=pfet_01v8 L=2 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 mult=1}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6_D lab=tailm}
C {devices/lab_pin.sym} 180 160 0 1 {name=l6_G lab=ibisen}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6_S lab=vin}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6_B lab=vin}
T {8 uA tail while enabled} 270 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 160 0 0 {name=MPtsw spiceprefix=X model=pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 640 190 0 0 {name=l7_D lab=tail}
C {devices/lab_pin.sym} 600 160 0 1 {name=l7_G lab=isenb}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7_S lab=tailm}
C {devices/lab_pin.sym} 640 160 0 0 {name=l7_B lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1040 160 0 0 {name=MPld2 spiceprefix=X model=pfet_01v8 L=2 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 mult=1}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l8_D lab=o2m}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l8_G lab=ibisen}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l8_S lab=vin}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l8_B lab=vin}
T {4 uA second stage} 1110 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 160 0 0 {name=MPlsw spiceprefix=X model=pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l9_D lab=o2}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l9_G lab=isenb}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l9_S lab=o2m}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l9_B lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1880 160 0 0 {name=MPw spiceprefix=X model=pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l10_D lab=wellbias}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l10_G lab=ibisen}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l10_S lab=vin}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l10_B lab=vin}
T {0.25 uA for the vmax3 well device} 1950 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 160 0 0 {name=MNwd spiceprefix=X model=nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l11_D lab=wellbias}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l11_G lab=wellbias}
C {devices/lab_pin.sym} 2320 190 0 0 {name=l11_S lab=vss}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l11_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 320 0 0 {name=MNw spiceprefix=X model=nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l12_D lab=ibwell}
C {devices/lab_pin.sym} 180 320 0 1 {name=l12_G lab=wellbias}
C {devices/lab_pin.sym} 220 350 0 0 {name=l12_S lab=vss}
C {devices/lab_pin.sym} 220 320 0 0 {name=l12_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 320 0 0 {name=MP1 spiceprefix=X model=pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=1}
C {devices/lab_pin.sym} 640 350 0 0 {name=l13_D lab=o1b}
C {devices/lab_pin.sym} 600 320 0 1 {name=l13_G lab=sense}
C {devices/lab_pin.sym} 640 290 0 0 {name=l13_S lab=tail}
C {devices/lab_pin.sym} 640 320 0 0 {name=l13_B lab=vin}
T {wide pair for a low offset} 690 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MP2 spiceprefix=X model=pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=1}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l14_D lab=o1}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l14_G lab=thr}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l14_S lab=tail}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l14_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1460 320 0 0 {name=MN3 spiceprefix=X model=nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 290 0 0 {name=l15_D lab=o1b}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l15_G lab=o1b}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l15_S lab=vss}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l15_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 320 0 0 {name=MN4 spiceprefix=X model=nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 290 0 0 {name=l16_D lab=o1}
C {devices/lab_pin.sym} 1860 320 0 1 {name=l16_G lab=o1b}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l16_S lab=vss}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l16_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 320 0 0 {name=MN5 spiceprefix=X model=nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 290 0 0 {name=l17_D lab=o2}
C {devices/lab_pin.sym} 2280 320 0 1 {name=l17_G lab=o1}
C {devices/lab_pin.sym} 2320 350 0 0 {name=l17_S lab=vss}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l17_B lab=vss}
T {matches XMN4 so the second stage adds no offset} 2370 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MNoff1 spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l18_D lab=o1}
C {devices/lab_pin.sym} 180 480 0 1 {name=l18_G lab=isenb}
C {devices/lab_pin.sym} 220 510 0 0 {name=l18_S lab=vss}
C {devices/lab_pin.sym} 220 480 0 0 {name=l18_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 480 0 0 {name=MPoff2 spiceprefix=X model=pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 510 0 0 {name=l19_D lab=o2}
C {devices/lab_pin.sym} 600 480 0 1 {name=l19_G lab=isen}
C {devices/lab_pin.sym} 640 450 0 0 {name=l19_S lab=vin}
C {devices/lab_pin.sym} 640 480 0 0 {name=l19_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MNen1 spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l20_D lab=isenb}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l20_G lab=isen}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l20_S lab=vss}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l20_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 480 0 0 {name=MPen1 spiceprefix=X model=pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l21_D lab=isenb}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l21_G lab=isen}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l21_S lab=vin}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l21_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1880 480 0 0 {name=MNen2 spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l22_D lab=isend}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l22_G lab=isenb}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l22_S lab=vss}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l22_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 480 0 0 {name=MPen2 spiceprefix=X model=pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 510 0 0 {name=l23_D lab=isend}
C {devices/lab_pin.sym} 2280 480 0 1 {name=l23_G lab=isenb}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l23_S lab=vin}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l23_B lab=vin}
C {sky130_fd_pr/res_high_po.sym} 200 640 0 0 {name=RBK spiceprefix=X model=res_high_po W=0.35 L=43 mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l24_M lab=isend}
C {devices/lab_pin.sym} 200 610 0 0 {name=l24_P lab=blank}
C {devices/lab_pin.sym} 180 640 0 1 {name=l24_B lab=vss}
T {45 kohm, 30 ns with the cap} 270 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 640 0 0 {name=CBK spiceprefix=X model=cap_mim_m3_1 W=22 L=22 MF=1}
C {devices/lab_pin.sym} 620 610 0 0 {name=l25_c0 lab=blank}
C {devices/lab_pin.sym} 620 670 0 0 {name=l25_c1 lab=vss}
T {1 pF} 690 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MNblank spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l26_D lab=blank}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l26_G lab=isenb}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l26_S lab=vss}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l26_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 640 0 0 {name=MNbk spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l27_D lab=blankb}
C {devices/lab_pin.sym} 1440 640 0 1 {name=l27_G lab=blank}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l27_S lab=vss}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l27_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 640 0 0 {name=MPbk spiceprefix=X model=pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l28_D lab=blankb}
C {devices/lab_pin.sym} 1860 640 0 1 {name=l28_G lab=blank}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l28_S lab=vin}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l28_B lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2300 640 0 0 {name=MPor1 spiceprefix=X model=pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l29_D lab=ipkm}
C {devices/lab_pin.sym} 2280 640 0 1 {name=l29_G lab=o2}
C {devices/lab_pin.sym} 2320 610 0 0 {name=l29_S lab=vin}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l29_B lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPor2 spiceprefix=X model=pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 830 0 0 {name=l30_D lab=trip}
C {devices/lab_pin.sym} 180 800 0 1 {name=l30_G lab=blankb}
C {devices/lab_pin.sym} 220 770 0 0 {name=l30_S lab=ipkm}
C {devices/lab_pin.sym} 220 800 0 0 {name=l30_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=MNor1 spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l31_D lab=trip}
C {devices/lab_pin.sym} 600 800 0 1 {name=l31_G lab=o2}
C {devices/lab_pin.sym} 640 830 0 0 {name=l31_S lab=vss}
C {devices/lab_pin.sym} 640 800 0 0 {name=l31_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MNor2 spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l32_D lab=trip}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l32_G lab=blankb}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l32_S lab=vss}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l32_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=MNob1 spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l33_D lab=tripb}
C {devices/lab_pin.sym} 1440 800 0 1 {name=l33_G lab=trip}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l33_S lab=vss}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l33_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 800 0 0 {name=MPob1 spiceprefix=X model=pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l34_D lab=tripb}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l34_G lab=trip}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l34_S lab=vin}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l34_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2300 800 0 0 {name=MNob2 spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l35_D lab=ipk}
C {devices/lab_pin.sym} 2280 800 0 1 {name=l35_G lab=tripb}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l35_S lab=vss}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l35_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MPob2 spiceprefix=X model=pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 990 0 0 {name=l36_D lab=ipk}
C {devices/lab_pin.sym} 180 960 0 1 {name=l36_G lab=tripb}
C {devices/lab_pin.sym} 220 930 0 0 {name=l36_S lab=vin}
C {devices/lab_pin.sym} 220 960 0 0 {name=l36_B lab=vin}
