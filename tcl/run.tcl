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
#   tclsh tcl/run.tcl plan  ?BLOCK ...?   make test's stages: what each needs, slot or jobs, cost, priority
#
# Every stage prints 'stage k/n' and its time; the stage times go to
# build/tests/times.tsv and are printed as a table at the end.
#
# make test runs from one pool of jobs (tcl/pool.tcl) of N slots, N the core
# count (nproc, or JOBS): every stage is a process of its own, started as
# soon as the stages it needs have ended (the netlists first; per block the
# layout gds, drc, lvs, pex and faults in turn, the extracted-view benches
# after pex; the other benches and the test scripts after the netlists).  A
# stage that burns CPU itself (a layout step, a test script declared
# '# pool: slot') holds one slot for its whole run; a bench stage (and a test
# declared '# pool: jobs') holds none, its ngspice jobs take one each.  The
# pool serves the highest priority first: a stage's priority is its
# estimated CPU seconds (the manifest's 'cost' and 'layout_cost', the tests'
# '# pool:' line) plus the largest priority of the stages that wait on it,
# so the longest chains of work start first; its jobs carry it, then their
# own cost.  Each stage's output goes to build/tests/stages/<stage>.txt and
# is printed whole when the stage ends; every stage's wall and CPU seconds
# (/usr/bin/time) go to times.tsv, every ngspice job's to
# build/tests/jobs.tsv.  Then the checker and the ledger, the stage table
# with each block's share of the run, and the summary.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
source [file join $::ROOT tcl manifest.tcl]
source [file join $::ROOT tcl corners.tcl]
source [file join $::ROOT tcl pool.tcl]
set ::LOG [util::testlog]
set ::TIMES [file join $::ROOT build tests times.tsv]
set ::OPEN [file join $::ROOT spec open.tcl]

# ---- stages -------------------------------------------------------------------
# A stage of make or of a block's benches: a name and a command list, run
# one after the other; its output goes to stdout, its time to times.tsv.
# Returns 1 if it succeeded.  (make test: 'schedule' below.)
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

# ---- the plans -------------------------------------------------------------------
# the benches that CI runs at fewer corners than the short set: on the
# extracted view the manifest's pex_corners, on the others its ci_corners
# (manifest::test_narrow, which tcl/specpin.tcl reads too), and the rows
# marked 'rc none' at the corners with nominal R/C (checker -rc needed)
proc narrow {view} {
  set d [manifest::test_narrow $view]
  concat [expr {[llength $d] ? [list -narrow $d] : {}}] [list -rc needed]
}
proc plan_all {blocks} {
  set st {}
  lappend st [list "netlists" [tcl_cmd {tcl netlist.tcl} {*}$blocks] "netlists written"]
  foreach b $blocks {
    manifest::load $b
    if {[manifest::has_layout]} {
      foreach step {gds drc lvs pex png} { lappend st [list "$b layout $step" [flow_cmd $b $step] ""] }
    }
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
  foreach l [split [string trim [util::slurp $::TIMES]] \n] {
    lassign [split $l \t] g n s st
    puts [format "   %-10s | %-34s | %8s | %s" $g $n [util::hms $s] $st]
  }
}
# make test's table: every stage with its wall and CPU time and its ngspice
# jobs, then each block's share: the CPU seconds of its stages (their ngspice
# jobs, wherever they ran, and the stages' own processes) over the pool's N
# slots, in minutes, i.e. the wall time the block costs on N cores.  The
# test scripts' own CPU is 'tests'; the netlists of all blocks and the
# ledger 'common'.
proc pool_table {n} {
  if {![file exists $::TIMES]} return
  set share [dict create]
  set tot 0.0; set wall ""
  puts "== stages (stage | wall | CPU | ngspice jobs | status), pool of $n slots:"
  foreach l [split [string trim [util::slurp $::TIMES]] \n] {
    lassign [split $l \t] owner name s st cpu nj jcpu
    if {$owner eq "total"} { set wall $s; continue }
    puts [format "   %-36s | %8s | %8s | %5s | %s" $name [util::hms $s] [util::hms $cpu] [expr {$nj eq "" || $nj == 0 ? "" : $nj}] $st]
    # the stage's own CPU (its jobs' goes to their block below)
    if {[pool::num $cpu]} {
      set own [expr {$cpu-([pool::num $jcpu] ? $jcpu : 0)}]
      dict set share $owner [expr {([dict exists $share $owner] ? [dict get $share $owner] : 0.0)+max(0.0,$own)}]
    }
  }
  foreach r [job_rows] {
    lassign $r b - - - c
    if {![pool::num $c]} continue
    dict set share $b [expr {([dict exists $share $b] ? [dict get $share $b] : 0.0)+$c}]
  }
  puts "== share of the run on $n cores (CPU of the stages, ngspice jobs included, over $n, in minutes):"
  foreach o [lsort [dict keys $share]] {
    set c [dict get $share $o]
    set tot [expr {$tot+$c}]
    puts [format "   %-10s | CPU %9s | %6.1f min" $o [util::hms $c] [expr {$c/$n/60.0}]]
  }
  puts [format "   %-10s | CPU %9s | %6.1f min (this run: %s wall)" total [util::hms $tot] [expr {$tot/$n/60.0}] [util::hms $wall]]
}
proc blocks_arg {args} {
  set all [manifest::blocks]
  if {![llength $args]} { return $all }
  foreach b $args { if {$b ni $all} { util::die "no block '$b' (blocks: $all)" } }
  return $args
}

# ---- make test: its stages and the pool ----------------------------------------------
# A stage of make test: a dict
#   name cmd verdict  as for 'stage'
#   deps              the stages that must have ended before it starts
#   kind              slot (it holds one slot of the pool while it runs) or
#                     jobs (it holds none: its ngspice jobs take one each)
#   cost              its estimated CPU seconds
#   owner             whose share its own CPU is: its block, 'tests' (a test
#                     script) or 'common' (the netlists of every block, the ledger)
#   prio, k           set by 'priorities': its priority, its number
proc tstage {name cmd verdict deps kind cost owner} {
  dict create name $name cmd $cmd verdict $verdict deps $deps kind $kind cost $cost owner $owner
}
# a test script's line '# pool: slot|jobs COST' (tests/lib.tcl)
proc test_pool_line {t} {
  foreach l [split [util::slurp $t] \n] {
    if {[regexp {^# pool: (slot|jobs) ([0-9.]+)} $l -> k c]} { return [list $k $c] }
  }
  util::die "tests/[file tail $t] has no line '# pool: slot|jobs COST' (see tests/lib.tcl)"
}
proc plan_test {blocks} {
  set st {}
  lappend st [tstage netlists [tcl_cmd {tcl netlist.tcl} {*}$blocks] "netlists written" {} slot 2 common]
  foreach b $blocks {
    manifest::load $b
    set prev netlists
    if {[manifest::has_layout]} {
      foreach step {gds drc lvs pex faults} {
        set n "$b layout $step"
        lappend st [tstage $n [flow_cmd $b $step] [expr {$step eq "gds" ? "layout $b built" : ""}] \
            [list $prev] slot [manifest::layout_cost $step] $b]
        set prev $n
      }
      foreach bench [manifest::benches] {
        if {[manifest::bench_opt $bench pex_short 0]} {
          set pc [manifest::bench_opt $bench pex_corners [manifest::get pex_corners_short]]
          lappend st [tstage "$b $bench short pex" [bench_cmd $b $bench short pex $pc] "bench $b/$bench ran (pex, short)" \
              [list "$b layout pex"] jobs [manifest::bench_cost $bench pex] $b]
        }
      }
    }
    foreach {bench v} [bench_views $b default] {
      set cs [manifest::bench_opt $bench ci_corners short]
      lappend st [tstage "$b $bench short $v" [bench_cmd $b $bench short $v $cs] "bench $b/$bench ran ($v, short)" \
          netlists jobs [manifest::bench_cost $bench $v] $b]
    }
  }
  foreach t [lsort [glob -nocomplain [file join $::ROOT tests test_*.tcl]]] {
    lassign [test_pool_line $t] kind cost
    lappend st [tstage "test [file tail $t]" [list tclsh $t short {*}$blocks] "" netlists $kind $cost tests]
  }
  return [priorities $st]
}
# Each stage's priority: its cost plus the largest priority of the stages
# that wait on it, i.e. the estimated CPU seconds of the longest chain of
# work it starts (a layout step carries the extracted-view benches after it).
proc priorities {st} {
  set idx [dict create]
  set i 0
  foreach s $st { dict set idx [dict get $s name] $i; incr i }
  set down [lrepeat [llength $st] 0]
  set r $st
  # a stage comes after the stages it needs: walk the plan backwards
  for {set i [expr {[llength $st]-1}]} {$i >= 0} {incr i -1} {
    set s [lindex $st $i]
    set p [expr {[dict get $s cost]+[lindex $down $i]}]
    lset r $i [dict merge $s [dict create prio $p k [expr {$i+1}]]]
    foreach d [dict get $s deps] {
      if {![dict exists $idx $d] || [dict get $idx $d] >= $i} { util::die "stage '[dict get $s name]' needs '$d', not planned before it" }
      set j [dict get $idx $d]
      lset down $j [expr {max([lindex $down $j], $p)}]
    }
  }
  return $r
}
proc slug {name} { regsub -all {[^A-Za-z0-9_.-]+} $name _ }
proc stage_file {name ext} { file join $::ROOT build tests stages [slug $name].$ext }
# Run the stages: each starts as soon as its dependencies have ended (a slot
# stage when the pool grants it a slot); returns when all have ended.
proc schedule {stages} {
  global S
  array unset S
  set S(n) [llength $stages]; set S(left) $S(n); set S(names) {}
  set S(reqs) [dict create]; set S(wake) 0
  foreach s $stages {
    set n [dict get $s name]
    set S(st,$n) $s; set S(state,$n) waiting
    lappend S(names) $n
  }
  file mkdir [file join $::ROOT build tests stages]
  ready
  while {$S(left)} {
    if {[dict size $S(reqs)]} {
      foreach g [pool::grant [dict keys $S(reqs)]] {
        lassign $g r slot
        set n [dict get $S(reqs) $r]
        dict unset S(reqs) $r
        start $n $slot
      }
    }
    set id [expr {[dict size $S(reqs)] ? [after 200 {set ::S(wake) 1}] : ""}]
    vwait ::S(wake)
    if {$id ne ""} { after cancel $id }
  }
}
# start (a jobs stage) or queue for a slot (a slot stage) every stage whose
# dependencies have ended
proc ready {} {
  global S
  foreach n $S(names) {
    if {$S(state,$n) ne "waiting"} continue
    set s $S(st,$n)
    set go 1
    foreach d [dict get $s deps] { if {$S(state,$d) ne "done"} { set go 0; break } }
    if {!$go} continue
    if {[dict get $s kind] eq "slot"} {
      dict set S(reqs) [pool::post [dict get $s prio] [dict get $s cost] $n] $n
      set S(state,$n) queued
      set S(queued,$n) [util::now]
    } else {
      start $n ""
    }
  }
}
proc start {n slot} {
  global S
  set s $S(st,$n)
  set S(state,$n) running; set S(slot,$n) $slot; set S(t0,$n) [util::now]
  # the pool reaches the stage through its environment.  A jobs stage keeps
  # its place in the queue until its first jobs are posted (a request made
  # here and never granted, which pool::run drops; or its end), so that
  # work of lower priority does not take the slots while it starts up.
  set e [list env -u POOL_HELD -u POOL_PLACE POOL_PRIO=[dict get $s prio] POOL_STAGE=$n]
  if {$slot ne ""} {
    lappend e POOL_HELD=1
  } else {
    set S(place,$n) [pool::post [dict get $s prio] [dict get $s cost] "place of stage $n"]
    lappend e POOL_PLACE=$S(place,$n)
  }
  file delete [stage_file $n cpu]
  set cmd [list {*}$e {*}[pool::timed [dict get $s cmd] [stage_file $n cpu]]]
  set fh [open [stage_file $n txt] w]
  set ch [open "|$cmd 2>@1" r]
  set how [expr {$slot eq "" ? "its jobs on the pool" : "holding a slot[expr {[info exists S(queued,$n)] ? ", waited [util::hms [expr {[util::now]-$S(queued,$n)}]]" : ""}]"}]
  puts "== stage [dict get $s k]/$S(n) started: $n ([clock format [clock seconds] -format %H:%M:%S]; priority [format %.0f [dict get $s prio]], $how)"
  flush stdout
  fcopy $ch $fh -command [list finish $n $ch $fh]
}
proc finish {n ch fh args} {
  global S
  set s $S(st,$n)
  fconfigure $ch -blocking 1
  set ok [expr {![catch {close $ch}]}]
  close $fh
  if {$S(slot,$n) ne ""} { pool::release $S(slot,$n) }
  if {[info exists S(place,$n)]} { pool::cancel $S(place,$n) }
  set dt [expr {[util::now]-$S(t0,$n)}]
  lassign [pool::times [stage_file $n cpu]] - cpu
  lassign [jobs_of $n] nj jcpu
  util::append_to $::TIMES [join [list [dict get $s owner] $n [format %.0f $dt] [expr {$ok ? "ok" : "failed"}] \
      [fmt_s $cpu] $nj [fmt_s $jcpu]] \t]
  puts "== stage [dict get $s k]/$S(n): $n [expr {$ok ? "done" : "FAILED"}] in [util::hms $dt] (CPU [util::hms $cpu][expr {$nj ? ", $nj ngspice jobs" : ""}]); its output:"
  puts [string trimright [util::slurp [stage_file $n txt]]]
  puts "== end of stage [dict get $s k]/$S(n): $n"
  flush stdout
  set v [dict get $s verdict]
  if {$v ne ""} { util::verdict $::LOG $ok "$v[expr {$ok ? "" : " (stage '$n' failed, see its output above)"}]" }
  set S(state,$n) done
  incr S(left) -1
  ready
  set ::S(wake) 1
}
proc fmt_s {x} { expr {[pool::num $x] ? [format %.1f $x] : "nan"} }
# the jobs table's rows: list of {block stage job wall cpu}
proc job_rows {} {
  set f [file join $::ROOT build tests jobs.tsv]
  if {![file exists $f]} { return {} }
  lmap l [split [string trim [util::slurp $f]] \n] { split $l \t }
}
# {number CPU} of a stage's ngspice jobs
proc jobs_of {n} {
  set k 0; set c 0.0
  foreach r [job_rows] {
    if {[lindex $r 1] ne $n} continue
    incr k
    if {[pool::num [lindex $r 4]]} { set c [expr {$c+[lindex $r 4]}] }
  }
  list $k $c
}
# A command run in this process's output, timed: {ok wall cpu}; its row goes
# to times.tsv under OWNER.
proc timed_exec {owner name cmd} {
  set f [stage_file $name cpu]
  file mkdir [file dirname $f]; file delete $f
  set t0 [util::now]
  set ok [expr {![catch {exec {*}[pool::timed $cmd $f] >@stdout 2>@stdout}]}]
  set dt [expr {[util::now]-$t0}]
  lassign [pool::times $f] - cpu
  list $ok $dt $cpu
}

# ---- commands ------------------------------------------------------------------
set cmd [lindex $argv 0]
set ::stage_k 0
switch -- $cmd {
  test {
    set blocks [blocks_arg {*}[lrange $argv 1 end]]
    file delete -force [file join $::ROOT build tests]
    foreach b $blocks { foreach d {sch beh pex faults tables} { file delete -force [file join $::ROOT build $b $d] } }
    file mkdir [file join $::ROOT build tests]
    set t0 [util::now]
    # the pool of every stage of this run: N = the core count, or JOBS
    set n [pool::local_size]
    set pd [file join $::ROOT build tests pool]
    pool::create $pd
    set ::env(POOL_DIR) $pd
    set ::env(POOL_SIZE) $n
    set ::env(POOL_JOBS) [file join $::ROOT build tests jobs.tsv]
    # one run of each distinct deck (tcl/share.tcl)
    set ::env(SHARE_DIR) [file join $::ROOT build tests share]
    set stages [plan_test $blocks]
    puts "== make test: blocks [join $blocks {, }]; [llength $stages] stages on one pool of $n slots ($pd), highest priority first"
    schedule $stages
    puts "== checker (short corner sets; extracted view at each block's short PEX corners)"
    foreach b $blocks {
      lassign [timed_exec $b "$b checker" [list tclsh $::argv0 check $b short]] ok dt cpu
      util::append_to $::TIMES [join [list $b "$b checker" [format %.0f $dt] [expr {$ok ? "ok" : "failed"}] [fmt_s $cpu] 0 0] \t]
    }
    # the requirements ledger against what this run holds
    lassign [timed_exec common ledger [list tclsh [file join $::ROOT tcl ledger.tcl] -log $::LOG -open $::OPEN -verdicts $::LOG]] ok dt cpu
    util::append_to $::TIMES [join [list common ledger [format %.0f $dt] [expr {$ok ? "ok" : "failed"}] [fmt_s $cpu] 0 0] \t]
    # make test's cost held by count (jobs, simulated time), never by seconds
    catch {exec tclsh [file join $::ROOT tcl budget.tcl] -log $::LOG {*}$blocks >@stdout 2>@stdout}
    util::append_to $::TIMES [join [list total "make test" [format %.0f [expr {[util::now]-$t0}]] ok] \t]
    pool_table $n
    set rc [catch {exec tclsh [file join $::ROOT tcl summary.tcl] $::LOG $::OPEN >@stdout 2>@stdout}]
    exit $rc
  }
  all {
    set blocks [blocks_arg {*}[lrange $argv 1 end]]
    file delete -force [file join $::ROOT build tests]
    file mkdir [file join $::ROOT build tests]
    set t0 [util::now]
    # one run of each distinct deck (tcl/share.tcl)
    set ::env(SHARE_DIR) [file join $::ROOT build share]
    file delete -force $::env(SHARE_DIR)
    lassign [plan_all $blocks] g st
    set ::stage_n [expr {[llength $st]+2}]
    puts "== make: blocks [join $blocks {, }]; $::stage_n stages"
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
  plan {
    set blocks [blocks_arg {*}[lrange $argv 1 end]]
    set stages [plan_test $blocks]
    puts "make test: [llength $stages] stages on one pool of [pool::local_size] slots (k | stage | kind | cost s | priority | after)"
    set byprio [lsort -real -decreasing -index 1 [lmap s $stages { list $s [dict get $s prio] }]]
    foreach s [lmap x $byprio { lindex $x 0 }] {
      puts [format "  %2d | %-34s | %-4s | %6.0f | %6.0f | %s" [dict get $s k] [dict get $s name] [dict get $s kind] \
          [dict get $s cost] [dict get $s prio] [join [dict get $s deps] ", "]]
    }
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
  default { util::die "usage: run.tcl all|test|plan ?BLOCK ...? | benches BLOCK MODE CORNERS ?VIEW? | check BLOCK CORNERS" }
}
