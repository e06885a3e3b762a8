# budget.tcl -- make test's cost, held by count rather than by seconds.
# A block's manifest may hold
#   ci_budget {STAGE {jobs N tsim T} ...}
# for the stages of make test (their names as the stage table prints them):
# at most N ngspice runs (a job that shares an identical run is not one) and
# at most T seconds of simulated transient time (the sum of the runs'
# tstop: what the I/Q pairs and time points cost).  After make test this
# reads every ngspice job of the run (build/tests/jobs.tsv: block, stage,
# job, wall, cpu, tsim, run) and holds each budgeted stage to its counts; a
# stage over either count fails with its name, a stage of a block's budget
# that ran no job at all fails too (its name no longer matches).  The
# seconds the stages took are printed, never judged.
#
#   tclsh tcl/budget.tcl ?-jobs FILE? ?-log FILE? ?-budget FILE? ?BLOCK ...?
#     -budget FILE   a Tcl dict {BLOCK {STAGE {jobs N tsim T} ...} ...} used
#                    instead of the manifests (the tests' planted budgets)
# Exit 0 when every stage is within its counts, 1 otherwise.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
source [file join $::ROOT tcl manifest.tcl]
array set opt [list -jobs [file join $::ROOT build tests jobs.tsv] -log "" -budget ""]
set blocks {}
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  if {[info exists opt($a)]} { set opt($a) [lindex $argv [incr i]] } elseif {[string match -* $a]} {
    util::die "budget: unknown option $a"
  } else { lappend blocks $a }
}
if {![llength $blocks]} { set blocks [manifest::blocks] }

# the budgets
set budget [dict create]
if {$opt(-budget) ne ""} {
  set budget [util::slurp $opt(-budget)]
} else {
  foreach b $blocks {
    manifest::load $b
    if {[llength [manifest::get ci_budget]]} { dict set budget $b [manifest::get ci_budget] }
  }
}
# the run's counts per stage
if {![file exists $opt(-jobs)]} { util::die "budget: no jobs table $opt(-jobs) (make test writes it)" }
set count [dict create]
foreach l [split [string trim [util::slurp $opt(-jobs)]] \n] {
  set f [split $l \t]
  if {[llength $f] < 7} continue
  lassign $f b st job wall cpu tsim run
  if {![string is double -strict $tsim]} continue
  dict set count "$b|$st" jobs [expr {([dict exists $count "$b|$st" jobs] ? [dict get $count "$b|$st" jobs] : 0) + ($run ? 1 : 0)}]
  dict set count "$b|$st" shared [expr {([dict exists $count "$b|$st" shared] ? [dict get $count "$b|$st" shared] : 0) + ($run ? 0 : 1)}]
  dict set count "$b|$st" tsim [expr {([dict exists $count "$b|$st" tsim] ? [dict get $count "$b|$st" tsim] : 0.0) + ($run ? $tsim : 0.0)}]
  dict set count "$b|$st" cpu [expr {([dict exists $count "$b|$st" cpu] ? [dict get $count "$b|$st" cpu] : 0.0) + ([string is double -strict $cpu] ? $cpu : 0.0)}]
}
set nbad 0
puts "== make test's counts against each block's budget (ngspice runs, simulated transient time; CPU printed, not judged)"
puts [format "   %-10s | %-34s | %12s | %18s | %8s | %s" block stage "runs/budget" "tsim s/budget" "CPU s" status]
dict for {b stages} $budget {
  dict for {st lim} $stages {
    set k "$b|$st"
    if {![dict exists $count $k]} {
      set ok 0; set why "no job of this stage in the run"
      set n 0; set t 0.0; set cpu 0.0
    } else {
      # simulated time to the nanosecond: the sum of decimal tstop values
      set n [dict get $count $k jobs]; set t [format %.9f [dict get $count $k tsim]]; set cpu [dict get $count $k cpu]
      set why {}
      if {[dict exists $lim jobs] && $n > [dict get $lim jobs]} { lappend why "$n runs > [dict get $lim jobs]" }
      if {[dict exists $lim tsim] && $t > [dict get $lim tsim]} { lappend why "tsim [format %.6g $t] s > [dict get $lim tsim] s" }
      set ok [expr {![llength $why]}]
      set why [join $why ", "]
    }
    set jl [expr {[dict exists $lim jobs] ? [dict get $lim jobs] : "-"}]
    set tl [expr {[dict exists $lim tsim] ? [dict get $lim tsim] : "-"}]
    puts [format "   %-10s | %-34s | %12s | %18s | %8.0f | %s" $b $st "$n/$jl" "[format %.4g $t]/$tl" $cpu [expr {$ok ? "pass" : "FAIL: $why"}]]
    if {!$ok} { incr nbad }
    if {$opt(-log) ne ""} {
      util::verdict $opt(-log) $ok "budget $b '$st': at most $jl ngspice runs and $tl s of simulated time[expr {$ok ? "" : " ($why)"}]"
    }
  }
}
exit [expr {$nbad ? 1 : 0}]
