v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_power.sch  power switches and vmax3 well selector} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=sw}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=pgnd}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=out3v3}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=out5v0}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vmax3}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=gn}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=gp5v0}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=gp3v3}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=ibwell}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=2400 nf=240 ad=348 as=350.9 pd=2469.6 ps=2490.2 mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_D lab=sw}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G lab=gn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_S lab=pgnd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=vss}
T {0.75 ohm at tt with 5 V gate drive} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=MP5 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=3200 nf=320 ad=0 as=466.9 pd=0 ps=3313.4 mult=1}
C {devices/lab_pin.sym} 640 30 0 0 {name=l1_D lab=sw}
C {devices/lab_pin.sym} 600 0 0 1 {name=l1_G lab=gp5v0}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l1_S lab=out5v0}
C {devices/lab_pin.sym} 640 0 0 0 {name=l1_B lab=out5v0}
T {1.6 ohm at tt with 5 V gate drive, drain junction in Q5} 690 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MP3 spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=4400 nf=440 ad=0 as=640.9 pd=0 ps=4548.2 mult=1}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_D lab=sw}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_G lab=gp3v3}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_S lab=out3v3}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vmax3}
T {1.6 ohm at tt with 3.3 V gate drive, drain junction in Q3} 1110 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=MSS spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 mult=1}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l3_D lab=vmax3}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l3_G lab=out3v3}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l3_S lab=sw}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l3_B lab=vmax3}
T {holds the well while sw is high} 1530 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 0 0 0 {name=MSO spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 mult=1}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l4_D lab=vmax3}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l4_G lab=sw}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l4_S lab=out3v3}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l4_B lab=vmax3}
T {holds the well while sw is low} 1950 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=MW spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=800 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 mult=1}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l5_D lab=vmax3}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l5_G lab=ibwell}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l5_S lab=sw}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l5_B lab=vmax3}
T {carries the well charge on the sw edge} 2370 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 160 0 0 {name=MWD spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 mult=1}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6_D lab=ibwell}
C {devices/lab_pin.sym} 180 160 0 1 {name=l6_G lab=ibwell}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6_S lab=out3v3}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6_B lab=vmax3}
T {1:8 replica of XMW} 270 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 160 0 0 {name=CW spiceprefix=X model=cap_mim_m3_1 W=50 L=50 MF=1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l7_c0 lab=ibwell}
C {devices/lab_pin.sym} 620 190 0 0 {name=l7_c1 lab=out3v3}
T {5 pF, ten times Cgs of XMW} 690 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1040 160 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=40 spiceprefix=X}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l8_E lab=sw}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l8_B lab=out5v0}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l8_C lab=vss}
T {MP5 drain in its well, 464 um2 as 40 units of 11.6} 1110 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1460 160 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=55 spiceprefix=X}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l9_E lab=sw}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l9_B lab=vmax3}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l9_C lab=vss}
T {MP3 drain in its well, 638 um2 as 55 units} 1530 110 0 0 0.2 0.2 {}
