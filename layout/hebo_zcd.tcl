# ------------------------------------------------------------------------------
# hebo_zcd.tcl  ZCD core top level
# ------------------------------------------------------------------------------

set out build/layout
foreach ext {mag gds} {file delete -force $out/hebo_zcd.$ext}
addpath $out
drc off
units microns

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

set ports {vin vss out5v0 out3v3 sw ib3v3 ib5v0 zen3v3 zen5v0 cal
  trim3v3_3 trim3v3_2 trim3v3_1 trim3v3_0 trim5v0_3 trim5v0_2 trim5v0_1 trim5v0_0
  set3v3 set5v0 off3v3 off5v0 done3v3 done5v0 cmp3v3 cmp5v0}

# Leaves {cell pin net ...} and level shifters {up|down input output}
array set block {
  Xcomp3v3  {hebo_zcd_comp  vh out5v0 vss vss sw sw outp out3v3 ib ib3v3 zen zenh3v3
             cal calh hyst out5v0 trims trims3v3 trimr trimr3v3 idac idac3v3 cmp cmph3v3}
  Xlatch3v3 {hebo_zcd_latch vh out5v0 vss vss set set3v3 cmp cmph3v3 off off3v3}
  Xdac3v3   {hebo_trim_dac  vin vin vss vss ibias idac3v3 cal cal code3 trim3v3_3
             code2 trim3v3_2 code1 trim3v3_1 code0 trim3v3_0 sinkr trimr3v3 sinks trims3v3}
  Xcomp5v0  {hebo_zcd_comp  vh out5v0 vss vss sw sw outp out5v0 ib ib5v0 zen zenh5v0
             cal calh hyst out5v0 trims trims5v0 trimr trimr5v0 idac idac5v0 cmp cmph5v0}
  Xlatch5v0 {hebo_zcd_latch vh out5v0 vss vss set set5v0 cmp cmph5v0 off off5v0}
  Xdac5v0   {hebo_trim_dac  vin vin vss vss ibias idac5v0 cal cal code3 trim5v0_3
             code2 trim5v0_2 code1 trim5v0_1 code0 trim5v0_0 sinkr trimr5v0 sinks trims5v0}
  UZ3       {up   zen3v3  zenh3v3}
  UCAL      {up   cal     calh}
  UZ5       {up   zen5v0  zenh5v0}
  DD3       {down off3v3  done3v3}
  DC3       {down cmph3v3 cmp3v3}
  DD5       {down off5v0  done5v0}
  DC5       {down cmph5v0 cmp5v0}
}

# Columns from left to right, each a stack of shelves from the bottom. A
# block's met4 stubs cross the blocks above it, so the shifters take their
# exits between the columns of the stubs below. The down shifters sit over
# their latch to keep the comparator outputs short.
set floorplan {
  {Xcomp3v3}
  {Xlatch3v3 {DD3 DC3}}
  {Xdac3v3   {UZ3 UCAL}}
  {Xdac5v0   {UZ5}}
  {Xlatch5v0 {DC5 DD5}}
  {Xcomp5v0}
}

# Level shifters: name, device, w, l, then drain, gate and source (also bulk)
set shifter(up) {
  IP pfet_01v8      0.84 0.15 b   in  vin
  IN nfet_01v8      0.42 0.15 b   in  vss
  NA nfet_g5v0d10v5 2    0.5  l   in  vss
  NB nfet_g5v0d10v5 2    0.5  h   b   vss
  ON nfet_g5v0d10v5 1    0.5  out l   vss
  PA pfet_g5v0d10v5 0.5  1    l   h   out5v0
  PB pfet_g5v0d10v5 0.5  1    h   l   out5v0
  OP pfet_g5v0d10v5 2    0.5  out l   out5v0
}
set shifter(down) {
  DP pfet_g5v0d10v5 1    0.5  d   in  vin
  DN nfet_g5v0d10v5 1    0.5  d   in  vss
  ON nfet_01v8      1    0.15 out d   vss
  OP pfet_01v8      2    0.15 out d   vin
}

# Local met3 tracks of a shifter, lowest first, and the nets that leave it
set tracks(up)   {b l h in out vss vin out5v0}
set tracks(down) {d in out vss vin}
set exits(up)    {in out vss vin out5v0}
set exits(down)  {in out vss vin}

# Global met5 tracks, lowest first; nets on one track never overlap in x
set channel {
  vss {trims3v3 trims5v0} {trimr3v3 trimr5v0} {idac3v3 idac5v0}
  out5v0 vin sw cal calh
  {zenh3v3 zenh5v0} {cmph3v3 cmph5v0} {off3v3 off5v0}
}
set supplies {vss vin out5v0}

# Leaves that get a vss ring here; the comparator draws its own
set ringed {Xlatch3v3 Xdac3v3 Xlatch5v0 Xdac5v0}

# ------------------------------------------------------------------------------
# Drawing procs
# ------------------------------------------------------------------------------

proc grid {v} {format %.3f [expr {round($v * 200) / 200.0}]}

proc area {x1 y1 x2 y2} {
  box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

proc rect {layer x1 y1 x2 y2} {
  area $x1 $y1 $x2 $y2
  paint $layer
}

proc centred {layer x y w h} {
  rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Straight wire between two points on one axis
proc wire {layer x1 y1 x2 y2 w} {
  set h [expr {$w / 2.0}]
  if {$x1 == $x2} {
    rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2)}] [expr {$x1 + $h}] [expr {max($y1, $y2)}]
  } else {
    rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $h}] [expr {max($x1, $x2)}] [expr {$y1 + $h}]
  }
}

# Cut size and the pads below and above it, per layer step. The met3 and met4
# pads are larger than the enclosure needs, so that a lone pad meets the
# minimum area.
set layers {li metal1 metal2 metal3 metal4 metal5}
array set cut {
  li     {mcon 0.17 {0.27 0.27} {0.29 0.29}}
  metal1 {via1 0.26 {0.32 0.32} {0.32 0.32}}
  metal2 {via2 0.28 {0.37 0.37} {0.50 0.50}}
  metal3 {via3 0.32 {0.50 0.50} {0.50 0.50}}
  metal4 {via4 1.18 {1.18 1.18} {1.60 1.60}}
}

proc stack {x y from to} {
  global layers cut
  set i [lsearch $layers $from]
  while {[lindex $layers $i] ne $to} {
    lassign $cut([lindex $layers $i]) type size below above
    centred [lindex $layers $i] $x $y {*}$below
    centred [lindex $layers [expr {$i + 1}]] $x $y {*}$above
    centred $type $x $y $size $size
    incr i
  }
}

# Kit device with its own tap ring, bottom left of its outline at x, y.
# Returns centre, half outline, source and drain offset and the offset of the
# upper gate contact.
proc device {name kind w l x y} {
  set p [sky130::sky130_fd_pr__${kind}_defaults]
  dict set p w $w
  dict set p l $l
  area $x $y $x $y
  magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
  select cell $name
  lassign [box values] x1 y1 x2 y2
  select clear
  set cx [expr {($x1 + $x2) / 2.0}]
  set cy [expr {($y1 + $y2) / 2.0}]
  set hw [expr {$cx - $x}]
  set hh [expr {$cy - $y}]
  set gate [expr {[string match *01v8 $kind] ? 0.51 : 0.69}]
  return [list $cx $cy $hw $hh [expr {$l / 2.0 + 0.145}] [expr {$hh - $gate}]]
}

# Leaf pins from the port labels of a saved .mag, in the leaf's own um
proc leaf_pins {cell} {
  global out
  set scale 0.01
  set fp [open $out/$cell.mag]
  set pins {}
  foreach line [split [read $fp] \n] {
    if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
      set scale [expr {0.01 * $a / $b}]
    }
    if {[regexp {^[fr]label\s+(\S+)\s+(?:s\s+)?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} \
           $line -> layer x1 y1 x2 y2 name]} {
      dict set pins $name [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]
    }
  }
  close $fp
  return $pins
}

# p+ tap ring on vss with li over its contacts
proc ring {x1 y1 x2 y2} {
  foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    wire psd $a $b $c $d 0.6
    wire li  $a $b $c $d 0.33
  }
  foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    if {$a == $c} {
      wire psc $a [expr {$b + 0.3}] $c [expr {$d - 0.3}] 0.17
    } else {
      wire psc [expr {$a + 0.3}] $b [expr {$c - 0.3}] $d 0.17
    }
  }
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# Points where a net leaves a block: net, x, y, layer there, pad size
set points {}

proc free_column {x} {
  global points
  set moved 1
  while {$moved} {
    set moved 0
    foreach {n xp yp layer w} $points {
      if {abs($xp - $x) < 1.79} {set x [expr {$xp + 1.8}]; set moved 1}
    }
  }
  return $x
}

# Leaf with its lower left at x, y; returns its upper right
proc leaf {name x y} {
  global block size pins points ringed
  set cell [lindex $block($name) 0]
  if {$name in $ringed} {
    set x [expr {$x + 3.0}]
    set y [expr {$y + 3.0}]
  }
  area $x $y $x $y
  getcell $cell
  identify $name
  lassign [box values] ix1 iy1 ix2 iy2
  lassign $size($cell) x1 y1
  set dx [expr {$ix1 - $x1}]
  set dy [expr {$iy1 - $y1}]
  foreach {pin net} [lrange $block($name) 1 end] {
    lassign [dict get $pins($cell) $pin] px1 py1 px2 py2
    lappend points $net [expr {$dx + ($px1 + $px2) / 2.0}] [expr {$dy + ($py1 + $py2) / 2.0}] metal3 \
      [expr {min($px2 - $px1, $py2 - $py1)}]
  }
  if {$name in $ringed} {
    ring [expr {$ix1 - 2.0}] [expr {$iy1 - 2.0}] [expr {$ix2 + 2.0}] [expr {$iy2 + 2.0}]
    lappend points vss [expr {$ix1 - 2.0}] [expr {$iy2 + 2.0}] li 0.5
    return [list [expr {$ix2 + 3.0}] [expr {$iy2 + 3.0}]]
  }
  return [list $ix2 $iy2]
}

# Level shifter with its lower left at x, y; returns its upper right
proc shifter {name x y} {
  global block shifter tracks exits points
  lassign $block($name) kind in out
  set nets [dict create in $in out $out vss vss vin vin out5v0 out5v0]
  foreach local {b l h d} {dict set nets $local ${name}_$local}
  set dx $x
  set top $y
  set taps {}
  foreach {dev type w l drain gate source} $shifter($kind) {
    lassign [device ${name}_$dev $type $w $l $dx [expr {$y + 0.5}]] cx cy hw hh sd gy
    set top [expr {max($top, $cy + $hh)}]

    # source tied to the ring on li
    rect li [expr {$cx - $hw}] [expr {$cy - 0.085}] [expr {$cx - $sd}] [expr {$cy + 0.085}]

    # upper gate contact carried right of the drain on met1; the lower one
    # is widened to the minimum met1 area
    set xg [expr {$cx + $sd + 0.45}]
    rect metal1 $cx [expr {$cy + $gy - 0.115}] [expr {$xg + 0.16}] [expr {$cy + $gy + 0.115}]
    centred metal1 $xg [expr {$cy + $gy}] 0.32 0.26
    centred metal2 $xg [expr {$cy + $gy}] 0.26 0.32
    centred via1   $xg [expr {$cy + $gy}] 0.26 0.26
    lappend taps $gate $xg [expr {$cy + $gy}]
    centred metal1 $cx [expr {$cy - $gy}] 0.46 0.23

    foreach {net xt} [list $source [expr {$cx - $sd}] $drain [expr {$cx + $sd}]] {
      centred metal1 $xt $cy 0.26 0.32
      centred metal2 $xt $cy 0.26 0.32
      centred via1   $xt $cy 0.26 0.26
      lappend taps $net $xt $cy
    }
    set right [expr {$cx + $hw}]
    set dx [expr {$right + 3.0}]
  }

  # local met3 tracks, and the exits onto met4 clear of the stubs below
  set ytrack [expr {$top + 1.2}]
  set xexit [expr {$x + 0.5}]
  foreach local $tracks($kind) {
    set net [dict get $nets $local]
    set xs {}
    foreach {n xt yt} $taps {
      if {$n ne $local} continue
      wire metal2 $xt $yt $xt $ytrack 0.16
      centred metal2 $xt $ytrack 0.37 0.37
      centred via2 $xt $ytrack 0.28 0.28
      lappend xs $xt
    }
    if {$local in $exits($kind)} {
      set xexit [free_column $xexit]
      lappend xs $xexit
      lappend points $net $xexit $ytrack metal3 0.5
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set right [expr {max($right, $x2)}]
    wire metal3 $x1 $ytrack $x2 $ytrack 0.4
    if {$local in {b l h d}} {
      area $x1 [expr {$ytrack - 0.2}] [expr {$x1 + 0.4}] [expr {$ytrack + 0.2}]
      label $net FreeSans 0.4 0 0 0 c metal3
    }
    set ytrack [expr {$ytrack + 0.8}]
  }
  return [list $right [expr {$ytrack - 0.4}]]
}

foreach name [array names block] {
  set cell [lindex $block($name) 0]
  if {[string match hebo_* $cell] && ![info exists size($cell)]} {
    load $cell
    select top cell
    set size($cell) [box values]
    set pins($cell) [leaf_pins $cell]
  }
}
load hebo_zcd

set x 0.0
foreach column $floorplan {
  set y 0.0
  set width 0
  foreach shelf $column {
    set xs $x
    set height $y
    foreach name $shelf {
      if {[string match hebo_* [lindex $block($name) 0]]} {
        lassign [leaf $name $xs $y] x2 y2
      } else {
        lassign [shifter $name $xs $y] x2 y2
      }
      set xs [expr {$x2 + 3.0}]
      set width [expr {max($width, $x2 - $x)}]
      set height [expr {max($height, $y2)}]
    }
    set y [expr {$height + 3.0}]
  }
  set x [expr {$x + $width + 5.0}]
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

set yblocks 0
foreach {net xp yp layer w} $points {set yblocks [expr {max($yblocks, $yp)}]}
set ytrack [expr {$yblocks + 3.0}]
foreach nets $channel {
  set used {}
  foreach net $nets {
    set xs {}
    foreach {n xp yp layer w} $points {
      if {$n eq $net} {lappend xs $xp}
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
    foreach {u1 u2} $used {
      if {$x1 < $u2 + 1.6 && $x2 > $u1 - 1.6} {error "$net overlaps another net on its track"}
    }
    lappend used $x1 $x2
    wire metal5 $x1 $ytrack $x2 $ytrack 1.6
    set track($net) [list $ytrack [expr {($x1 + $x2) / 2.0}]]
  }
  set ytrack [expr {$ytrack + 3.2}]
}
set ytop [expr {$ytrack}]

# A stub runs straight through everything between its point and its track,
# so two nets never share a column, and a net off the channel is one port.
foreach {net xp yp layer w} $points {
  foreach {other xo yo layer2 w2} $points {
    if {$other ne $net && abs($xo - $xp) < 1.6} {error "$net and $other share a column at x $xp"}
  }
  if {![info exists track($net)] && ($net ni $ports || [llength [lsearch -all $points $net]] > 1)} {
    error "$net has no track"
  }
}

# stubs from every point to its track, or to the top edge for a lone port
foreach {net xp yp layer w} $points {
  set width [expr {$net in $supplies ? 1.0 : 0.6}]
  if {$layer eq "metal3" && $w >= 0.9} {
    set v [expr {$w - 0.2}]
    centred via3   $xp $yp $v $v
    centred metal4 $xp $yp [expr {$v + 0.1}] [expr {$v + 0.1}]
  } else {
    stack $xp $yp $layer metal4
  }
  if {[info exists track($net)]} {
    set yt [lindex $track($net) 0]
    wire metal4 $xp $yp $xp $yt $width
    stack $xp $yt metal4 metal5
  } else {
    wire metal4 $xp $yp $xp $ytop $width
    set stub($net) [list $xp $ytop]
  }
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

foreach net $ports {
  if {[info exists track($net)]} {
    lassign $track($net) y x
    area [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    label $net FreeSans 0.4 0 0 0 c metal5
  } else {
    lassign $stub($net) x y
    area [expr {$x - 0.3}] [expr {$y - 1.0}] [expr {$x + 0.3}] $y
    label $net FreeSans 0.4 0 0 0 c metal4
  }
  port make
}
foreach net [array names track] {
  if {$net in $ports} continue
  lassign $track($net) y x
  area [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
  label $net FreeSans 0.4 0 0 0 c metal5
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "hebo_zcd size [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
cd $out
save hebo_zcd
gds write hebo_zcd
quit -noprompt
