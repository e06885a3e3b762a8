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
#     no row may fail;
#   - the fault's copy differs from the cell's netlist in exactly the
#     instance parameters its 'diff' names ({} for a fault that changes no
#     netlist, only a bench knob): the benches of the fault's view that it
#     does not run see the netlists the unfaulted run holds, changed only
#     there.
#   tclsh tests/test_faults.tcl ?short|full? ?BLOCK ...?
# pool: jobs 755
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl faults.tcl]
source [file join $::ROOT tcl spec.tcl]
source [file join $::ROOT tcl results.tcl]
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

# The instance parameters in which two netlists differ: a list of
# {instance key} (key '*' for a line added, removed or changed otherwise).
proc netlist_diff {fa fb} {
  set a {}; set b {}
  foreach l [netedit::read $fa] { if {[string trim $l] ne ""} { lappend a $l } }
  foreach l [netedit::read $fb] { if {[string trim $l] ne ""} { lappend b $l } }
  set out {}
  if {[llength $a] != [llength $b]} {
    set ia [lmap l $a { lindex $l 0 }]; set ib [lmap l $b { lindex $l 0 }]
    foreach x $ia { if {$x ni $ib} { lappend out [list $x *] } }
    foreach x $ib { if {$x ni $ia} { lappend out [list $x *] } }
    return [lsort -unique $out]
  }
  foreach la $a lb $b {
    if {$la eq $lb} continue
    set ta [lindex $la 0]
    if {$ta ne [lindex $lb 0] || [llength $la] != [llength $lb]} { lappend out [list $ta *]; continue }
    foreach x $la y $lb {
      if {$x eq $y} continue
      if {[regexp {^([^=]+)=} $x -> k] && [regexp {^([^=]+)=} $y -> k2] && $k eq $k2} { lappend out [list $ta [string toupper $k]] } else { lappend out [list $ta *] }
    }
  }
  return [lsort -unique $out]
}

foreach blk [test_blocks] {
  manifest::load $blk
  foreach f [fault::names] {
    set d [manifest::nfault $f]
    # the copy against the cell's netlist
    set fv [dict get $d view]; set fc [dict get $d cell]
    set orig [file join $::ROOT build $blk netlist $fv $fc.spice]
    set scratch [file join $::ROOT build tests faults_diff $f]
    file delete -force $scratch
    set copy [fault::apply $f $fv $fc $orig $scratch]
    set got [expr {$copy eq $orig ? {} : [netlist_diff $orig $copy]}]
    set want [lsort -unique [lmap {i k} [fault::opt $f diff {}] { list $i [string toupper $k] }]]
    set others [lmap b [manifest::benches] { expr {$fv in [manifest::views $b] && $b ni [dict get $d benches] ? $b : [continue]} }]
    record [expr {$got eq $want}] \
        "fault $blk/$f: the copy of $fc ($fv) differs from its netlist in exactly [expr {[llength $want] ? [join [lmap x $want { join $x " " }] ", "] : "nothing"}][expr {[llength $others] ? " (benches not run on it: [join $others {, }])" : ""}]" \
        "it differs in [expr {[llength $got] ? [join [lmap x $got { join $x " " }] ", "] : "nothing"}]"
    # the same comparison must see one more change: the copy with another
    # instance's first numeric parameter moved by 1 %
    if {$copy ne $orig && ![info exists planted($blk)]} {
      set planted($blk) 1
      set pl [netedit::read $copy]
      set pi -1
      for {set i 0} {$i < [llength $pl]} {incr i} {
        set t [lindex [lindex $pl $i] 0]
        if {[string match -nocase x* $t] && [lsearch -index 0 $want $t] < 0 && [regexp {\m([LW])=([0-9.]+)} [lindex $pl $i] -> pk]} { set pi $i; break }
      }
      if {$pi >= 0} {
        set pt [lindex [lindex $pl $pi] 0]
        regsub {\m([LW])=([0-9.]+)} [lindex $pl $pi] {\1=\2.01} nl
        lset pl $pi $nl
        set pf [file join $scratch planted.spice]; netedit::write $pf $pl
        set pg [netlist_diff $orig $pf]
        record [expr {$pg ne $want && [lsearch -index 0 $pg $pt] >= 0}] \
            "fault $blk/$f: the diff check sees a planted extra change of $pt in the copy" "it found [join [lmap x $pg { join $x " " }] ", "]"
      }
    }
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
        -narrow $narrow -rc needed -open [file join $::ROOT spec open.tcl] {*}$specs] code out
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
    # the first explained row must fail on a measured value; a row whose
    # figure the fault's knobs leave unmeasured (a gain the run skips) is
    # not held; any other MISSING line is a failure like FAIL
    set hit 0; set stray {}; set held 0; set skipped 0
    # the figures the fault's runs measured at any corner
    set measured {}
    foreach k [dict keys [results::read $res]] { lassign [split $k |] - fg; dict set measured [regsub {\[.*\]$} $fg ""] 1 }
    set knobbed [expr {[dict exists $d knobs] && [llength [dict get $d knobs]]}]
    foreach x $lines {
      lassign $x fig tag c status l
      if {[regexp {^MISSING} $status] && $knobbed && ![dict exists $measured $fig]} { incr skipped; continue }
      incr held
      if {![regexp {^(FAIL|MISSING)} $status]} continue
      if {$fig eq $first && [regexp {^FAIL} $status]} { set hit 1 }
      if {$fig ni $ex} { lappend stray $l }
    }
    if {$skipped} { puts "  ($skipped lines not measured under the fault's knobs [dict get $d knobs])" }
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
