v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_bias.sch  self-biased current reference with power-down} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=ibvc3}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=ibvc5}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=ibisen}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=ibzcd3}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=ibzcd5}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_D lab=vbn}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G lab=vbn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_S lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=vss}
T {unit, 0.5 uA in moderate inversion} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MN2a spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l1_D lab=vbp}
C {devices/lab_pin.sym} 600 0 0 1 {name=l1_G lab=vbn}
C {devices/lab_pin.sym} 640 30 0 0 {name=l1_S lab=nr}
C {devices/lab_pin.sym} 640 0 0 0 {name=l1_B lab=vss}
T {K = 4 units} 690 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN2b spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_D lab=vbp}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_G lab=vbn}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_S lab=nr}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MN2c spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l3_D lab=vbp}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l3_G lab=vbn}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l3_S lab=nr}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MN2d spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l4_D lab=vbp}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l4_G lab=vbn}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l4_S lab=nr}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l4_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 0 0 0 {name=R1 spiceprefix=X model=res_high_po W=0.35 L=115 mult=1}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l5_M lab=nr}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l5_P lab=vss}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l5_B lab=vss}
T {0.5 uA a branch at tt} 2370 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MP3 spiceprefix=X model=pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6_D lab=vbp}
C {devices/lab_pin.sym} 180 160 0 1 {name=l6_G lab=vbp}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6_S lab=vin}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6_B lab=vin}
T {low |Vgs| for 1.62 V headroom} 270 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 160 0 0 {name=MP4 spiceprefix=X model=pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1}
C {devices/lab_pin.sym} 640 190 0 0 {name=l7_D lab=vbn}
C {devices/lab_pin.sym} 600 160 0 1 {name=l7_G lab=vbp}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7_S lab=vin}
C {devices/lab_pin.sym} 640 160 0 0 {name=l7_B lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1040 160 0 0 {name=MS1a spiceprefix=X model=pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l8_D lab=kick}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l8_G lab=pd}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l8_S lab=su1}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l8_B lab=vin}
T {three in series, about 0.15 uA} 1110 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 160 0 0 {name=MS1b spiceprefix=X model=pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l9_D lab=su1}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l9_G lab=pd}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l9_S lab=su2}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l9_B lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1880 160 0 0 {name=MS1c spiceprefix=X model=pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l10_D lab=su2}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l10_G lab=pd}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l10_S lab=vin}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l10_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2300 160 0 0 {name=MS2 spiceprefix=X model=nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l11_D lab=kick}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l11_G lab=vbn}
C {devices/lab_pin.sym} 2320 190 0 0 {name=l11_S lab=vss}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l11_B lab=vss}
T {overpowers the pull-up once vbn is up} 2370 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MS3 spiceprefix=X model=nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l12_D lab=vbp}
C {devices/lab_pin.sym} 180 320 0 1 {name=l12_G lab=kick}
C {devices/lab_pin.sym} 220 350 0 0 {name=l12_S lab=vss}
C {devices/lab_pin.sym} 220 320 0 0 {name=l12_B lab=vss}
T {start-up sink} 270 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=MS4 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 640 290 0 0 {name=l13_D lab=kick}
C {devices/lab_pin.sym} 600 320 0 1 {name=l13_G lab=pd}
C {devices/lab_pin.sym} 640 350 0 0 {name=l13_S lab=vss}
C {devices/lab_pin.sym} 640 320 0 0 {name=l13_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MI1 spiceprefix=X model=pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l14_D lab=pdb}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l14_G lab=pd}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l14_S lab=vin}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l14_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1460 320 0 0 {name=MI2 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1480 290 0 0 {name=l15_D lab=pdb}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l15_G lab=pd}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l15_S lab=vss}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l15_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 320 0 0 {name=MD1 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1900 290 0 0 {name=l16_D lab=vbn}
C {devices/lab_pin.sym} 1860 320 0 1 {name=l16_G lab=pd}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l16_S lab=vss}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l16_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 320 0 0 {name=MD2 spiceprefix=X model=pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 2320 350 0 0 {name=l17_D lab=vbp}
C {devices/lab_pin.sym} 2280 320 0 1 {name=l17_G lab=pdb}
C {devices/lab_pin.sym} 2320 290 0 0 {name=l17_S lab=vin}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l17_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MK1a spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l18_D lab=ibvc3}
C {devices/lab_pin.sym} 180 480 0 1 {name=l18_G lab=vbn}
C {devices/lab_pin.sym} 220 510 0 0 {name=l18_S lab=vss}
C {devices/lab_pin.sym} 220 480 0 0 {name=l18_B lab=vss}
T {two units, 1 uA} 270 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=MK1b spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 450 0 0 {name=l19_D lab=ibvc3}
C {devices/lab_pin.sym} 600 480 0 1 {name=l19_G lab=vbn}
C {devices/lab_pin.sym} 640 510 0 0 {name=l19_S lab=vss}
C {devices/lab_pin.sym} 640 480 0 0 {name=l19_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MK2a spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l20_D lab=ibvc5}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l20_G lab=vbn}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l20_S lab=vss}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l20_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 480 0 0 {name=MK2b spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l21_D lab=ibvc5}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l21_G lab=vbn}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l21_S lab=vss}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l21_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 480 0 0 {name=MK3a spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l22_D lab=ibisen}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l22_G lab=vbn}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l22_S lab=vss}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l22_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 480 0 0 {name=MK3b spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l23_D lab=ibisen}
C {devices/lab_pin.sym} 2280 480 0 1 {name=l23_G lab=vbn}
C {devices/lab_pin.sym} 2320 510 0 0 {name=l23_S lab=vss}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l23_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MK4a spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 610 0 0 {name=l24_D lab=cz3}
C {devices/lab_pin.sym} 180 640 0 1 {name=l24_G lab=vbn}
C {devices/lab_pin.sym} 220 670 0 0 {name=l24_S lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l24_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 640 0 0 {name=MK4b spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 610 0 0 {name=l25_D lab=cz3}
C {devices/lab_pin.sym} 600 640 0 1 {name=l25_G lab=vbn}
C {devices/lab_pin.sym} 640 670 0 0 {name=l25_S lab=vss}
C {devices/lab_pin.sym} 640 640 0 0 {name=l25_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MK5a spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l26_D lab=cz5}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l26_G lab=vbn}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l26_S lab=vss}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l26_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 640 0 0 {name=MK5b spiceprefix=X model=nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l27_D lab=cz5}
C {devices/lab_pin.sym} 1440 640 0 1 {name=l27_G lab=vbn}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l27_S lab=vss}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l27_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 640 0 0 {name=MC4 spiceprefix=X model=nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l28_D lab=ibzcd3}
C {devices/lab_pin.sym} 1860 640 0 1 {name=l28_G lab=vin}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l28_S lab=cz3}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l28_B lab=vss}
T {holds cz3 below vin, pin up to 5.5 V} 1950 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 640 0 0 {name=MC5 spiceprefix=X model=nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 2320 610 0 0 {name=l29_D lab=ibzcd5}
C {devices/lab_pin.sym} 2280 640 0 1 {name=l29_G lab=vin}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l29_S lab=cz5}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l29_B lab=vss}
