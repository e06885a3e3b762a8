# test_faults.tcl -- the planted netlist faults (tcl/faults.tcl).  Each fault
# runs the transistor benches at typical on a modified copy of one block's
# netlist (build/faults/<fault>/), then the checker: the fault's first
# explained row must fail, and every failing row must be one the fault explains.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl netedit.tcl]
source [file join $::ROOT tcl faults.tcl]
puts "test_faults"
set mode [expr {[llength $argv] ? [lindex $argv 0] : "short"}]
foreach f [fault::names] {
  set env(FAULT) $f; set env(CORNERS) tt
  file delete -force [file join $::ROOT build faults $f]
  set env(NOISE_PAIRS) 150
  foreach b {chain loop noise} {
    lassign [run tclsh [file join $::ROOT sim $b $b.tcl] $mode] code out
    assert_eq "fault $f: bench $b ran on the faulty copy" $code 0
  }
  unset env(FAULT) env(CORNERS) env(NOISE_PAIRS)
  set res [file join $::ROOT build faults $f results]
  lassign [run tclsh [file join $::ROOT tcl checker.tcl] -mode $mode -corners tt -results $res [file join $::ROOT spec readout.tcl]] code out
  set failed {}
  foreach l [split $out \n] {
    if {[regexp {\| (FAIL|MISSING) \|$} $l]} { lappend failed $l }
  }
  set ex [fault::explains $f]
  # the figure of a table line: find it through the spec rows' parameter text
  set spec [file join $::ROOT spec readout.tcl]
  set first [lindex $ex 0]
  set hit 0; set stray {}
  namespace eval ::specread { proc block {args} {} ; proc row {r} { lappend ::rows $r } }
  set ::rows {}
  namespace eval ::specread [list source $spec]
  foreach l $failed {
    set fig ""
    foreach r $::rows { if {[string first "| [dict get $r parameter] |" $l] == 0} { set fig [dict get $r figure] } }
    if {$fig eq $first} { set hit 1 }
    if {$fig ni $ex} { lappend stray $l }
  }
  record $hit "fault $f ([fault::describe $f]): checker fails '$first'" "it did not fail"
  record [expr {[llength $stray] == 0}] "fault $f: no row fails that the fault does not explain" [join $stray "; "]
}
