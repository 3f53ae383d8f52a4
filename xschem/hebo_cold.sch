v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_cold.sch  out3v3 below vin + 0.6 V detector} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=out3v3}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=pdi}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=cold}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MPbias spiceprefix=X model=pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_D lab=nbias}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G lab=pdi}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_S lab=vin}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B lab=vin}
T {0.1 to 0.4 uA over corners, off in power-down} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 0 0 0 {name=MNbias spiceprefix=X model=nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l1_D lab=nbias}
C {devices/lab_pin.sym} 600 0 0 1 {name=l1_G lab=nbias}
C {devices/lab_pin.sym} 640 30 0 0 {name=l1_S lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l1_B lab=vss}
T {five times each sink, so the sinks draw a fifth} 690 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNref spiceprefix=X model=nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_D lab=vin}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_G lab=vin}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_S lab=ref}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vss}
T {ref one thin-oxide threshold below vin} 1110 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 0 0 0 {name=MNref_sink spiceprefix=X model=nfet_g5v0d10v5 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l3_D lab=ref}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l3_G lab=nbias}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l3_S lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l3_B lab=vss}
T {a fifth of the bias through the ref diode} 1530 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 0 0 0 {name=MPdet spiceprefix=X model=pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l4_D lab=det}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l4_G lab=ref}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l4_S lab=out3v3}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l4_B lab=out3v3}
T {weak, so det rises only once out3v3 is 0.56 to 0.68 V above vin} 1950 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 0 0 0 {name=MNdet_sink spiceprefix=X model=nfet_g5v0d10v5 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l5_D lab=det}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l5_G lab=nbias}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l5_S lab=vss}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l5_B lab=vss}
T {det swings to out3v3} 2370 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MPout_pd spiceprefix=X model=pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 220 190 0 0 {name=l6_D lab=outm}
C {devices/lab_pin.sym} 180 160 0 1 {name=l6_G lab=pdi}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6_S lab=vin}
C {devices/lab_pin.sym} 220 160 0 0 {name=l6_B lab=vin}
T {cuts the pull-up in power-down, where det floats} 270 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 160 0 0 {name=MPout spiceprefix=X model=pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 640 190 0 0 {name=l7_D lab=cold}
C {devices/lab_pin.sym} 600 160 0 1 {name=l7_G lab=det}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7_S lab=outm}
C {devices/lab_pin.sym} 640 160 0 0 {name=l7_B lab=vin}
T {thick gate takes det} 690 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 160 0 0 {name=MNout spiceprefix=X model=nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l8_D lab=cold}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l8_G lab=det}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l8_S lab=vss}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l8_B lab=vss}
T {minimum, det moves slowly} 1110 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 160 0 0 {name=MNout_pd spiceprefix=X model=nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l9_D lab=cold}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l9_G lab=pdi}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l9_S lab=vss}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l9_B lab=vss}
T {cold held low in power-down} 1530 110 0 0 0.2 0.2 {}
