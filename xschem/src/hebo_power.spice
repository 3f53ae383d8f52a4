* ------------------------------------------------------------------------------
* hebo_power.spice  power switches and vmax3 well selector
* ------------------------------------------------------------------------------
.subckt hebo_power sw pgnd vss out3v3 out5v0 vmax3 gn gp5v0 gp3v3 ibwell

* ------------------------------------------------------------------------------
* Power switches
* ------------------------------------------------------------------------------
XMN    sw     gn     pgnd   vss    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2400 nf=240
+ ad=348 as=350.9 pd=2469.6 ps=2490.2                     ; 0.75 ohm at tt with 5 V gate drive
XMP5   sw     gp5v0  out5v0 out5v0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3200 nf=320
+ ad=464 as=466.9 pd=3292.8 ps=3313.4                     ; 1.6 ohm at tt with 5 V gate drive
XMP3   sw     gp3v3  out3v3 vmax3  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4400 nf=440
+ ad=638 as=640.9 pd=4527.6 ps=4548.2                     ; 1.6 ohm at tt with 3.3 V gate drive

* ------------------------------------------------------------------------------
* vmax3 selector
* ------------------------------------------------------------------------------
XMSS   vmax3  out3v3 sw     vmax3  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74                         ; holds the well while sw is high
XMSO   vmax3  sw     out3v3 vmax3  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74                         ; holds the well while sw is low

* ------------------------------------------------------------------------------
* sw-to-well device
* ------------------------------------------------------------------------------
* The gate sits one PMOS Vgs below out3v3, so the device turns on as sw
* crosses out3v3, before the drain junction of MP3 opens. While sw is low
* it mirrors the bias current back from vmax3 into sw, four times ibwell.
* With no bias current (power-down) the gate rises to near out3v3.
XMW    vmax3  ibwell sw     vmax3  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=400 nf=40
+ ad=58 as=60.9 pd=411.6 ps=432.2                         ; carries the well charge on the sw edge
XMWD   ibwell ibwell out3v3 vmax3  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48                      ; 1:4 replica of XMW
* The cap holds the gate while sw slews, else Cgs carries it up with sw.
XCW    ibwell out3v3 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1      ; 5 pF, ten times Cgs of XMW
.ends hebo_power
