# ------------------------------------------------------------------------------
# hebo_zcd_latch.tcl  ZCD arm and off latch layout
# ------------------------------------------------------------------------------

drc off
snap internal
set cell hebo_zcd_latch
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

# met1 riser from a device terminal onto a tap strip
proc tie {x y0 y} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y - 0.16)}] [expr {$x + 0.13}] [expr {max($y0, $y + 0.16)}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# tap strip with contacts and li, crossed by the risers on met1
proc tap {type x1 x2 yc} {
    rect $type $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    rect locali [expr {$x1 + 0.07}] [expr {$yc - 0.17}] [expr {$x2 - 0.07}] [expr {$yc + 0.17}]
    rect ${type}cont [expr {$x1 + 0.15}] [expr {$yc - 0.085}] [expr {$x2 - 0.15}] [expr {$yc + 0.085}]
}

# device from the kit generator, lower-left of its box at (x, y)
proc device {name type w l x y args} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    foreach {key value} $args { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    select cell $name
    move to [iu $x] [iu $y]
    select clear
}

proc reach {net x} {
    global span
    lappend span($net) $x
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set pitch  3.0
set xn     2.0
set xp     3.5
set ynmos  11.0
set yptap  11.8
set yntap  21.0
set ypmos  21.85
set ypin   36.6
set width  32.5
set height 38.0

set gates  {cmp set arm armb cmpb off offb}
set middle {an1 fn1 fn2 cmpb armb arm offb off ap1 fp1}
foreach net $gates k {0 1 2 3 4 5 6} {
    set ylow($net)  [expr {1.0 + 0.8 * $k}]
    set yhigh($net) [expr {31.0 + 0.8 * $k}]
}
foreach net $middle k {0 1 2 3 4 5 6 7 8 9} { set ymid($net) [expr {12.8 + 0.8 * $k}] }

# ------------------------------------------------------------------------------
# nMOS row
# ------------------------------------------------------------------------------

# Channel tops line up under the tap; gates drop to the lower tracks.
# name  W  gate  source  drain
set nmos {
    XMCN  2 cmp  vss cmpb
    XMAN2 1 cmp  vss an1
    XMAN3 1 arm  vss an1
    XMAN1 1 set  an1 armb
    XMARN 1 armb vss arm
    XMFN3 4 set  vss fn2
    XMFN2 4 arm  fn2 fn1
    XMFN1 4 cmpb fn1 offb
    XMFN4 1 off  fn2 offb
    XMON  4 offb vss off
}

set k 0
foreach {name w gate source drain} $nmos {
    set x [expr {$xn + $k * $pitch}]
    device $name nfet_g5v0d10v5 $w 0.5 [expr {$x - 0.54}] [expr {$ynmos - $w - 0.44}] topc 0
    foreach net [list $source $drain] dx {-0.395 0.395} {
        if {$net eq "vss"} {
            tie [expr {$x + $dx}] [expr {$ynmos - 0.03}] $yptap
        } else {
            stub [expr {$x + $dx}] [expr {$ynmos - 0.03}] $ymid($net)
            reach $net [expr {$x + $dx}]
        }
    }
    stub $x [expr {$ynmos - $w - 0.16}] $ylow($gate)
    reach low_$gate $x
    incr k
}

# ------------------------------------------------------------------------------
# pMOS row
# ------------------------------------------------------------------------------

# Channel bottoms line up over the n-well tap; gates rise to the upper tracks.
set pmos {
    XMCP  4 cmp  vh  cmpb
    XMAP1 1 set  vh  armb
    XMAP3 2 arm  vh  ap1
    XMAP2 2 cmp  ap1 armb
    XMARP 2 armb vh  arm
    XMFP1 1 set  vh  offb
    XMFP4 2 arm  vh  fp1
    XMFP3 2 cmpb vh  fp1
    XMFP2 2 off  fp1 offb
    XMOP  8 offb vh  off
}

set k 0
foreach {name w gate source drain} $pmos {
    set x [expr {$xp + $k * $pitch}]
    device $name pfet_g5v0d10v5 $w 0.5 [expr {$x - 0.72}] [expr {$ypmos - 0.31}] botc 0
    foreach net [list $source $drain] dx {-0.395 0.395} {
        if {$net eq "vh"} {
            tie [expr {$x + $dx}] [expr {$ypmos + 0.03}] $yntap
        } else {
            stub [expr {$x + $dx}] [expr {$ypmos + 0.03}] $ymid($net)
            reach $net [expr {$x + $dx}]
        }
    }
    stub $x [expr {$ypmos + $w + 0.205}] $yhigh($gate)
    reach high_$gate $x
    incr k
}
set xend [expr {$x + 1.2}]

# ------------------------------------------------------------------------------
# Taps and well
# ------------------------------------------------------------------------------

tap mvpsubdiff 1.0 $xend $yptap
rect nwell 0.6 [expr {$yntap - 0.6}] [expr {$xend + 0.4}] [expr {$ypmos + 8.7}]
tap mvnsubdiff 1.0 $xend $yntap

# ------------------------------------------------------------------------------
# Pins and met3 jumpers
# ------------------------------------------------------------------------------

# Tap drops sit where no riser crosses the strip: under a pMOS column for
# the substrate, under an nMOS column for the well.
set pins {
    vss   3.5
    vh    8.0
    cmp  12.5
    set  17.0
    off  21.5
}
set jumpers {arm 24.5 armb 26.0 cmpb 27.5 offb 29.0}

# One met3 line a net joins its lower, middle and upper tracks.
set taps [list vss $yptap vh $yntap]
foreach {name x} [concat $pins $jumpers] {
    set top [expr {[dict exists $pins $name] ? $ypin + 0.5 : $yhigh(offb) + 0.2}]
    set bottom $top
    if {[dict exists $taps $name]} {
        set bottom [dict get $taps $name]
        tie $x $bottom $bottom
        via1 $x $bottom
        via2 $x $bottom
    }
    foreach {level var} {low ylow high yhigh mid ymid} {
        if {[info exists ${var}($name)]} {
            set y [set ${var}($name)]
            via2 $x $y
            set bottom [expr {min($bottom, $y)}]
            reach [expr {$level eq "mid" ? $name : "${level}_$name"}] $x
        }
    }
    rect metal3 [expr {$x - 0.3}] [expr {$bottom - 0.2}] [expr {$x + 0.3}] $top
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

foreach net $gates {
    foreach level {low high} var {ylow yhigh} {
        set xs [lsort -real $span(${level}_$net)]
        set y [set ${var}($net)]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.16}]
    }
}
foreach net $middle {
    set xs [lsort -real $span($net)]
    set y $ymid($net)
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Flatten, label and write
# ------------------------------------------------------------------------------

select top cell
flatten $cell
load $cell
cellname delete ${cell}_draw

foreach name {vh vss set cmp off} {
    set x [dict get $pins $name]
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
