# pool.tcl -- the job pool that every process of one make test shares: N
# slots (N = the core count, or JOBS), each job of every process (an ngspice
# run, or a stage that burns CPU itself) holding one while it runs, granted
# highest priority first.  There is no server: the pool is a folder.
#
#   POOL_DIR/slots/<k>     slot k (0 .. N-1) taken: a hard link, made with
#                          link(2), which fails when the name exists (Tcl's
#                          'file mkdir' succeeds on an existing folder, so a
#                          folder is no lock), to the owner's token file
#                          POOL_DIR/owners/<pid>.<n>, which holds the token.
#                          A slot whose owner process no longer exists is
#                          freed by any waiter (pool::reclaim).
#   POOL_DIR/queue/<key>   one request per job waiting; the names sort by
#                          priority: the stage's priority (POOL_PRIO), then
#                          the job's cost estimate, both highest first, then
#                          the time of posting, then the owner's pid.
# A process posts its requests and polls (every 200 ms, and at once when one
# of its jobs ends): a request whose rank among all queued requests is below
# the number of free slots takes a free slot, runs, and releases it.
#
# The environment carries the pool to child processes (tcl/run.tcl sets it
# for every stage of make test):
#   POOL_DIR    the pool folder; unset: no pool, a process runs at most
#               JOBS (else nproc) jobs of its own at once (a bench by hand,
#               make -C blocks/<block> short, the full make)
#   POOL_SIZE   N
#   POOL_PRIO   the stage's priority (its estimated CPU seconds, with those
#               of the stages that wait on it; tcl/run.tcl)
#   POOL_STAGE  the stage's name, for the jobs table
#   POOL_JOBS   the jobs table (TSV: block stage job wall_s cpu_s)
#   POOL_HELD   set for a stage that holds a slot for its whole run: such a
#               stage must not ask the pool for more (tcl/bench.tcl refuses)
#   POOL_PLACE  a request tcl/run.tcl posted for a stage that runs jobs, to
#               keep the stage's place in the queue while it starts up: the
#               first pool::run of the stage drops it once its jobs are queued
#
# Library:
#   pool::run JOBS ?-started CMD? ?-done CMD?
#       runs jobs, each a dict {name cmd dir ?cost?}, every one under
#       /usr/bin/time (its wall and CPU seconds); pooled when POOL_DIR is
#       set, else at most JOBS/nproc at once in list order.  CMD is called
#       with the job's name (-started) or name ok wall cpu (-done).
#   pool::post PRIO COST ?LABEL? / pool::grant REQS / pool::release SLOT
#       the primitives, for a process that schedules its own work (run.tcl)
#   pool::acquire PRIO COST ?LABEL?   blocks until a slot is granted
# POOL_MAX_POLLS (tests/test_pool.tcl only): give up after that many polls.
if {![info exists ::ROOT]} { set ::ROOT [file normalize [file join [file dirname [info script]] ..]] }
namespace eval pool {
  variable seq 0
  variable token ""
  variable poll_ms 200
}
proc pool::enabled {} { expr {[info exists ::env(POOL_DIR)] && $::env(POOL_DIR) ne ""} }
proc pool::dir {} { return $::env(POOL_DIR) }
proc pool::size {} {
  if {[enabled]} {
    if {![info exists ::env(POOL_SIZE)] || ![string is integer -strict $::env(POOL_SIZE)] || $::env(POOL_SIZE) < 1} {
      error "POOL_DIR is set but POOL_SIZE is not a positive integer"
    }
    return $::env(POOL_SIZE)
  }
  return [local_size]
}
# the jobs a process runs at once without a pool
proc pool::local_size {} {
  if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} { return $::env(JOBS) }
  if {[catch {exec nproc} n]} { return 2 }
  return $n
}
proc pool::env {key {default ""}} {
  expr {[info exists ::env($key)] && $::env($key) ne "" ? $::env($key) : $default}
}
# Make a pool folder (tcl/run.tcl, tests/test_pool.tcl).
proc pool::create {d} {
  file mkdir [file join $d slots] [file join $d queue] [file join $d owners]
}

# ---- owners ---------------------------------------------------------------------
proc pool::alive {pid} { file exists /proc/$pid }
proc pool::pid_of {token} { lindex [split $token .] 0 }
# This process's token file (made once): its content is the token.
proc pool::token {} {
  variable token
  if {$token eq ""} {
    set token "[pid].[clock microseconds]"
    set f [file join [dir] owners $token]
    set h [open $f w]; puts -nonewline $h $token; close $h
  }
  return $token
}
proc pool::read_token {f} {
  if {[catch {set h [open $f r]; set t [read $h]; close $h}]} { return "" }
  return [string trim $t]
}

# ---- the queue --------------------------------------------------------------------
# A request name: fixed-width fields that sort highest priority first.
proc pool::key {prio cost} {
  variable seq
  set p [expr {min(999999999, max(0, round(double($prio))))}]
  set c [expr {min(999999999, max(0, round(double($cost)*10)))}]
  format "%09d.%09d.%016d.%d.%d" [expr {999999999-$p}] [expr {999999999-$c}] [clock microseconds] [pid] [incr seq]
}
proc pool::post {prio cost {label ""}} {
  set r [key $prio $cost]
  set h [open [file join [dir] queue $r] w]; puts -nonewline $h $label; close $h
  return $r
}
proc pool::cancel {req} { catch {file delete [file join [dir] queue $req]} }
# A stage that waits for another's run (tcl/share.tcl) gives up the place
# that tcl/run.tcl holds for it in the queue (POOL_PLACE): a place ranks by
# the stage's priority, and kept while waiting it would rank above the very
# jobs it waits for and keep them from a slot (a deadlock once the places of
# waiting stages fill the free slots' ranks).
proc pool::yield_place {} {
  if {[enabled] && [env POOL_PLACE] ne ""} { cancel [env POOL_PLACE] }
}
proc pool::req_pid {req} { lindex [split $req .] 3 }
# The order in which requests are served.
proc pool::order {names} { lsort -ascii $names }

# ---- the slots --------------------------------------------------------------------
# The taken slots: a list of slot numbers; a slot whose owner is dead is
# freed on the way.  A reclaim is itself claimed first (a link
# slots/reclaim.<k>.<token>, made by one waiter only): the claimant frees the
# slot only if it still holds the dead owner's token, so two waiters never
# free a slot that a third has taken meanwhile.
proc pool::taken {} {
  set sd [file join [dir] slots]
  set r {}
  foreach n [glob -nocomplain -directory $sd -tails *] {
    if {![string is integer -strict $n]} {
      # a claim whose claimant died before finishing it: remove it
      if {[regexp {^reclaim\.} $n] && ![alive [pid_of [read_token [file join $sd $n]]]]} {
        catch {file delete [file join $sd $n]}
      }
      continue
    }
    set t [read_token [file join $sd $n]]
    if {$t ne "" && ![alive [pid_of $t]]} {
      if {[reclaim $n $t]} continue
    }
    lappend r $n
  }
  return $r
}
proc pool::reclaim {k t} {
  set sd [file join [dir] slots]
  set claim [file join $sd reclaim.$k.$t]
  if {[catch {file link -hard $claim [file join [dir] owners [token]]}]} { return 0 }
  set freed 0
  if {[read_token [file join $sd $k]] eq $t} {
    catch {file delete [file join $sd $k]}
    catch {file delete [file join [dir] owners $t]}
    set freed 1
  }
  catch {file delete $claim}
  return $freed
}
# Take a free slot: returns its number, or "" if none could be taken.
proc pool::take {taken} {
  set sd [file join [dir] slots]
  set own [file join [dir] owners [token]]
  for {set k 0} {$k < [size]} {incr k} {
    if {$k in $taken} continue
    if {![catch {file link -hard [file join $sd $k] $own}]} { return $k }
  }
  return ""
}
proc pool::release {k} {
  set f [file join [dir] slots $k]
  if {[read_token $f] eq [token]} { catch {file delete $f} }
}

# Grant what can be granted now to this process's requests REQS: returns a
# list of {request slot}; each granted request leaves the queue.
proc pool::grant {reqs} {
  if {![llength $reqs]} { return {} }
  set taken [taken]
  set free [expr {[size]-[llength $taken]}]
  if {$free <= 0} { return {} }
  set qd [file join [dir] queue]
  set names [glob -nocomplain -directory $qd -tails *]
  # requests of processes that no longer exist are dropped
  set live [dict create [pid] 1]
  set q {}
  foreach n $names {
    set p [req_pid $n]
    if {![dict exists $live $p]} { dict set live $p [alive $p] }
    if {[dict get $live $p]} { lappend q $n } else { catch {file delete [file join $qd $n]} }
  }
  set q [order $q]
  # this process's requests whose rank is below the number of free slots
  set my [dict create]
  foreach r $reqs { dict set my $r 1 }
  set mine {}
  foreach n [lrange $q 0 [expr {$free-1}]] {
    if {[dict exists $my $n]} { lappend mine $n }
  }
  set out {}
  foreach r $mine {
    set k [take $taken]
    if {$k eq ""} break
    lappend taken $k
    file delete [file join $qd $r]
    lappend out [list $r $k]
  }
  return $out
}
# Block until one slot is granted; returns it.
proc pool::acquire {prio cost {label ""}} {
  variable poll_ms
  set r [post $prio $cost $label]
  set max [env POOL_MAX_POLLS 0]
  set n 0
  while 1 {
    set g [grant [list $r]]
    if {[llength $g]} { return [lindex $g 0 1] }
    if {$max && [incr n] >= $max} { cancel $r; error "pool: no slot granted after $max polls" }
    after $poll_ms
  }
}

# ---- running jobs ------------------------------------------------------------------
# A command under /usr/bin/time: the wall, user and system seconds of the
# command and of every process it waits for, to the file F.
proc pool::timed {cmd f} {
  if {![file executable /usr/bin/time]} { return $cmd }
  list /usr/bin/time -f "%e %U %S" -o $f {*}$cmd
}
# a number, not nan
proc pool::num {x} { expr {[string is double -strict $x] && [string tolower [string trimleft $x +-]] ne "nan"} }
# {wall cpu} from a cpu.txt (its last line; a failed command adds a line before)
proc pool::times {f} {
  if {[catch {set h [open $f r]; set t [read $h]; close $h}]} { return {nan nan} }
  foreach l [lreverse [split [string trim $t] \n]] {
    if {[llength $l] == 3 && [string is double -strict [lindex $l 0]] && [string is double -strict [lindex $l 1]] && [string is double -strict [lindex $l 2]]} {
      return [list [lindex $l 0] [expr {[lindex $l 1]+[lindex $l 2]}]]
    }
  }
  return {nan nan}
}
proc pool::run {jobs args} {
  variable R
  variable poll_ms
  array unset R
  array set o {-started "" -done ""}
  array set o $args
  set R(started) $o(-started); set R(done) $o(-done)
  set R(running) 0; set R(wake) 0
  set pooled [enabled]
  if {$pooled && [env POOL_HELD] ne ""} {
    error "this process holds a pool slot for its whole stage and may not ask the pool for more"
  }
  set pending {}
  set req2job [dict create]
  foreach j $jobs {
    set name [dict get $j name]
    set R(job,$name) $j
    if {$pooled} {
      set c [expr {[dict exists $j cost] ? [dict get $j cost] : 1}]
      dict set req2job [post [env POOL_PRIO 0] $c $name] $name
    } else {
      lappend pending $name
    }
  }
  # the jobs are queued: the place the stage held meanwhile is given up
  if {$pooled && [env POOL_PLACE] ne ""} { cancel [env POOL_PLACE] }
  set max [local_size]
  set polls 0; set maxpolls [env POOL_MAX_POLLS 0]
  while {[llength $pending] || [dict size $req2job] || $R(running)} {
    if {$pooled} {
      if {[dict size $req2job]} {
        foreach g [grant [dict keys $req2job]] {
          lassign $g r k
          set name [dict get $req2job $r]
          dict unset req2job $r
          _start $name $k
        }
        if {[dict size $req2job] && $maxpolls && [incr polls] >= $maxpolls} {
          foreach r [dict keys $req2job] { cancel $r }
          error "pool: [dict size $req2job] job(s) not granted after $maxpolls polls"
        }
      }
    } else {
      while {$R(running) < $max && [llength $pending]} {
        _start [lindex $pending 0] ""
        set pending [lrange $pending 1 end]
      }
    }
    if {!([llength $pending] || [dict size $req2job] || $R(running))} break
    # wake on a job's end, or (requests waiting) at the next poll
    set id ""
    if {[dict size $req2job]} { set id [after $poll_ms {set ::pool::R(wake) 1}] }
    vwait ::pool::R(wake)
    if {$id ne ""} { after cancel $id }
  }
  if {$pooled} { forget }
}
# Drop this process's token file (no slot is held between runs).
proc pool::forget {} {
  variable token
  if {$token ne ""} { catch {file delete [file join [dir] owners $token]} }
  set token ""
}
proc pool::_start {name slot} {
  variable R
  set j $R(job,$name)
  set jd [dict get $j dir]
  file delete [file join $jd cpu.txt]
  if {$R(started) ne ""} { {*}$R(started) $name }
  set here [pwd]; cd $jd
  set err [catch {open "|[timed [dict get $j cmd] [file join $jd cpu.txt]] 2>@1" r} ch]
  cd $here
  if {$err} {
    if {$slot ne ""} { release $slot }
    if {$R(done) ne ""} { {*}$R(done) $name 0 0 nan }
    set R(wake) 1
    return
  }
  set R(t0,$name) [clock milliseconds]
  incr R(running)
  fconfigure $ch -blocking 0
  fileevent $ch readable [list pool::_end $ch $name $slot]
}
proc pool::_end {ch name slot} {
  variable R
  read $ch
  if {![eof $ch]} return
  fconfigure $ch -blocking 1
  set ok [expr {![catch {close $ch}]}]
  if {$slot ne ""} { release $slot }
  incr R(running) -1
  set jd [dict get $R(job,$name) dir]
  lassign [times [file join $jd cpu.txt]] wall cpu
  if {![num $wall]} { set wall [expr {([clock milliseconds]-$R(t0,$name))/1000.0}] }
  if {$R(done) ne ""} { {*}$R(done) $name $ok $wall $cpu }
  set R(wake) 1
}
