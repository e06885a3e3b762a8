# checker.tcl -- holds every measured figure against the specification tables.
#
#   tclsh tcl/checker.tcl ?-mode short|full? ?-results DIR? ?-md FILE? ?-log FILE? ?-corners LIST? ?-label TEXT? SPEC.tcl ...
#
# A specification file (spec/<block>.tcl) declares one block and its rows:
#   block NAME {title}
#   row {parameter TEXT bench B figure F brief TEXT min EXPR max EXPR unit U
#        corners tt|pvt|mc|{list} cond TEXT reason TEXT ?sweep 1 minpoints N?}
# min/max are Tcl expressions (either may be "none"); they may use the other
# figures of the same bench, corner and sweep point as variables, and the
# functions chi2_lo_db(N, conf) and chi2_hi_db(N, conf).  'pvt' means the corner set of
# the mode (spec/corners.tcl).  With 'sweep 1' the figure is measured at
# several points, named F[tag] in the results, and every point is a line.
# Results: build/results/*.tsv, columns bench figure corner value unit.
# Output: one Markdown table per block,
#   parameter | corner | brief | limit | measured | unit | status
# Exit status: 0 all pass, 1 a figure fails or is missing, 2 a malformed spec.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl stats.tcl]
namespace eval ::ctx {}
# functions a limit expression may call
proc ::tcl::mathfunc::chi2_lo_db {k conf} { stats::chi2_lo_db $k $conf }
proc ::tcl::mathfunc::chi2_hi_db {k conf} { stats::chi2_hi_db $k $conf }

array set opt [list -mode short -results [file join $root build results] -md "" -log "" -corners "" -label ""]
set specs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  if {[info exists opt($a)]} { set opt($a) [lindex $argv [incr i]] } else { lappend specs $a }
}
if {![llength $specs]} { puts stderr "usage: checker.tcl ?-mode short|full? ?-results DIR? ?-md FILE? ?-log FILE? SPEC.tcl ..."; exit 2 }
proc malformed {msg} { puts stderr "MALFORMED SPEC: $msg"; exit 2 }

# corners
array set csets {}
proc corner {name spec} {}
proc corner_set {name list} { set ::csets($name) $list }
source [file join $root spec corners.tcl]
if {![info exists csets($opt(-mode))]} { malformed "unknown mode $opt(-mode)" }

# results
array set meas {}
foreach f [lsort [glob -nocomplain -directory $opt(-results) *.tsv]] {
  set h [open $f]; set lines [split [read $h] \n]; close $h
  foreach l [lrange $lines 1 end] {
    if {[string trim $l] eq ""} continue
    lassign [split $l \t] b fig corner v u
    set meas($b|$fig|$corner) [list $v $u]
  }
}

# spec loading
set blocks {}
proc block {name title} {
  lappend ::blocks $name
  set ::btitle($name) $title
  set ::brows($name) {}
  set ::curblock $name
}
set required {parameter bench figure brief min max unit corners cond reason}
proc row {spec} {
  if {![info exists ::curblock]} { malformed "row before any 'block'" }
  if {[catch {dict size $spec}]} { malformed "row is not a key/value list: [string range $spec 0 60]" }
  foreach k $::required {
    if {![dict exists $spec $k] || [string trim [dict get $spec $k]] eq ""} {
      malformed "row '[expr {[dict exists $spec figure] ? [dict get $spec figure] : "?"}]' in block $::curblock has no '$k'"
    }
  }
  foreach k {min max} {
    set e [dict get $spec $k]
    if {$e ne "none" && ![info complete $e]} { malformed "row [dict get $spec figure]: $k is not an expression" }
  }
  if {[dict get $spec min] eq "none" && [dict get $spec max] eq "none"} {
    malformed "row [dict get $spec figure] has neither min nor max: a check that cannot fail"
  }
  lappend ::brows($::curblock) $spec
}
foreach s $specs {
  if {[catch {source $s} err]} { malformed "$s: $err" }
}

proc fmt {v} {
  if {![string is double -strict $v]} { return $v }
  if {$v == 0} { return 0 }
  set a [expr {abs($v)}]
  if {$a >= 1e4 || $a < 1e-3} { return [format %.4g $v] }
  return [format %.4g $v]
}
# Evaluate a limit expression in a context holding the figures of one
# bench / corner / sweep tag.
proc limit {expr bench corner tag} {
  if {$expr eq "none"} { return none }
  namespace delete ::ctx
  namespace eval ::ctx {}
  foreach key [array names ::meas "$bench|*|$corner"] {
    lassign [split $key |] b fig c
    set v [lindex $::meas($key) 0]
    if {[regexp {^(\w+)\[(.*)\]$} $fig -> base t]} {
      if {$t eq $tag} { set ::ctx::$base $v }
    } elseif {![info exists ::ctx::$fig]} { set ::ctx::$fig $v }
  }
  if {[catch {namespace eval ::ctx [list expr $expr]} v]} { return "error: $v" }
  return $v
}

set nfail 0; set npass 0
set md {}
set log {}
foreach b $blocks {
  lappend md "### $b[expr {$opt(-label) ne "" ? " ($opt(-label))" : ""}]: $btitle($b)" "" \
      "| parameter | corner | brief | limit | measured | unit | status |" \
      "|---|---|---|---|---|---|---|"
  foreach r $brows($b) {
    set bench [dict get $r bench]; set fig [dict get $r figure]
    set cs [dict get $r corners]
    switch -- $cs { pvt { set cs $csets($opt(-mode)) } tt { set cs tt } }
    # -corners narrows the check to some corners (planted-fault runs)
    if {$opt(-corners) ne ""} { set cs [lmap c $cs { expr {$c in $opt(-corners) ? $c : [continue]} }] }
    set sweep [expr {[dict exists $r sweep] && [dict get $r sweep]}]
    foreach c $cs {
      # the instances of this figure at this corner
      set inst {}
      if {$sweep} {
        foreach key [lsort -dictionary [array names meas "$bench|$fig\\\[*\\\]|$c"]] {
          regexp {\[(.*)\]} [lindex [split $key |] 1] -> t
          lappend inst $t
        }
        set minp [expr {[dict exists $r minpoints] ? [dict get $r minpoints] : 1}]
        if {[llength $inst] < $minp} {
          lappend inst {*}[lrepeat [expr {$minp-[llength $inst]}] "(missing point)"]
        }
      } else { set inst [list ""] }
      foreach t $inst {
        set key [expr {$t eq "" ? "$bench|$fig|$c" : "$bench|$fig\[$t\]|$c"}]
        set p [dict get $r parameter]
        if {$t ne ""} { append p " ($t)" }
        set lo [limit [dict get $r min] $bench $c $t]
        set hi [limit [dict get $r max] $bench $c $t]
        if {$lo eq "none"} { set ltxt "<= [fmt $hi]" } elseif {$hi eq "none"} { set ltxt ">= [fmt $lo]" } else { set ltxt "[fmt $lo] .. [fmt $hi]" }
        if {![info exists meas($key)]} {
          set v "-"; set status MISSING
        } else {
          set v [lindex $meas($key) 0]
          if {[dict get $r unit] ne [lindex $meas($key) 1]} {
            malformed "$b/$fig: spec unit '[dict get $r unit]' but measured in '[lindex $meas($key) 1]'"
          }
          set badlim 0
          foreach l [list $lo $hi] {
            if {$l ne "none" && (![string is double -strict $l] || [string match -nocase *nan* $l])} { set badlim 1 }
          }
          if {$badlim} {
            set status FAIL; set ltxt "$lo $hi"
          } elseif {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            set status FAIL
          } else {
            set ok 1
            if {$lo ne "none" && $v < $lo} { set ok 0 }
            if {$hi ne "none" && $v > $hi} { set ok 0 }
            set status [expr {$ok ? "pass" : "FAIL"}]
          }
        }
        if {$status eq "pass"} { incr npass } else { incr nfail }
        lappend md "| $p | $c | [dict get $r brief] | $ltxt | [fmt $v] | [dict get $r unit] | $status |"
        lappend log "[expr {$status eq "pass" ? "PASS" : "FAIL"}] spec $b[expr {$opt(-label) ne "" ? "/$opt(-label)" : ""}] $fig[expr {$t eq "" ? "" : "\[$t\]"}] $c: [fmt $v] [dict get $r unit] limit $ltxt ($status)"
      }
    }
  }
  lappend md ""
}
puts [join $md \n]
puts "checker: $npass pass, $nfail fail or missing"
if {$opt(-md) ne ""} { set h [open $opt(-md) w]; puts $h [join $md \n]; close $h }
if {$opt(-log) ne ""} { set h [open $opt(-log) a]; puts $h [join $log \n]; close $h }
exit [expr {$nfail ? 1 : 0}]
