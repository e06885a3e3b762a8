# test_pool.tcl -- the shared job pool (tcl/pool.tcl) with fake jobs (a
# shell sleeping, stamping its own start and end) from several processes
# (tests/cases/pool/worker.tcl) on pools of 2 slots under build/tests/pool_cases/:
#   - never more than 2 jobs at once (9 jobs from 3 processes posting at once),
#     counted from the jobs' own stamps;
#   - the highest priority served first: with both slots held, four requests
#     posted lowest priority first (three processes, one with two jobs of
#     different cost) must start in the order of priority, then cost;
#   - a stale slot recovered: both slots held by a process that no longer
#     exists and a request of that process first in the queue; a process
#     must still run its jobs within 10 polls.
# Each case runs again on a planted broken pool and must then fail: the same
# processes told the pool has 3 slots; a copy of the library with the queue's
# order inverted; a copy that takes every owner for alive (a scripted change
# of a copy under build/).  No case passes or fails on seconds: the stamps
# give the order and the overlap, the waits are bounded by counts.
# pool: slot 1
source [file join [file dirname [info script]] lib.tcl]
puts "test_pool"
set W [file join $::ROOT build tests pool_cases]
file delete -force $W
file mkdir $W
set LIB [file join $::ROOT tcl pool.tcl]
set WORKER [file join $::ROOT tests cases pool worker.tcl]
source $LIB

# a planted copy of the library: one scripted change; "" if it did not apply
proc plant {name from to} {
  set t [util::slurp $::LIB]
  set n [string map [list $from $to] $t]
  if {$n eq $t} { return "" }
  set f [file join $::W lib_$name.tcl]
  util::spit $f $n
  return $f
}
# start a worker: its pool in its environment (nothing of an outer pool)
proc spawn {lib pool size prio stamps tag jobs {maxpolls ""}} {
  set e [list env]
  foreach k {POOL_DIR POOL_SIZE POOL_PRIO POOL_STAGE POOL_JOBS POOL_HELD POOL_PLACE POOL_MAX_POLLS} { lappend e -u $k }
  lappend e POOL_DIR=$pool POOL_SIZE=$size POOL_PRIO=$prio
  if {$maxpolls ne ""} { lappend e POOL_MAX_POLLS=$maxpolls }
  open "|[list {*}$e tclsh $::WORKER $lib $stamps $tag {*}$jobs] 2>@1" r
}
# wait for workers: list of {exitcode output}
proc wait_all {chans} {
  set r {}
  foreach ch $chans {
    set out [read $ch]
    set code 0
    if {[catch {close $ch} err opts]} {
      set ec [dict get $opts -errorcode]
      set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
      append out $err
    }
    lappend r [list $code $out]
  }
  return $r
}
# bounded wait (by count) for a condition
proc await {cond {n 200}} {
  for {set i 0} {$i < $n} {incr i} {
    if {[uplevel 1 [list expr $cond]]} { return 1 }
    after 50
  }
  return 0
}
proc nslots {pool} {
  llength [lmap n [glob -nocomplain -directory [file join $pool slots] -tails *] { expr {[string is integer -strict $n] ? $n : [continue]} }]
}
proc nqueued {pool} { llength [glob -nocomplain -directory [file join $pool queue] *] }
# the jobs' stamps: dict name -> {start end} (ns)
proc stamps {d} {
  set r [dict create]
  foreach f [glob -nocomplain -directory $d *.start] {
    set n [file rootname [file tail $f]]
    set e [file join $d $n.end]
    dict set r $n [list [string trim [util::slurp $f]] [expr {[file exists $e] ? [string trim [util::slurp $e]] : ""}]]
  }
  return $r
}
# the most jobs running at once (an end before a start at the same instant)
proc overlap {st} {
  set ev {}
  dict for {n se} $st {
    lassign $se s e
    lappend ev [list $s 1] [list [expr {$e eq "" ? "9999999999999999999" : $e}] 0]
  }
  set run 0; set max 0
  foreach x [lsort -index 0 -integer [lsort -index 1 -integer $ev]] {
    if {[lindex $x 1]} { incr run; set max [expr {max($max,$run)}] } else { incr run -1 }
  }
  return $max
}
proc start_order {st} {
  set l {}
  dict for {n se} $st { lappend l [list $n [lindex $se 0]] }
  lmap x [lsort -index 1 -integer $l] { lindex $x 0 }
}
proc fresh {name} {
  set p [file join $::W $name pool]; set s [file join $::W $name stamps]
  file delete -force [file join $::W $name]
  pool::create $p; file mkdir $s
  list $p $s
}

# ---- at most 2 at once -----------------------------------------------------------------
# 3 processes post 3 jobs each at once; returns {ok detail}
proc case_limit {name lib size} {
  lassign [fresh $name] p s
  set chans {}
  foreach tag {a b c} prio {10 20 30} {
    lappend chans [spawn $lib $p $size $prio $s $tag {{1 "sleep 0.3"} {1 "sleep 0.3"} {1 "sleep 0.3"}}]
  }
  set res [wait_all $chans]
  set st [stamps $s]
  set ends [dict size [dict filter $st script {k v} { expr {[lindex $v 1] ne ""} }]]
  set max [overlap $st]
  set codes [lmap x $res { lindex $x 0 }]
  set ok [expr {$ends == 9 && $max <= 2 && $codes eq {0 0 0}}]
  list $ok "9 jobs from 3 processes: $ends ended, at most $max at once, exit codes $codes"
}
lassign [case_limit limit $LIB 2] ok why
record $ok "pool: never more than 2 jobs at once on a pool of 2 ($why)" $why
puts "    $why"
lassign [case_limit limit3 $LIB 3] ok why
record [expr {!$ok}] "pool: processes using 3 slots on a pool of 2 are caught ($why)" "not caught: $why"
puts "    planted: $why"

# ---- highest priority first ---------------------------------------------------------------
proc case_order {name lib} {
  lassign [fresh $name] p s
  set q [file join $p queue]
  # two blockers take both slots: A lets go when the four requests are queued,
  # B when those four jobs have ended
  set a [spawn $lib $p 2 100 $s A [list [list 1 "n=0; while \[ \$(ls $q | wc -l) -lt 4 \] && \[ \$n -lt 400 \]; do sleep 0.05; n=\$((n+1)); done"]]]
  set b [spawn $lib $p 2 100 $s B [list [list 1 "n=0; while \[ \$(ls $s | grep -c '^\[XYZ\]_.*\\.end\$') -lt 4 \] && \[ \$n -lt 800 \]; do sleep 0.05; n=\$((n+1)); done"]]]
  set held [await {[nslots $p] == 2}]
  # posted lowest priority first, the cheaper job of Y first
  set z [spawn $lib $p 2 1 $s Z {{1 "sleep 0.2"}}]
  await {[nqueued $p] >= 1}
  set y [spawn $lib $p 2 5 $s Y {{1 "sleep 0.2"} {7 "sleep 0.2"}}]
  await {[nqueued $p] >= 3}
  set x [spawn $lib $p 2 9 $s X {{1 "sleep 0.2"}}]
  set res [wait_all [list $a $b $z $y $x]]
  set order [lmap n [start_order [stamps $s]] { expr {[string match {[XYZ]_*} $n] ? $n : [continue]} }]
  set want {X_1 Y_2 Y_1 Z_1}
  list [expr {$held && $order eq $want}] "started [join $order { }], want [join $want { }] (priority 9, 5 with costs 7 and 1, 1; posted lowest first)"
}
lassign [case_order order $LIB] ok why
record $ok "pool: the highest priority served first, then the highest cost ($why)" $why
puts "    $why"
set inv [plant inverted "proc pool::order {names} { lsort -ascii \$names }" "proc pool::order {names} { lsort -ascii -decreasing \$names }"]
if {$inv eq ""} {
  record 0 "pool: a pool serving the lowest priority first is caught" "the planted change did not apply to tcl/pool.tcl"
} else {
  lassign [case_order order_inv $inv] ok why
  record [expr {!$ok}] "pool: a pool serving the lowest priority first is caught ($why)" "not caught: $why"
  puts "    planted: $why"
}

# ---- a stale slot recovered ---------------------------------------------------------------
proc case_stale {name lib} {
  lassign [fresh $name] p s
  # a process that no longer exists holds both slots and the first request
  set dead [exec sh -c {echo $$}]
  set tok $dead.1
  util::spit [file join $p owners $tok] $tok
  foreach k {0 1} { file link -hard [file join $p slots $k] [file join $p owners $tok] }
  util::spit [file join $p queue [format "%09d.%09d.%016d.%d.1" 0 0 [clock microseconds] $dead]] ""
  set w [spawn $lib $p 2 5 $s W {{1 "sleep 0.1"} {1 "sleep 0.1"}} 10]
  lassign [lindex [wait_all [list $w]] 0] code out
  set st [stamps $s]
  set ends [dict size [dict filter $st script {k v} { expr {[lindex $v 1] ne ""} }]]
  set left [nslots $p]
  list [expr {$code == 0 && $ends == 2 && $left == 0 && [nqueued $p] == 0}] \
      "both slots and the first request held by dead process $dead: exit $code, $ends of 2 jobs ran, $left slot(s) left taken[expr {$code ? " ([lindex [split [string trim $out] \n] end])" : ""}]"
}
lassign [case_stale stale $LIB] ok why
record $ok "pool: slots of a dead process recovered ($why)" $why
puts "    $why"
set imm [plant immortal "proc pool::alive {pid} { file exists /proc/\$pid }" "proc pool::alive {pid} { return 1 }"]
if {$imm eq ""} {
  record 0 "pool: a pool that never frees a dead owner's slot is caught" "the planted change did not apply to tcl/pool.tcl"
} else {
  lassign [case_stale stale_imm $imm] ok why
  record [expr {!$ok}] "pool: a pool that never frees a dead owner's slot is caught ($why)" "not caught: $why"
  puts "    planted: $why"
}

# ---- a waiting stage gives up its place -----------------------------------------------
# tcl/run.tcl holds a place in the queue (POOL_PLACE) for a stage whose jobs
# have not been posted yet.  A stage that waits for another's run of an
# identical deck (tcl/share.tcl) posts nothing; its place, ranked by its
# priority, must not keep the jobs it waits for from a slot.  Two places of
# top priority on a pool of 2 free slots and one job of lower priority: the
# job is granted only once the places are given up (pool::yield_place, what
# bench::run calls while it waits).
proc case_place {lib} {
  set p [file join $::W place]
  file delete -force $p; pool::create $p
  set saved [array get ::env POOL_*]
  set ::env(POOL_DIR) $p; set ::env(POOL_SIZE) 2
  # the library under test in its own namespace copy: source it fresh
  uplevel #0 [list source $lib]
  set places [list [pool::post 1000 1 "place of stage A"] [pool::post 900 1 "place of stage B"]]
  set job [pool::post 10 1 "a job that stage A waits for"]
  set before [llength [pool::grant [list $job]]]
  foreach pl $places { set ::env(POOL_PLACE) $pl; pool::yield_place }
  set g [pool::grant [list $job]]
  set after [llength $g]
  foreach x $g { pool::release [lindex $x 1] }
  array unset ::env POOL_*
  array set ::env $saved
  uplevel #0 [list source $::LIB]
  list [expr {$before == 0 && $after == 1}] "job granted while two places held: $before, after they were given up: $after"
}
lassign [case_place $LIB] ok why
record $ok "pool: a stage waiting for another's run gives up its place ($why)" $why
puts "    $why"
set keep [plant keep_place "proc pool::yield_place {} \{\n  if \{\[enabled\] && \[env POOL_PLACE\] ne \"\"\} \{ cancel \[env POOL_PLACE\] \}\n\}" "proc pool::yield_place {} {}"]
if {$keep eq ""} {
  record 0 "pool: a stage that keeps its place while waiting is caught" "the planted change did not apply to tcl/pool.tcl"
} else {
  lassign [case_place $keep] ok why
  record [expr {!$ok}] "pool: a stage that keeps its place while waiting is caught ($why)" "not caught: $why"
  puts "    planted: $why"
}
