# run.tcl -- the stage driver behind every make target: it reads the blocks'
# manifests, so adding a block is adding a folder.
#
#   tclsh tcl/run.tcl all   ?BLOCK ...?   make:      netlists, layout (DRC, LVS, PEX, picture), every bench
#                                                    in full form on every view, the checker over the full
#                                                    corner set and the Monte Carlo, the datasheets
#   tclsh tcl/run.tcl test  ?BLOCK ...?   make test: netlists, layout with planted faults, every bench in short
#                                                    form, the extracted-view benches at the block's short PEX
#                                                    corners, the test scripts, the checker, the requirements
#                                                    ledger, the open list, 'N passed, N failed'
#   tclsh tcl/run.tcl benches BLOCK MODE CORNERS ?VIEW?   one block's benches (make -C blocks/<b> short|full|typical|corners|mc)
#   tclsh tcl/run.tcl check BLOCK CORNERS                 the checker on one block's results
#
# Every stage prints 'stage k/n' and its time; the stage times go to
# build/tests/times.tsv and are printed as a table at the end.  In 'test' the
# extracted-view group (layout, then the pex benches) and the test scripts run
# beside the schematic benches, each with its output in build/tests/<group>.txt
# (printed when the group ends), so that on 2 cores no core idles.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
source [file join $::ROOT tcl manifest.tcl]
source [file join $::ROOT tcl corners.tcl]
set ::LOG [util::testlog]
set ::TIMES [file join $::ROOT build tests times.tsv]
set ::OPEN [file join $::ROOT spec open.tcl]

# ---- stages -------------------------------------------------------------------
# A stage: a name and a command list; its output goes to stdout (or the
# group's file), its time to times.tsv.  Returns 1 if it succeeded.
proc stage {group name cmd {verdict ""}} {
  incr ::stage_k
  set t0 [util::now]
  puts "== \[$group\] stage $::stage_k/$::stage_n: $name  (started [clock format [clock seconds] -format %H:%M:%S])"
  flush stdout
  set ok [expr {![catch {exec {*}$cmd >@stdout 2>@stdout}]}]
  set dt [expr {[util::now]-$t0}]
  util::append_to $::TIMES [join [list $group $name [format %.0f $dt] [expr {$ok ? "ok" : "failed"}]] \t]
  puts "== \[$group\] stage $::stage_k/$::stage_n: $name [expr {$ok ? "done" : "FAILED"}] in [util::hms $dt]"
  if {$verdict ne ""} { util::verdict $::LOG $ok "$verdict[expr {$ok ? "" : " (stage '$name' failed, see its output above)"}]" }
  flush stdout
  return $ok
}
proc tcl_cmd {script args} { list tclsh [file join $::ROOT {*}$script] {*}$args }
proc bench_cmd {b bench mode view corners args} {
  tcl_cmd [list blocks $b sim $bench $bench.tcl] $mode $view -corners $corners {*}$args
}
# the (bench view) pairs a block runs in a mode: every bench on its default
# view; with 'all', also every other view it has
proc bench_views {b views} {
  set r {}
  foreach bench [manifest::benches] {
    set vs [manifest::views $bench]
    if {$views eq "default"} { set vs [lrange $vs 0 0] } elseif {$views ne "all"} {
      if {$views ni $vs} continue
      set vs [list $views]
    }
    foreach v $vs { lappend r $bench $v }
  }
  return $r
}
proc flow_cmd {b step} { tcl_cmd {tcl layout flow.tcl} $step -block $b -log $::LOG }
proc check_cmd {b corners view spec args} {
  tcl_cmd {tcl checker.tcl} -corners $corners -view $view -results [file join $::ROOT build $b $view results] \
      -open $::OPEN -log $::LOG -md [file join $::ROOT build $b tables [file rootname $spec]_$view.md] \
      [file join [manifest::dir $b] spec $spec] {*}$args
}

# Groups that run side by side: each is a list of stages {name cmd verdict};
# returns when all have ended.  The first group streams to stdout, the others
# write build/tests/<group>.txt, printed when they end.
proc run_groups {groups} {
  set ::groups_left 0
  set first 1
  set k0 $::stage_k
  set outs {}
  foreach {g stages} $groups {
    set f [file join $::ROOT build tests stages_$g.tcl]
    util::spit $f [list set stages $stages]
    set cmd [list tclsh $::argv0 _group $g $f $::stage_n $k0]
    incr k0 [llength $stages]
    set ch [open "|$cmd 2>@1" r]
    if {$first} {
      set dst stdout; set first 0
    } else {
      set out [file join $::ROOT build tests $g.txt]
      set dst [open $out w]
      lappend outs $g $out $dst
    }
    incr ::groups_left
    fcopy $ch $dst -command [list group_done $ch $dst]
  }
  while {$::groups_left} { vwait ::groups_left }
  foreach {g out dst} $outs {
    puts "== output of group $g:"
    puts [util::slurp $out]
  }
}
proc group_done {ch dst args} {
  catch {close $ch}
  if {$dst ne "stdout"} { catch {close $dst} } else { flush stdout }
  incr ::groups_left -1
}
proc count_stages {groups} { set n 0; foreach {g s} $groups { incr n [llength $s] }; return $n }

# ---- the plans -------------------------------------------------------------------
proc plan_test {blocks} {
  set main {}; set pex {}; set tests {}
  foreach b $blocks {
    manifest::load $b
    foreach step {gds drc lvs pex faults} {
      lappend pex [list "$b layout $step" [flow_cmd $b $step] [expr {$step eq "gds" ? "layout $b built" : ""}]]
    }
    foreach bench [manifest::benches] {
      if {[manifest::bench_opt $bench pex_short 0]} {
        set pc [manifest::bench_opt $bench pex_corners [manifest::get pex_corners_short]]
        lappend pex [list "$b $bench short pex" [bench_cmd $b $bench short pex $pc] "bench $b/$bench ran (pex, short)"]
      }
    }
    foreach {bench v} [bench_views $b default] {
      set cs [manifest::bench_opt $bench ci_corners short]
      lappend main [list "$b $bench short $v" [bench_cmd $b $bench short $v $cs] "bench $b/$bench ran ($v, short)"]
    }
  }
  foreach t [lsort [glob -nocomplain [file join $::ROOT tests test_*.tcl]]] {
    lappend tests [list "test [file tail $t]" [list tclsh $t short {*}$blocks] ""]
  }
  return [list benches $main extracted $pex tests $tests]
}
# the benches that CI runs at fewer corners than the short set: on the
# extracted view the manifest's pex_corners, on the others its ci_corners
# (manifest::test_narrow, which tcl/specpin.tcl reads too), and the rows
# marked 'rc none' at the corners with nominal R/C (checker -rc needed)
proc narrow {view} {
  set d [manifest::test_narrow $view]
  concat [expr {[llength $d] ? [list -narrow $d] : {}}] [list -rc needed]
}
proc checks_test {blocks} {
  foreach b $blocks {
    manifest::load $b
    foreach s [manifest::get specs] {
      lassign $s spec opts
      set v [dict get $opts view]
      set cs [manifest::test_corners $v]
      catch {exec {*}[check_cmd $b $cs $v $spec {*}[narrow $v]] >@stdout 2>@stdout}
    }
  }
}
proc plan_all {blocks} {
  set st {}
  lappend st [list "netlists" [tcl_cmd {tcl netlist.tcl} {*}$blocks] "netlists written"]
  foreach b $blocks {
    manifest::load $b
    foreach step {gds drc lvs pex png} { lappend st [list "$b layout $step" [flow_cmd $b $step] ""] }
    foreach {bench v} [bench_views $b all] {
      lappend st [list "$b $bench full $v" [bench_cmd $b $bench full $v full] "bench $b/$bench ran ($v, full)"]
    }
  }
  return [list main $st]
}
proc checks_full {blocks} {
  set rc 0
  foreach b $blocks {
    manifest::load $b
    foreach s [manifest::get specs] {
      lassign $s spec opts
      if {[catch {exec {*}[check_cmd $b full [dict get $opts view] $spec] >@stdout 2>@stdout}]} { set rc 1 }
    }
  }
  return $rc
}
proc times_table {} {
  if {![file exists $::TIMES]} return
  puts "== stage times (group | stage | time | status):"
  set tot 0
  foreach l [split [string trim [util::slurp $::TIMES]] \n] {
    lassign [split $l \t] g n s st
    puts [format "   %-10s | %-34s | %8s | %s" $g $n [util::hms $s] $st]
  }
}
proc blocks_arg {args} {
  set all [manifest::blocks]
  if {![llength $args]} { return $all }
  foreach b $args { if {$b ni $all} { util::die "no block '$b' (blocks: $all)" } }
  return $args
}

# ---- commands ------------------------------------------------------------------
set cmd [lindex $argv 0]
set ::stage_k 0
switch -- $cmd {
  _group {
    # one group of stages, run by run_groups in a process of its own
    lassign $argv - g f n k0
    source $f
    set ::stage_n $n
    set ::stage_k $k0
    foreach s $stages { lassign $s name c v; stage $g $name $c $v }
  }
  test {
    set blocks [blocks_arg {*}[lrange $argv 1 end]]
    file delete -force [file join $::ROOT build tests]
    foreach b $blocks { foreach d {sch beh pex faults tables} { file delete -force [file join $::ROOT build $b $d] } }
    file mkdir [file join $::ROOT build tests]
    set t0 [util::now]
    set groups [plan_test $blocks]
    set ::stage_n [expr {[count_stages $groups]+1}]
    puts "== make test: blocks [join $blocks {, }]; $::stage_n stages, after the netlists in 3 groups run side by side ([exec nproc] cores)"
    # every group needs the netlists: written first
    stage netlists netlists [tcl_cmd {tcl netlist.tcl} {*}$blocks] "netlists written"
    run_groups $groups
    puts "== checker (short corner sets; extracted view at each block's short PEX corners)"
    set tc [util::now]
    checks_test $blocks
    util::append_to $::TIMES [join [list checker "tables, all blocks" [format %.0f [expr {[util::now]-$tc}]] ok] \t]
    # the requirements ledger against what this run holds
    catch {exec tclsh [file join $::ROOT tcl ledger.tcl] -log $::LOG -open $::OPEN -verdicts $::LOG >@stdout 2>@stdout}
    util::append_to $::TIMES [join [list total "make test" [format %.0f [expr {[util::now]-$t0}]] ok] \t]
    times_table
    set rc [catch {exec tclsh [file join $::ROOT tcl summary.tcl] $::LOG $::OPEN >@stdout 2>@stdout}]
    exit $rc
  }
  all {
    set blocks [blocks_arg {*}[lrange $argv 1 end]]
    file delete -force [file join $::ROOT build tests]
    file mkdir [file join $::ROOT build tests]
    set t0 [util::now]
    set groups [plan_all $blocks]
    set ::stage_n [expr {[count_stages $groups]+2}]
    puts "== make: blocks [join $blocks {, }]; $::stage_n stages"
    lassign $groups g st
    foreach s $st { lassign $s name c v; stage $g $name $c $v }
    incr ::stage_k
    puts "== \[main\] stage $::stage_k/$::stage_n: checker over the full corner set"
    set rc [checks_full $blocks]
    incr ::stage_k
    puts "== \[main\] stage $::stage_k/$::stage_n: datasheets"
    set ::env(DATASHEET_FORM) full
    set dc [catch {exec tclsh [file join $::ROOT tcl datasheet.tcl] {*}$blocks >@stdout 2>@stdout}]
    util::append_to $::TIMES [join [list total "make" [format %.0f [expr {[util::now]-$t0}]] ok] \t]
    times_table
    exec tclsh [file join $::ROOT tcl open.tcl] $::OPEN >@stdout 2>@stdout
    exit [expr {$rc || $dc}]
  }
  benches {
    lassign $argv - b mode corners view
    manifest::load [blocks_arg $b]
    set ::stage_n 0
    set st {}
    foreach {bench v} [bench_views $b [expr {$view eq "" ? "default" : $view}]] {
      lappend st [list "$b $bench $mode $v" [bench_cmd $b $bench $mode $v $corners] ""]
    }
    set ::stage_n [llength $st]
    set rc 0
    foreach s $st { lassign $s name c; if {![stage $b $name $c]} { set rc 1 } }
    exit $rc
  }
  check {
    lassign $argv - b corners
    manifest::load [blocks_arg $b]
    set rc 0
    foreach s [manifest::get specs] {
      lassign $s spec opts
      set v [dict get $opts view]
      set short [expr {$corners eq "short"}]
      set cs [expr {$short ? [manifest::test_corners $v] : $corners}]
      if {[catch {exec {*}[check_cmd $b $cs $v $spec {*}[expr {$short ? [narrow $v] : ""}]] >@stdout 2>@stdout}]} { set rc 1 }
    }
    exit $rc
  }
  default { util::die "usage: run.tcl all|test ?BLOCK ...? | benches BLOCK MODE CORNERS ?VIEW? | check BLOCK CORNERS" }
}
