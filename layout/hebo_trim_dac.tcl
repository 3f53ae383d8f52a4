# ------------------------------------------------------------------------------
# hebo_trim_dac.tcl  trim DAC layout
# ------------------------------------------------------------------------------

drc off
snap internal
set cell hebo_trim_dac
load ${cell}_draw

# ------------------------------------------------------------------------------
# Drawing procs
# ------------------------------------------------------------------------------

proc iu {v} { return [expr {round($v * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# met1 riser from a device terminal at y0 to a met2 track at y
proc stub {x y0 y} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y)}] [expr {$x + 0.13}] [expr {max($y0, $y)}]
    via1 $x $y
}

# tap strip with contacts and li; met1 only when asked
proc tap {type x1 x2 yc metal} {
    rect $type $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    rect locali [expr {$x1 + 0.07}] [expr {$yc - 0.17}] [expr {$x2 - 0.07}] [expr {$yc + 0.17}]
    rect ${type}cont [expr {$x1 + 0.15}] [expr {$yc - 0.085}] [expr {$x2 - 0.15}] [expr {$yc + 0.085}]
    if {$metal} {
        rect metal1 $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
        rect viali [expr {$x1 + 0.15}] [expr {$yc - 0.085}] [expr {$x2 - 0.15}] [expr {$yc + 0.085}]
    }
}

# li tap joined to met1 and up to met3 at x
proc tapdrop {x yc} {
    rect metal1 [expr {$x - 0.36}] [expr {$yc - 0.16}] [expr {$x + 0.36}] [expr {$yc + 0.16}]
    rect viali [expr {$x - 0.3}] [expr {$yc - 0.085}] [expr {$x + 0.3}] [expr {$yc + 0.085}]
    via1 $x $yc
    via2 $x $yc
}

# note a connection point of a met2 track
proc reach {net x} {
    global span
    lappend span($net) $x
}

# device from the kit generator, lower-left of its box at (x, y)
proc device {name type w l x y rot args} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    foreach {key value} $args { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    select cell $name
    if {$rot} { rotate 90 }
    move to [iu $x] [iu $y]
    select clear
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set pitch  1.7
set x0     3.0
set yrow   5.79
set ytap   0.8
set yswtap 17.5
set yswbot 18.2
set yinv   32.2
set xinvn  46.0
set xinvp  58.0
set yitap  33.61
set ypin   35.5
set width  95.5
set height 36.7

# met2 tracks between the unit row and the switches
set track1 {uhalf uhalfcal ubit0 ubit1 ubit2 ubit3 sinkr sinks}
# met2 tracks between the switches and the inverters
set track2 {code0 codeb0 code1 codeb1 code2 codeb2 code3 codeb3 cal calb vin}
foreach net $track1 k {0 1 2 3 4 5 6 7} { set ytrack($net) [expr {10.9 + 0.8 * $k}] }
foreach net $track2 k {0 1 2 3 4 5 6 7 8 9 10} { set ytrack($net) [expr {23.4 + 0.8 * $k}] }

# ------------------------------------------------------------------------------
# Unit row
# ------------------------------------------------------------------------------

# Outer half of the row, mirrored about the centre, so every bit is common
# centroid. uhalf and uhalfcal take the two middle slots.
set half {R 3 R 2 R 3 R 1 3 R 2 3 R 3 R 2 3 R 1 3 R 2 3 R 0 H}
set order [concat D $half [lreverse $half] D]
set order [lreplace $order 27 27 C]

array set unitnet {R ibias 3 ubit3 2 ubit2 1 ubit1 0 ubit0 H uhalf C uhalfcal D vss}
array set next    {R 0 3 14 2 6 1 2 0 0 H 30 C 31 D 0}

set slot 0
foreach kind $order {
    set x [expr {$x0 + $slot * $pitch}]
    set prefix [expr {$kind eq "D" ? "XMDUM" : $kind eq "R" ? "XMREF" : "XMU"}]
    set name $prefix$next($kind)
    incr next($kind)
    device $name nfet_g5v0d10v5 0.5 8 [expr {$x - 0.69}] [expr {$yrow - 4.29}] 1

    # source down to the tap bus
    rect metal1 [expr {$x - 0.2}] [expr {$ytap}] [expr {$x + 0.2}] [expr {$yrow - 4.03}]

    switch $kind {
        D {
            # gate, drain and source all on vss
            rect metal1 [expr {$x - 0.64}] [expr {$yrow - 4.26}] [expr {$x + 0.64}] [expr {$yrow + 4.26}]
        }
        R {
            # diode-connected reference
            rect metal1 [expr {$x - 0.64}] [expr {$yrow + 3.8}] [expr {$x + 0.64}] [expr {$yrow + 4.26}]
        }
        default {
            set net $unitnet($kind)
            stub $x [expr {$yrow + 4.03}] $ytrack($net)
            reach $net $x
        }
    }
    incr slot
}
set xlast [expr {$x0 + ($slot - 1) * $pitch}]

# common gate of units 1 to 52
rect metal1 [expr {$x0 + $pitch - 0.64}] [expr {$yrow - 0.25}] [expr {$xlast - $pitch + 0.64}] [expr {$yrow + 0.25}]

# substrate tap and vss bus under the row
tap mvpsubdiff 0.5 [expr {$xlast + 1.2}] $ytap 1

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

# name  W  gate  source  drain
set switches {
    XMSR0 0.5 code0  ubit0    sinkr
    XMSS0 0.5 codeb0 ubit0    sinks
    XMSR1 1   code1  ubit1    sinkr
    XMSS1 1   codeb1 ubit1    sinks
    XMSR2 2   code2  ubit2    sinkr
    XMSS2 2   codeb2 ubit2    sinks
    XMSR3 4   code3  ubit3    sinkr
    XMSS3 4   codeb3 ubit3    sinks
    XMSH  0.5 vin    uhalf    sinks
    XMSCR 0.5 calb   uhalfcal sinkr
    XMSCS 0.5 cal    uhalfcal sinks
}

# Switch contacts fall halfway between unit columns, clear of the unit risers.
set k 0
foreach {name w gate source drain} $switches {
    set x [expr {$x0 + (2 * $k + 2) * $pitch + 0.85}]
    device $name nfet_g5v0d10v5 $w 0.5 [expr {$x - 0.54}] [expr {$yswbot - 0.13}] 0 botc 0
    stub [expr {$x - 0.395}] [expr {$yswbot + 0.03}] $ytrack($source)
    stub [expr {$x + 0.395}] [expr {$yswbot + 0.03}] $ytrack($drain)
    stub $x [expr {$yswbot + $w + 0.16}] $ytrack($gate)
    reach $source [expr {$x - 0.395}]
    reach $drain  [expr {$x + 0.395}]
    reach $gate   $x
    incr k
}

# ------------------------------------------------------------------------------
# Code inverters
# ------------------------------------------------------------------------------

# Thin-oxide devices stay above the gate tracks, well clear of the thick oxide.
set k 0
foreach in {code0 code1 code2 code3 cal} out {codeb0 codeb1 codeb2 codeb3 calb} tag {0 1 2 3 C} {
    set xn [expr {$xinvn + 2.0 * $k}]
    device XMIN$tag nfet_01v8 0.42 0.15 $xn $yinv 1 botc 0
    stub [expr {$xn + 0.34}]  [expr {$yinv + 0.26}] $ytrack($out)
    stub [expr {$xn + 0.825}] [expr {$yinv + 0.51}] $ytrack($in)
    rect metal1 [expr {$xn + 0.21}] [expr {$yinv + 0.47}] [expr {$xn + 0.47}] $yitap
    reach $out [expr {$xn + 0.34}]
    reach $in  [expr {$xn + 0.825}]

    set xp [expr {$xinvp + 2.5 * $k}]
    device XMIP$tag pfet_01v8 0.84 0.15 $xp [expr {$yinv - 0.18}] 1 botc 0
    stub [expr {$xp + 0.73}] [expr {$yinv + 0.26}] $ytrack($out)
    stub [expr {$xp + 1.47}] [expr {$yinv + 0.51}] $ytrack($in)
    rect metal1 [expr {$xp + 0.6}] [expr {$yinv + 0.65}] [expr {$xp + 0.86}] $yitap
    reach $out [expr {$xp + 0.73}]
    reach $in  [expr {$xp + 1.47}]
    incr k
}

tap psubdiff [expr {$xinvn - 2.3}] [expr {$xn + 1.3}] $yitap 1
rect nwell [expr {$xinvp - 0.5}] [expr {$yinv - 0.18}] [expr {$xp + 2.15}] [expr {$yitap + 0.45}]
tap nsubdiff [expr {$xinvp - 0.2}] [expr {$xp + 1.85}] $yitap 1

# switch substrate tap, li only since the switch risers cross it
tap mvpsubdiff [expr {$x0 + 2 * $pitch}] [expr {$xinvn - 1.0}] $yswtap 0

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# name  x  drops (met2 track, or a via stack onto met1 or li)
set pins [subst {
    ibias  5.0 {stack $yrow}
    sinkr 10.0 {track sinkr}
    sinks 15.0 {track sinks}
    code0 20.0 {track code0}
    code1 25.0 {track code1}
    code2 30.0 {track code2}
    code3 35.0 {track code3}
    cal   40.0 {track cal}
    vss   44.5 {stack $ytap tap $yswtap stack $yitap}
    vin   62.0 {track vin stack $yitap}
}]

foreach {name x drops} $pins {
    set pinx($name) $x
    set ylow $ypin
    foreach {kind where} $drops {
        switch $kind {
            track {
                set y $ytrack($where)
                via2 $x $y
                reach $where $x
            }
            stack {
                set y $where
                via1 $x $y
                via2 $x $y
            }
            tap {
                set y $where
                tapdrop $x $y
            }
        }
        set ylow [expr {min($ylow, $y)}]
    }
    rect metal3 [expr {$x - 0.3}] [expr {$ylow - 0.2}] [expr {$x + 0.3}] [expr {$ypin + 0.5}]
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

foreach net [concat $track1 $track2] {
    set xs [lsort -real $span($net)]
    set y $ytrack($net)
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Flatten, label and write
# ------------------------------------------------------------------------------

select top cell
flatten $cell
load $cell
cellname delete ${cell}_draw

foreach name {vin vss ibias cal code3 code2 code1 code0 sinkr sinks} {
    set x $pinx($name)
    rect metal3 [expr {$x - 0.5}] $ypin [expr {$x + 0.5}] [expr {$ypin + 1.0}]
    label $name FreeSans 0.4 0 0 0 c metal3
    port make
}
property FIXED_BBOX "0 0 [iu $width] [iu $height]"

file mkdir build/layout
cd build/layout
save $cell
gds write $cell
quit -noprompt
