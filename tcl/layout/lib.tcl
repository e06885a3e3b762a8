# lib.tcl -- layout primitives and a small row/channel router (sourced inside Magic).
#
# Units are microns (floats); everything is snapped to the 5 nm grid when painted.
# A block is built as rows of items (device groups with a guard ring, MIM
# capacitors, snake resistors).  Every device terminal is brought up to metal3
# at a "pin" (net, x, y).  Above each row lies a channel with one horizontal
# metal2 track per net of that row; each pin rises in metal3 to its track.
# Nets used in several channels (and block ports) are joined by vertical
# metal3 trunks placed at the first free x near their pins.
#   metal1 : device straps (gates), guard rings
#   metal2 : source/drain straps inside devices, channel tracks
#   metal3 : risers, trunks, MIM bottom plates;   metal4 : MIM top plates

namespace eval lay {
  variable cache    ;# gencell parameter string -> cell name
  variable probe    ;# cell name -> geometry dict
  variable B        ;# state of the block being built
  variable features {}  ;# records used by the fault scripts
  # routing rules (um)
  variable RW   0.34   ;# riser / trunk width (metal3)
  variable RP   0.80   ;# minimum riser pitch
  variable TW   0.40   ;# signal track width (metal2)
  variable TS   0.36   ;# track spacing
  variable PW   1.20   ;# power track width
  variable PTW  1.60   ;# power trunk width
  variable M3S  0.42   ;# metal3 spacing used by the trunk search (met3.3d: 0.4 next to wide metal3)
  variable GS   4.0    ;# metal3 spacing between trunks/risers of two shielded groups (coupling)
  variable power {VDD VSS}
  variable dummies {PAIR LOAD}
  # clock and logic nets: routed on the lowest tracks of a channel, below the supplies
  variable clocks {}   ;# clock and logic nets: set from the block manifest (build.tcl); their generated cells get dummy poly at both ends
}

proc lay::ii {x} { return [expr {int(round($x*200.0))}] }
proc lay::sn {x} { return [expr {round($x*200.0)/200.0}] }

# paint a rectangle (microns, any corner order)
proc lay::R {layer x1 y1 x2 y2} {
  if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
  if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
  box [ii $x1]i [ii $y1]i [ii $x2]i [ii $y2]i
  paint $layer
}

# ---------------------------------------------------------------- ops
# An item is a dict: bbox {x1 y1 x2 y2}, ops (list), pins (list of {net x y}),
# kind, and optional nwell flag.  Ops are in item-local coordinates:
#   {R layer x1 y1 x2 y2 net}    {I cell x y name}    {N name}  (note)
proc lay::op_R {opsVar layer x1 y1 x2 y2 {net ""}} {
  upvar $opsVar ops
  lappend ops [list R $layer $x1 $y1 $x2 $y2 $net]
}

proc lay::bbox_add {bbVar x1 y1 x2 y2} {
  upvar $bbVar bb
  if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
  if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
  if {$bb eq ""} { set bb [list $x1 $y1 $x2 $y2]; return }
  lassign $bb a b c d
  set bb [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
}

# via stacks ---------------------------------------------------------
# via1 with m1 and m2 pads (pads elongated along dir: x or y)
proc lay::v1 {opsVar x y {dir y} {net ""}} {
  upvar $opsVar ops
  if {$dir eq "y"} { set ax 0.13; set ay 0.16 } else { set ax 0.16; set ay 0.13 }
  op_R ops metal1 [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
  op_R ops metal2 [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
  op_R ops via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc lay::v2 {opsVar x y {dir y} {net ""}} {
  upvar $opsVar ops
  variable RW
  if {$dir eq "y"} { set ax 0.14; set ay 0.185 } else { set ax 0.185; set ay 0.14 }
  op_R ops metal2 [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
  set h [expr {$RW/2.0}]
  op_R ops metal3 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] $net
  op_R ops via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# metal1 -> metal3 stack at one point
proc lay::v13 {opsVar x y {net ""}} {
  upvar $opsVar ops
  v1 ops $x $y y $net
  v2 ops $x $y y $net
}

# ---------------------------------------------------------------- gencells
proc lay::gencell {dev params} {
  variable cache
  set key "$dev $params"
  if {[info exists cache($key)]} { return $cache($key) }
  box 0 0 0 0
  set nm "PROBE[array size cache]"
  magic::gencell sky130::$dev $nm {*}$params
  set cn [instance list celldef $nm]
  select cell $nm
  delete
  select clear
  set cache($key) $cn
  probe_cell $cn
  return $cn
}

# read the generated cell's geometry from its .mag file (written to cwd)
proc lay::probe_cell {cn} {
  variable probe
  if {[info exists probe($cn)]} return
  writeall force $cn
  set f [open $cn.mag r]; set txt [read $f]; close $f
  set layer ""
  set d [dict create]
  # file units: lambda = 0.01 um, divided by the magscale ratio
  set u 0.01
  if {[regexp {magscale (\d+) (\d+)} $txt -> ma mb]} { set u [expr {0.01*$ma/double($mb)}] }
  foreach line [split $txt \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
      dict lappend d $layer [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$e*$u}]]
    }
  }
  set probe($cn) $d
}

proc lay::rects {cn layer} {
  variable probe
  if {[dict exists $probe($cn) $layer]} { return [dict get $probe($cn) $layer] }
  return {}
}
proc lay::bbox_of {rlist} {
  set bb ""
  foreach r $rlist { bbox_add bb {*}$r }
  return $bb
}
# bounding box of a generated cell, ignoring checkpaint (and wells if asked)
proc lay::cell_bbox {cn {skip {checkpaint}}} {
  variable probe
  set bb ""
  dict for {l rl} $probe($cn) {
    if {[lsearch $skip $l] >= 0} continue
    foreach r $rl { bbox_add bb {*}$r }
  }
  return $bb
}
# group rectangles by x centre (merging those whose x ranges overlap)
proc lay::columns {rlist} {
  set cols {}
  foreach r [lsort -real -index 0 $rlist] {
    lassign $r x1 y1 x2 y2
    set n [llength $cols]
    if {$n && [lindex $cols end 2] >= $x1 - 1e-6} {
      lassign [lindex $cols end] a b c e
      lset cols end [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($e,$y2)}]]
    } else {
      lappend cols $r
    }
  }
  return $cols
}

# ---------------------------------------------------------------- MOS item
# One generated multi-finger transistor (guard 0).  fingers: list of device
# keys (one per finger, left to right); devs: key -> {name d g s}.
# Finger i has its source on the left if i is even, on the right if odd, so
# neighbouring fingers share a stripe; the nets on shared stripes must agree.
proc lay::mos_item {type w l fingers devs iname {mirror 0} {rorder {}} {vt ""}} {
  variable RW
  set nf [llength $fingers]
  set cn [gencell sky130_fd_pr__${type}_01v8$vt [list w $w l $l nf $nf guard 0]]
  set dc [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
  set stripes [columns [rects $cn $dc]]
  # the gate layer: nmos/pmos, nmoslvt/pmoslvt for a low-threshold device
  set gates [lsort -real -index 0 [rects $cn [expr {$type eq "nfet" ? "nmos" : "pmos"}][string map {_ ""} $vt]]]
  if {[llength $stripes] != $nf+1 || [llength $gates] != $nf} {
    error "mos_item $iname: probe found [llength $stripes] stripes, [llength $gates] gates for nf=$nf"
  }
  # stripe nets: orient each finger so that neighbours share a stripe net
  # (first try the first finger with its source on the left, then flipped)
  set snet ""
  foreach first [expr {$mirror ? {1 0} : {0 1}}] {
    set sn [list]
    set ok 1
    for {set i 0} {$i < $nf} {incr i} {
      lassign [dict get $devs [lindex $fingers $i]] dn d g s
      if {$i == 0} {
        if {$first == 0} { lappend sn $s $d } else { lappend sn $d $s }
        continue
      }
      set left [lindex $sn end]
      if {$left eq $s} { lappend sn $d } elseif {$left eq $d} { lappend sn $s } else { set ok 0; break }
    }
    if {$ok} { set snet $sn; break }
  }
  if {$snet eq ""} { error "mos_item $iname: fingers [join $fingers ""] cannot share stripes" }
  set gnet {}
  for {set i 0} {$i < $nf} {incr i} {
    lassign [dict get $devs [lindex $fingers $i]] dn d g s
    lappend gnet $g
  }
  set ops {}
  set pins {}
  lappend ops [list I $cn 0 0 $iname]
  set bb [cell_bbox $cn {checkpaint nwell}]
  # --- gate pads: polycont rects grown to their metal1 pads
  set pads {}
  foreach r [rects $cn polycont] {
    lassign $r x1 y1 x2 y2
    lappend pads [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] \
       [expr {$x1-0.06}] [expr {$y1-0.03}] [expr {$x2+0.06}] [expr {$y2+0.03}]]
  }
  set yb1 [lindex $stripes 0 1]; set yb2 [lindex $stripes 0 3]
  set ycen [expr {($yb1+$yb2)/2.0}]
  # pads of finger i, top / bottom
  set fpads {}
  for {set i 0} {$i < $nf} {incr i} {
    lassign [lindex $gates $i] gx1 gy1 gx2 gy2
    set top ""; set bot ""
    foreach p $pads {
      set px [lindex $p 0]
      if {$px > $gx1 - 0.2 && $px < $gx2 + 0.2} {
        if {[lindex $p 1] > $ycen} { set top $p } else { set bot $p }
      }
    }
    lappend fpads [list $top $bot]
  }
  set gnets [lsort -unique $gnet]
  if {[llength $gnets] > 2} { error "mos_item $iname: more than two gate nets" }
  # which fingers have a pad on each side (short gates alternate their pads)
  proc ::lay::hasall {fpads gnet g k} {
    foreach fp $fpads gn $gnet { if {$gn eq $g && [lindex $fp $k] eq ""} { return 0 } }
    return 1
  }
  set assign {}
  if {[llength $gnets] == 2} {
    set g0 [lindex $gnet 0]; set g1 [lindex [lsearch -inline -all -not -exact $gnets $g0] 0]
    if {[hasall $fpads $gnet $g0 0] && [hasall $fpads $gnet $g1 1]} {
      set assign [list [list top $g0] [list bot $g1]]
    } elseif {[hasall $fpads $gnet $g1 0] && [hasall $fpads $gnet $g0 1]} {
      set assign [list [list top $g1] [list bot $g0]]
    } else { error "mos_item $iname: gate pads do not allow two straps" }
  } else {
    set g0 [lindex $gnets 0]
    if {[hasall $fpads $gnet $g0 0]} { set assign [list [list top $g0]]
    } elseif {[hasall $fpads $gnet $g0 1]} { set assign [list [list bot $g0]]
    } else { set assign [list [list top $g0 part] [list bot $g0 part]] }
  }
  set two [expr {[llength $assign] == 2}]
  set used {}
  set gpins {}
  foreach as $assign {
    lassign $as side gn part
    set k [expr {$side eq "top" ? 0 : 1}]
    set sel {}
    for {set i 0} {$i < $nf} {incr i} {
      if {[lindex $gnet $i] ne $gn} continue
      set p [lindex $fpads $i $k]
      if {$p eq ""} { if {$part ne ""} continue; error "mos_item $iname: finger $i has no $side gate pad" }
      if {$part ne "" && $k == 1 && [lindex $fpads $i 0] ne ""} continue
      lappend sel $p
      lappend used $p
    }
    set xa [lindex [lsort -real -index 2 $sel] 0 2]
    set xb [lindex [lsort -real -decreasing -index 4 $sel] 0 4]
    set sg [expr {$side eq "top" ? 1 : -1}]
    # pad edge nearest the body and farthest from it
    if {$sg > 0} { set pn [lindex $sel 0 3]; set pf [lindex $sel 0 5] } else { set pn [lindex $sel 0 5]; set pf [lindex $sel 0 3] }
    if {!$two} {
      # one gate net: one solid metal1 strap over all pads
      set s1 $pn; set s2 [expr {$pf + $sg*0.35}]
      op_R ops metal1 $xa $s1 $xb $s2
      set yv [expr {$pf + $sg*0.19}]
    } else {
      set s1 [expr {$pf + $sg*0.25}]; set s2 [expr {$pf + $sg*0.65}]
      op_R ops metal1 $xa $s1 $xb $s2
      foreach p $sel {
        lassign $p px py x1 y1 x2 y2
        op_R ops metal1 $x1 $pn $x2 $s1
      }
      set yv [expr {($s1+$s2)/2.0}]
    }
    bbox_add bb $xa $s1 $xb $s2
    lappend gpins [list $gn $yv $xa $xb]
  }
  # unused small pads: grow them to the metal1 minimum area
  foreach fp $fpads {
    foreach p $fp {
      if {$p eq "" || [lsearch -exact $used $p] >= 0} continue
      lassign $p px py x1 y1 x2 y2
      if {($x2-$x1)*($y2-$y1) < 0.09} {
        if {$py > $ycen} { op_R ops metal1 $x1 $y1 $x2 [expr {$y1+0.34}] } else { op_R ops metal1 $x1 [expr {$y2-0.34}] $x2 $y2 }
      }
    }
  }
  # --- source/drain
  set sdnets {}
  foreach n $snet { if {[lsearch -exact $sdnets $n] < 0} { lappend sdnets $n } }
  set rpos {}   ;# {net x y} risers
  if {$nf == 1} {
    foreach k {0 1} sgn {-1 1} {
      set xs [expr {([lindex $stripes $k 0]+[lindex $stripes $k 2])/2.0}]
      set xr [expr {$xs + $sgn*0.62}]
      v1 ops $xs $ycen y
      op_R ops metal2 $xs [expr {$ycen-0.16}] [expr {$xr - $sgn*0.1}] [expr {$ycen+0.16}]
      v2 ops $xr $ycen x [lindex $snet $k]
      lappend pins [list [lindex $snet $k] $xr $ycen]
      bbox_add bb [expr {$xr-0.2}] [expr {$ycen-0.2}] [expr {$xr+0.2}] [expr {$ycen+0.2}]
    }
    # gate risers at the finger centre
    foreach gp $gpins {
      lassign $gp gn yv xa xb
      set xg [expr {([lindex $gates 0 0]+[lindex $gates 0 2])/2.0}]
      v13 ops $xg $yv $gn
      lappend pins [list $gn $xg $yv]
    }
  } else {
    set k [llength $sdnets]
    set span [expr {($yb2-$yb1) - 0.4}]
    if {($k-1)*0.8 > $span} { error "mos_item $iname: w=$w too small for $k source/drain straps" }
    set ys {}
    for {set j 0} {$j < $k} {incr j} { lappend ys [expr {$ycen + ($j - ($k-1)/2.0)*0.8}] }
    # riser slots: middles between stripes; each net gets the free slot nearest
    # to an even spread, inside the range where it can land (gate straps)
    set nets $sdnets
    foreach gp $gpins { lappend nets [lindex $gp 0] }
    if {[llength $rorder]} {
      # riser order given left to right (symmetric pairs)
      if {[lsort $rorder] ne [lsort $nets]} { error "mos_item $iname: riser order $rorder does not list the nets $nets" }
      set nets $rorder
    }
    set nr [llength $nets]
    set x0 [expr {([lindex $stripes 0 0]+[lindex $stripes 0 2])/2.0}]
    set x1 [expr {([lindex $stripes end 0]+[lindex $stripes end 2])/2.0}]
    set slots {}
    for {set i 0} {$i < $nf} {incr i} {
      lappend slots [expr {([lindex $stripes $i 2]+[lindex $stripes [expr {$i+1}] 0])/2.0}]
    }
    # two more slots just outside the outer stripes (source/drain straps only)
    lappend slots [expr {$x0 - 0.7}] [expr {$x1 + 0.7}]
    set order {}
    set gi 0
    foreach gp $gpins { lappend order [list [lindex $gp 0] [expr {[lindex $gp 2]+0.2}] [expr {[lindex $gp 3]-0.2}] $gi]; incr gi }
    foreach n $sdnets { lappend order [list $n [expr {$x0-0.8}] [expr {$x1+0.8}]] }
    set taken {}
    foreach o $order {
      lassign $o n lo hi gi
      set j [lsearch -exact $nets $n]
      set want [expr {$nr > 1 ? $x0 + ($x1-$x0)*($j+0.5)/$nr : ($x0+$x1)/2.0}]
      set best ""; set bd 1e9
      foreach sx $slots {
        if {$sx < $lo || $sx > $hi} continue
        set ok 1
        foreach t $taken { if {abs($t-$sx) < 0.8} { set ok 0; break } }
        if {!$ok} continue
        if {abs($sx-$want) < $bd} { set bd [expr {abs($sx-$want)}]; set best $sx }
      }
      if {$best eq ""} { error "mos_item $iname: no riser slot for $n" }
      lappend taken $best
      lappend rpos [list $n $best $gi]
    }
    set xl [expr {[lindex $stripes 0 0]-0.1}]
    set xh [expr {[lindex $stripes end 2]+0.1}]
    foreach n $sdnets y $ys {
      set a $xl; set b $xh
      foreach rp $rpos { if {[lindex $rp 0] eq $n} { set a [expr {min($a,[lindex $rp 1]-0.2)}]; set b [expr {max($b,[lindex $rp 1]+0.2)}] } }
      op_R ops metal2 $a [expr {$y-0.2}] $b [expr {$y+0.2}]
      for {set i 0} {$i <= $nf} {incr i} {
        if {[lindex $snet $i] ne $n} continue
        set xs [expr {([lindex $stripes $i 0]+[lindex $stripes $i 2])/2.0}]
        v1 ops $xs $y y
      }
    }
    foreach rp $rpos {
      lassign $rp n x gi
      set j [lsearch -exact $sdnets $n]
      if {$gi eq "" && $j >= 0} {
        set y [lindex $ys $j]
        v2 ops $x $y x $n
        lappend pins [list $n $x $y]
      } else {
        foreach gp [list [lindex $gpins $gi]] {
          lassign $gp gn yv xa xb
          if {$x < $xa + 0.2 || $x > $xb - 0.2} { error "mos_item $iname: gate riser off strap" }
          v13 ops $x $yv $n
          lappend pins [list $n $x $yv]
        }
      }
    }
  }
  # dummy poly: one floating gate-length poly line beyond each end of the
  # diffusion (matched devices: same etch/stress neighbourhood for the outer fingers)
  variable dummies
  set ties {}
  if {[lsearch -exact $dummies $iname] >= 0} {
    set dd [bbox_of [rects $cn [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]]]
    lassign [bbox_of $gates] gx1 gy1 gx2 gy2
    set sp 0.08
    # each dummy runs down past the gate pads to a poly contact; the group
    # ties that contact to its guard ring (the body net) with local interconnect
    set yc [expr {$gy1 - 1.1}]
    foreach {xa xb side} [list [expr {[lindex $dd 0]-$sp-$l}] [expr {[lindex $dd 0]-$sp}] left [expr {[lindex $dd 2]+$sp}] [expr {[lindex $dd 2]+$sp+$l}] right] {
      set xa [sn $xa]; set xb [sn $xb]; set xc [sn [expr {($xa+$xb)/2.0}]]
      op_R ops poly $xa [expr {$yc-0.165}] $xb [expr {$gy2+0.13}]
      op_R ops poly [expr {$xc-0.165}] [expr {$yc-0.165}] [expr {$xc+0.165}] [expr {$yc+0.165}]
      op_R ops polycont [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
      bbox_add bb $xa [expr {$yc-0.2}] $xb [expr {$gy2+0.13}]
      lappend ties [list $side $xc $yc]
    }
  }
  foreach p $pins { lassign $p n x y; bbox_add bb [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
  variable iparams
  set iparams($iname) [list type $type w $w l $l fingers $fingers devs $devs]
  return [dict create kind mos type $type bbox $bb ops $ops pins $pins cell $cn name $iname ties $ties \
      params [list w $w l $l nf $nf] snet $snet gnet $gnet]
}

# translate an item's ops/pins/bbox
proc lay::shift_item {it dx dy} {
  set ops {}
  foreach op [dict get $it ops] {
    switch [lindex $op 0] {
      R { lassign $op k l x1 y1 x2 y2 n; lappend ops [list R $l [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}] $n] }
      I { lassign $op k c x y nm; lappend ops [list I $c [expr {$x+$dx}] [expr {$y+$dy}] $nm] }
      default { lappend ops $op }
    }
  }
  set pins {}
  foreach p [dict get $it pins] { lassign $p n x y; lappend pins [concat [list $n [expr {$x+$dx}] [expr {$y+$dy}]] [lrange $p 3 end]] }
  if {[dict exists $it ties]} {
    set tl {}
    foreach t [dict get $it ties] { lassign $t sd x y; lappend tl [list $sd [expr {$x+$dx}] [expr {$y+$dy}]] }
    dict set it ties $tl
  }
  lassign [dict get $it bbox] a b c d
  dict set it bbox [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]]
  dict set it ops $ops
  dict set it pins $pins
  return $it
}

# ---------------------------------------------------------------- guard ring
# tap ring (p tap for nfet groups, n tap in nwell for pfet groups) whose outer
# edge is the box X1 Y1 X2 Y2.
proc lay::ring_ops {opsVar type X1 Y1 X2 Y2} {
  upvar $opsVar ops
  set t 0.17
  if {$type eq "nfet"} { set df psubdiff; set dcn psubdiffcont } else { set df nsubdiff; set dcn nsubdiffcont }
  set Xi1 [expr {$X1+$t}]; set Yi1 [expr {$Y1+$t}]; set Xi2 [expr {$X2-$t}]; set Yi2 [expr {$Y2-$t}]
  foreach r [list [list $X1 $Y1 $X2 $Yi1] [list $X1 $Yi2 $X2 $Y2] [list $X1 $Yi1 $Xi1 $Yi2] [list $Xi2 $Yi1 $X2 $Yi2]] {
    op_R ops $df {*}$r
    op_R ops locali {*}$r
  }
  set e 0.5
  op_R ops $dcn [expr {$X1+$e}] $Y1 [expr {$X2-$e}] $Yi1
  op_R ops $dcn [expr {$X1+$e}] $Yi2 [expr {$X2-$e}] $Y2
  op_R ops $dcn $X1 [expr {$Y1+$e}] $Xi1 [expr {$Y2-$e}]
  op_R ops $dcn $Xi2 [expr {$Y1+$e}] $X2 [expr {$Y2-$e}]
  op_R ops viali [expr {$X1+$e}] $Y1 [expr {$X2-$e}] $Yi1
  op_R ops viali [expr {$X1+$e}] $Yi2 [expr {$X2-$e}] $Y2
  op_R ops viali $X1 [expr {$Y1+$e}] $Xi1 [expr {$Y2-$e}]
  op_R ops viali $Xi2 [expr {$Y1+$e}] $X2 [expr {$Y2-$e}]
  set m 0.03
  op_R ops metal1 [expr {$X1-$m}] [expr {$Y1-$m}] [expr {$X2+$m}] [expr {$Yi1+$m}]
  op_R ops metal1 [expr {$X1-$m}] [expr {$Yi2-$m}] [expr {$X2+$m}] [expr {$Y2+$m}]
  op_R ops metal1 [expr {$X1-$m}] [expr {$Y1-$m}] [expr {$Xi1+$m}] [expr {$Y2+$m}]
  op_R ops metal1 [expr {$Xi2-$m}] [expr {$Y1-$m}] [expr {$X2+$m}] [expr {$Y2+$m}]
}

# a group of MOS items side by side (centred on y = 0) inside one guard ring
proc lay::group_item {type members {gap 1.0} {margin 0.7}} {
  variable power
  set ops {}; set pins {}; set bb ""
  set x 0.0
  set placed {}
  foreach m $members {
    lassign [dict get $m bbox] a b c d
    set m [shift_item $m [expr {$x - $a}] 0]
    lappend placed $m
    foreach op [dict get $m ops] { lappend ops $op }
    foreach p [dict get $m pins] { lappend pins $p }
    bbox_add bb {*}[dict get $m bbox]
    set x [expr {$x + ($c-$a) + $gap}]
  }
  lassign $bb a b c d
  set X1 [expr {$a-$margin-0.17}]; set Y1 [expr {$b-$margin-0.17}]
  set X2 [expr {$c+$margin+0.17}]; set Y2 [expr {$d+$margin+0.17}]
  ring_ops ops $type $X1 $Y1 $X2 $Y2
  # dummy-poly ties: local interconnect from the contact to the ring side
  set k 0
  foreach m $placed {
    if {![dict exists $m ties]} { incr k; continue }
    foreach tie [dict get $m ties] {
      lassign $tie side xc yc
      if {($side eq "left" && $k != 0) || ($side eq "right" && $k != [llength $placed]-1)} {
        error "group: a device with dummies must sit at the group's end"
      }
      if {$side eq "left"} { op_R ops locali [expr {$X1+0.1}] [expr {$yc-0.085}] [expr {$xc+0.165}] [expr {$yc+0.085}] } else { op_R ops locali [expr {$xc-0.165}] [expr {$yc-0.085}] [expr {$X2-0.1}] [expr {$yc+0.085}] }
    }
    incr k
  }
  set bnet [expr {$type eq "nfet" ? "VSS" : "VDD"}]
  # ring pins at both top corners
  foreach xp [list [expr {$X1+0.085}] [expr {$X2-0.085}]] {
    set yp [expr {$Y2-0.085}]
    v13 ops $xp $yp $bnet
    lappend pins [list $bnet $xp $yp]
  }
  set bb [list [expr {$X1-0.2}] $Y1 [expr {$X2+0.2}] [expr {$Y2+0.2}]]
  set well ""
  if {$type eq "pfet"} {
    set well [list [expr {$X1-0.35}] [expr {$Y1-0.35}] [expr {$X2+0.35}] [expr {$Y2+0.35}]]
    op_R ops nwell {*}$well
    set bb [list [lindex $well 0] [lindex $well 1] [lindex $well 2] [expr {max([lindex $well 3],$Y2+0.2)}]]
  }
  return [dict create kind group type $type bbox $bb ops $ops pins $pins members $placed well $well]
}

# ---------------------------------------------------------------- MIM capacitor
# top plate (metal4) = first terminal, bottom plate (metal3) = second
proc lay::cap_item {ntop nbot w l iname} {
  variable RW
  # ccov +50: the top-plate contact (and its metal4) covers the west half of
  # the plate only.  With full coverage the metal4 over the plate fringes to the
  # metal3 margin of the bottom plate and to the generator's bottom-plate
  # metal4 strap on the east side: 1.88 fF across a 15.66 um unit (0.37 % of
  # C1), extracted in parallel with the device.  Half coverage: 0.37 fF.
  set cn [gencell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l ccov +50]]
  set ops [list [list I $cn 0 0 $iname]]
  set m3 [bbox_of [rects $cn metal3]]
  set mc [bbox_of [rects $cn mimcapcontact]]
  lassign $m3 px1 py1 px2 py2
  lassign $mc cx1 cy1 cx2 cy2
  set h [expr {$RW/2.0}]
  # bottom plate: metal3 riser straight out of the plate top edge, right end
  set xb [expr {$px2 - 0.35}]
  op_R ops metal3 [expr {$xb-$h}] [expr {$py2-0.2}] [expr {$xb+$h}] [expr {$py2+0.3}] $nbot
  # top plate: metal4 stub up past the plate, via3 down to metal3
  set xt [expr {($cx1+$cx2)/2.0}]
  # capm.11: the via3 landing (metal3 of the top-plate net) keeps 1.34 um from the MiM cap
  set cm [bbox_of [concat [rects $cn mimcap] [rects $cn mimcapcontact]]]
  set yv [expr {max($py2 + 0.45, [lindex $cm 3] + 1.40) + 0.19}]
  op_R ops metal4 [expr {$xt-0.3}] [expr {$cy2-0.5}] [expr {$xt+0.3}] [expr {$yv+0.2}]
  op_R ops via3 [expr {$xt-0.16}] [expr {$yv-0.16}] [expr {$xt+0.16}] [expr {$yv+0.16}]
  op_R ops metal3 [expr {$xt-0.19}] [expr {$yv-0.19}] [expr {$xt+0.19}] [expr {$yv+0.19}] $ntop
  set bb [cell_bbox $cn]
  bbox_add bb $px1 $py1 $px2 [expr {$yv+0.25}]
  # the whole plate is a metal3 obstacle of the bottom net
  set pins [list [list $nbot $xb [expr {$py2+0.1}]] [list $ntop $xt $yv]]
  return [dict create kind cap bbox $bb ops $ops pins $pins cell $cn name $iname \
     obst [list [list $px1 $py1 $px2 $py2 $nbot] [list [expr {[lindex $cm 0]-0.95}] [expr {[lindex $cm 1]-0.95}] [expr {[lindex $cm 2]+0.95}] [expr {[lindex $cm 3]+0.95}] ""]] params [list w $w l $l]]
}

# ---------------------------------------------------------------- snake resistor
# calibration: extracted L = nx*l + c  (measured with Magic 8.3.629, this kit)
proc lay::res_seg {model nx L} {
  set cal {res_high_po_0p35 {16 -2.21 2 -4.03 4 -3.77 8 -3.25} res_xhigh_po_0p35 {6 1.85 4 1.59}}
  set c [dict get [dict get $cal $model] $nx]
  # segment length on the 10 nm grid: odd 5 nm values extract 0.16 um long
  return [expr {round(($L - $c)/double($nx)*100.0)/100.0}]
}
proc lay::res_item {model n0 n1 L nx iname} {
  set l [res_seg $model $nx $L]
  set cn [gencell sky130_fd_pr__$model [list l $l nx $nx snake 1 guard 1 viagt 100]]
  set ops [list [list I $cn 0 0 $iname]]
  set pins {}
  set ends [lsort -real -index 0 [rects $cn xpolycontact]]
  set xr {}
  foreach e $ends n [list $n0 $n1] {
    lassign $e x1 y1 x2 y2
    set xc [expr {($x1+$x2)/2.0}]
    op_R ops viali [expr {$xc-0.095}] [expr {$y1+0.085}] [expr {$xc+0.095}] [expr {$y2-0.085}]
    op_R ops metal1 [expr {$xc-0.13}] [expr {$y1+0.025}] [expr {$xc+0.13}] [expr {$y2-0.025}]
    set ym [expr {($y1+$y2)/2.0}]
    v13 ops $xc $ym $n
    lappend pins [list $n $xc $ym]
    lappend xr $xc
  }
  # ring pin on the top side, away from the end risers
  set rt [bbox_of [rects $cn metal1]]
  lassign $rt rx1 ry1 rx2 ry2
  set yp [expr {($ry1+$ry2)/2.0}]
  set j [lsearch -exact [list $n0 $n1] VSS]
  if {$j >= 0} {
    # an end is on VSS: tie the ring to that end's riser where it crosses the ring
    v13 ops [lindex $xr $j] $yp VSS
  } else {
    set best ""; set bd -1
    foreach cand [list [expr {$rx1+0.2}] [expr {($rx1+$rx2)/2.0}] [expr {$rx2-0.2}]] {
      set d 1e9
      foreach x $xr { set d [expr {min($d, abs($x-$cand))}] }
      if {$d > $bd} { set bd $d; set best $cand }
    }
    v13 ops $best $yp VSS
    lappend pins [list VSS $best $yp]
  }
  set bb [cell_bbox $cn]
  bbox_add bb [expr {$rx1-0.2}] $ry1 [expr {$rx2+0.2}] [expr {$ry2+0.2}]
  return [dict create kind res bbox $bb ops $ops pins $pins cell $cn name $iname params [list l $l nx $nx]]
}

# ---------------------------------------------------------------- drawing
proc lay::draw_ops {ops} {
  foreach op $ops {
    switch [lindex $op 0] {
      R { lassign $op k l x1 y1 x2 y2; R $l $x1 $y1 $x2 $y2 }
      I {
        lassign $op k c x y nm
        box [ii $x]i [ii $y]i [ii $x]i [ii $y]i
        getcell $c child 0 0
        identify $nm
        select clear
      }
    }
  }
}

# ---------------------------------------------------------------- block / rows / channels
proc lay::block_begin {name ports {pw 1.2} {ptw 1.6}} {
  variable B
  variable RW
  variable PW; variable PTW
  # power track / trunk widths of this block
  set PW $pw; set PTW $ptw
  array unset B
  set B(name) $name
  set B(ports) $ports
  set B(rows) {}
  set B(y) 0.0
  set B(obst) {}       ;# metal3 obstacles {x1 y1 x2 y2 net}
  set B(tracks) {}     ;# {net channel y width}
  set B(risers) {}     ;# {net x y1 y2 width}
  set B(ch) 0
  set B(bb) ""
  set B(groups) {}
  load $name
}

# Shielded net groups of the block being built: a list of groups (net
# lists).  Tracks of two different groups never lie side by side in a
# channel (a VSS shield track between them), their trunks keep GS from each
# other, and on the spine a VSS shield trunk separates them.
proc lay::shield_groups {groups} {
  variable B
  set B(groups) $groups
}
proc lay::sgroup {n} {
  variable B
  if {![info exists B(groups)]} { return -1 }
  set i 0
  foreach g $B(groups) { if {[lsearch -exact $g $n] >= 0} { return $i }; incr i }
  return -1
}

proc lay::obst_from_ops {ops} {
  variable B
  foreach op $ops {
    if {[lindex $op 0] eq "R" && [lindex $op 1] eq "metal3"} {
      lassign $op k l x1 y1 x2 y2 n
      lappend B(obst) [list $x1 $y1 $x2 $y2 $n]
    }
  }
}

# items: list of item dicts; placed left to right from x = 0, bottoms on the cursor
proc lay::row_add {items {gap 2.0} {x0 0.0}} {
  variable B
  variable TW; variable TS; variable PW; variable power; variable RW
  set x $x0
  set pins {}
  set top $B(y)
  set wells {}
  # items are top-aligned under the channel: the risers of small devices in a
  # tall row stay short (less riser-to-riser coupling)
  set hmax 0.0
  foreach it $items { lassign [dict get $it bbox] a b c d; set hmax [expr {max($hmax, $d-$b)}] }
  foreach it $items {
    lassign [dict get $it bbox] a b c d
    set dy [expr {$B(y) + $hmax - $d}]
    set it [shift_item $it [expr {$x - $a}] $dy]
    draw_ops [dict get $it ops]
    obst_from_ops [dict get $it ops]
    if {[dict exists $it obst]} {
      foreach o [dict get $it obst] {
        lassign $o p q r s n
        lappend B(obst) [list [expr {$p + $x - $a}] [expr {$q + $dy}] [expr {$r + $x - $a}] [expr {$s + $dy}] $n]
      }
    }
    foreach p [dict get $it pins] { lappend pins $p }
    lassign [dict get $it bbox] a b c d
    bbox_add B(bb) $a $b $c $d
    set top [expr {max($top, $d)}]
    if {[dict exists $it well] && [dict get $it well] ne ""} {
      lassign [dict get $it bbox] a b c d
      lappend wells [list $a $b $c $d]
    } else { lappend wells "" }
    record_item $it
    set x [expr {$c + $gap}]
  }
  # merge the nwells of neighbouring pfet groups
  for {set i 1} {$i < [llength $wells]} {incr i} {
    set w0 [lindex $wells [expr {$i-1}]]; set w1 [lindex $wells $i]
    if {$w0 ne "" && $w1 ne ""} {
      R nwell [lindex $w0 2] [expr {max([lindex $w0 1],[lindex $w1 1])}] [lindex $w1 0] [expr {min([lindex $w0 3],[lindex $w1 3])}]
    }
  }
  # channel above the row: one track per net, power first
  set nets {}
  foreach p $pins { set n [lindex $p 0]; if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
  # track order, bottom to top: clock and logic nets, the supply tracks (a
  # shield), then the analog nets; within a class by the mean x of the pins
  variable clocks
  set ord {}
  foreach cls {clk pwr sig} {
    set l {}
    foreach n $nets {
      set isp [expr {[lsearch -exact $power $n] >= 0}]
      set isc [expr {[lsearch -exact $clocks $n] >= 0}]
      if {($cls eq "pwr") != $isp || ($cls eq "clk") != $isc} continue
      set sx 0; set k 0
      foreach p $pins { if {[lindex $p 0] eq $n} { set sx [expr {$sx + [lindex $p 1]}]; incr k } }
      lappend l [list $n [expr {$sx/$k}]]
    }
    if {$cls eq "sig"} {
      # shielded groups (lay::shield_groups): the nets of one group side by
      # side, the groups in their listed order after the other analog nets
      set l2 {}
      foreach e $l { lappend l2 [list [lindex $e 0] [lindex $e 1] [sgroup [lindex $e 0]]] }
      set l [lsort -integer -index 2 [lsort -real -index 1 $l2]]
      foreach e $l { lappend ord [lindex $e 0] }
    } else {
      foreach e [lsort -real -index 1 $l] { lappend ord [lindex $e 0] }
    }
  }
  set y [expr {$top + 1.0}]
  set ch $B(ch)
  set prev ""
  foreach n $ord {
    # a grounded (VSS) shield track between two tracks of different groups
    if {$prev ne "" && [sgroup $prev] >= 0 && [sgroup $n] >= 0 && [sgroup $prev] != [sgroup $n]} {
      set ty [expr {$y + $TW/2.0}]
      lappend B(tracks) [list VSS $ch $ty $TW [list $prev $n]]
      set y [expr {$y + $TW + $TS}]
    }
    set prev $n
    set w [expr {[lsearch -exact $power $n] >= 0 ? $PW : $TW}]
    set ty [expr {$y + $w/2.0}]
    lappend B(tracks) [list $n $ch $ty $w]
    set y [expr {$y + $w + $TS}]
  }
  # risers
  foreach p $pins {
    lassign $p n px py pw
    if {$pw eq ""} { set pw $RW }
    foreach t $B(tracks) {
      lassign $t tn tch ty tw tsh
      if {$tn eq $n && $tch == $ch && $tsh eq ""} {
        lappend B(risers) [list $n $px [expr {$py - $RW/2.0}] [expr {$ty + 0.17}] $pw $ch]
        lappend B(obst) [list [expr {$px-$pw/2.0}] [expr {$py-$RW/2.0}] [expr {$px+$pw/2.0}] [expr {$ty+0.17}] $n]
      }
    }
  }
  # grounded shield risers: two neighbouring risers of different shielded
  # groups (e.g. source and drain of a switch between a summing node and an
  # output) get a grounded riser between them wherever nothing else lies between
  # (the gate riser does, up to its clock track); it lands on the channel's
  # supply track (VSS, else VDD: both are AC ground)
  set vssy ""; set shn ""
  foreach sn_ {VDD VSS} {
    foreach t $B(tracks) { lassign $t tn tch ty tw tsh; if {$tn eq $sn_ && $tch == $ch && $tsh eq ""} { set vssy $ty; set shn $sn_ } }
  }
  if {$vssy ne ""} {
    set rl {}
    foreach r $B(risers) { if {[lindex $r 5] == $ch} { lappend rl $r } }
    set rl [lsort -real -index 1 $rl]
    for {set i 0} {$i < [llength $rl]} {incr i} {
      lassign [lindex $rl $i] na xa ya1 ya2 wa
      set ga [sgroup $na]
      if {$ga < 0} continue
      for {set j [expr {$i+1}]} {$j < [llength $rl]} {incr j} {
        lassign [lindex $rl $j] nb xb yb1 yb2 wb
        if {$xb - $xa > 2.5} break
        set gb [sgroup $nb]
        if {$gb < 0 || $gb == $ga} continue
        set gap [expr {($xb - $wb/2.0) - ($xa + $wa/2.0)}]
        if {$gap < $RW + 0.6} continue
        set xs [sn [expr {(($xa + $wa/2.0) + ($xb - $wb/2.0))/2.0}]]
        set s1 [expr {max($ya1,$yb1)}]; set s2 [expr {min($ya2,$yb2)}]
        # risers in between shield the lower part
        for {set k [expr {$i+1}]} {$k < $j} {incr k} {
          lassign [lindex $rl $k] nk xk yk1 yk2
          if {$yk1 < $s2} { set s1 [expr {max($s1, $yk2 + 0.45)}] }
        }
        set s2 [expr {max($s2, $vssy + 0.17)}]
        if {$s2 - $s1 < 2.0 || $vssy < $s1 + 0.2} continue
        # clear of every other metal3 (rule spacing)
        set ok 1
        foreach o $B(obst) {
          lassign $o p q r2_ s_ on
          if {$r2_ <= $xs - $RW/2.0 - 0.3 || $p >= $xs + $RW/2.0 + 0.3 || $s_ <= $s1 - 0.3 || $q >= $s2 + 0.3} continue
          set ok 0; break
        }
        if {!$ok} continue
        lappend B(risers) [list $shn $xs $s1 $s2 $RW $ch $vssy]
        lappend B(obst) [list [expr {$xs-$RW/2.0}] $s1 [expr {$xs+$RW/2.0}] $s2 $shn]
      }
    }
  }
  lappend B(rows) [list $B(y) $top $pins]
  set B(y) [expr {$y + 1.0}]
  incr B(ch)
  # riser pitch check
  set xs [lsort -real -index 1 $pins]
  for {set i 1} {$i < [llength $xs]} {incr i} {
    set a [lindex $xs [expr {$i-1}]]; set b [lindex $xs $i]
    if {[lindex $b 1] - [lindex $a 1] < 0.75} {
      error "$B(name) row $ch: risers of [lindex $a 0] and [lindex $b 0] too close at x=[lindex $a 1] / [lindex $b 1]"
    }
  }
}

proc lay::record_item {it} {
  variable features; variable B; variable iparams
  foreach op [dict get $it ops] {
    if {[lindex $op 0] ne "I"} continue
    lassign $op k c x y nm
    set p ""
    if {[info exists iparams($nm)]} { set p $iparams($nm) }
    lappend features [list block $B(name) kind inst name $nm cell $c at [list $x $y] params $p]
  }
}

# is a vertical metal3 wire at x (width w) from y1 to y2 free for net n?
proc lay::netclass {n} {
  variable power; variable clocks
  if {[lsearch -exact $power $n] >= 0} { return pwr }
  if {[lsearch -exact $clocks $n] >= 0} { return clk }
  if {$n eq ""} { return any }
  return sig
}
proc lay::free3 {x w y1 y2 n {obs ""}} {
  variable B; variable M3S; variable GS
  set cn [netclass $n]
  if {$obs eq ""} { set obs $B(obst) }
  foreach o $obs {
    lassign $o a b c d on
    # same net: fine if it overlaps the wire (merges), else it needs the spacing
    if {$on eq $n && $on ne "" && $c > $x - $w/2.0 && $a < $x + $w/2.0} continue
    # clock next to analog signal: keep 1.5 um (coupling), else the rule spacing
    set co [netclass $on]
    set sp [expr {(($cn eq "clk" && $co eq "sig") || ($cn eq "sig" && $co eq "clk")) ? 1.5 : $M3S}]
    # two different shielded groups: keep GS (coupling)
    set ga [sgroup $n]; set gb [sgroup $on]
    if {$ga >= 0 && $gb >= 0 && $ga != $gb} { variable GS; set sp $GS }
    set xa [expr {$x - $w/2.0 - $sp}]; set xb [expr {$x + $w/2.0 + $sp}]
    set ya [expr {$y1 - $M3S}]; set yb [expr {$y2 + $M3S}]
    if {$c <= $xa || $a >= $xb || $d <= $ya || $b >= $yb} continue
    return 0
  }
  return 1
}

proc lay::block_end {} {
  variable B; variable power; variable PTW; variable PW; variable RW; variable features
  lassign $B(bb) bx1 by1 bx2 by2
  set ytop [expr {$B(y) + 0.5}]
  # nets -> channels
  array unset chs
  foreach t $B(tracks) { lassign $t n ch y w; lappend chs($n) [list $y $ch] }
  set trunks {}
  set spine [expr {$bx1 - 1.5}]
  set rspine [expr {$bx2 + 1.5}]
  # power first (spine), then ports and multi-channel nets
  set todo {}
  foreach n $power { if {[info exists chs($n)]} { lappend todo $n } }
  # other nets first, then the shielded groups in their order (spine order)
  set sl {}
  foreach n [lsort [array names chs]] {
    if {[lsearch -exact $power $n] >= 0} continue
    if {[llength $chs($n)] > 1 || [lsearch -exact $B(ports) $n] >= 0} { lappend sl [list $n [sgroup $n]] }
  }
  foreach e [lsort -integer -index 1 $sl] { lappend todo [lindex $e 0] }
  set lastsp ""
  foreach n $todo {
    set yc [lsort -real -index 0 $chs($n)]
    set ys {}; set cs {}
    foreach e $yc { lappend ys [lindex $e 0]; lappend cs [lindex $e 1] }
    set isp [expr {[lsearch -exact $power $n] >= 0}]
    set isport [expr {[lsearch -exact $B(ports) $n] >= 0}]
    set w [expr {$isp ? $PTW : $RW}]
    # segments: between consecutive channels of the net, and up to the top for ports
    set segs {}
    if {$isp} {
      set e [expr {$PW/2.0 + 0.4}]
      lappend segs [list [expr {[lindex $ys 0] - $e}] [expr {$isport ? $ytop : [lindex $ys end] + $e}] {}]
    } else {
      for {set i 0} {$i < [llength $ys]-1} {incr i} {
        lappend segs [list [expr {[lindex $ys $i] - 0.3}] [expr {[lindex $ys $i+1] + 0.3}] [list [lindex $cs $i] [lindex $cs $i+1]]]
      }
      if {$isport} { lappend segs [list [expr {[lindex $ys end] - 0.3}] $ytop [list [lindex $cs end]]] }
    }
    foreach sg $segs {
      lassign $sg y1 y2 tys
      set xt ""
      if {!$isp} {
        # centroid of the pins on the tracks this segment joins
        set sx 0; set k 0
        foreach r $B(risers) {
          if {[lindex $r 0] ne $n} continue
          if {[lsearch -exact $tys [lindex $r 5]] < 0} continue
          set sx [expr {$sx+[lindex $r 1]}]; incr k
        }
        set c [expr {$k ? $sx/$k : $bx1}]
        # obstacles in the segment's y range only
        set obs {}
        foreach o $B(obst) {
          if {[lindex $o 3] > $y1 - 1.0 && [lindex $o 1] < $y2 + 1.0} { lappend obs $o }
        }
        for {set s 0} {$s < 4000} {incr s} {
          set out 0
          foreach sgn {1 -1} {
            set x [sn [expr {$c + $sgn*$s*0.1}]]
            if {$x < $bx1 || $x > $bx2} { incr out; continue }
            if {[free3 $x $w $y1 $y2 $n $obs]} { set xt $x; break }
          }
          if {$xt ne "" || $out == 2} break
        }
      }
      if {$xt eq ""} {
        if {[netclass $n] eq "clk"} {
          # clock and logic trunks on a spine of their own, right of the block
          set xt [expr {$rspine + $w/2.0}]
          set rspine [expr {$rspine + $w + 0.8}]
        } else {
          # a VSS shield trunk between neighbours of two shielded groups
          if {$lastsp ne ""} {
            lassign $lastsp pn py1 py2
            set ga [sgroup $pn]; set gb [sgroup $n]
            set sa [expr {max($y1,$py1) - 1.0}]; set sb [expr {min($y2,$py2,$ytop-1.0) + 1.0}]
            if {$ga >= 0 && $gb >= 0 && $ga != $gb && $sb > $sa + 2.0} {
              set sb [expr {min($sb, $ytop-1.0)}]
              lappend trunks [list VSS [expr {$spine - $RW/2.0}] $sa $sb $RW shield]
              set spine [expr {$spine - $RW - 0.8}]
            }
          }
          set xt [expr {$spine - $w/2.0}]
          set spine [expr {$spine - $w - 0.8}]
          set lastsp [list $n $y1 $y2]
        }
      }
      lappend trunks [list $n $xt $y1 $y2 $w]
      lappend B(obst) [list [expr {$xt-$w/2.0}] $y1 [expr {$xt+$w/2.0}] $y2 $n]
    }
  }
  set B(trunks) $trunks
  # draw risers and via2 at their tracks
  foreach r $B(risers) {
    lassign $r n x y1 y2 w ch vy
    R metal3 [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2
    set ty [expr {$vy ne "" ? $vy : $y2 - 0.17}]
    set ops {}
    v2 ops $x $ty x $n
    draw_ops $ops
    lappend features [list block $B(name) kind riser net $n rect [list [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2] ch $ch]
  }
  # tracks: span their risers and the full width of their trunks
  array unset span
  set tl {}
  foreach t $B(tracks) { if {[lindex $t 4] eq ""} { lappend tl $t } }
  foreach t $B(tracks) { if {[lindex $t 4] ne ""} { lappend tl $t } }
  foreach t $tl {
    lassign $t n ch ty tw tsh
    set lo 1e9; set hi -1e9
    foreach r $B(risers) {
      if {$tsh eq "" && [lindex $r 0] eq $n && [lindex $r 5] == $ch} {
        set lo [expr {min($lo,[lindex $r 1]-0.35)}]; set hi [expr {max($hi,[lindex $r 1]+0.35)}]
      }
    }
    foreach tr $trunks {
      if {[lindex $tr 0] eq $n && [lindex $tr 2] <= $ty && [lindex $tr 3] >= $ty} {
        set hw [expr {max(0.35,[lindex $tr 4]/2.0)}]
        set lo [expr {min($lo,[lindex $tr 1]-$hw)}]; set hi [expr {max($hi,[lindex $tr 1]+$hw)}]
      }
    }
    if {$tsh ne ""} {
      # shield: spans both neighbours (and reaches the VSS trunks)
      foreach nb $tsh {
        lassign $span($nb,$ch) a b
        set lo [expr {min($lo,$a)}]; set hi [expr {max($hi,$b)}]
      }
    } else { set span($n,$ch) [list $lo $hi] }
    set xa $lo; set xb $hi
    R metal2 $xa [expr {$ty-$tw/2.0}] $xb [expr {$ty+$tw/2.0}]
    lappend features [list block $B(name) kind track net $n rect [list $xa [expr {$ty-$tw/2.0}] $xb [expr {$ty+$tw/2.0}]] ch $ch]
  }
  # trunks with via2 at every track of their net
  foreach tr $trunks {
    lassign $tr n x y1 y2 w
    R metal3 [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2
    lappend features [list block $B(name) kind trunk net $n rect [list [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2]]
    foreach t $B(tracks) {
      lassign $t tn ch ty tw
      if {$tn ne $n || $ty < $y1 || $ty > $y2} continue
      set ops {}
      if {$w > 1.0} {
        # several vias on wide wires
        for {set xv [expr {$x - $w/2.0 + 0.3}]} {$xv <= $x + $w/2.0 - 0.3 + 1e-6} {set xv [expr {$xv + 0.5}]} {
          set yvs {}
          for {set yv [expr {$ty - $tw/2.0 + 0.3}]} {$yv <= $ty + $tw/2.0 - 0.3 + 1e-6} {set yv [expr {$yv + 0.5}]} { lappend yvs $yv }
          # a narrow (shield) track: one via row on its centre line
          if {![llength $yvs]} { set yvs [list $ty] }
          foreach yv $yvs { v2 ops $xv $yv x $n }
        }
      } else {
        # a riser of this net overlapping the trunk already has its via here
        set near 0
        foreach r $B(risers) {
          if {[lindex $r 0] eq $n && [lindex $r 5] == $ch && abs([lindex $r 1]-$x) < 0.7} { set near 1 }
        }
        if {!$near} { v2 ops $x $ty x $n }
      }
      draw_ops $ops
    }
  }
  # internal nets: one label on their first track, so that the extracted
  # netlists carry the schematic's net names (one label per net only: two
  # labels of one name could hide an open)
  set done {}
  foreach t $B(tracks) {
    lassign $t n ch ty tw
    if {[lsearch -exact $B(ports) $n] >= 0 || [lsearch -exact $done $n] >= 0} continue
    lappend done $n
    set xs {}
    foreach r $B(risers) { if {[lindex $r 0] eq $n && [lindex $r 5] == $ch} { lappend xs [lindex $r 1] } }
    set x [lindex [lsort -real $xs] 0]
    box [ii [expr {$x-0.1}]]i [ii [expr {$ty-0.1}]]i [ii [expr {$x+0.1}]]i [ii [expr {$ty+0.1}]]i
    label $n FreeSans 0.2um 0 0 0 c metal2
  }
  # ports: label the top of their trunks
  set i 0
  set B(pinpos) {}
  foreach p $B(ports) {
    incr i
    set tr ""
    foreach t $trunks { if {[lindex $t 0] eq $p && [lindex $t 3] >= $ytop && [lindex $t 5] eq ""} { set tr $t } }
    if {$tr eq ""} { error "$B(name): port $p has no trunk (no pin in the block)" }
    lassign $tr n x y1 y2 w
    box [ii [expr {$x-$w/2.0}]]i [ii [expr {$ytop-0.4}]]i [ii [expr {$x+$w/2.0}]]i [ii $ytop]i
    label $p FreeSans 0.3um 0 0 0 c metal3
    port make $i
    lappend B(pinpos) [list $p $x $ytop $w]
  }
  bbox_add B(bb) [expr {$spine}] $by1 [expr {max($bx2, $rspine - 0.8)}] $ytop
  foreach t $trunks { bbox_add B(bb) [expr {[lindex $t 1]-[lindex $t 4]/2.0}] [lindex $t 2] [expr {[lindex $t 1]+[lindex $t 4]/2.0}] [lindex $t 3] }
  return [list bbox $B(bb) pins $B(pinpos)]
}

# a finished block as an item of the next level: its ports become pins at its top edge
proc lay::macro_item {cell info iname {map {}}} {
  set pins {}
  foreach p [dict get $info pins] {
    lassign $p n x y w
    if {[dict exists $map $n]} { set n [dict get $map $n] }
    lappend pins [list $n $x [expr {$y - 0.2}] $w]
  }
  set bb [dict get $info bbox]
  return [dict create kind macro bbox $bb ops [list [list I $cell 0 0 $iname]] pins $pins \
     obst [list [concat [lrange $bb 0 2] [expr {[lindex $bb 3]-0.5}] [list ""]]] name $iname cell $cell]
}

# ---------------------------------------------------------------- schematic devices
# read an xschem LVS netlist: lay::D(<subckt>,<dev>) = {model nets params}
proc lay::read_netlist {file} {
  variable D
  set f [open $file r]; set txt [read $f]; close $f
  set sub ""
  foreach line [split $txt \n] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> sub]} { continue }
    if {[regexp -nocase {^\.ends} $line]} { set sub ""; continue }
    if {$sub eq "" || ![string match X* $line]} continue
    set toks [regexp -all -inline {\S+} $line]
    set nets {}; set params [dict create]; set model ""
    foreach t [lrange $toks 1 end] {
      if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set params [string tolower $k] $v } else { lappend nets $t }
    }
    set model [lindex $nets end]
    set nets [lrange $nets 0 end-1]
    set D($sub,[lindex $toks 0]) [list $model $nets $params]
  }
}
proc lay::dev {sub name} {
  variable D
  if {![info exists D($sub,$name)]} { error "device $name not in the $sub netlist" }
  return $D($sub,$name)
}

# MOS devices of block $B(name) laid out as one or more generated cells.
# pattern: one letter per finger, letters map to names (A = first, ...);
# '|' separates generated cells.  Returns a list of items.
proc lay::mos {names pattern {tag ""} {rorder {}}} {
  variable B
  set sub $B(name)
  set letters {A B C D E F G H}
  set devs [dict create]
  set type ""; set vt ""; set w ""; set l ""
  set cnt [dict create]
  foreach nm $names L $letters {
    if {$nm eq ""} break
    lassign [dev $sub $nm] model nets p
    # 1.8 V MOS, standard or low threshold (_lvt: a written reason in the design note)
    if {![regexp {sky130_fd_pr__(nfet|pfet)_01v8(_lvt)?$} $model -> t v]} { error "$nm is not a 1.8 V MOS ($model)" }
    lassign $nets d g s b
    if {$t eq "nfet" && $b ne "VSS"} { error "$nm: body $b is not VSS" }
    if {$t eq "pfet" && $b ne "VDD"} { error "$nm: body $b is not VDD" }
    set nf [dict get $p nf]; set m [dict get $p m]
    set wf [expr {round([dict get $p w]/double($nf)*100.0)/100.0}]
    if {$type eq ""} { set type $t; set vt $v; set w $wf; set l [dict get $p l] }
    if {$t ne $type || $v ne $vt || $wf != $w || [dict get $p l] != $l} { error "$names: devices differ in type, threshold, finger width or length" }
    dict set devs $L [list $nm $d $g $s]
    dict set cnt $L [expr {$nf*$m}]
  }
  set flat [string map {| "" ~ ""} $pattern]
  dict for {L n} $cnt {
    set k [llength [regexp -all -inline $L $flat]]
    if {$k != $n} { error "$names pattern $pattern: $L has $k fingers, the schematic $n" }
  }
  set items {}
  set i 0
  if {$tag eq ""} { set tag [join $names _] }
  # planted mis-size fault: LAYOUT_OVERRIDE = "<block> <tag> w <finger width>"
  if {[info exists ::env(LAYOUT_OVERRIDE)]} {
    lassign $::env(LAYOUT_OVERRIDE) ob ot ok ov
    if {$ob eq $sub && $ot eq $tag && $ok eq "w"} { set w $ov }
  }
  foreach seg [split $pattern |] {
    set nm $tag
    if {[llength [split $pattern |]] > 1} { append nm "_$i" }
    # a segment ending in "~" is mirrored: drain side first
    set mir 0
    if {[string index $seg end] eq "~"} { set mir 1; set seg [string range $seg 0 end-1] }
    lappend items [mos_item $type $w $l [split $seg ""] $devs $nm $mir $rorder $vt]
    incr i
  }
  return $items
}

# MIM capacitor: m generated cells of W x L (ov = {W L m} replaces a W > 30 um device)
proc lay::cap {name {ov ""}} {
  variable B
  lassign [dev $B(name) $name] model nets p
  lassign $nets ct cb
  set W [dict get $p w]; set L [dict get $p l]; set m [dict get $p m]
  if {($W > 30 || $L > 30)} {
    if {$ov eq ""} { error "$name: W/L above the generator's 30 um limit and no split given" }
    lassign $ov W L m
  }
  set items {}
  for {set i 0} {$i < $m} {incr i} {
    set nm $name
    if {$m > 1} { append nm "_$i" }
    lappend items [cap_item $ct $cb $W $L $nm]
  }
  return $items
}
proc lay::res {name nx} {
  variable B
  lassign [dev $B(name) $name] model nets p
  lassign $nets r0 r1 b
  if {$b ne "VSS"} { error "$name: body must be VSS" }
  regsub {sky130_fd_pr__} $model "" m
  return [list [res_item $m $r0 $r1 [dict get $p l] $nx $name]]
}
# a guarded group from lists of items
proc lay::group {type args} {
  set items {}
  foreach a $args { foreach it $a { lappend items $it } }
  return [group_item $type $items]
}
