* ------------------------------------------------------------------------------
* passives.spice  board passives, package and supply models
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Tolerance factors
* ------------------------------------------------------------------------------
* Factors on the inductance and on the output capacitance, 1 for the nominal
* parts. They are applied with scale= because a value written as an expression
* differs from the plain one in its last bit, and that alone flips the first
* 5.0 V release of the single-pulse bench at ss.
.param lscale=1 cscale=1

* ------------------------------------------------------------------------------
* Inductor
* ------------------------------------------------------------------------------
* 4.7 uH with DCR, core loss (Q = 40 at 1 MHz) and winding capacitance
.subckt hebo_inductor a b
Lmain   a      mid    4.7u    scale={lscale}
Rdcr    mid    b      0.2
Rcore   a      b      1.6k
Cwind   a      b      2p
.ends

* ------------------------------------------------------------------------------
* Output capacitor
* ------------------------------------------------------------------------------
* The 5 ohm across the ESL damps its ring with the package so that long
* benches are not forced onto sub-nanosecond steps after every edge.
.subckt hebo_cap_out p n
Cmain   p      esr    2.2u    scale={cscale}
Resr    esr    esl    10m
Lesl    esl    n      0.5n
Rdamp   esl    n      5
.ends

.subckt hebo_cap_out_undamped p n
Cmain   p      esr    2.2u    scale={cscale}
Resr    esr    esl    10m
Lesl    esl    n      0.5n
.ends

* ------------------------------------------------------------------------------
* Package of one power pin
* ------------------------------------------------------------------------------
.subckt hebo_package a b
Lpin    a      mid    0.5n
Rdamp   a      mid    5
Rpin    mid    b      30m
.ends

.subckt hebo_package_undamped a b
Lpin    a      mid    0.5n
Rpin    mid    b      30m
.ends

* ------------------------------------------------------------------------------
* Input supply
* ------------------------------------------------------------------------------
* The source current is read through Vsense (positive into the board).
.subckt hebo_vin_source out
Vsrc    src    0      {vdd}
Vsense  src    rs     0
Rsrc    rs     out    50m
Cbulk   out    0      10u
.ends
