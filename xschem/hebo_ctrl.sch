v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hebo_ctrl.sch  asynchronous pulse sequencer} 0 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=ready}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=pd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=sag3v3}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=sag5v0}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=ipk}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=done3v3}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=done5v0}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=lson}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=isen}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=zen3v3}
C {devices/iopin.sym} -200 480 0 0 {name=p13 lab=zen5v0}
C {devices/iopin.sym} -200 520 0 0 {name=p14 lab=rel3v3}
C {devices/iopin.sym} -200 560 0 0 {name=p15 lab=rel5v0}
C {devices/iopin.sym} -200 600 0 0 {name=p16 lab=pdi}
C {devices/iopin.sym} -200 640 0 0 {name=p17 lab=cold}
C {sky130_stdcells/or2_1.sym} 200 0 0 0 {name=Xsag prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l0_A lab=req3v3}
C {devices/lab_pin.sym} 140 20 0 1 {name=l0_B lab=req5v0}
C {devices/lab_pin.sym} 260 0 0 0 {name=l0_X lab=sagany}
C {sky130_stdcells/nor4_1.sym} 620 0 0 0 {name=Xquiet prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
T {no start until every end signal is gone and the charge-over latch e is clear, so a start cannot race the clear of e} 480 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l1_A lab=pd}
C {devices/lab_pin.sym} 560 -20 0 1 {name=l1_B lab=endany}
C {devices/lab_pin.sym} 560 20 0 1 {name=l1_C lab=e}
C {devices/lab_pin.sym} 560 60 0 1 {name=l1_D lab=restq}
C {devices/lab_pin.sym} 680 0 0 0 {name=l1_Y lab=quiet}
C {sky130_stdcells/and4_1.sym} 1040 0 0 0 {name=Xstart prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l2_A lab=ready}
C {devices/lab_pin.sym} 980 -20 0 1 {name=l2_B lab=actb}
C {devices/lab_pin.sym} 980 20 0 1 {name=l2_C lab=sagf}
C {devices/lab_pin.sym} 980 60 0 1 {name=l2_D lab=quiet}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l2_X lab=start}
C {sky130_stdcells/dlygate4sd3_1.sym} 1460 0 0 0 {name=Xstartd prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l3_A lab=start}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l3_X lab=startd}
C {sky130_stdcells/inv_1.sym} 1880 0 0 0 {name=Xreadyb prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l4_A lab=ready}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l4_Y lab=readyb}
C {sky130_stdcells/nor3_1.sym} 2300 0 0 0 {name=Xact prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2240 -40 0 1 {name=l5_A lab=readyb}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l5_B lab=endrel}
C {devices/lab_pin.sym} 2240 40 0 1 {name=l5_C lab=actqb}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l5_Y lab=act}
C {sky130_stdcells/nor2_1.sym} 200 160 0 0 {name=Xactq prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 140 140 0 1 {name=l6_A lab=startd}
C {devices/lab_pin.sym} 140 180 0 1 {name=l6_B lab=act}
C {devices/lab_pin.sym} 260 160 0 0 {name=l6_Y lab=actqb}
C {sky130_stdcells/inv_2.sym} 620 160 0 0 {name=Xactb prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 580 160 0 1 {name=l7_A lab=act}
C {devices/lab_pin.sym} 660 160 0 0 {name=l7_Y lab=actb}
C {sky130_stdcells/or2_1.sym} 1040 160 0 0 {name=Xchgend prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 980 140 0 1 {name=l8_A lab=ipk}
C {devices/lab_pin.sym} 980 180 0 1 {name=l8_B lab=tmoc}
C {devices/lab_pin.sym} 1100 160 0 0 {name=l8_X lab=chgend}
C {sky130_stdcells/and2_1.sym} 1460 160 0 0 {name=Xse prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1400 140 0 1 {name=l9_A lab=act}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l9_B lab=chgend}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l9_X lab=eset}
C {sky130_stdcells/nor2_1.sym} 1880 160 0 0 {name=Xe prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l10_A lab=eclr}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l10_B lab=eqb}
C {devices/lab_pin.sym} 1940 160 0 0 {name=l10_Y lab=e}
C {sky130_stdcells/nor2_1.sym} 2300 160 0 0 {name=Xeq prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2240 140 0 1 {name=l11_A lab=eset}
C {devices/lab_pin.sym} 2240 180 0 1 {name=l11_B lab=e}
C {devices/lab_pin.sym} 2360 160 0 0 {name=l11_Y lab=eqb}
C {sky130_stdcells/inv_1.sym} 200 320 0 0 {name=Xeb prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 160 320 0 1 {name=l12_A lab=e}
C {devices/lab_pin.sym} 240 320 0 0 {name=l12_Y lab=eb}
C {sky130_stdcells/inv_1.sym} 620 320 0 0 {name=Xlastb prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 580 320 0 1 {name=l13_A lab=last3}
C {devices/lab_pin.sym} 660 320 0 0 {name=l13_Y lab=last3b}
C {sky130_stdcells/nand2_1.sym} 1040 320 0 0 {name=Xc1 prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 980 300 0 1 {name=l14_A lab=req3v3}
C {devices/lab_pin.sym} 980 340 0 1 {name=l14_B lab=last3b}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l14_Y lab=c1}
C {sky130_stdcells/and2_1.sym} 1460 320 0 0 {name=Xchoice prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1400 300 0 1 {name=l15_A lab=req5v0}
C {devices/lab_pin.sym} 1400 340 0 1 {name=l15_B lab=c1}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l15_X lab=choice}
C {sky130_stdcells/inv_1.sym} 1880 320 0 0 {name=Xchoiceb prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l16_A lab=choice}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l16_Y lab=choiceb}
C {sky130_stdcells/and2_1.sym} 2300 320 0 0 {name=Xsset prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2240 300 0 1 {name=l17_A lab=choice}
C {devices/lab_pin.sym} 2240 340 0 1 {name=l17_B lab=actb}
C {devices/lab_pin.sym} 2360 320 0 0 {name=l17_X lab=sset}
C {sky130_stdcells/and2_1.sym} 200 480 0 0 {name=Xsres prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 140 460 0 1 {name=l18_A lab=choiceb}
C {devices/lab_pin.sym} 140 500 0 1 {name=l18_B lab=actb}
C {devices/lab_pin.sym} 260 480 0 0 {name=l18_X lab=sres}
C {sky130_stdcells/nor2_1.sym} 620 480 0 0 {name=Xsel prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 560 460 0 1 {name=l19_A lab=sres}
C {devices/lab_pin.sym} 560 500 0 1 {name=l19_B lab=selb}
C {devices/lab_pin.sym} 680 480 0 0 {name=l19_Y lab=sel}
C {sky130_stdcells/nor2_1.sym} 1040 480 0 0 {name=Xselb prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 980 460 0 1 {name=l20_A lab=sset}
C {devices/lab_pin.sym} 980 500 0 1 {name=l20_B lab=sel}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l20_Y lab=selb}
C {sky130_stdcells/nor3_1.sym} 1460 480 0 0 {name=Xlast prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1400 440 0 1 {name=l21_A lab=run5}
C {devices/lab_pin.sym} 1400 480 0 1 {name=l21_B lab=readyb}
C {devices/lab_pin.sym} 1400 520 0 1 {name=l21_C lab=last3n}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l21_Y lab=last3}
C {sky130_stdcells/nor2_1.sym} 1880 480 0 0 {name=Xlastn prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l22_A lab=zen3v3}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l22_B lab=last3}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l22_Y lab=last3n}
C {sky130_stdcells/and2_1.sym} 2300 480 0 0 {name=Xlson prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2240 460 0 1 {name=l23_A lab=act}
C {devices/lab_pin.sym} 2240 500 0 1 {name=l23_B lab=eb}
C {devices/lab_pin.sym} 2360 480 0 0 {name=l23_X lab=lson}
C {sky130_stdcells/and2_1.sym} 200 640 0 0 {name=Xisen prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 140 620 0 1 {name=l24_A lab=act}
C {devices/lab_pin.sym} 140 660 0 1 {name=l24_B lab=eb}
C {devices/lab_pin.sym} 260 640 0 0 {name=l24_X lab=isen}
C {sky130_stdcells/and2_1.sym} 620 640 0 0 {name=Xzen5 prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 560 620 0 1 {name=l25_A lab=act}
C {devices/lab_pin.sym} 560 660 0 1 {name=l25_B lab=selz}
C {devices/lab_pin.sym} 680 640 0 0 {name=l25_X lab=zen5v0}
C {sky130_stdcells/and2_1.sym} 1040 640 0 0 {name=Xzen3 prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 980 620 0 1 {name=l26_A lab=act}
C {devices/lab_pin.sym} 980 660 0 1 {name=l26_B lab=selb}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l26_X lab=zen3v3}
C {sky130_stdcells/and3_1.sym} 1460 640 0 0 {name=Xrel5 prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1400 600 0 1 {name=l27_A lab=act}
C {devices/lab_pin.sym} 1400 640 0 1 {name=l27_B lab=sel5}
C {devices/lab_pin.sym} 1400 680 0 1 {name=l27_C lab=e}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l27_X lab=rel5v0}
C {sky130_stdcells/and3_1.sym} 1880 640 0 0 {name=Xrel3 prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l28_A lab=act}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l28_B lab=selb3}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l28_C lab=e}
C {devices/lab_pin.sym} 1940 640 0 0 {name=l28_X lab=rel3v3}
C {sky130_stdcells/and2_1.sym} 2300 640 0 0 {name=Xpdi prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2240 620 0 1 {name=l29_A lab=pd}
C {devices/lab_pin.sym} 2240 660 0 1 {name=l29_B lab=actb}
C {devices/lab_pin.sym} 2360 640 0 0 {name=l29_X lab=pdi}
C {sky130_stdcells/and2_1.sym} 200 800 0 0 {name=Xrelph prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 140 780 0 1 {name=l30_A lab=act}
C {devices/lab_pin.sym} 140 820 0 1 {name=l30_B lab=e}
C {devices/lab_pin.sym} 260 800 0 0 {name=l30_X lab=relph}
C {sky130_stdcells/and2_1.sym} 620 800 0 0 {name=Xrel5ph prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 560 780 0 1 {name=l31_A lab=relph}
C {devices/lab_pin.sym} 560 820 0 1 {name=l31_B lab=sel5}
C {devices/lab_pin.sym} 680 800 0 0 {name=l31_X lab=rel5ph}
C {sky130_stdcells/and2_1.sym} 1040 800 0 0 {name=Xrel3ph prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 980 780 0 1 {name=l32_A lab=relph}
C {devices/lab_pin.sym} 980 820 0 1 {name=l32_B lab=selb}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l32_X lab=rel3ph}
C {sky130_stdcells/or4_1.sym} 1460 800 0 0 {name=Xendany prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1400 740 0 1 {name=l33_A lab=done3v3}
C {devices/lab_pin.sym} 1400 780 0 1 {name=l33_B lab=done5v0}
C {devices/lab_pin.sym} 1400 820 0 1 {name=l33_C lab=tmo5}
C {devices/lab_pin.sym} 1400 860 0 1 {name=l33_D lab=tmo3}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l33_X lab=endany}
C {sky130_stdcells/and2_1.sym} 1880 800 0 0 {name=Xendrel prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l34_A lab=e}
C {devices/lab_pin.sym} 1820 820 0 1 {name=l34_B lab=endany}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l34_X lab=endrel}
C {sky130_stdcells/inv_1.sym} 2300 800 0 0 {name=Xtci prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l35_A lab=lson}
C {devices/lab_pin.sym} 2340 800 0 0 {name=l35_Y lab=tcb}
C {sky130_stdcells/inv_1.sym} 200 960 0 0 {name=Xtcd prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 160 960 0 1 {name=l36_A lab=tcb}
C {devices/lab_pin.sym} 240 960 0 0 {name=l36_Y lab=tcd}
C {sky130_fd_pr/res_high_po.sym} 620 960 0 0 {name=Rtc spiceprefix=X model=res_high_po W=0.35 L=740 mult=1}
C {devices/lab_pin.sym} 620 990 0 0 {name=l37_M lab=tcd}
C {devices/lab_pin.sym} 620 930 0 0 {name=l37_P lab=tcc}
C {devices/lab_pin.sym} 600 960 0 1 {name=l37_B lab=vss}
T {charge timeout near 1 us} 690 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 960 0 0 {name=Ctc spiceprefix=X model=cap_mim_m3_1 W=32 L=32 MF=1}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l38_c0 lab=tcc}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l38_c1 lab=vss}
T {2 pF} 1110 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 960 0 0 {name=MNtc spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1480 930 0 0 {name=l39_D lab=tcc}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l39_G lab=tcb}
C {devices/lab_pin.sym} 1480 990 0 0 {name=l39_S lab=vss}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l39_B lab=vss}
C {sky130_stdcells/inv_1.sym} 1880 960 0 0 {name=Xtco prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l40_A lab=tcc}
C {devices/lab_pin.sym} 1920 960 0 0 {name=l40_Y lab=tcq}
C {sky130_stdcells/inv_1.sym} 2300 960 0 0 {name=Xtcp prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2260 960 0 1 {name=l41_A lab=tcq}
C {devices/lab_pin.sym} 2340 960 0 0 {name=l41_Y lab=tmoc}
C {sky130_stdcells/inv_1.sym} 200 1120 0 0 {name=Xt5i prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 160 1120 0 1 {name=l42_A lab=rel5ph}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l42_Y lab=t5b}
C {sky130_stdcells/inv_1.sym} 620 1120 0 0 {name=Xt5d prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 580 1120 0 1 {name=l43_A lab=t5b}
C {devices/lab_pin.sym} 660 1120 0 0 {name=l43_Y lab=t5d}
C {sky130_fd_pr/res_high_po.sym} 1040 1120 0 0 {name=Rt5 spiceprefix=X model=res_high_po W=0.35 L=225 mult=1}
C {devices/lab_pin.sym} 1040 1150 0 0 {name=l44_M lab=t5d}
C {devices/lab_pin.sym} 1040 1090 0 0 {name=l44_P lab=t5c}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l44_B lab=vss}
T {300 ns release timeout} 1110 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1120 0 0 {name=Ct5 spiceprefix=X model=cap_mim_m3_1 W=32 L=32 MF=1}
C {devices/lab_pin.sym} 1460 1090 0 0 {name=l45_c0 lab=t5c}
C {devices/lab_pin.sym} 1460 1150 0 0 {name=l45_c1 lab=vss}
T {2 pF} 1530 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1120 0 0 {name=MNt5 spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 1090 0 0 {name=l46_D lab=t5c}
C {devices/lab_pin.sym} 1860 1120 0 1 {name=l46_G lab=t5b}
C {devices/lab_pin.sym} 1900 1150 0 0 {name=l46_S lab=vss}
C {devices/lab_pin.sym} 1900 1120 0 0 {name=l46_B lab=vss}
C {sky130_stdcells/inv_1.sym} 2300 1120 0 0 {name=Xt5o prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2260 1120 0 1 {name=l47_A lab=t5c}
C {devices/lab_pin.sym} 2340 1120 0 0 {name=l47_Y lab=t5q}
C {sky130_stdcells/inv_1.sym} 200 1280 0 0 {name=Xt5p prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 160 1280 0 1 {name=l48_A lab=t5q}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l48_Y lab=tmo5}
C {sky130_stdcells/inv_1.sym} 620 1280 0 0 {name=Xt3i prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 580 1280 0 1 {name=l49_A lab=rel3ph}
C {devices/lab_pin.sym} 660 1280 0 0 {name=l49_Y lab=t3b}
C {sky130_stdcells/inv_1.sym} 1040 1280 0 0 {name=Xt3d prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1000 1280 0 1 {name=l50_A lab=t3b}
C {devices/lab_pin.sym} 1080 1280 0 0 {name=l50_Y lab=t3d}
C {sky130_fd_pr/res_high_po.sym} 1460 1280 0 0 {name=Rt3 spiceprefix=X model=res_high_po W=0.35 L=520 mult=1}
C {devices/lab_pin.sym} 1460 1310 0 0 {name=l51_M lab=t3d}
C {devices/lab_pin.sym} 1460 1250 0 0 {name=l51_P lab=t3c}
C {devices/lab_pin.sym} 1440 1280 0 1 {name=l51_B lab=vss}
T {700 ns release timeout} 1530 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1280 0 0 {name=Ct3 spiceprefix=X model=cap_mim_m3_1 W=32 L=32 MF=1}
C {devices/lab_pin.sym} 1880 1250 0 0 {name=l52_c0 lab=t3c}
C {devices/lab_pin.sym} 1880 1310 0 0 {name=l52_c1 lab=vss}
T {2 pF} 1950 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1280 0 0 {name=MNt3 spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 1250 0 0 {name=l53_D lab=t3c}
C {devices/lab_pin.sym} 2280 1280 0 1 {name=l53_G lab=t3b}
C {devices/lab_pin.sym} 2320 1310 0 0 {name=l53_S lab=vss}
C {devices/lab_pin.sym} 2320 1280 0 0 {name=l53_B lab=vss}
C {sky130_stdcells/inv_1.sym} 200 1440 0 0 {name=Xt3o prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 160 1440 0 1 {name=l54_A lab=t3c}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l54_Y lab=t3q}
C {sky130_stdcells/inv_1.sym} 620 1440 0 0 {name=Xt3p prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 580 1440 0 1 {name=l55_A lab=t3q}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l55_Y lab=tmo3}
C {sky130_fd_pr/res_high_po.sym} 1040 1600 0 0 {name=Rrest spiceprefix=X model=res_high_po W=0.35 L=75 mult=1}
C {devices/lab_pin.sym} 1040 1630 0 0 {name=l60_M lab=actb}
C {devices/lab_pin.sym} 1040 1570 0 0 {name=l60_P lab=restc}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l60_B lab=vss}
T {100 ns off-time, so sw rings down before the next charge} 1110 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1600 0 0 {name=Crest spiceprefix=X model=cap_mim_m3_1 W=32 L=32 MF=1}
C {devices/lab_pin.sym} 1460 1570 0 0 {name=l61_c0 lab=restc}
C {devices/lab_pin.sym} 1460 1630 0 0 {name=l61_c1 lab=vss}
T {2 pF} 1530 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1600 0 0 {name=MNrest spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 1570 0 0 {name=l62_D lab=restc}
C {devices/lab_pin.sym} 1860 1600 0 1 {name=l62_G lab=act}
C {devices/lab_pin.sym} 1900 1630 0 0 {name=l62_S lab=vss}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l62_B lab=vss}
C {sky130_stdcells/inv_1.sym} 2300 1600 0 0 {name=Xrest prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l63_A lab=restc}
C {devices/lab_pin.sym} 2340 1600 0 0 {name=l63_Y lab=restq}
C {sky130_stdcells/nor2_1.sym} 2720 1600 0 0 {name=Xeclr prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2660 1580 0 1 {name=l64_A lab=act}
C {devices/lab_pin.sym} 2660 1620 0 1 {name=l64_B lab=endany}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l64_Y lab=eclr}
T {charge-over latch cleared only at rest, once the end signals are gone} 2790 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1760 0 0 {name=Rsagf spiceprefix=X model=res_high_po W=0.35 L=50 mult=1}
C {devices/lab_pin.sym} 1040 1790 0 0 {name=l65_M lab=sagf}
C {devices/lab_pin.sym} 1040 1730 0 0 {name=l65_P lab=sagany}
C {devices/lab_pin.sym} 1020 1760 0 1 {name=l65_B lab=vss}
T {50 ns on the rising request, longer than the 20 ns idle step of the benches, so no single solver step can set the start latch} 1110 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1760 0 0 {name=Csagf spiceprefix=X model=cap_mim_m3_1 W=22 L=22 MF=1}
C {devices/lab_pin.sym} 1460 1730 0 0 {name=l66_c0 lab=sagf}
C {devices/lab_pin.sym} 1460 1790 0 0 {name=l66_c1 lab=vss}
T {1 pF} 1530 1710 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1880 1760 0 0 {name=Xsagb prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1840 1760 0 1 {name=l67_A lab=sagany}
C {devices/lab_pin.sym} 1920 1760 0 0 {name=l67_Y lab=sagb}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1760 0 0 {name=MNsagf spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 2320 1730 0 0 {name=l68_D lab=sagf}
C {devices/lab_pin.sym} 2280 1760 0 1 {name=l68_G lab=sagb}
C {devices/lab_pin.sym} 2320 1790 0 0 {name=l68_S lab=vss}
C {devices/lab_pin.sym} 2320 1760 0 0 {name=l68_B lab=vss}
T {clears the filter as soon as the request ends, so no start follows it} 2370 1710 0 0 0.2 0.2 {}
T {cold start: hand-off of a 3.3 V release to out5v0 and the wait for the residual current} 0 1860 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 200 1960 0 0 {name=Xrun5 prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 140 1940 0 1 {name=l69_A lab=act}
C {devices/lab_pin.sym} 140 1980 0 1 {name=l69_B lab=sel}
C {devices/lab_pin.sym} 260 1960 0 0 {name=l69_X lab=run5}
T {the alternation follows the chosen output, not the 5.0 V detector enable} 270 1910 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 620 1960 0 0 {name=Xselz prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 560 1940 0 1 {name=l70_A lab=sel}
C {devices/lab_pin.sym} 560 1980 0 1 {name=l70_B lab=cold}
C {devices/lab_pin.sym} 680 1960 0 0 {name=l70_X lab=selz}
T {5.0 V detector on in every cold pulse} 690 1910 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1040 1960 0 0 {name=Xsel5 prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 980 1940 0 1 {name=l71_A lab=sel}
C {devices/lab_pin.sym} 980 1980 0 1 {name=l71_B lab=hand}
C {devices/lab_pin.sym} 1100 1960 0 0 {name=l71_X lab=sel5}
C {sky130_stdcells/nor2_1.sym} 1460 1960 0 0 {name=Xselb3 prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1400 1940 0 1 {name=l72_A lab=sel}
C {devices/lab_pin.sym} 1400 1980 0 1 {name=l72_B lab=hand}
C {devices/lab_pin.sym} 1520 1960 0 0 {name=l72_Y lab=selb3}
C {sky130_stdcells/nand3_1.sym} 1880 1960 0 0 {name=Xhob prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1820 1920 0 1 {name=l73_A lab=rel3ph}
C {devices/lab_pin.sym} 1820 1960 0 1 {name=l73_B lab=cold}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l73_C lab=vin}
C {devices/lab_pin.sym} 1940 1960 0 0 {name=l73_Y lab=hob}
T {every cold 3.3 V release is handed off, as the requests are steered while cold} 1950 1910 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2300 1960 0 0 {name=Xhod prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2260 1960 0 1 {name=l74_A lab=hob}
C {devices/lab_pin.sym} 2340 1960 0 0 {name=l74_Y lab=hod}
C {sky130_fd_pr/res_high_po.sym} 200 2120 0 0 {name=Rho spiceprefix=X model=res_high_po W=0.35 L=22 mult=1}
C {devices/lab_pin.sym} 200 2150 0 0 {name=l75_M lab=hod}
C {devices/lab_pin.sym} 200 2090 0 0 {name=l75_P lab=hoc}
C {devices/lab_pin.sym} 180 2120 0 1 {name=l75_B lab=vss}
T {hand-off about 30 ns into a cold 3.3 V release, so that the current rises by at most about 12 mA into a discharged out3v3} 270 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 2120 0 0 {name=Cho spiceprefix=X model=cap_mim_m3_1 W=32 L=32 MF=1}
C {devices/lab_pin.sym} 620 2090 0 0 {name=l76_c0 lab=hoc}
C {devices/lab_pin.sym} 620 2150 0 0 {name=l76_c1 lab=vss}
T {2 pF} 690 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2120 0 0 {name=MNho spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 2090 0 0 {name=l77_D lab=hoc}
C {devices/lab_pin.sym} 1020 2120 0 1 {name=l77_G lab=hob}
C {devices/lab_pin.sym} 1060 2150 0 0 {name=l77_S lab=vss}
C {devices/lab_pin.sym} 1060 2120 0 0 {name=l77_B lab=vss}
T {clears the timer as soon as the release ends} 1110 2070 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1460 2120 0 0 {name=Xhoq prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1420 2120 0 1 {name=l78_A lab=hoc}
C {devices/lab_pin.sym} 1500 2120 0 0 {name=l78_Y lab=hoq}
C {sky130_stdcells/inv_1.sym} 1880 2120 0 0 {name=Xhand prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 1840 2120 0 1 {name=l79_A lab=hoq}
C {devices/lab_pin.sym} 1920 2120 0 0 {name=l79_Y lab=hand}
C {sky130_stdcells/nand2_1.sym} 200 2280 0 0 {name=Xwaitb prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 140 2260 0 1 {name=l80_A lab=actb}
C {devices/lab_pin.sym} 140 2300 0 1 {name=l80_B lab=cold}
C {devices/lab_pin.sym} 260 2280 0 0 {name=l80_Y lab=waitb}
C {sky130_stdcells/inv_1.sym} 620 2280 0 0 {name=Xwaitd prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 580 2280 0 1 {name=l81_A lab=waitb}
C {devices/lab_pin.sym} 660 2280 0 0 {name=l81_Y lab=waitd}
C {sky130_fd_pr/res_high_po.sym} 1040 2280 0 0 {name=Rwait spiceprefix=X model=res_high_po W=0.35 L=1300 mult=1}
C {devices/lab_pin.sym} 1040 2310 0 0 {name=l82_M lab=waitd}
C {devices/lab_pin.sym} 1040 2250 0 0 {name=l82_P lab=waitc}
C {devices/lab_pin.sym} 1020 2280 0 1 {name=l82_B lab=vss}
T {3.2 us at tt and 2.6 us at ff, past the residual current through MP5's junction (2.1 us at ff)} 1110 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 2280 0 0 {name=Cwait spiceprefix=X model=cap_mim_m3_1 W=45 L=45 MF=1}
C {devices/lab_pin.sym} 1460 2250 0 0 {name=l83_c0 lab=waitc}
C {devices/lab_pin.sym} 1460 2310 0 0 {name=l83_c1 lab=vss}
T {4 pF} 1530 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2280 0 0 {name=MNwait spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1900 2250 0 0 {name=l84_D lab=waitc}
C {devices/lab_pin.sym} 1860 2280 0 1 {name=l84_G lab=waitb}
C {devices/lab_pin.sym} 1900 2310 0 0 {name=l84_S lab=vss}
C {devices/lab_pin.sym} 1900 2280 0 0 {name=l84_B lab=vss}
T {clears the wait as soon as a pulse starts} 1950 2230 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2300 2280 0 0 {name=Xwaitq prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 2260 2280 0 1 {name=l85_A lab=waitc}
C {devices/lab_pin.sym} 2340 2280 0 0 {name=l85_Y lab=waitq}
C {sky130_stdcells/inv_1.sym} 200 2440 0 0 {name=Xwaitend prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 160 2440 0 1 {name=l86_A lab=waitq}
C {devices/lab_pin.sym} 240 2440 0 0 {name=l86_Y lab=waitend}
T {second inverter, so the hold ends on a sharp edge} 270 2390 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 620 2440 0 0 {name=Xhold prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 560 2420 0 1 {name=l87_A lab=waitb}
C {devices/lab_pin.sym} 560 2460 0 1 {name=l87_B lab=waitend}
C {devices/lab_pin.sym} 680 2440 0 0 {name=l87_Y lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2440 0 0 {name=MNhold spiceprefix=X model=nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1}
C {devices/lab_pin.sym} 1060 2410 0 0 {name=l88_D lab=sagf}
C {devices/lab_pin.sym} 1020 2440 0 1 {name=l88_G lab=hold}
C {devices/lab_pin.sym} 1060 2470 0 0 {name=l88_S lab=vss}
C {devices/lab_pin.sym} 1060 2440 0 0 {name=l88_B lab=vss}
T {holds the start request low while the wait runs, far stronger than Rsagf} 1110 2390 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 200 -420 0 0 {name=Xreq3 prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
T {while cold, out5v0's request starts a 3.3 V pulse that is handed on, and out3v3's own waits, so every cold pulse charges out3v3 and none overcharges out5v0} 0 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -440 0 1 {name=l90_A0 lab=sag3v3}
C {devices/lab_pin.sym} 160 -400 0 1 {name=l90_A1 lab=sag5v0}
C {devices/lab_pin.sym} 160 -360 0 1 {name=l90_S lab=cold}
C {devices/lab_pin.sym} 240 -420 0 0 {name=l90_X lab=req3v3}
C {sky130_stdcells/and2b_1.sym} 620 -420 0 0 {name=Xreq5 prefix=sky130_fd_sc_hd__ VGND=vss VNB=vss VPB=vin VPWR=vin}
C {devices/lab_pin.sym} 560 -440 0 1 {name=l91_A_N lab=cold}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l91_B lab=sag5v0}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l91_X lab=req5v0}
