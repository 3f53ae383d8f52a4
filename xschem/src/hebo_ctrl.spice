* ------------------------------------------------------------------------------
* hebo_ctrl.spice  asynchronous pulse sequencer
* ------------------------------------------------------------------------------
.subckt hebo_ctrl vin vss ready pd sag3v3 sag5v0 ipk done3v3 done5v0 lson isen zen3v3 zen5v0 rel3v3 rel5v0 pdi

* ------------------------------------------------------------------------------
* Pulse start
* ------------------------------------------------------------------------------
Xsag      sag3v3 sag5v0 vss vss vin vin sagany sky130_fd_sc_hd__or2_1
Xquiet    pd done3v3 done5v0 vss vss vin vin quiet sky130_fd_sc_hd__nor3_1
Xstart    ready actb sagany quiet vss vss vin vin start sky130_fd_sc_hd__and4_1
* The delay lets the output choice settle before the selection latch closes.
Xstartd   start vss vss vin vin startd sky130_fd_sc_hd__dlygate4sd3_1

* ------------------------------------------------------------------------------
* Pulse active latch
* ------------------------------------------------------------------------------
Xreadyb   ready vss vss vin vin readyb sky130_fd_sc_hd__inv_1
Xact      readyb endrel actqb vss vss vin vin act sky130_fd_sc_hd__nor3_1
Xactq     startd act vss vss vin vin actqb sky130_fd_sc_hd__nor2_1
Xactb     act vss vss vin vin actb sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Charge over latch
* ------------------------------------------------------------------------------
Xchgend   ipk tmoc vss vss vin vin chgend sky130_fd_sc_hd__or2_1
Xse       act chgend vss vss vin vin eset sky130_fd_sc_hd__and2_1
* The latch is cleared from actqb, which rises only once the active latch
* has flipped. A short end pulse then either ends the pulse or leaves it
* alone, and never restarts the charge inside the release.
Xe        actqb eqb vss vss vin vin e sky130_fd_sc_hd__nor2_1
Xeq       eset e vss vss vin vin eqb sky130_fd_sc_hd__nor2_1
Xeb       e vss vss vin vin eb sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Output choice
* ------------------------------------------------------------------------------
* A 5.0 V pulse is chosen when only out5v0 sags, or when both sag and the
* last pulse went to out3v3.
Xlastb    last3 vss vss vin vin last3b sky130_fd_sc_hd__inv_1
Xc1       sag3v3 last3b vss vss vin vin c1 sky130_fd_sc_hd__nand2_1
Xchoice   sag5v0 c1 vss vss vin vin choice sky130_fd_sc_hd__and2_1
Xchoiceb  choice vss vss vin vin choiceb sky130_fd_sc_hd__inv_1

* The choice and last-pulse latches are static NOR pairs. The kit's clocked
* latch and flop lost their state under the time steps of a long transient.
* The last-pulse latch is cleared until ready, so that it never starts from
* its balanced point.
Xsset     choice actb vss vss vin vin sset sky130_fd_sc_hd__and2_1
Xsres     choiceb actb vss vss vin vin sres sky130_fd_sc_hd__and2_1
Xsel      sres selb vss vss vin vin sel sky130_fd_sc_hd__nor2_1
Xselb     sset sel vss vss vin vin selb sky130_fd_sc_hd__nor2_1
Xlast     zen5v0 readyb last3n vss vss vin vin last3 sky130_fd_sc_hd__nor3_1
Xlastn    zen3v3 last3 vss vss vin vin last3n sky130_fd_sc_hd__nor2_1

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
Xlson     act eb vss vss vin vin lson sky130_fd_sc_hd__and2_1
Xisen     act eb vss vss vin vin isen sky130_fd_sc_hd__and2_1
Xzen5     act sel vss vss vin vin zen5v0 sky130_fd_sc_hd__and2_1
Xzen3     act selb vss vss vin vin zen3v3 sky130_fd_sc_hd__and2_1
* rel rises only once the charge is over. Raised with lson, it reached the
* driver ahead of lson's own level shifter and set the PMOS on for 0.6 ns
* at the start of the charge, shorting the output through MN.
Xrel5     act sel e vss vss vin vin rel5v0 sky130_fd_sc_hd__and3_1
Xrel3     act selb e vss vss vin vin rel3v3 sky130_fd_sc_hd__and3_1
Xpdi      pd actb vss vss vin vin pdi sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------------------
* Release end
* ------------------------------------------------------------------------------
Xrelph    act e vss vss vin vin relph sky130_fd_sc_hd__and2_1
Xrel5ph   relph sel vss vss vin vin rel5ph sky130_fd_sc_hd__and2_1
Xrel3ph   relph selb vss vss vin vin rel3ph sky130_fd_sc_hd__and2_1
Xendany   done3v3 done5v0 tmo5 tmo3 vss vss vin vin endany sky130_fd_sc_hd__or4_1
Xendrel   e endany vss vss vin vin endrel sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------------------
* Timeouts
* ------------------------------------------------------------------------------
* Each timer charges its cap through the resistor while its phase lasts and
* trips at vin/2, so the time does not follow vin.
Xtci      lson vss vss vin vin tcb sky130_fd_sc_hd__inv_1
Xtcd      tcb vss vss vin vin tcd sky130_fd_sc_hd__inv_1
XRtc     tcd    tcc    vss    sky130_fd_pr__res_high_po W=0.35 L=740 ; charge timeout near 1 us
XCtc     tcc    vss    sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 ; 2 pF
XMNtc   tcc     tcb     vss     vss     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtco      tcc vss vss vin vin tcq sky130_fd_sc_hd__inv_1
Xtcp      tcq vss vss vin vin tmoc sky130_fd_sc_hd__inv_1
Xt5i      rel5ph vss vss vin vin t5b sky130_fd_sc_hd__inv_1
Xt5d      t5b vss vss vin vin t5d sky130_fd_sc_hd__inv_1
XRt5     t5d    t5c    vss    sky130_fd_pr__res_high_po W=0.35 L=225 ; 300 ns release timeout
XCt5     t5c    vss    sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 ; 2 pF
XMNt5   t5c     t5b     vss     vss     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt5o      t5c vss vss vin vin t5q sky130_fd_sc_hd__inv_1
Xt5p      t5q vss vss vin vin tmo5 sky130_fd_sc_hd__inv_1
Xt3i      rel3ph vss vss vin vin t3b sky130_fd_sc_hd__inv_1
Xt3d      t3b vss vss vin vin t3d sky130_fd_sc_hd__inv_1
XRt3     t3d    t3c    vss    sky130_fd_pr__res_high_po W=0.35 L=520 ; 700 ns release timeout
XCt3     t3c    vss    sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 ; 2 pF
XMNt3   t3c     t3b     vss     vss     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt3o      t3c vss vss vin vin t3q sky130_fd_sc_hd__inv_1
Xt3p      t3q vss vss vin vin tmo3 sky130_fd_sc_hd__inv_1
.ends hebo_ctrl
