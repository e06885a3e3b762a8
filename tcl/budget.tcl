# budget.tcl -- make test's cost, held by count rather than by seconds.
# A block's manifest may hold
#   ci_budget {STAGE {jobs N tsim T} ... total {runs N tsim T}}
# for the stages of make test (their names as the stage table prints them):
# at most N ngspice jobs asked for by the stage and at most T seconds of
# simulated transient time in them (the sum of their tstop: what the I/Q
# pairs and the time points cost), whether a job ran or shared an identical
# run (tcl/share.tcl: which of two stages runs a shared deck depends on
# which asks first, so a stage's count includes both); and for the block as
# a whole ('total') at most N ngspice runs and T seconds simulated in them.
# After make test this reads every job of the run (build/tests/jobs.tsv:
# block, stage, job, wall, cpu, tsim, run) and holds each budget line; one
# over either count fails with its name, a budgeted stage that asked for no
# job fails too (its name no longer matches).  The seconds the stages took
# are printed, never judged.
#
#   tclsh tcl/budget.tcl ?-jobs FILE? ?-log FILE? ?-budget FILE? ?BLOCK ...?
#     -budget FILE   a Tcl dict {BLOCK {STAGE {jobs N tsim T} ...} ...} used
#                    instead of the manifests (the tests' planted budgets)
# Exit 0 when every line is within its counts, 1 otherwise.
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
proc add {k key v} {
  global count
  dict set count $k $key [expr {([dict exists $count $k $key] ? [dict get $count $k $key] : 0) + $v}]
}
foreach l [split [string trim [util::slurp $opt(-jobs)]] \n] {
  set f [split $l \t]
  if {[llength $f] < 7} continue
  lassign $f b st job wall cpu tsim run
  if {![string is double -strict $tsim] || ![string is integer -strict $run]} continue
  add "$b|$st" jobs 1
  add "$b|$st" tsim $tsim
  add "$b|$st" cpu [expr {[string is double -strict $cpu] ? $cpu : 0.0}]
  add "$b|total" jobs $run
  add "$b|total" tsim [expr {$run ? $tsim : 0.0}]
  add "$b|total" cpu [expr {[string is double -strict $cpu] ? $cpu : 0.0}]
}
set nbad 0
puts "== make test's counts against each block's budget (jobs asked for per stage, ngspice runs per block; simulated transient time; CPU printed, not judged)"
puts [format "   %-10s | %-34s | %12s | %18s | %8s | %s" block stage "count/budget" "tsim s/budget" "CPU s" status]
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
      set nk [expr {$st eq "total" ? "runs" : "jobs"}]
      if {[dict exists $lim $nk] && $n > [dict get $lim $nk]} { lappend why "$n $nk > [dict get $lim $nk]" }
      if {[dict exists $lim tsim] && $t > [dict get $lim tsim]} { lappend why "tsim [format %.6g $t] s > [dict get $lim tsim] s" }
      set ok [expr {![llength $why]}]
      set why [join $why ", "]
    }
    set nk [expr {$st eq "total" ? "runs" : "jobs"}]
    set jl [expr {[dict exists $lim $nk] ? [dict get $lim $nk] : "-"}]
    set tl [expr {[dict exists $lim tsim] ? [dict get $lim tsim] : "-"}]
    puts [format "   %-10s | %-34s | %12s | %18s | %8.0f | %s" $b $st "$n/$jl" "[format %.4g $t]/$tl" $cpu [expr {$ok ? "pass" : "FAIL: $why"}]]
    if {!$ok} { incr nbad }
    if {$opt(-log) ne ""} {
      util::verdict $opt(-log) $ok "budget $b '$st': at most $jl [expr {$st eq "total" ? "ngspice runs" : "jobs"}] and $tl s of simulated time[expr {$ok ? "" : " ($why)"}]"
    }
  }
}
exit [expr {$nbad ? 1 : 0}]
