# ledger.tcl -- the requirements ledger (spec/requirements.tcl) held against a
# run: each item is built (the run holds every predicate and each passes),
# listed (an 'unbuilt' entry of the open list names it, or every failing line
# it holds is a listed figure), or neither.  Prints one line per item and
# writes a verdict per item to the log:
#   PASS ledger ID: built                         (not on the open list)
#   OPEN ledger ID: not built, listed ...        (an unbuilt entry names it)
#   OPEN ledger ID: built but for listed figures (its failing lines are listed figures)
#   FAIL ledger ID: not built and not listed ...
#   FAIL ledger ID: built, but the open list still lists it as not built
#
#   tclsh tcl/ledger.tcl ?-log LOG? ?-open FILE? ?-req FILE? ?-verdicts LOG? ?-readme FILE?
#     -log      the run's verdict lines (default build/tests/log.txt): what the run holds
#     -open     the open list (default spec/open.tcl)
#     -req      the ledger (default spec/requirements.tcl)
#     -verdicts where this script's verdicts go (default: none, print only)
#     -readme   where the recorded 2-core CI time is read (default README.md)
# Exit 1 if an item is neither built nor listed, or listed while built.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
source [file join $::ROOT tcl spec.tcl]
source [file join $::ROOT tcl manifest.tcl]
source [file join $::ROOT tcl corners.tcl]

array set opt [list -log [util::testlog] -open [file join $::ROOT spec open.tcl] \
  -req [file join $::ROOT spec requirements.tcl] -verdicts "" -readme [file join $::ROOT README.md]]
foreach {k v} $argv {
  if {![info exists opt($k)]} { util::die "ledger: unknown option $k (options: [array names opt])" }
  set opt($k) $v
}
set lines [expr {[file exists $opt(-log)] ? [split [util::slurp $opt(-log)] \n] : {}}]
set ledger [spec::requirements $opt(-req)]
set unbuilt [dict create]
foreach o [spec::open $opt(-open)] {
  if {[dict get $o kind] eq "unbuilt"} { dict set unbuilt [dict get $o item] $o }
}

# the verdict lines of the run that match a pattern: list of {status text}
proc lines_of {re} {
  set r {}
  foreach l $::lines {
    if {[regexp {^(PASS|FAIL|OPEN) (.*)$} $l -> st t] && [regexp -- $re $t]} { lappend r [list $st $t] }
  }
  return $r
}
# A predicate's state: {built|listed|no DETAIL}.  'listed': present, and its
# only failing lines are figures the open list names (the checker's OPEN).
proc judge {ls what} {
  if {![llength $ls]} { return [list no "$what: not in this run"] }
  set nf 0; set no 0
  foreach l $ls { switch -- [lindex $l 0] { FAIL { incr nf } OPEN { incr no } } }
  if {$nf} { return [list no "$what: $nf line(s) fail"] }
  if {$no} { return [list listed "$what: $no line(s) on the open list"] }
  return [list built "$what: [llength $ls] line(s) pass"]
}
proc has_block {b} { expr {$b in [manifest::blocks]} }
proc q {s} { string map {. \\. ( \\( ) \\) [ \\[ ] \\] + \\+ * \\* ? \\? $ \\$ ^ \\^ | \\|} $s }
# the (table, view) pairs a block's manifest holds, and the rows of a table file
proc block_tables {b} {
  manifest::load $b
  set r {}
  foreach s [manifest::get specs] {
    lassign $s f opts
    foreach t [spec::read [file join [manifest::dir $b] spec $f]] { lappend r [list [lindex $t 0] [dict get $opts view] [lindex $t 2]] }
  }
  return $r
}
proc table_block {table} {
  foreach b [manifest::blocks] {
    foreach tv [block_tables $b] { if {[lindex $tv 0] eq $table} { return $b } }
  }
  return ""
}

proc pred_row {table view fig} {
  if {[table_block $table] eq ""} { return [list no "row $table/$view $fig: no block holds a table '$table'"] }
  judge [lines_of "^spec [q $table/$view] [q $fig](\\\[\[^\]\]*\\\])? \\S+: "] "row $table/$view $fig"
}
proc pred_bench {b bench view} {
  if {![has_block $b]} { return [list no "bench $b/$bench: no block '$b'"] }
  manifest::load $b
  if {$bench ni [manifest::benches]} { return [list no "bench $b/$bench: the block has no such bench"] }
  judge [lines_of "^bench [q $b/$bench] ran \\([q $view], (short|full)\\)"] "bench $b/$bench ($view)"
}
proc pred_cell {b cell view} {
  if {![has_block $b]} { return [list no "cell $b/$cell ($view): no block '$b'"] }
  manifest::load $b
  set cells [concat [manifest::get cells] [manifest::get top]]
  if {$cell ni $cells} { return [list no "cell $b/$cell: not a cell of the block ($cells)"] }
  set d [manifest::dir $b]
  switch -- $view {
    beh - sch {
      set sch [file join $d xschem {*}[expr {$view eq "beh" ? "beh" : ""}] $cell.sch]
      if {![file exists $sch]} { return [list no "cell $b/$cell ($view): not drawn ([file tail $sch] missing)"] }
      set nl [file join $::ROOT build $b netlist $view $cell.spice]
      if {$cell eq [manifest::get top]} { set nl [file join $::ROOT build $b netlist common $cell.spice] }
      if {![file exists $nl]} { return [list no "cell $b/$cell ($view): not netlisted in this run"] }
      return [judge [lines_of {^netlists written$}] "cell $b/$cell ($view)"]
    }
    layout {
      if {![file exists [file join $d layout $cell.tcl]]} { return [list no "cell $b/$cell: no layout/$cell.tcl"] }
      set ls [concat [lines_of "^layout [q $b] drc magic: "] [lines_of "^layout [q $b] drc klayout: "] [lines_of "^layout [q $b] lvs: "]]
      if {[llength $ls] < 3} { return [list no "cell $b/$cell (layout): DRC on both decks and LVS not all in this run"] }
      return [judge $ls "cell $b/$cell (layout: DRC both decks, LVS)"]
    }
    pex {
      set ls [lines_of "^layout [q $b] pex: "]
      set need 0
      foreach bench [manifest::benches] {
        if {"pex" in [manifest::views $bench] && [manifest::bench_opt $bench pex_short 0]} {
          incr need
          set bl [lines_of "^bench [q $b/$bench] ran \\(pex, (short|full)\\)"]
          if {![llength $bl]} { return [list no "cell $b/$cell (pex): bench $bench did not run on the extracted view"] }
          lappend ls {*}$bl
        }
      }
      if {!$need} { return [list no "cell $b/$cell (pex): no bench runs on the extracted view"] }
      return [judge $ls "cell $b/$cell (pex: extraction and $need bench(es))"]
    }
    default { return [list no "cell $b/$cell: no view '$view' (beh, sch, layout, pex)"] }
  }
}
proc pred_fault {b name} {
  if {![has_block $b]} { return [list no "fault $b/$name: no block '$b'"] }
  manifest::load $b
  set have [concat [manifest::get netlist_faults] [manifest::get layout_faults]]
  if {$name ni $have} { return [list no "fault $b/$name: the manifest plants no such fault"] }
  judge [lines_of "^(test )?fault [q $b/$name]\[ :\]"] "fault $b/$name"
}
proc pred_table {b view} {
  if {![has_block $b]} { return [list no "table $b/$view: no block '$b'"] }
  set ls {}; set n 0
  foreach tv [block_tables $b] {
    lassign $tv table v rows
    if {$v ne $view} continue
    foreach r $rows {
      incr n
      set fig [dict get $r figure]
      set rl [lines_of "^spec [q $table/$view] [q $fig](\\\[\[^\]\]*\\\])? \\S+: "]
      if {![llength $rl]} { return [list no "table $b/$view: row $fig was not checked in this run"] }
      if {[dict get $r corners] eq "mc" && ![llength [lines_of "^spec [q $table/$view] [q $fig](\\\[\[^\]\]*\\\])? mc: "]]} {
        return [list no "table $b/$view: Monte Carlo row $fig not checked at mc"]
      }
      lappend ls {*}$rl
    }
  }
  if {!$n} { return [list no "table $b/$view: the block holds no table on view $view"] }
  judge $ls "table $b/$view ($n rows)"
}
proc pred_ci {what} {
  switch -- $what {
    short {
      set ls {}
      foreach b [manifest::blocks] {
        manifest::load $b
        foreach bench [manifest::benches] {
          set v [lindex [manifest::views $bench] 0]
          set bl [lines_of "^bench [q $b/$bench] ran \\([q $v], short\\)"]
          if {![llength $bl]} { return [list no "ci short: bench $b/$bench did not run in short form ($v)"] }
          lappend ls {*}$bl
        }
      }
      return [judge $ls "ci short: every bench in short form"]
    }
    corners {
      set s [corners::resolve short]
      set ext {}
      foreach c [corners::pvt $s] {
        if {[corners::get $c temp] in {-40 125} && [corners::get $c vdd] in {1.62 1.98}} { lappend ext $c }
      }
      if {"tt" ni $s || ![corners::has_mc $s] || [llength $ext] < 2} {
        return [list no "ci corners: the short set ($s) lacks typical, the Monte Carlo or two extremes"]
      }
      return [list built "ci corners: typical, extremes [join $ext {, }], Monte Carlo"]
    }
    mc {
      set ls {}
      foreach b [manifest::blocks] {
        foreach tv [block_tables $b] {
          lassign $tv table v rows
          if {$v ni {sch pex}} continue
          foreach r $rows {
            if {[dict get $r corners] ne "mc"} continue
            set rl [lines_of "^spec [q $table/$v] [q [dict get $r figure]](\\\[\[^\]\]*\\\])? mc: "]
            if {![llength $rl]} { return [list no "ci mc: $table/$v [dict get $r figure] not checked at mc"] }
            lappend ls {*}$rl
          }
        }
      }
      if {![llength $ls]} { return [list no "ci mc: no Monte Carlo row on a transistor view"] }
      return [judge $ls "ci mc: Monte Carlo rows on every transistor view"]
    }
    drc - lvs {
      set ls {}
      foreach b [manifest::blocks] {
        if {![manifest::has_layout $b]} continue
        set pats [expr {$what eq "drc" ? [list "^layout [q $b] drc magic: " "^layout [q $b] drc klayout: "] : [list "^layout [q $b] lvs: "]}]
        foreach p $pats {
          set bl [lines_of $p]
          if {![llength $bl]} { return [list no "ci $what: block $b's layout was not checked"] }
          lappend ls {*}$bl
        }
      }
      if {![llength $ls]} { return [list no "ci $what: no layout"] }
      return [judge $ls "ci $what: every layout"]
    }
    time {
      # the 2-core CI time the README records (measured on a clean clone); a
      # run's own time is printed by it, never a gate on seconds
      if {![file exists $::opt(-readme)]} { return [list no "ci time: no README"] }
      if {![regexp {CI time on 2 cores[^*]*\*\*(\d+) min (\d+) s\*\*} [util::slurp $::opt(-readme)] -> m s]} {
        return [list no "ci time: the README records no 2-core CI time ('CI time on 2 cores ... **M min S s**')"]
      }
      set t [expr {$m*60+$s}]
      return [list [expr {$t <= 3600 ? "built" : "no"}] "ci time: README records $m min $s s on 2 cores (at most 60 min)"]
    }
    default { return [list no "ci: no check '$what' (short corners mc drc lvs time)"] }
  }
}

set nbad 0
set vlog $opt(-verdicts)
puts "== requirements ledger ([dict size [dict get $ledger items]] items): item | block | state | what the run holds"
dict for {id it} [dict get $ledger items] {
  set state built; set det {}
  foreach p [dict get $it holds] {
    lassign [pred_[lindex $p 0] {*}[lrange $p 1 end]] st d
    lappend det $d
    if {$st eq "no"} { set state no } elseif {$st eq "listed" && $state eq "built"} { set state listed }
  }
  set listed [dict exists $unbuilt $id]
  set blk [dict get $it block]
  if {$listed && [dict get $unbuilt $id block] ne $blk} {
    set txt "ledger $id: the open list names block [dict get $unbuilt $id block], the ledger $blk"
    puts "   $id | $blk | MALFORMED | $txt"
    util::verdict $vlog 0 $txt; incr nbad; continue
  }
  set why [join $det "; "]
  if {$state eq "built" && !$listed} {
    set tag built; util::verdict $vlog 1 "ledger $id: built ($why)"
  } elseif {$state eq "built"} {
    set tag "FAIL: built, but listed as not built"; incr nbad
    util::verdict $vlog 0 "ledger $id: built, but spec/open.tcl still lists it as not built (issue [dict get $unbuilt $id issue]): remove the entry ($why)"
  } elseif {$listed} {
    set tag "not built, listed (issue [dict get $unbuilt $id issue])"
    if {$vlog ne ""} { util::append_to $vlog "OPEN ledger $id: not built, listed (issue [dict get $unbuilt $id issue]): [dict get $it what]" }
  } elseif {$state eq "listed"} {
    set tag "built but for figures on the open list"
    if {$vlog ne ""} { util::append_to $vlog "OPEN ledger $id: built but for figures on the open list ($why)" }
  } else {
    set tag "FAIL: neither built nor listed"; incr nbad
    util::verdict $vlog 0 "ledger $id: neither built nor listed as not built ([dict get $it what]; $why)"
  }
  puts "   $id | $blk | $tag | [dict get $it what][expr {$state ne "built" ? " -- $why" : ""}]"
}
# an unbuilt entry must name an item of the ledger
dict for {id o} $unbuilt {
  if {![dict exists [dict get $ledger items] $id]} {
    puts "   $id | [dict get $o block] | MALFORMED | the open list names an item the ledger does not hold"
    util::verdict $vlog 0 "ledger: spec/open.tcl lists '$id' as not built, but the ledger has no such item"
    incr nbad
  }
}
puts "ledger: [expr {$nbad ? "$nbad item(s) neither built nor listed, or listed while built" : "every item built or listed"}]"
exit [expr {$nbad ? 1 : 0}]
