# ------------------------------------------------------------------------------
# hebo_zcd_comp.tcl  ZCD comparator layout
# ------------------------------------------------------------------------------

drc off
load hebo_zcd_comp_draw

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# Each row: kind, bulk net, stub direction, channel, then devices as
# {w l nf drain gate source}. A dash stands for the bulk net (dummy).
# Matched pieces are equal splits in ABBA or mirrored order with a dummy
# at both ends of each matched run. The second and third stages and the
# output inverters sit at the right ends of their rows, next to the trunks,
# because their nodes are slewed by a few uA and long tracks to the trunks
# tripled the detector's delay once extracted.
set rows {
  bias   {p vh   up   c0} {
    {10   0.5 2 vhe   onb   vh}
    {2    4   1 ib    ib    vhe}
    {4    4   1 vbn   ib    vhe}
    {2    4   1 idac  ib    vhe}
    {2    4   1 idac  ib    vhe}
    {10   4   4 tail2 ib    vhe}
    {10   2   8 tail3 ib    vhe}
    {10   4   2 f     ib    vhe}
  }
  pairs  {p vh   down c1} {
    {2    0.5 1 -     -     -}
    {2    0.5 1 inout onb   outp}
    {2    0.5 1 insw  gsw   sw}
    {2    0.5 1 insw  calb  outp}
    {2    0.5 1 insw  calb  outp}
    {2    0.5 1 insw  gsw   sw}
    {2    0.5 1 inout onb   outp}
    {2    0.5 1 -     -     -}
    {4    0.5 1 lnor  zen   vh}
    {4    0.5 1 onb   cal   lnor}
    {2    0.5 1 on    onb   vh}
    {2    0.5 1 calb  cal   vh}
    {2    0.5 1 gsw   on    vh}
    {2    0.5 1 gsw   calb  vh}
    {2    0.5 1 henb  hyst  vh}
    {2    0.5 1 henb  calb  vh}
    {4    0.5 1 -     -     -}
    {4    0.5 1 ds    trims tail2}
    {4    0.5 1 dr    trimr tail2}
    {4    0.5 1 dr    trimr tail2}
    {4    0.5 1 ds    trims tail2}
    {4    0.5 1 -     -     -}
    {2    0.5 1 -     -     -}
    {2    0.5 1 dm    ds    tail3}
    {2    0.5 1 e     dr    tail3}
    {2    0.5 1 e     dr    tail3}
    {2    0.5 1 dm    ds    tail3}
    {2    0.5 1 -     -     -}
    {2    0.5 1 fb    f     vh}
    {4    0.5 1 opx   fb    vh}
    {4    0.5 1 cmp   onb   opx}
    {2    0.5 1 hsp   cmp   vh}
    {2    0.5 1 hs    henb  hsp}
    {2    0.5 1 hr    hs    vh}
  }
  mirror {p outp up   c1m} {
    {5    2   2 -     -     -}
    {5    2   2 trimr vg    inout}
    {5    2   2 trims vg    insw}
    {5    2   2 vg    vg    outp}
    {5    2   2 trims vg    insw}
    {5    2   2 trimr vg    inout}
    {5    2   2 -     -     -}
  }
  loads  {n vss  down c2} {
    {2    2   1 -     -     -}
    {2    2   1 trimr trimr vss}
    {2    2   1 trims trims vss}
    {2    2   1 trims trims vss}
    {2    2   1 trimr trimr vss}
    {2    2   1 -     -     -}
    {4    2   2 vg    vbn   vss}
    {2    2   1 vbn   vbn   vss}
    {0.5  4   1 -     -     -}
    {0.5  4   1 ds    ds    vss}
    {0.5  4   1 dr    dr    vss}
    {0.5  4   1 dr    dr    vss}
    {0.5  4   1 ds    ds    vss}
    {0.5  4   1 -     -     -}
    {2    1   1 dm    dm    vss}
    {2    1   1 e     dm    vss}
    {2    0.5 1 f     e     vss}
  }
  logic  {n vss  up   c2l} {
    {1    0.5 1 onb   zen   vss}
    {1    0.5 1 onb   cal   vss}
    {1    0.5 1 on    onb   vss}
    {1    0.5 1 calb  cal   vss}
    {1    0.5 1 gsw   on    lnd1}
    {1    0.5 1 lnd1  calb  vss}
    {1    0.5 1 henb  hyst  lnd2}
    {1    0.5 1 lnd2  calb  vss}
    {1    0.5 1 vbn   onb   vss}
    {4    12  1 hx    vbn   vss}
    {4    12  1 trims vbn   vss}
    {0.84 0.5 1 trims hr    trims}
    {0.84 0.5 1 trims hs    hx}
    {0.84 0.5 1 trimr hr    hx}
    {0.84 0.5 1 trimr hs    trimr}
    {1    0.5 1 hs    cmp   vss}
    {1    0.5 1 hs    henb  vss}
    {1    0.5 1 hr    hs    vss}
    {2    0.5 1 cmp   onb   vss}
    {2    0.5 1 cmp   fb    vss}
    {1    0.5 1 f     onb   vss}
    {1    0.5 1 fb    f     vss}
  }
}

set pins {vh vss idac ib trims trimr outp sw zen cal hyst cmp}

# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------

set track_pitch  0.66
set trunk_pitch  0.6
set pin_pitch    5.0
set device_gap   0.6
set row_x0       2.0
set ring_width   0.6

# ------------------------------------------------------------------------------
# Drawing procs
# ------------------------------------------------------------------------------

proc grid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
  box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
  paint $layer
}

# via1 on a device column (met1 grown along y) or a gate pad (along x)
proc via1 {x y along} {
  if {$along eq "y"} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  } else {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  }
  rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  rect metal2 [expr {$x - 0.14}]  [expr {$y - 0.185}] [expr {$x + 0.14}]  [expr {$y + 0.185}]
  rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
  rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

proc vwire {layer x y1 y2 half} {
  if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
  rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 half} {
  if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
  rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# tap strip: diffusion, contacts, li and met1
proc tap {kind x1 y1 x2 y2} {
  if {$kind eq "p"} {set diff mvpsd; set cont mvpsc} else {set diff mvnsd; set cont mvnsc}
  rect $diff $x1 $y1 $x2 $y2
  set cx1 [expr {$x1 + 0.215}]; set cy1 [expr {$y1 + 0.215}]
  set cx2 [expr {$x2 - 0.215}]; set cy2 [expr {$y2 - 0.215}]
  rect li     [expr {$cx1 - 0.08}] [expr {$cy1 - 0.08}] [expr {$cx2 + 0.08}] [expr {$cy2 + 0.08}]
  rect metal1 [expr {$cx1 - 0.06}] [expr {$cy1 - 0.06}] [expr {$cx2 + 0.06}] [expr {$cy2 + 0.06}]
  rect $cont  $cx1 $cy1 $cx2 $cy2
  rect mcon   $cx1 $cy1 $cx2 $cy2
}

proc place_device {kind w l nf x y} {
  global device_count
  incr device_count
  box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
  set type sky130_fd_pr__[expr {$kind eq "p" ? "pfet" : "nfet"}]_g5v0d10v5
  set p [sky130::${type}_defaults]
  dict set p w $w
  dict set p l $l
  dict set p nf $nf
  dict set p guard 0
  magic::gencell sky130::$type D$device_count {*}$p
}

# generator geometry, relative to the lower-left corner
proc device_size {kind w l nf} {
  if {$kind eq "p"} {
    return [list [expr {$nf * ($l + 0.29) + 0.65}] [expr {$w + 1.0}]]
  }
  return [list [expr {$nf * ($l + 0.29) + 0.29}] [expr {$w + 0.88}]]
}

# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------

# every terminal is {net x y along channel}, a via1 position with a met2
# stub to the net's track in the channel
set terminals {}
set row_info {}
set max_x 0

foreach {row spec devices} $rows {
  lassign $spec kind bulk dir channel
  set x [expr {$row_x0 + 1.3}]
  set height 0
  set placed {}
  foreach device $devices {
    lassign $device w l nf drain gate source
    if {$drain eq "-"} {set drain $bulk; set gate $bulk; set source $bulk}
    lassign [device_size $kind $w $l $nf] dx dy
    if {$dy > $height} {set height $dy}
    lappend placed [list $x $w $l $nf $drain $gate $source $dx $dy]
    set x [expr {$x + $dx + $device_gap}]
  }
  set x_end [expr {$x - $device_gap + 0.5}]
  if {$x_end > $max_x} {set max_x $x_end}
  dict set row_info $row [list $kind $bulk $dir $channel $height $x_end $placed $row_x0]
}

# Every row ends at the trunks. Tracks run from a row's devices to the
# trunks, so a short row drawn from the left edge carried its second- and
# third-stage nets over tens of um of empty channel.
dict for {row info} $row_info {
  lassign $info kind bulk dir channel height x_end placed x_start
  set shift [expr {$max_x - $x_end}]
  set moved {}
  foreach device $placed {lappend moved [lreplace $device 0 0 [expr {[lindex $device 0] + $shift}]]}
  dict set row_info $row [list $kind $bulk $dir $channel $height $max_x $moved [expr {$x_start + $shift}]]
}

# ------------------------------------------------------------------------------
# Floorplan, bottom to top
# ------------------------------------------------------------------------------

proc channel_nets {channel} {
  global row_info
  set nets {}
  dict for {row info} $row_info {
    lassign $info kind bulk dir ch height x_end placed
    if {$ch ne $channel} continue
    if {$bulk ni $nets} {lappend nets $bulk}
    foreach device $placed {
      foreach net [lrange $device 4 6] {
        if {$net ni $nets} {lappend nets $net}
      }
    }
  }
  return $nets
}

# trims and trimr take neighbouring tracks and trunks between vss and vh,
# so that switching nets couple into both alike
set shielded {vss trims trimr vh}

proc shield_first {list} {
  global shielded
  if {"trims" ni $list && "trimr" ni $list} {return $list}
  set front $shielded
  foreach net $list {if {$net ni $front} {lappend front $net}}
  return $front
}

foreach channel {c0 c1 c1m c2 c2l} {set nets($channel) [shield_first [channel_nets $channel]]}

# f falls by the full supply as e rises, so its track under the loads row
# sits after the shielded group, away from e
set nets(c2) [linsert [lsearch -all -inline -not -exact $nets(c2) f] 4 f]
set nets(cp) $pins

# logic row and its channels
set y [expr {$ring_width + 1.3}]
set tap_y(logic) $y
set row_y(logic) [expr {$y + 1.0}]
set y [expr {$row_y(logic) + [lindex [dict get $row_info logic] 4] + 0.8}]
set channel_y(c2l) $y
set y [expr {$y + [llength $nets(c2l)] * $track_pitch}]
set channel_y(c2) $y
set y [expr {$y + [llength $nets(c2)] * $track_pitch + 0.8}]

# loads and mirror rows
set row_y(loads) $y
set y [expr {$y + [lindex [dict get $row_info loads] 4] + 1.0}]
set tap_y(loads) $y
# the outp well stays 1.5 um clear of the vss tap below it
set y [expr {$y + 2.6}]
set tap_y(mirror) $y
set row_y(mirror) [expr {$y + 1.0}]
set y [expr {$row_y(mirror) + [lindex [dict get $row_info mirror] 4] + 1.0}]
set channel_y(c1m) $y
set y [expr {$y + [llength $nets(c1m)] * $track_pitch}]
set channel_y(c1) $y
set y [expr {$y + [llength $nets(c1)] * $track_pitch + 1.0}]

# pairs and bias rows in one vh well
set row_y(pairs) $y
set y [expr {$y + [lindex [dict get $row_info pairs] 4] + 1.0}]
set tap_y(pairs) $y
set y [expr {$y + 1.2}]
set tap_y(bias) $y
set row_y(bias) [expr {$y + 1.0}]
set y [expr {$row_y(bias) + [lindex [dict get $row_info bias] 4] + 0.8}]
set channel_y(c0) $y
set y [expr {$y + [llength $nets(c0)] * $track_pitch + 0.6}]

# pin tracks under the top side of the ring
set channel_y(cp) $y
set y [expr {$y + [llength $nets(cp)] * $track_pitch + 0.9}]
set top [expr {$y + $ring_width}]

proc track_y {channel net} {
  global nets channel_y track_pitch
  set index [lsearch -exact $nets($channel) $net]
  return [expr {$channel_y($channel) + ($index + 0.5) * $track_pitch}]
}

# ------------------------------------------------------------------------------
# Devices, taps and wells
# ------------------------------------------------------------------------------

dict for {row info} $row_info {
  lassign $info kind bulk dir channel height x_end placed x_start
  set y0 $row_y($row)
  foreach device $placed {
    lassign $device x w l nf drain gate source dx dy
    place_device $kind $w $l $nf $x $y0
    set ox [expr {$kind eq "p" ? 0.18 : 0.0}]
    set oy [expr {$kind eq "p" ? 0.5 : 0.44}]
    set pad [expr {$kind eq "p" ? 0.18 : 0.165}]
    set pitch [expr {$l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
      set cx [expr {$x + $ox + 0.145 + $k * $pitch}]
      set net [expr {$k % 2 ? $drain : $source}]
      if {$dir eq "up"} {set cy [expr {$y0 + $oy + 0.16}]} else {set cy [expr {$y0 + $oy + $w - 0.16}]}
      lappend terminals [list $net $cx $cy y $channel]
    }
    set g0 [expr {$x + $ox + 0.29 + $l / 2.0}]
    set gy [expr {$dir eq "up" ? $y0 + $dy - $pad : $y0 + $pad}]
    if {$nf > 1} {
      rect metal1 [expr {$g0 - 0.16}] [expr {$gy - 0.13}] [expr {$g0 + ($nf - 1) * $pitch + 0.16}] [expr {$gy + 0.13}]
    }
    lappend terminals [list $gate $g0 $gy x $channel]
  }

  set ty $tap_y($row)
  tap [expr {$kind eq "p" ? "n" : "p"}] $x_start [expr {$ty - 0.3}] $x_end [expr {$ty + 0.3}]
  lappend terminals [list $bulk [expr {$x_start + 0.5}] $ty y $channel]
  if {$kind eq "p"} {
    set wy1 [expr {min($ty - 0.3, $y0) - 0.5}]
    set wy2 [expr {max($ty + 0.3, $y0 + $height) + 0.5}]
    rect nwell [expr {$x_start - 0.5}] $wy1 [expr {$x_end + 0.5}] $wy2
  }
}

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------

set trunk_nets {}
foreach net [concat $pins $nets(c0) $nets(c1) $nets(c1m) $nets(c2) $nets(c2l)] {
  set count 0
  foreach channel {c0 c1 c1m c2 c2l cp} {if {$net in $nets($channel)} {incr count}}
  if {$count > 1 && $net ni $trunk_nets} {lappend trunk_nets $net}
}
set trunk_nets [shield_first $trunk_nets]

# second- and third-stage trunks nearest the rows
set fast {ds tail2 dr tail3 dm e f fb}
set trunk_nets [concat [lrange $trunk_nets 0 3] $fast [lmap net [lrange $trunk_nets 4 end] {
  if {$net in $fast} continue
  set net
}]]
puts "trunks $trunk_nets"

# The high-gain node e keeps two empty pitches to each side: beside fb and f
# its trunk fed the output back into the third stage and the comparator
# oscillated at its threshold in cal.
set spaced {e}
set trunk_x0 [expr {$max_x + 2.0}]
set slot 0
foreach net $trunk_nets {
  if {$net in $spaced} {incr slot 2}
  set trunk_x($net) [expr {$trunk_x0 + $slot * $trunk_pitch}]
  incr slot
  if {$net in $spaced} {incr slot 2}
}
set right [expr {$trunk_x0 + $slot * $trunk_pitch + 1.2 + $ring_width}]

# ------------------------------------------------------------------------------
# Stubs and tracks
# ------------------------------------------------------------------------------

# stubs of one net closer than a via pitch share the via2 of the first
foreach terminal [lsort -real -index 1 $terminals] {
  lassign $terminal net x y along channel
  set ty [track_y $channel $net]
  via1 $x $y $along
  vwire metal2 $x $y $ty 0.07
  if {[info exists last_via($channel,$net)] && $x - $last_via($channel,$net) < 0.7} {
    hwire metal2 $ty $last_via($channel,$net) $x 0.185
  } else {
    via2 $x $ty
  }
  set last_via($channel,$net) $x
  lappend track_x($channel,$net) $x
}

foreach channel {c0 c1 c1m c2 c2l} {
  foreach net $nets($channel) {
    set xs {}
    foreach name [list $net trims trimr] {
      if {[llength $xs] == 0 && [info exists track_x($channel,$name)]} {set xs $track_x($channel,$name)}
    }
    if {[info exists trunk_x($net)]} {lappend xs $trunk_x($net)}
    set ty [track_y $channel $net]
    hwire metal3 $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.165}] [expr {[tcl::mathfunc::max {*}$xs] + 0.165}] 0.17
  }
}

# pins on met3 along the top, each dropped to its own track
set pin_x 4.0
foreach net $pins {
  set ty [track_y cp $net]
  rect metal3 [expr {$pin_x - 0.5}] [expr {$top - 1.0}] [expr {$pin_x + 0.5}] $top
  via2 $pin_x [expr {$top - 0.5}]
  vwire metal2 $pin_x [expr {$top - 0.5}] $ty 0.07
  via2 $pin_x $ty
  hwire metal3 $ty [expr {$pin_x - 0.165}] [expr {$trunk_x($net) + 0.165}] 0.17
  set pin_center($net) $pin_x
  set pin_x [expr {$pin_x + $pin_pitch}]
}

foreach net $trunk_nets {
  set ys {}
  foreach channel {c0 c1 c1m c2 c2l cp} {
    if {$net in $nets($channel)} {
      set ty [track_y $channel $net]
      lappend ys $ty
      via2 $trunk_x($net) $ty
    }
  }
  # vss also lands on the bottom side of the guard ring
  if {$net eq "vss"} {
    lappend ys [expr {$ring_width / 2.0}]
    via1 $trunk_x($net) [expr {$ring_width / 2.0}] x
  }
  vwire metal2 $trunk_x($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.14
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

# p+ ring on vss around the whole comparator, which sits next to the
# switching node
tap p 0 0 $right $ring_width
tap p 0 [expr {$top - $ring_width}] $right $top
tap p 0 0 $ring_width $top
tap p [expr {$right - $ring_width}] 0 $right $top

# ------------------------------------------------------------------------------
# Flatten, label and write
# ------------------------------------------------------------------------------

select top cell
flatten hebo_zcd_comp
load hebo_zcd_comp

foreach net $pins {
  set x $pin_center($net)
  box [grid [expr {$x - 0.5}]]um [grid [expr {$top - 1.0}]]um [grid [expr {$x + 0.5}]]um [grid $top]um
  label $net FreeSans 0.4 0 0 0 c metal3
  port make
  puts "pin $net x [format %.2f $x]"
}

puts "cell size [format %.2f $right] x [format %.2f $top] um"
cd build/layout
save hebo_zcd_comp
gds write hebo_zcd_comp.gds
cd ../..
quit -noprompt
