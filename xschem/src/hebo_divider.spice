* ------------------------------------------------------------------------------
* hebo_divider.spice  feedback dividers for out3v3 and out5v0
* ------------------------------------------------------------------------------

.subckt hebo_divider out3v3 out5v0 vin vss pd fb3v3 fb5v0

* ------------------------------------------------------------------------------
* Power-down level shifter
* ------------------------------------------------------------------------------
* gtop follows out5v0 while pd is high and opens both top switches, so the
* strings carry no current and the fb nodes rest at vss.
XMI1  pdb  pd   vin    vin    sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2  pdb  pd   vss    vss    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML1  gtop  pdb  vss    vss    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers XML3 at 1.62 V gate drive
XML2  gtopb pd   vss    vss    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML3  gtop  gtopb out5v0 out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak cross-coupled pull-up
XML4  gtopb gtop out5v0 out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Top switches
* ------------------------------------------------------------------------------
XMT3  top3 gtop out3v3 out3v3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few kohm against 4 Mohm
XMT5  top5 gtop out5v0 out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* 3.3 V string
* ------------------------------------------------------------------------------
* Eleven equal units, four below the tap (1.2/3.3 = 4/11), 0.83 uA at tt.
XR3_1  top3   s3_1   vss sky130_fd_pr__res_high_po W=0.35 L=360 ; 360 kohm unit
XR3_2  s3_1   s3_2   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR3_3  s3_2   s3_3   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR3_4  s3_3   s3_4   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR3_5  s3_4   s3_5   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR3_6  s3_5   s3_6   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR3_7  s3_6   fb3v3  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR3_8  fb3v3  s3_8   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR3_9  s3_8   s3_9   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR3_10 s3_9   s3_10  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR3_11 s3_10  vss    vss sky130_fd_pr__res_high_po W=0.35 L=360

* ------------------------------------------------------------------------------
* 5.0 V string
* ------------------------------------------------------------------------------
* Twenty-five equal units, six below the tap (1.2/5.0 = 6/25), 0.56 uA at tt.
XR5_1  top5   s5_1   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_2  s5_1   s5_2   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_3  s5_2   s5_3   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_4  s5_3   s5_4   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_5  s5_4   s5_5   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_6  s5_5   s5_6   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_7  s5_6   s5_7   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_8  s5_7   s5_8   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_9  s5_8   s5_9   vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_10 s5_9   s5_10  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_11 s5_10  s5_11  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_12 s5_11  s5_12  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_13 s5_12  s5_13  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_14 s5_13  s5_14  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_15 s5_14  s5_15  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_16 s5_15  s5_16  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_17 s5_16  s5_17  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_18 s5_17  s5_18  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_19 s5_18  fb5v0  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_20 fb5v0  s5_20  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_21 s5_20  s5_21  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_22 s5_21  s5_22  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_23 s5_22  s5_23  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_24 s5_23  s5_24  vss sky130_fd_pr__res_high_po W=0.35 L=360
XR5_25 s5_24  vss    vss sky130_fd_pr__res_high_po W=0.35 L=360

.ends hebo_divider
