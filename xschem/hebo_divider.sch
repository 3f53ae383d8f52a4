v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_divider.sch  feedback dividers for out3v3 and out5v0} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=out3v3}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=out5v0}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=fb3v3}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=fb5v0}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MI1 spiceprefix=X model=pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_D lab=pdb}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G lab=pd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_S lab=vin}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MI2 spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l1_D lab=pdb}
C {devices/lab_pin.sym} 600 0 0 1 {name=l1_G lab=pd}
C {devices/lab_pin.sym} 640 30 0 0 {name=l1_S lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l1_B lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=ML1 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_D lab=gtop}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_G lab=pdb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_S lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vss}
T {overpowers XML3 at 1.62 V gate drive} 1110 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 0 0 0 {name=ML2 spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l3_D lab=gtopb}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l3_G lab=pd}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l3_S lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l3_B lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 0 0 0 {name=ML3 spiceprefix=X model=pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l4_D lab=gtop}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l4_G lab=gtopb}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l4_S lab=out5v0}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l4_B lab=out5v0}
T {weak cross-coupled pull-up} 1950 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=ML4 spiceprefix=X model=pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l5_D lab=gtopb}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l5_G lab=gtop}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l5_S lab=out5v0}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l5_B lab=out5v0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 160 0 0 {name=MT3 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6_D lab=top3}
C {devices/lab_pin.sym} 180 160 0 1 {name=l6_G lab=gtop}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6_S lab=out3v3}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6_B lab=out3v3}
T {a few kohm against 4 Mohm} 270 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 160 0 0 {name=MT5 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 190 0 0 {name=l7_D lab=top5}
C {devices/lab_pin.sym} 600 160 0 1 {name=l7_G lab=gtop}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7_S lab=out5v0}
C {devices/lab_pin.sym} 640 160 0 0 {name=l7_B lab=out5v0}
C {sky130_fd_pr/res_high_po.sym} 1040 160 0 0 {name=R3_1 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l8_M lab=top3}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l8_P lab=s3_1}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l8_B lab=vss}
T {360 kohm unit} 1110 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 160 0 0 {name=R3_2 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1460 190 0 0 {name=l9_M lab=s3_1}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l9_P lab=s3_2}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l9_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 160 0 0 {name=R3_3 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1880 190 0 0 {name=l10_M lab=s3_2}
C {devices/lab_pin.sym} 1880 130 0 0 {name=l10_P lab=s3_3}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l10_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 160 0 0 {name=R3_4 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 2300 190 0 0 {name=l11_M lab=s3_3}
C {devices/lab_pin.sym} 2300 130 0 0 {name=l11_P lab=s3_4}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l11_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=R3_5 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 200 350 0 0 {name=l12_M lab=s3_4}
C {devices/lab_pin.sym} 200 290 0 0 {name=l12_P lab=s3_5}
C {devices/lab_pin.sym} 180 320 0 1 {name=l12_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 320 0 0 {name=R3_6 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 620 350 0 0 {name=l13_M lab=s3_5}
C {devices/lab_pin.sym} 620 290 0 0 {name=l13_P lab=s3_6}
C {devices/lab_pin.sym} 600 320 0 1 {name=l13_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 320 0 0 {name=R3_7 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1040 350 0 0 {name=l14_M lab=s3_6}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l14_P lab=fb3v3}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l14_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 320 0 0 {name=R3_8 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l15_M lab=fb3v3}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l15_P lab=s3_8}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l15_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 320 0 0 {name=R3_9 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l16_M lab=s3_8}
C {devices/lab_pin.sym} 1880 290 0 0 {name=l16_P lab=s3_9}
C {devices/lab_pin.sym} 1860 320 0 1 {name=l16_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 320 0 0 {name=R3_10 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 2300 350 0 0 {name=l17_M lab=s3_9}
C {devices/lab_pin.sym} 2300 290 0 0 {name=l17_P lab=s3_10}
C {devices/lab_pin.sym} 2280 320 0 1 {name=l17_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=R3_11 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 200 510 0 0 {name=l18_M lab=s3_10}
C {devices/lab_pin.sym} 200 450 0 0 {name=l18_P lab=vss}
C {devices/lab_pin.sym} 180 480 0 1 {name=l18_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 480 0 0 {name=R5_1 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 620 510 0 0 {name=l19_M lab=top5}
C {devices/lab_pin.sym} 620 450 0 0 {name=l19_P lab=s5_1}
C {devices/lab_pin.sym} 600 480 0 1 {name=l19_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 480 0 0 {name=R5_2 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1040 510 0 0 {name=l20_M lab=s5_1}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l20_P lab=s5_2}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l20_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 480 0 0 {name=R5_3 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l21_M lab=s5_2}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l21_P lab=s5_3}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l21_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 480 0 0 {name=R5_4 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1880 510 0 0 {name=l22_M lab=s5_3}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l22_P lab=s5_4}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l22_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 480 0 0 {name=R5_5 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 2300 510 0 0 {name=l23_M lab=s5_4}
C {devices/lab_pin.sym} 2300 450 0 0 {name=l23_P lab=s5_5}
C {devices/lab_pin.sym} 2280 480 0 1 {name=l23_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 640 0 0 {name=R5_6 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l24_M lab=s5_5}
C {devices/lab_pin.sym} 200 610 0 0 {name=l24_P lab=s5_6}
C {devices/lab_pin.sym} 180 640 0 1 {name=l24_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 640 0 0 {name=R5_7 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 620 670 0 0 {name=l25_M lab=s5_6}
C {devices/lab_pin.sym} 620 610 0 0 {name=l25_P lab=s5_7}
C {devices/lab_pin.sym} 600 640 0 1 {name=l25_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 640 0 0 {name=R5_8 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l26_M lab=s5_7}
C {devices/lab_pin.sym} 1040 610 0 0 {name=l26_P lab=s5_8}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l26_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 640 0 0 {name=R5_9 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1460 670 0 0 {name=l27_M lab=s5_8}
C {devices/lab_pin.sym} 1460 610 0 0 {name=l27_P lab=s5_9}
C {devices/lab_pin.sym} 1440 640 0 1 {name=l27_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 640 0 0 {name=R5_10 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1880 670 0 0 {name=l28_M lab=s5_9}
C {devices/lab_pin.sym} 1880 610 0 0 {name=l28_P lab=s5_10}
C {devices/lab_pin.sym} 1860 640 0 1 {name=l28_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 640 0 0 {name=R5_11 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 2300 670 0 0 {name=l29_M lab=s5_10}
C {devices/lab_pin.sym} 2300 610 0 0 {name=l29_P lab=s5_11}
C {devices/lab_pin.sym} 2280 640 0 1 {name=l29_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R5_12 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 200 830 0 0 {name=l30_M lab=s5_11}
C {devices/lab_pin.sym} 200 770 0 0 {name=l30_P lab=s5_12}
C {devices/lab_pin.sym} 180 800 0 1 {name=l30_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 800 0 0 {name=R5_13 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 620 830 0 0 {name=l31_M lab=s5_12}
C {devices/lab_pin.sym} 620 770 0 0 {name=l31_P lab=s5_13}
C {devices/lab_pin.sym} 600 800 0 1 {name=l31_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 800 0 0 {name=R5_14 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l32_M lab=s5_13}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l32_P lab=s5_14}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l32_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 800 0 0 {name=R5_15 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l33_M lab=s5_14}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l33_P lab=s5_15}
C {devices/lab_pin.sym} 1440 800 0 1 {name=l33_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 800 0 0 {name=R5_16 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1880 830 0 0 {name=l34_M lab=s5_15}
C {devices/lab_pin.sym} 1880 770 0 0 {name=l34_P lab=s5_16}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l34_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 800 0 0 {name=R5_17 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 2300 830 0 0 {name=l35_M lab=s5_16}
C {devices/lab_pin.sym} 2300 770 0 0 {name=l35_P lab=s5_17}
C {devices/lab_pin.sym} 2280 800 0 1 {name=l35_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 960 0 0 {name=R5_18 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 200 990 0 0 {name=l36_M lab=s5_17}
C {devices/lab_pin.sym} 200 930 0 0 {name=l36_P lab=s5_18}
C {devices/lab_pin.sym} 180 960 0 1 {name=l36_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 960 0 0 {name=R5_19 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 620 990 0 0 {name=l37_M lab=s5_18}
C {devices/lab_pin.sym} 620 930 0 0 {name=l37_P lab=fb5v0}
C {devices/lab_pin.sym} 600 960 0 1 {name=l37_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 960 0 0 {name=R5_20 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l38_M lab=fb5v0}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l38_P lab=s5_20}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l38_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 960 0 0 {name=R5_21 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1460 990 0 0 {name=l39_M lab=s5_20}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l39_P lab=s5_21}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l39_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 960 0 0 {name=R5_22 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 1880 990 0 0 {name=l40_M lab=s5_21}
C {devices/lab_pin.sym} 1880 930 0 0 {name=l40_P lab=s5_22}
C {devices/lab_pin.sym} 1860 960 0 1 {name=l40_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 960 0 0 {name=R5_23 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 2300 990 0 0 {name=l41_M lab=s5_22}
C {devices/lab_pin.sym} 2300 930 0 0 {name=l41_P lab=s5_23}
C {devices/lab_pin.sym} 2280 960 0 1 {name=l41_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1120 0 0 {name=R5_24 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 200 1150 0 0 {name=l42_M lab=s5_23}
C {devices/lab_pin.sym} 200 1090 0 0 {name=l42_P lab=s5_24}
C {devices/lab_pin.sym} 180 1120 0 1 {name=l42_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1120 0 0 {name=R5_25 spiceprefix=X model=res_high_po W=0.35 L=360 mult=1}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l43_M lab=s5_24}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l43_P lab=vss}
C {devices/lab_pin.sym} 600 1120 0 1 {name=l43_B lab=vss}
