* ------------------------------------------------------------------------------
* trim_ready.spice  trim logic stand-in, ready 5 us after pd falls
* ------------------------------------------------------------------------------
* Bench only. The codes sit at mid-scale and cal stays low. pd clears ready
* within a few nanoseconds.
.subckt hebo_trim_logic vin vss clk pd cmp3v3 cmp5v0 cal ready
+ trim3v3_3 trim3v3_2 trim3v3_1 trim3v3_0 trim5v0_3 trim5v0_2 trim5v0_1 trim5v0_0
Bwait   vss      twait    I = v(pd, vss) < 0.9 ? 0.2u : -1m*v(twait, vss)
Cwait   twait    vss      1p
Bready  readyraw vss      V = v(twait, vss) > 1 ? v(vin, vss) : 0
Rready  readyraw ready    1k
Cready  ready    vss      1p
Rcal    cal       vss     1k
Rt33    trim3v3_3 vin     1k
Rt32    trim3v3_2 vss     1k
Rt31    trim3v3_1 vss     1k
Rt30    trim3v3_0 vss     1k
Rt53    trim5v0_3 vin     1k
Rt52    trim5v0_2 vss     1k
Rt51    trim5v0_1 vss     1k
Rt50    trim5v0_0 vss     1k
.ends hebo_trim_logic
