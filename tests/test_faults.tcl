# test_faults.tcl -- the planted netlist faults of every block (the
# netlist_fault entries of its manifest, tcl/faults.tcl).  Each fault runs its
# benches at typical on a modified copy of one cell's netlist
# (build/<block>/faults/<fault>/), then the checker: the fault's first
# explained row must fail, and every failing row must be one it explains
# (a row the open-figures list names at tt is OPEN there, with or without it).
#   tclsh tests/test_faults.tcl ?short|full? ?BLOCK ...?
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl faults.tcl]
source [file join $::ROOT tcl spec.tcl]
puts "test_faults"
set mode [expr {[llength $argv] ? [lindex $argv 0] : "short"}]
foreach blk [test_blocks] {
  manifest::load $blk
  foreach f [fault::names] {
    set d [manifest::nfault $f]
    file delete -force [file join $::ROOT build $blk faults $f]
    set knobs {}
    if {[dict exists $d knobs]} { dict for {k v} [dict get $d knobs] { lappend knobs -set $k=$v } }
    foreach b [dict get $d benches] {
      lassign [run tclsh [file join [manifest::dir] sim $b $b.tcl] $mode [dict get $d view] -corners tt -fault $f {*}$knobs] code out
      assert_eq "fault $blk/$f: bench $b ran on the faulty copy" $code 0
    }
    set res [file join $::ROOT build $blk faults $f results]
    # the tables of the fault's view
    set specs {}
    foreach s [manifest::get specs] {
      lassign $s spec opts
      if {[dict get $opts view] eq [dict get $d view]} { lappend specs [file join [manifest::dir] spec $spec] }
    }
    # the checker holds the rows of the benches the fault ran (a bench it did
    # not run has no results here: its rows are left out, not MISSING)
    set narrow {}
    foreach s $specs {
      foreach t [spec::read $s] {
        foreach r [lindex $t 2] {
          set b [dict get $r bench]
          if {$b ni [dict get $d benches] && ![dict exists $narrow $b]} { dict set narrow $b {} }
        }
      }
    }
    # rows of the open-figures list that fail without the fault too are OPEN
    # here, not a failure the fault would have to explain
    lassign [run tclsh [file join $::ROOT tcl checker.tcl] -corners tt -results $res -view [dict get $d view] \
        -narrow $narrow -open [file join $::ROOT spec open.tcl] {*}$specs] code out
    set failed {}
    foreach l [split $out \n] {
      if {[regexp {\| (FAIL|MISSING)[^|]*\|$} $l]} { lappend failed $l }
    }
    set ex [fault::explains $f]
    set first [lindex $ex 0]
    # the figure of a table line: through the rows' parameter text
    set rows {}
    foreach s $specs { foreach t [spec::read $s] { lappend rows {*}[lindex $t 2] } }
    set hit 0; set stray {}
    foreach l $failed {
      set fig ""
      foreach r $rows { if {[string first "| [dict get $r parameter] |" $l] == 0} { set fig [dict get $r figure] } }
      if {$fig eq $first} { set hit 1 }
      if {$fig ni $ex} { lappend stray $l }
    }
    record $hit "fault $blk/$f ([fault::describe $f]): checker fails '$first'" "it did not fail"
    record [expr {[llength $stray] == 0}] "fault $blk/$f: no row fails that the fault does not explain" [join $stray "; "]
  }
}
