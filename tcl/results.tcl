# results.tcl -- read build/results/*.tsv into res(bench|figure|corner).
namespace eval results { variable res; array set res {} }
# load {} reads build/results; load pex reads build/pex/results as benches
# named pex:<bench>.
proc results::load {{tag ""}} {
  variable res
  set dir [expr {$tag eq "" ? [file join $::ROOT build results] : [file join $::ROOT build $tag results]}]
  foreach f [glob -nocomplain [file join $dir *.tsv]] {
    set h [open $f]; set lines [split [read $h] \n]; close $h
    foreach l [lrange $lines 1 end] {
      if {$l eq ""} continue
      lassign [split $l \t] b fig c v u
      if {$tag ne ""} { set b $tag:$b }
      set res($b|$fig|$c) $v
    }
  }
}
proc results::get {bench fig {corner tt}} {
  variable res
  if {![info exists res($bench|$fig|$corner)]} { error "no measured figure $bench/$fig at $corner: run the bench first" }
  return $res($bench|$fig|$corner)
}
# the sweep tags of a figure, in numeric order of their value
proc results::tags {bench fig {corner tt}} {
  variable res
  set tags {}
  foreach k [array names res "$bench|$fig\\\[*\\\]|$corner"] {
    regexp {\[(.*)\]} $k -> t; lappend tags $t
  }
  return [lsort -command {apply {{a b} {
    regexp {[-0-9.eE+]+} $a x; regexp {[-0-9.eE+]+} $b y; expr {$x < $y ? -1 : ($x > $y)}}}} $tags]
}
