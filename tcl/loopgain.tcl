# loopgain.tcl -- loop-gain analysis any block's bench can call: complex
# arithmetic on {re im} pairs, Tian's combination of the four injections
# (two voltage, two current) into the loop gain T, Bode form, 0 dB crossings,
# phase and modulus margins.  A bench that reports a problem through
# loopgain::analyse passes its own 'problem' command (default: print it).
namespace eval loopgain {
  namespace export c+ c- c* c/ cabs carg tian bode crossings db_at analyse
  variable problem_cmd {apply {{msg} { puts stderr "   PROBLEM: $msg" }}}
}
proc loopgain::c+ {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc loopgain::c- {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc loopgain::c* {a b} {
  lassign $a ar ai; lassign $b br bi
  list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}]
}
proc loopgain::c/ {a b} {
  lassign $a ar ai; lassign $b br bi
  set d [expr {$br*$br+$bi*$bi}]
  list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]
}
proc loopgain::cabs {a} { expr {hypot([lindex $a 0],[lindex $a 1])} }
proc loopgain::carg {a} { expr {atan2([lindex $a 1],[lindex $a 0])*180/acos(-1)} }
# Tian: T = -1 / (1 - 1 / (2 (B C - A D) + A + D))
proc loopgain::tian {A B C D} {
  set x [c+ [c* {2 0} [c- [c* $B $C] [c* $A $D]]] [c+ $A $D]]
  c/ {-1 0} [c- {1 0} [c/ {1 0} $x]]
}
# Read a Tian data file: one row per frequency, 17 columns: f, then the
# re/im pairs of the four differential injections A B C D (Tian's two voltage
# and two current probe measurements) and of the four common-mode ones.
# Returns {freqs Tdm Tcm Tv_dm} (Tv: voltage injection alone), or {} if the
# file is missing.
proc loopgain::read {f} {
  if {![file exists $f]} { return {} }
  set fr {}; set dm {}; set cm {}; set tv {}
  set h [open $f]; set txt [::read $h]; close $h
  foreach l [split $txt \n] {
    if {[llength $l] != 17 || ![string is double -strict [lindex $l 0]]} continue
    set v [lrange $l 1 end]
    lassign [lmap {r i} $v {list $r $i}] A B C D Ac Bc Cc Dc
    lappend fr [lindex $l 0]
    lappend dm [tian $A $B $C $D]
    lappend cm [tian $Ac $Bc $Cc $Dc]
    # voltage injection alone (Middlebrook's T_v = -v(aop)/v(outp)): used only
    # to show that the known loop tells a loading-blind method apart
    lappend tv [c/ [c* {-1 0} $A] [c- $A {1 0}]]
  }
  return [list $fr $dm $cm $tv]
}
# magnitude (dB) and unwrapped phase (deg), normalised so that the phase at
# the lowest frequency lies within +-180 deg of 0
proc loopgain::bode {T} {
  set db {}; set ph {}; set prev ""
  foreach t $T {
    lappend db [expr {20*log10(max([cabs $t],1e-300))}]
    set p [carg $t]
    if {$prev ne ""} {
      while {$p - $prev > 180} { set p [expr {$p-360}] }
      while {$p - $prev < -180} { set p [expr {$p+360}] }
    }
    lappend ph $p; set prev $p
  }
  set k [expr {round([lindex $ph 0]/360.0)}]
  return [list $db [lmap p $ph {expr {$p-360*$k}}]]
}
# crossings of 0 dB: list of {f phase_margin direction}, interpolated in log f
proc loopgain::crossings {fr db ph} {
  set r {}
  for {set i 0} {$i < [llength $fr]-1} {incr i} {
    set a [lindex $db $i]; set b [lindex $db $i+1]
    if {($a >= 0) == ($b >= 0)} continue
    set t [expr {$a/($a-$b)}]
    set lf [expr {log([lindex $fr $i]) + $t*(log([lindex $fr $i+1])-log([lindex $fr $i]))}]
    set p [expr {[lindex $ph $i] + $t*([lindex $ph $i+1]-[lindex $ph $i])}]
    lappend r [list [expr {exp($lf)}] [expr {180+$p}] [expr {$b < $a ? "down" : "up"}]]
  }
  return $r
}
# |T| (dB) at frequency f, interpolated in log f
proc loopgain::db_at {fr db f} {
  for {set i 0} {$i < [llength $fr]-1} {incr i} {
    set f0 [lindex $fr $i]; set f1 [lindex $fr $i+1]
    if {$f >= $f0 && $f <= $f1} {
      set t [expr {log($f/$f0)/log($f1/$f0)}]
      return [expr {[lindex $db $i] + $t*([lindex $db $i+1]-[lindex $db $i])}]
    }
  }
  return nan
}
# Analyse one loop; returns a dict ugf pm tmax t6k ncross (nan where undefined).
proc loopgain::analyse {what fr T} {
  lassign [bode $T] db ph
  set tmax [tcl::mathfunc::max {*}$db]
  # modulus (stability) margin: closest approach of T to -1, min |1 + T|;
  # defined whether or not |T| crosses 1 (|1+T| >= 0.5 implies PM >= 29 deg, GM >= 6 dB)
  set mm [tcl::mathfunc::min {*}[lmap t $T {cabs [c+ {1 0} $t]}]]
  set r [dict create tmax $tmax t6k [db_at $fr $db 6e3] ugf nan pm nan ncross 0 mm [expr {20*log10(max($mm,1e-300))}]]
  set x [crossings $fr $db $ph]
  dict set r ncross [llength $x]
  if {[lindex $db 0] > 0 && abs([lindex $ph 0]) > 90} {
    {*}$::loopgain::problem_cmd "$what: phase [format %.0f [lindex $ph 0]] deg at [lindex $fr 0] Hz with |T| > 1: not negative feedback"
  }
  if {[llength $x]} {
    dict set r ugf [lindex $x end 0]
    dict set r pm [tcl::mathfunc::min {*}[lmap c $x {lindex $c 1}]]
    if {[llength $x] > 1} { puts "   note: $what crosses 0 dB [llength $x] times ([join [lmap c $x {format %.3g [lindex $c 0]}] {, }] Hz); worst margin reported" }
  }
  return $r
}

