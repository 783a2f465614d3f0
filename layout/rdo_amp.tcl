# Charge amplifier core layout

set gdsout [file normalize build/gds/rdo_amp.gds]
file mkdir build/layout [file dirname $gdsout]
cd build/layout
drc off
load rdo_amp -silent

# Geometry helpers
proc q {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
  paint $layer
}

proc pad {layer x y wx wy} {
  rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

proc via1 {x y} { pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26 }
proc via2 {x y} { pad m2 $x $y 0.37 0.30; pad m3 $x $y 0.38 0.64; pad via2 $x $y 0.28 0.28 }
proc via3 {x y} { pad m3 $x $y 0.38 0.38; pad m4 $x $y 0.34 0.34; pad via3 $x $y 0.32 0.32 }

# Read a generated cell back
# Magic keeps no query for a child's layers, so the cell is written out and its
# rectangles are read from the file.
set ::cellcache [dict create]
proc cellrects {cell} {
  if {[dict exists $::cellcache $cell]} { return [dict get $::cellcache $cell] }
  load $cell -silent
  save $cell
  load $::current -silent
  set rects [dict create]
  set layer ""
  set file [open $cell.mag]
  foreach line [split [read $file] "\n"] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
      dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
    }
    if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
      dict set rects bbox [list [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]]
    }
  }
  close $file
  dict set ::cellcache $cell $rects
  return $rects
}

proc layerbox {rects layers} {
  set box {}
  foreach layer $layers {
    if {![dict exists $rects $layer]} { continue }
    foreach r [dict get $rects $layer] {
      if {$box eq {}} { set box $r; continue }
      lassign $box a b c d
      lassign $r e f g h
      set box [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
    }
  }
  return $box
}

proc centres {rects layer} {
  set out {}
  if {![dict exists $rects $layer]} { return $out }
  foreach r [dict get $rects $layer] {
    lassign $r x1 y1 x2 y2
    lappend out [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $y1 $x2 $y2]
  }
  return [lsort -real -index 0 $out]
}

# Place and wire one device
# Every pin becomes a metal2 leg that ends in a stacked via to a metal4 stub at a
# slot left or right of the device; the stub rises to the net's metal3 track in
# the channel above the row. Fingers too short for separate drain and source
# straps take the source through the ring. Returns the extent with the slots.
set ::stubs {}
set ::placed {}

proc mosdev {name kind params pins x y} {
  set types {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}
  set type [dict get $types $kind]
  set w [dict get $params w]
  set nf [dict get $params nf]
  set single [expr {$nf == 1 || [dict exists $pins G0]}]
  set tied [expr {!$single && $w < 0.86}]
  if {$tied && [dict get $pins S] ne [dict get $pins B]} {
    error "$name: fingers under 0.86 um tie the source to the ring, so S must be the bulk net"
  }
  box [q $x]um [q $y]um [q $x]um [q $y]um
  magic::gencell sky130::$type $name w $w l [dict get $params l] nf $nf \
      botc 0 topc 1 viagb 100 viagt 0 viagl 0 viagr 0 guard 1
  set cell [instance list celldef $name]
  set rects [cellrects $cell]
  lassign [lindex [dict get $rects bbox] 0] bx1 by1 bx2 by2
  set ox [expr {$x - $bx1}]
  set oy [expr {$y - $by1}]
  set diffc [expr {[string match n* $kind] ? "ndiffc" : "pdiffc"}]
  set tapc [expr {[string match n* $kind] ? "psubdiffcont" : "nsubdiffcont"}]
  set columns [centres $rects $diffc]
  set gates {}
  foreach g [centres $rects polycont] { if {[lindex $g 1] > 0} { lappend gates $g } }
  set ring [lsort -real -index 1 [centres $rects $tapc]]
  set bottom [lindex $ring 0]
  set stripbot [lindex [lindex $columns 0] 3]
  set striptop [lindex [lindex $columns 0] 5]
  set legs {}

  # Join the gates on metal1 and take the gate pin at the last finger
  set gy [expr {$oy + [lindex [lindex $gates 0] 1]}]
  if {[dict exists $pins G0]} {
    foreach g $gates key {G0 G1} side {L R} {
      set gx [expr {$ox + [lindex $g 0]}]
      via1r $gx $gy
      lappend legs [list $key $gx $gy $side]
    }
  } else {
    set gx1 [expr {$ox + [lindex [lindex $gates 0] 2] - 0.06}]
    set gx2 [expr {$ox + [lindex [lindex $gates end] 4] + 0.06}]
    rect m1 $gx1 [expr {$gy - 0.115}] $gx2 [expr {$gy + 0.115}]
    set gx [expr {$ox + [lindex [lindex $gates end] 0]}]
    via1r $gx $gy
    lappend legs [list G $gx $gy R]
  }

  # Take the bulk at the ring's lower side
  set rx [expr {$ox + [lindex $bottom 4] - 0.3}]
  set ry [expr {$oy + [lindex $bottom 1]}]
  via1 $rx $ry
  lappend legs [list B $rx $ry R]

  # Strap drains and sources
  set even {}
  set odd {}
  foreach c $columns k [lsearch -all $columns *] {
    if {$k % 2 == 0} { lappend even [expr {$ox + [lindex $c 0]}] } else { lappend odd [expr {$ox + [lindex $c 0]}] }
  }
  set mid [expr {$oy + ([lindex [lindex $columns 0] 3] + [lindex [lindex $columns 0] 5]) / 2.0}]
  if {$single} {
    set keys [expr {[dict exists $pins G0] ? {C0 C1 C2} : {D S}}]
    foreach c $columns key $keys side [lrange {L R R} 0 [llength $columns]-1] {
      set cx [expr {$ox + [lindex $c 0]}]
      if {$key eq "C2"} {
        rect m1 [expr {$cx - 0.115}] [expr {$oy + $stripbot}] [expr {$cx + 0.115}] [expr {$ry + 0.1}]
        continue
      }
      via1 $cx $mid
      lappend legs [list $key $cx $mid $side]
    }
  } elseif {$tied} {
    foreach cx $odd {
      rect m1 [expr {$cx - 0.115}] [expr {$oy + $stripbot}] [expr {$cx + 0.115}] [expr {$ry + 0.1}]
    }
    foreach cx $even { via1 $cx $mid }
    rect m2 [lindex $even 0] [expr {$mid - 0.13}] [lindex $even end] [expr {$mid + 0.13}]
    lappend legs [list D [lindex $even end] $mid R]
  } else {
    set dy [expr {$oy + $striptop - 0.16}]
    set sy [expr {$oy + $stripbot + 0.16}]
    foreach cx $even { via1 $cx $dy }
    foreach cx $odd { via1 $cx $sy }
    rect m2 [lindex $even 0] [expr {$dy - 0.13}] [lindex $even end] [expr {$dy + 0.13}]
    rect m2 [lindex $odd 0] [expr {$sy - 0.13}] [lindex $odd end] [expr {$sy + 0.13}]
    lappend legs [list D [lindex $even end] $dy R] [list S [lindex $odd end] $sy R]
  }
  set left [expr {$x - 0.3}]
  set right [expr {$x + ($bx2 - $bx1) + 0.3}]
  lappend ::placed [list $name $left $y $right [expr {$y + $by2 - $by1}]]
  return [legs $legs $pins $left $right]
}

# Gate pad via turned so the pad stays clear of the strips below
proc via1r {x y} { pad m1 $x $y 0.32 0.26; pad m2 $x $y 0.32 0.26; pad via1 $x $y 0.26 0.26 }

# Run each leg out to its slot and stack the vias there
proc legs {legs pins left right} {
  set nl 0
  set nr 0
  foreach leg $legs {
    lassign $leg key px py side
    if {![dict exists $pins $key]} { error "no net for pin $key" }
    set net [dict get $pins $key]
    if {$side eq "L"} {
      set sx [expr {$left - 0.5 - $nl * 0.8}]
      incr nl
    } else {
      set sx [expr {$right + 0.5 + $nr * 0.8}]
      incr nr
    }
    rect m2 $px [expr {$py - 0.13}] $sx [expr {$py + 0.13}]
    via2 $sx $py
    via3 $sx $py
    lappend ::stubs [list $net $sx $py]
  }
  return [list [expr {$left - 0.3 - $nl * 0.8}] [expr {$right + 0.3 + $nr * 0.8}]]
}

# Place the reset switch and the input pseudo-resistor unit on one input
# Both pfets are drawn without rings and overlapped on their input column, so
# the input node has one shared diffusion, as the schematic's areas assume. The
# unit's dummy closes the middle node, and a tap on the right ties the common
# well to VCM. The input leaves under the diffusion, away from the gate pads.
proc inputdev {name pins x y} {
  set cells {}
  set defs {}
  foreach part {S U} l {0.5 10} nf {1 2} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 ${name}$part w 0.5 l $l nf $nf botc 0 topc 1 guard 0
    set def [instance list celldef ${name}$part]
    lappend defs $def
    lappend cells [cellrects $def]
    select cell ${name}$part
    delete
  }
  lassign $cells switch unit
  lassign [layerbox $switch nwell] sx1 sy1 sx2 sy2
  set scol [centres $switch pdiffc]
  set ucol [centres $unit pdiffc]
  set ox [q [expr {$x - $sx1}]]
  set oy [q [expr {$y - $sy1}]]

  # Place the unit so that its first column lies on the switch's second
  set ux [q [expr {$ox + [lindex [lindex $scol 1] 0] - [lindex [lindex $ucol 0] 0]}]]
  foreach def $defs part {S U} px [list $ox $ux] {
    getcell $def child 0 0 parent ${px}um ${oy}um
    identify ${name}$part
  }

  set column [lindex $scol 0]
  set mid [expr {$oy + ([lindex $column 3] + [lindex $column 5]) / 2.0}]
  set low [expr {$oy + [lindex $column 3] - 0.55}]
  set gates {}
  foreach g [centres $switch polycont] { lappend gates [list [expr {$ox + [lindex $g 0]}] [expr {$oy + [lindex $g 1]}]] }
  foreach g [centres $unit polycont] { lappend gates [list [expr {$ux + [lindex $g 0]}] [expr {$oy + [lindex $g 1]}]] }
  set out [expr {$ox + [lindex $column 0]}]
  set in [expr {$ux + [lindex [lindex $ucol 0] 0]}]
  set middle [expr {$ux + [lindex [lindex $ucol 1] 0]}]
  set well [expr {$ux + [lindex [lindex $ucol 2] 0]}]
  set strip [expr {$oy + [lindex $column 3]}]
  set legs {}

  # Output and middle columns at mid height
  via1 $out $mid
  via1 $middle $mid
  lappend legs [list OUT $out $mid L] [list MID $middle $mid R]

  # Input and VCM columns below the diffusion
  foreach cx [list $in $well] key {IN VCM} side {L R} {
    rect m1 [expr {$cx - 0.115}] $strip [expr {$cx + 0.115}] $low
    via1 $cx $low
    lappend legs [list $key $cx $low $side]
  }

  # Gates; the unit's gate climbs over the dummy's pad
  lassign [lindex $gates 0] gx gy
  via1r $gx $gy
  lappend legs [list RST $gx $gy L]
  lassign [lindex $gates 2] gx gy
  via1r $gx $gy
  lappend legs [list DUMMY $gx $gy R]
  lassign [lindex $gates 1] gx gy
  via1r $gx $gy
  rect m2 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$gy + 0.55}]
  lappend legs [list GATE $gx [expr {$gy + 0.55}] R]

  # Well taps at both ends, joined to the VCM column under the input
  # The unit is 20 um long, so one tap alone leaves the switch too far from it.
  set tx [expr {$well + 1.0}]
  set lx [expr {$out - 1.0}]
  set under [expr {$low - 0.55}]
  foreach cx [list $tx $lx] {
    pad nsubdiff $cx $mid 0.41 0.41
    pad nsubdiffcont $cx $mid 0.17 0.17
    pad locali $cx $mid 0.33 0.41
    pad viali $cx $mid 0.17 0.17
    rect m1 [expr {$cx - 0.145}] [expr {$mid + 0.2}] [expr {$cx + 0.145}] [expr {$under - 0.13}]
  }
  rect m1 $well [expr {$low - 0.13}] [expr {$tx + 0.145}] [expr {$low + 0.13}]
  rect m1 [expr {$lx - 0.145}] [expr {$under - 0.13}] [expr {$tx + 0.145}] [expr {$under + 0.13}]
  rect nwell [expr {$lx - 0.5}] [expr {$oy + $sy1 - 0.3}] [expr {$tx + 0.5}] [expr {$oy + $sy2 + 0.3}]

  set left [expr {$lx - 0.6}]
  set right [expr {$tx + 0.6}]
  lappend ::placed [list $name $left [expr {$under - 0.3}] $right [expr {$oy + $sy2}]]
  return [legs $legs $pins $left $right]
}

# Place a MIM capacitor; its stubs rise from the top plate and the bottom-plate strip
proc mimdev {name params top bot x y} {
  box [q $x]um [q $y]um [q $x]um [q $y]um
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w [dict get $params w] l [dict get $params l]
  set rects [cellrects [instance list celldef $name]]
  lassign [lindex [dict get $rects bbox] 0] bx1 by1 bx2 by2
  set ox [expr {$x - $bx1}]
  set oy [expr {$y - $by1}]
  lassign [lindex [centres $rects mimcapcontact] 0] tx ty
  lassign [lindex [centres $rects via3] 0] sx sy
  set outer [layerbox $rects {metal3}]
  lappend ::stubs [list $top [expr {$ox + $tx}] [expr {$oy + $ty}]] [list $bot [expr {$ox + $sx}] [expr {$oy + $sy}]]
  lappend ::placed [list $name [expr {$ox + [lindex $outer 0]}] $y [expr {$ox + [lindex $outer 2]}] [expr {$oy + [lindex $outer 3]}]]
  return [list [expr {$ox + [lindex $outer 0] - 0.5}] [expr {$ox + [lindex $outer 2] + 0.5}]]
}

# Place a high-resistance poly resistor upright; both ends leave to the right
proc resdev {name length a b x y} {
  box [q $x]um [q $y]um [q $x]um [q $y]um
  magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length
  set rects [cellrects [instance list celldef $name]]
  lassign [lindex [dict get $rects bbox] 0] bx1 by1 bx2 by2
  set ox [expr {$x - $bx1}]
  set oy [expr {$y - $by1}]
  set ends [lsort -real -index 1 [centres $rects viali]]
  set legs {}
  foreach e $ends key {A B} {
    set ex [expr {$ox + [lindex $e 0]}]
    set ey [expr {$oy + [lindex $e 1]}]
    via1 $ex $ey
    lappend legs [list $key $ex $ey R]
  }
  set left [expr {$x - 0.3}]
  set right [expr {$x + ($bx2 - $bx1) + 0.3}]
  lappend ::placed [list $name $left $y $right [expr {$y + $by2 - $by1}]]
  return [legs $legs [dict create A $a B $b] $left $right]
}

# Rows and channels
# A row places its devices from the left edge; each slot list widens the pitch.
# The channel above holds one metal3 track a net, in the order the net first
# appears unless the row names an order.
set ::rowtop 0.0
set ::rows 0
set ::current rdo_amp
set ::axis 0.0
set ::rowspans {}
set ::tracks {}

proc row {x0 order devices} {
  set y [expr {$::rowtop + 1.5}]
  set cell row[incr ::rows]
  load $cell -silent
  set ::current $cell
  set ::stubs {}
  set ::placed {}
  set x $x0
  set rowleft $x0
  foreach d $devices {
    set kind [lindex $d 0]
    if {$kind eq "gap"} { set x [expr {$x + [lindex $d 1]}]; continue }
    set name [lindex $d 1]
    set pins [lindex $d 3]
    if {$kind in {n nl p pl}} {
      if {[dict exists $pins G0]} {
        set x [expr {$x + 1.6}]
      } elseif {[dict get [lindex $d 2] nf] == 1} {
        set x [expr {$x + 0.8}]
      }
    }
    switch $kind {
      mim { lassign [mimdev $name [lindex $d 2] [lindex $d 3] [lindex $d 4] $x $y] l r }
      res { lassign [resdev $name [lindex $d 2] [lindex $d 3] [lindex $d 4] $x $y] l r }
      input { lassign [inputdev $name [lindex $d 2] [expr {$x + 2.4}] $y] l r }
      default { lassign [mosdev $name $kind [lindex $d 2] [lindex $d 3] $x $y] l r }
    }
    set rowleft [expr {min($rowleft, $l)}]
    set x [expr {$r + 2.1}]
  }

  # Give each net a track above the highest device
  set top $y
  foreach p $::placed { set top [expr {max($top, [lindex $p 4])}] }
  foreach s $::stubs { set top [expr {max($top, [lindex $s 2] + 0.4)}] }
  set nets $order
  foreach s $::stubs {
    if {[lsearch -exact $nets [lindex $s 0]] < 0} { lappend nets [lindex $s 0] }
  }
  set ty [expr {$top + 1.6}]
  foreach entry $nets {
    set net [lindex [split $entry /] 0]
    set xs {}
    if {$entry eq $net} {
      foreach s $::stubs {
        lassign $s n sx sy
        if {$n ne $net} { continue }
        rect m4 [expr {$sx - 0.15}] $sy [expr {$sx + 0.15}] $ty
        via3 $sx $ty
        lappend xs $sx
      }
    }

    # Run a quiet rail with no pins here along the whole row as a shield
    # A second track of a rail is named NET/2, so both inputs can have the same
    # pair of neighbours. A listed signal with no pins takes no track.
    if {[llength $xs] == 0} {
      if {$entry ne $net || $net in {VSS VCM VDD}} {
        set xs [list $x0 $x]
      } else {
        continue
      }
    }
    lappend ::tracks [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty]
    set ty [expr {$ty + 0.8}]
  }

  # Centre the row on the axis
  set shift [expr {[q [expr {$::axis - ($x0 + $x) / 2.0}]]}]
  load rdo_amp -silent
  set ::current rdo_amp
  getcell $cell child 0 0 parent ${shift}um 0um
  set ::tracks [lmap t $::tracks {
    lassign $t n x1 x2 yt
    expr {$yt > $y ? [list $n [expr {$x1 + $shift}] [expr {$x2 + $shift}] $yt] : $t}
  }]
  lappend ::rowspans [list [expr {$y - 1.5}] $ty [expr {$rowleft + $shift}]]
  set ::rowtop [expr {$ty + 0.4}]
}

# Name an inner net, so extraction keeps the schematic's name
proc netlabel {net x y} {
  box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
  label $net c metal3
}

# Trunks join each net's tracks and carry the port labels
# A trunk runs just left of the rows that it passes, so tracks stay short. The
# inputs are placed first with two free places on either side, then the nets of
# short span, which sit closest to their rows.
proc trunks {ports} {
  set nets {}
  foreach n [concat [lmap t $::tracks {lindex $t 0}] $ports] {
    if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
  }
  set spans {}
  foreach net $nets {
    set ys [lmap t $::tracks {expr {[lindex $t 0] eq $net ? [lindex $t 3] : [continue]}}]
    if {[llength $ys] == 0} { set ys {0.5} }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 1.0)}]
    lappend spans [list $net $y1 $y2 [expr {$y2 - $y1}]]
  }
  set placed {}
  set inputs [lmap s $spans {expr {[lindex $s 0] in {INP INN} ? $s : [continue]}}]
  set others [lmap s $spans {expr {[lindex $s 0] in {INP INN} ? [continue] : $s}}]
  foreach span [concat $inputs [lsort -real -index 3 $others]] {
    lassign $span net y1 y2
    set mine [lmap t $::tracks {expr {[lindex $t 0] eq $net ? $t : [continue]}}]
    set isport [expr {[lsearch -exact $ports $net] >= 0}]
    if {[llength $mine] == 0 && !$isport} { continue }
    if {[llength $mine] == 1 && !$isport} {
      lassign [lindex $mine 0] n x1 x2 ty
      rect m3 [expr {$x1 - 0.19}] [expr {$ty - 0.15}] [expr {$x2 + 0.19}] [expr {$ty + 0.15}]
      netlabel $net $x1 $ty
      continue
    }

    # Find the first free place left of every row in the span
    set x 1e9
    foreach r $::rowspans {
      lassign $r ry1 ry2 left
      if {$ry1 < $y2 + 1.0 && $ry2 > $y1 - 1.0} { set x [expr {min($x, $left - 1.0)}] }
    }
    set moved 1
    while {$moved} {
      set moved 0
      foreach t $placed {
        lassign $t tx ty1 ty2 tnet
        set gap [expr {($net in {INP INN}) != ($tnet in {INP INN}) ? 2.39 : 0.79}]
        if {abs($tx - $x) < $gap && $ty1 < $y2 + 1.0 && $ty2 > $y1 - 1.0} {
          set x [expr {min($x, $tx - $gap - 0.01)}]
          set moved 1
        }
      }
    }
    lappend placed [list $x $y1 $y2 $net]

    # Draw the trunk and join its tracks
    rect m4 [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}]
    foreach t $mine {
      lassign $t n x1 x2 ty
      rect m3 [expr {$x - 0.19}] [expr {$ty - 0.15}] [expr {$x2 + 0.19}] [expr {$ty + 0.15}]
      via3 $x $ty
    }
    if {$isport} {
      box [q [expr {$x - 0.15}]]um [q [expr {$y1 - 0.15}]]um [q [expr {$x + 0.15}]]um [q [expr {$y1 + 0.15}]]um
      label $net c metal4
      port make [expr {[lsearch -exact $ports $net] + 1}]
    } else {
      netlabel $net $x $y1
    }
  }
}

# Pseudo-resistor boost copies
# Each group of 48 ramp-diode copies is three devices of 16 fingers.
proc boost {name d} {
  set out {}
  foreach k {1 2 3} { lappend out [list n ${name}_$k {w 0.5 l 2 nf 16} [list D $d G VBST S VSS B VSS]] }
  return $out
}
row 0 {} [concat [boost XGBNB1 BBN1] [boost XGBPB1 BBP1]]
row 0 {} [concat [boost XGBNB2 BBN2] [boost XGBPB2 BBP2]]
row 0 {} [concat [boost XGAB1 BA1] [boost XGAB2 BA2]]

# Output-side gate networks, OUTN side left and OUTP side right
row 0 {} {
  {p XGBN1_1 {w 0.5 l 10 nf 4} {D GBN1 G GBN1 S OUTN B OUTN}}
  {p XGBN1_2 {w 0.5 l 10 nf 4} {D GBN1 G GBN1 S OUTN B OUTN}}
  {p XGBP1_2 {w 0.5 l 10 nf 4} {D GBP1 G GBP1 S OUTP B OUTP}}
  {p XGBP1_1 {w 0.5 l 10 nf 4} {D GBP1 G GBP1 S OUTP B OUTP}}
}
foreach k {1 2} {
  row 0 {} [list \
    [list p XGBN3_$k {w 0.5 l 20 nf 4} {D VSS G GBN1 S XBN B XBN}] \
    [list p XGBP3_$k {w 0.5 l 20 nf 4} {D VSS G GBP1 S XBP B XBP}]]
}
foreach k {1 2} {
  row 0 {} [list \
    [list p XGBN4_$k {w 0.5 l 20 nf 5} {D GBN G GBN S XBN B XBN}] \
    [list p XGBP4_$k {w 0.5 l 20 nf 5} {D GBP G GBP S XBP B XBP}]]
}
row 0 {} {
  {n XGBN1S {w 0.5 l 20 nf 1} {D GBN1 G IPRN S VSS B VSS}}
  {n XGBN4S {w 0.5 l 20 nf 1} {D GBN G IPRN S VSS B VSS}}
  {p XGBN3S {w 0.5 l 20 nf 1} {D XBN G IPRP S VDD B VDD}}
  {n XGBNW1 {w 0.5 l 1 nf 1} {D GBN1 G PRR S BBN1 B VSS}}
  {n XGBNW2 {w 0.5 l 1 nf 1} {D GBN G PRR S BBN2 B VSS}}
  {n XGBPW2 {w 0.5 l 1 nf 1} {D GBP G PRR S BBP2 B VSS}}
  {n XGBPW1 {w 0.5 l 1 nf 1} {D GBP1 G PRR S BBP1 B VSS}}
  {p XGBP3S {w 0.5 l 20 nf 1} {D XBP G IPRP S VDD B VDD}}
  {n XGBP4S {w 0.5 l 20 nf 1} {D GBP G IPRN S VSS B VSS}}
  {n XGBP1S {w 0.5 l 20 nf 1} {D GBP1 G IPRN S VSS B VSS}}
}

# Input-side gate network on VCM
row 0 {} {
  {p XGA1 {w 0.5 l 10 nf 4} {D GA1 G GA1 S VCM B VCM}}
  {n XGA1S {w 0.5 l 20 nf 1} {D GA1 G IPRN S VSS B VSS}}
  {n XGA4S {w 0.5 l 20 nf 1} {D GA G IPRN S VSS B VSS}}
  {p XGA3S {w 0.5 l 20 nf 1} {D XA G IPRP S VDD B VDD}}
  {n XGAW1 {w 0.5 l 1 nf 1} {D GA1 G PRR S BA1 B VSS}}
  {n XGAW2 {w 0.5 l 1 nf 1} {D GA G PRR S BA2 B VSS}}
}
row 0 {} {
  {p XGA3_1 {w 0.5 l 20 nf 4} {D VSS G GA1 S XA B XA}}
  {p XGA3_2 {w 0.5 l 20 nf 4} {D VSS G GA1 S XA B XA}}
}
row 0 {} {
  {p XGA4_1 {w 0.5 l 20 nf 5} {D GA G GA S XA B XA}}
  {p XGA4_2 {w 0.5 l 20 nf 5} {D GA G GA S XA B XA}}
}

# Degeneration resistors; the CMFB's is split in two
row 0 {} {
  {res XOTAA_R10 30 XOTAA_SRN VSS}
  {res XOTAB_R10 30 XOTAB_SRN VSS}
  {res XCMFB_R11A 27 XCMFB_SR11 XCMFB_SR11M}
  {res XCMFB_R11B 27 XCMFB_SR11M VSS}
  {res XOTAB_R11 30 XOTAB_SRP VSS}
  {res XOTAA_R11 30 XOTAA_SRP VSS}
}

# Control logic: segment switches, reset and trim complements
proc segswitches {s con} {
  set o XOTA$s
  return [list \
    [list p ${o}_I1 {w 0.84 l 0.15 nf 1} [list D ${o}_CONB G $con S VDD B VDD]] \
    [list n ${o}_I2 {w 0.42 l 0.15 nf 1} [list D ${o}_CONB G $con S VSS B VSS]] \
    [list nl ${o}_S1 {w 0.42 l 0.15 nf 1} [list D ${o}_VCP G $con S VCASP B VSS]] \
    [list pl ${o}_S2 {w 0.42 l 0.35 nf 1} [list D ${o}_VCP G ${o}_CONB S VCASP B VDD]] \
    [list p ${o}_S3 {w 0.42 l 0.15 nf 1} [list D ${o}_VCP G $con S VDD B VDD]] \
    [list nl ${o}_S4 {w 0.42 l 0.15 nf 1} [list D ${o}_VCN G $con S VCASN B VSS]] \
    [list pl ${o}_S5 {w 0.42 l 0.35 nf 1} [list D ${o}_VCN G ${o}_CONB S VCASN B VDD]] \
    [list n ${o}_S6 {w 0.42 l 0.15 nf 1} [list D ${o}_VCN G ${o}_CONB S VSS B VSS]]]
}
proc inverter {name in out} {
  return [list \
    [list n ${name}N {w 0.42 l 0.15 nf 1} [list D $out G $in S VSS B VSS]] \
    [list p ${name}P {w 0.84 l 0.15 nf 1} [list D $out G $in S VDD B VDD]]]
}
row 0 {} [concat [segswitches A VDD] [segswitches B SEG_CON] \
  [inverter XIR RST RSTB] [inverter XIT0 TRIM0 TB0] [inverter XIT1 TRIM1 TB1] \
  [inverter XIT2 TRIM2 TB2] [inverter XIT3 TRIM3 TB3]]

# Common-mode feedback
row 0 {} {
  {n XCMFB_M5 {w 2 l 2 nf 1} {D XCMFB_TAIL1 G VBNA S VSS B VSS}}
  {nl XCMFB_M1 {w 0.5 l 4 nf 1} {D XCMFB_SENSE G OUTP S XCMFB_TAIL1 B VSS}}
  {nl XCMFB_M2 {w 0.5 l 4 nf 1} {D XCMFB_REF G VCM S XCMFB_TAIL1 B VSS}}
  {n XCMFB_M11 {w 2.67 l 2 nf 1} {D CMC G CMC S XCMFB_SR11 B VSS}}
  {nl XCMFB_M4 {w 0.5 l 4 nf 1} {D XCMFB_REF G VCM S XCMFB_TAIL2 B VSS}}
  {nl XCMFB_M3 {w 0.5 l 4 nf 1} {D XCMFB_SENSE G OUTN S XCMFB_TAIL2 B VSS}}
  {n XCMFB_M6 {w 2 l 2 nf 1} {D XCMFB_TAIL2 G VBNA S VSS B VSS}}
  {pl XCMFB_M7 {w 0.7 l 2 nf 1} {D XCMFB_SENSE G XCMFB_SENSE S VDD B VDD}}
  {pl XCMFB_M9 {w 0.7 l 2 nf 4} {D CMC G XCMFB_SENSE S VDD B VDD}}
  {pl XCMFB_M8 {w 0.7 l 2 nf 1} {D XCMFB_REF G XCMFB_REF S VDD B VDD}}
}

# Tails, output cascodes and sinks, OUTN side left
row 0 {} {
  {n XOTAA_M8 {w 4 l 2 nf 2} {D OUTN G XOTAA_VCN S XOTAA_SINKN B VSS}}
  {n XOTAB_M8 {w 4 l 2 nf 2} {D OUTN G XOTAB_VCN S XOTAB_SINKN B VSS}}
  {n XOTAA_M10 {w 4 l 2 nf 1} {D XOTAA_SINKN G CMC S XOTAA_SRN B VSS}}
  {n XOTAB_M10 {w 4 l 2 nf 1} {D XOTAB_SINKN G CMC S XOTAB_SRN B VSS}}
  {n XOTAA_M3 {w 2 l 2 nf 12} {D XOTAA_TAIL G VBNA S VSS B VSS}}
  {n XOTAB_M3 {w 2 l 2 nf 12} {D XOTAB_TAIL G VBNB S VSS B VSS}}
  {n XOTAB_M11 {w 4 l 2 nf 1} {D XOTAB_SINKP G CMC S XOTAB_SRP B VSS}}
  {n XOTAA_M11 {w 4 l 2 nf 1} {D XOTAA_SINKP G CMC S XOTAA_SRP B VSS}}
  {n XOTAB_M9 {w 4 l 2 nf 2} {D OUTP G XOTAB_VCN S XOTAB_SINKP B VSS}}
  {n XOTAA_M9 {w 4 l 2 nf 2} {D OUTP G XOTAA_VCN S XOTAA_SINKP B VSS}}
}

# Folded sources and cascodes, FOLDN side left
row 0 {} {
  {pl XOTAA_M6 {w 12 l 3 nf 4} {D OUTN G XOTAA_VCP S XOTAA_FOLDN B VDD}}
  {pl XOTAB_M6 {w 12 l 3 nf 4} {D OUTN G XOTAB_VCP S XOTAB_FOLDN B VDD}}
  {pl XOTAB_M7 {w 12 l 3 nf 4} {D OUTP G XOTAB_VCP S XOTAB_FOLDP B VDD}}
  {pl XOTAA_M7 {w 12 l 3 nf 4} {D OUTP G XOTAA_VCP S XOTAA_FOLDP B VDD}}
}
row 0 {} {
  {pl XOTAA_M4 {w 6 l 4 nf 12} {D XOTAA_FOLDN G VBPA S VDD B VDD}}
  {pl XOTAB_M4 {w 6 l 4 nf 12} {D XOTAB_FOLDN G VBPB S VDD B VDD}}
  {pl XOTAB_M5 {w 6 l 4 nf 12} {D XOTAB_FOLDP G VBPB S VDD B VDD}}
  {pl XOTAA_M5 {w 6 l 4 nf 12} {D XOTAA_FOLDP G VBPA S VDD B VDD}}
}

# Trim switches
proc trimswitches {side tb out} {
  set out_list {}
  foreach k {0 1 2 3} {
    set t T$k$side
    lappend out_list \
      [list nl XS${side}${k}ON {w 0.42 l 0.15 nf 1} [list D $t G TRIM$k S $out B VSS]] \
      [list pl XS${side}${k}OP {w 0.42 l 0.35 nf 1} [list D $t G TB$k S $out B VDD]] \
      [list nl XS${side}${k}CN {w 0.42 l 0.15 nf 1} [list D $t G TB$k S VCM B VSS]] \
      [list pl XS${side}${k}CP {w 0.42 l 0.35 nf 1} [list D $t G TRIM$k S VCM B VDD]]
  }
  return $out_list
}
row 0 {} [concat [trimswitches P TB OUTN] [trimswitches N TB OUTP]]

# Input pairs of both segments in one common-centroid array
# Units run A1 B1 A2 B2 over B2 A2 B1 A1, so all four centroids fall on the
# array's centre; the end units are dummies.
proc unit {name which} {
  switch $which {
    A1 { set pins {D XOTAA_FOLDN G INP S XOTAA_TAIL B VSS} }
    A2 { set pins {D XOTAA_FOLDP G INN S XOTAA_TAIL B VSS} }
    B1 { set pins {D XOTAB_FOLDN G INP S XOTAB_TAIL B VSS} }
    B2 { set pins {D XOTAB_FOLDP G INN S XOTAB_TAIL B VSS} }
    D { set pins {D VSS G VSS S VSS B VSS} }
  }
  return [list nl $name {w 6 l 1.5 nf 2} $pins]
}
# Keep the input tracks between quiet rails
set inputs {VSS INP VCM INN VSS/2}
row 0 $inputs [list [unit XQD1 D] [unit XQ1 A1] [unit XQ2 B1] [unit XQ3 A2] [unit XQ4 B2] [unit XQD2 D]]
row 0 $inputs [list [unit XQD3 D] [unit XQ5 B2] [unit XQ6 A2] [unit XQ7 B1] [unit XQ8 A1] [unit XQD4 D]]

# Reset switches and input pseudo-resistor units, INP side left
row 0 $inputs {
  {input XINP {OUT OUTN RST RSTB IN INP MID MIDP GATE GA DUMMY VDD VCM VCM}}
  {p XPBP {w 0.5 l 10 nf 1} {D MIDP G GBN S OUTN B OUTN}}
  {p XPBN {w 0.5 l 10 nf 1} {D MIDN G GBP S OUTP B OUTP}}
  {input XINN {OUT OUTP RST RSTB IN INN MID MIDN GATE GA DUMMY VDD VCM VCM}}
}

# Feedback capacitors and trim bits in one common-centroid array
# Like units of one side sit in point-symmetric pairs and the other side's are
# their mirror image. The two units of bit 0 sit side by side in one row, so
# their floating node stays short. The corners and two edge cells are dummies,
# and the two single units of bit 1 share the centre.
set unitcap {w 2 l 2}
proc cap {name which} {
  set side [string index $which end]
  set in [expr {$side eq "P" ? "INP" : "INN"}]
  set out [expr {$side eq "P" ? "OUTN" : "OUTP"}]
  switch [string range $which 0 end-1] {
    F { return [list mim $name $::unitcap $in $out] }
    3 - 2 - 1 { return [list mim $name $::unitcap $in T[string index $which 0]$side] }
    0a { return [list mim $name $::unitcap $in M0$side] }
    0b { return [list mim $name $::unitcap M0$side T0$side] }
    D { return [list mim $name $::unitcap VSS VSS] }
  }
}
set grid {
  {D  FP 3P 3N FN D}
  {3P FP 2P 2N FN 3N}
  {0aP FP 0bP 0bN FN 0aN}
  {D  FN 1N 1P FP D}
  {3N FN 2N 2P FP 3P}
  {D  FN 3N 3P FP D}
}
foreach line $grid r {0 1 2 3 4 5} {
  set cells {}
  foreach which $line c {0 1 2 3 4 5} { lappend cells [cap XC$r$c [expr {$which eq "D" ? "DX" : $which}]] }

  # Keep each series node inside its row with its reset switch
  if {$r == 2} {
    set cells [concat [list {p XRPM0 {w 0.5 l 0.5 nf 1} {D M0P G RSTB S VCM B VCM}}] $cells \
      [list {p XRNM0 {w 0.5 l 0.5 nf 1} {D M0N G RSTB S VCM B VCM}}]]
  }
  row 0 {OUTN T3P T2P T1P T0P M0P VSS INP VCM INN VSS/2 M0N T0N T1N T2N T3N OUTP} $cells
}

trunks {VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR}

# Write the layout
select top cell
save rdo_amp
gds write $gdsout
puts "layout: wrote $gdsout"
quit -noprompt
