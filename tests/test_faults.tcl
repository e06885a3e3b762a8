# test_faults.tcl -- the planted netlist faults of every block (the
# netlist_fault entries of its manifest, tcl/faults.tcl).  Each fault runs its
# benches on a modified copy of one cell's netlist (build/<block>/faults/<fault>/)
# at its corners (typical when it names none), then the checker at the same
# corners:
#   - the fault's first explained row must fail;
#   - with 'fails_at', that row must fail at exactly the corners (and sweep
#     points) named there and pass at every other corner and point: a check
#     over several corners is shown to catch one corner alone;
#   - every failing row must be one the fault explains (a row the
#     open-figures list names at a corner is OPEN there, with or without it);
#   - an entry that explains nothing is a change just inside every limit:
#     no row may fail.
#   tclsh tests/test_faults.tcl ?short|full? ?BLOCK ...?
# pool: jobs 755
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl faults.tcl]
source [file join $::ROOT tcl spec.tcl]
puts "test_faults"
set mode [expr {[llength $argv] ? [lindex $argv 0] : "short"}]

# A line of the checker's table -> {parameter corner status}, or {} for
# another line.  Columns: parameter | corner | required | limit | measured |
# unit | status (the parameter text is taken as everything before the last six).
proc table_line {l} {
  if {![regexp {^\|(.*)\|$} $l -> in]} { return {} }
  set f [lmap x [split $in |] { string trim $x }]
  if {[llength $f] < 7 || [lindex $f 0] in {parameter ---}} { return {} }
  return [list [join [lrange $f 0 end-6] |] [lindex $f end-5] [lindex $f end]]
}
# The row of a parameter text -> {figure tag}: the text is the row's parameter,
# or (a sweep row) the parameter and ' (tag)'; the longest parameter matching.
proc row_of {rows text} {
  set best {}; set bl -1
  foreach r $rows {
    set p [dict get $r parameter]
    if {$text eq $p} { set t "" } elseif {[string first "$p (" $text] == 0 && [string index $text end] eq ")"} {
      set t [string range $text [expr {[string length $p]+2}] end-1]
    } else continue
    if {[string length $p] > $bl} { set bl [string length $p]; set best [list [dict get $r figure] $t] }
  }
  return $best
}

foreach blk [test_blocks] {
  manifest::load $blk
  foreach f [fault::names] {
    set d [manifest::nfault $f]
    set corners [fault::corners $f]
    file delete -force [file join $::ROOT build $blk faults $f]
    set knobs {}
    if {[dict exists $d knobs]} { dict for {k v} [dict get $d knobs] { lappend knobs -set $k=$v } }
    foreach b [dict get $d benches] {
      lassign [run tclsh [file join [manifest::dir] sim $b $b.tcl] $mode [dict get $d view] -corners $corners -fault $f {*}$knobs] code out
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
    lassign [run tclsh [file join $::ROOT tcl checker.tcl] -corners $corners -results $res -view [dict get $d view] \
        -narrow $narrow -open [file join $::ROOT spec open.tcl] {*}$specs] code out
    set rows {}
    foreach s $specs { foreach t [spec::read $s] { lappend rows {*}[lindex $t 2] } }
    # every line of the table: {figure tag corner status line}
    set lines {}
    foreach l [split $out \n] {
      set tl [table_line $l]
      if {![llength $tl]} continue
      lassign $tl text c status
      lassign [row_of $rows $text] fig tag
      lappend lines [list $fig $tag $c $status $l]
    }
    set ex [fault::explains $f]
    set first [lindex $ex 0]
    set hit 0; set stray {}; set held 0
    foreach x $lines {
      lassign $x fig tag c status l
      incr held
      if {![regexp {^(FAIL|MISSING)} $status]} continue
      if {$fig eq $first} { set hit 1 }
      if {$fig ni $ex} { lappend stray $l }
    }
    set where [join $corners " "]
    if {![llength $ex]} {
      # a change inside every limit: the benches' rows are held and all pass
      record [expr {$held > 0 && [llength $stray] == 0}] \
          "fault $blk/$f ([fault::describe $f]): no row fails at $where ($held lines held)" [join $stray "; "]
      continue
    }
    record $hit "fault $blk/$f ([fault::describe $f]): checker fails '$first' at $where" "it did not fail"
    set at [fault::fails_at $f]
    if {[llength $at]} {
      # the lines of the first explained row that must fail: a corner alone
      # names all its lines, {corner tag} the one sweep point
      set want {}; set got {}; set wrong {}
      foreach x $lines {
        lassign $x fig tag c status l
        if {$fig ne $first} continue
        set named 0
        foreach a $at {
          if {[lindex $a 0] eq $c && ([llength $a] == 1 || [lindex $a 1] eq $tag)} { set named 1 }
        }
        set fails [regexp {^(FAIL|MISSING)} $status]
        if {$named} { lappend want "$c $tag" }
        if {$fails} { lappend got "$c $tag" }
        if {$named != $fails || (!$fails && $status ne "pass")} { lappend wrong "[expr {$named ? "should fail" : "should pass"}]: $l" }
      }
      # each named corner (and point) has a line
      foreach a $at {
        if {![llength [lsearch -all -glob $want "[lindex $a 0] [expr {[llength $a] > 1 ? [lindex $a 1] : "*"}]"]]} {
          lappend wrong "no line of '$first' at $a"
        }
      }
      record [expr {[llength $wrong] == 0}] \
          "fault $blk/$f: '$first' fails at [join [lmap a $at { join $a " " }] ", "] only, every other corner and point passing" \
          "[join $wrong "; "] (failing: [join $got ", "])"
    }
    record [expr {[llength $stray] == 0}] "fault $blk/$f: no row fails that the fault does not explain" [join $stray "; "]
  }
}
