# bench.tcl -- what every bench driver (blocks/<block>/sim/<bench>/<bench>.tcl)
# uses: its arguments, the block's manifest and parameters, ngspice decks,
# parallel jobs with progress (on make test's shared pool, tcl/pool.tcl),
# sample files and results.
#
#   tclsh <bench>.tcl ?short|full? ?beh|sch|pex? ?-corners SET|LIST? ?-fault NAME? ?-set KNOB=VALUE ...?
#     mode     short (CI sizes) or full (make sizes); default short
#     view     the view of the cells under test; default the bench's first
#              view in the manifest
#     -corners a corner set of tcl/corners.tcl (typical, corners, mc, short,
#              full) or a list of corners; default the set named like the mode
#     -fault   a planted netlist fault of the manifest: the bench runs on a
#              modified copy of the netlists, under build/<block>/faults/<fault>/
#     -set     a bench knob (bench::knob), e.g. -set noise_pairs=150
#
# A job is a dict: name, tb (bench top, sim/<bench>/tb_*.sch) or body (deck
# lines), view, corner, params (.param overrides), vars (ngspice control
# variables), ctl (control script file), pre (extra deck lines), override
# (cell -> netlist file used instead), pidseed (transient-noise seed: the job
# runs with a fixed process id, see bench::command), cost (estimated CPU
# seconds, bench::cost).
# Decks go under build/<block>/<view>/sim/<bench>/<job>/ and run there; the
# figures to build/<block>/<view>/results/<bench>.tsv.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
source [file join $::ROOT tcl stats.tcl]
source [file join $::ROOT tcl trnoise.tcl]
source [file join $::ROOT tcl netedit.tcl]
source [file join $::ROOT tcl corners.tcl]
source [file join $::ROOT tcl manifest.tcl]
source [file join $::ROOT tcl params.tcl]
source [file join $::ROOT tcl faults.tcl]
source [file join $::ROOT tcl pool.tcl]
source [file join $::ROOT tcl share.tcl]

namespace eval bench {
  variable bench ""
  variable block ""
  variable mode short
  variable view ""
  variable corners {}
  variable fault ""
  variable knobs [dict create]
  variable results {}
  variable failed {}
}
proc bench::die {msg} { util::die $msg }

# Start a bench: block from the script's folder, arguments from the command line.
proc bench::start {name argv} {
  variable bench $name; variable block; variable mode; variable view
  variable corners; variable fault; variable knobs
  set script [file normalize $::argv0]
  set sim [file dirname [file dirname $script]]
  if {[file tail $sim] ne "sim"} { die "$name: a bench driver lives in blocks/<block>/sim/<bench>/ ($script)" }
  set block [file tail [file dirname $sim]]
  manifest::load $block
  set views [manifest::views $name]
  set pos {}; set cset ""
  for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
      -corners { set cset [lindex $argv [incr i]] }
      -fault   { set fault [lindex $argv [incr i]] }
      -set     {
        if {![regexp {^(\w+)=(.*)$} [lindex $argv [incr i]] -> k v]} { die "$name: -set wants KNOB=VALUE" }
        dict set knobs $k $v
      }
      default  { lappend pos $a }
    }
  }
  set mode [expr {[llength $pos] > 0 ? [lindex $pos 0] : "short"}]
  if {$mode ni {short full}} { die "$name: mode must be short or full, not '$mode'" }
  set view [expr {[llength $pos] > 1 ? [lindex $pos 1] : [lindex $views 0]}]
  if {$view ni $views} { die "bench $block/$name runs on the views [join $views {, }], not '$view'" }
  if {$cset eq ""} { set cset $mode }
  set corners [corners::resolve $cset]
  if {$fault ne ""} { manifest::nfault $fault }
  if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} {
    die "PDK_ROOT and PDK must be set (for example PDK_ROOT=/opt/pdk PDK=sky130A)"
  }
  if {![file isdirectory [file join $::env(PDK_ROOT) $::env(PDK)]]} {
    die "no process kit '$::env(PDK)' in PDK_ROOT=$::env(PDK_ROOT): [file join $::env(PDK_ROOT) $::env(PDK)] does not exist"
  }
  params::load [manifest::params_file]
  file mkdir [dir] [resdir]
  puts "== bench $block/$name ($mode, view $view, corners [join $corners { }][expr {$fault ne "" ? ", planted fault $fault" : ""}])"
}
proc bench::view {} { variable view; return $view }
proc bench::block {} { variable block; return $block }
# build/<block>/<view>, or build/<block>/faults/<fault> for a planted fault
proc bench::base {} {
  variable block; variable view; variable fault
  if {$fault ne ""} { return [file join $::ROOT build $block faults $fault] }
  return [file join $::ROOT build $block $view]
}
proc bench::dir {} { variable bench; return [file join [base] sim $bench] }
proc bench::resdir {} { return [file join [base] results] }
proc bench::here {} { variable bench; return [file join [manifest::dir] sim $bench] }
proc bench::pick {short full} { variable mode; return [expr {$mode eq "short" ? $short : $full}] }
# A design constant of the block (params.spice).
proc bench::param {name} { params::get $name }
# A bench knob given with -set (else the default).
proc bench::knob {name default} {
  variable knobs
  if {[dict exists $knobs $name]} { return [dict get $knobs $name] }
  return $default
}
# The process/voltage/temperature corners of the run (the Monte Carlo apart).
proc bench::corner_names {} { variable corners; corners::pvt $corners }
proc bench::wants_corner {c} { variable corners; expr {$c in $corners} }
proc bench::corner_get {corner key} { corners::get $corner $key }

# The netlist of a cell in a view (under the run's planted fault, a copy).
proc bench::netlist {view cell} {
  variable block
  set f [file join $::ROOT build $block netlist $view $cell.spice]
  set f [fault_file $view $cell $f]
  if {![file exists $f]} { die "no $view netlist of cell '$cell' ($f): run 'make -C blocks/$block netlists'" }
  return $f
}
proc bench::fault_file {view cell f} {
  variable fault
  if {$fault eq ""} { return $f }
  return [::fault::apply $fault $view $cell $f [base]]
}
# Netlists a view needs, in include order.  'over' maps a cell name to a
# file used instead (a modified copy: noise sources, an opened loop).
# View pex: the extracted top cell, flat.
proc bench::view_files {view tb {over {}}} {
  variable block
  set nl [file join $::ROOT build $block netlist]
  set top [manifest::get top]
  set cells [expr {$view eq "pex" ? [list $top] : [manifest::get cells]}]
  set files {}
  foreach c $cells {
    if {[dict exists $over $c]} { lappend files [dict get $over $c] } else { lappend files [netlist $view $c] }
  }
  if {$view ne "pex"} {
    set f [file join $nl common $top.spice]
    if {[dict exists $over $top]} { set f [dict get $over $top] }
    lappend files $f
  }
  foreach m [manifest::get models] { lappend files [file join $nl common $m.spice] }
  set tbf [file join $nl tb $tb.spice]
  if {![file exists $tbf]} { die "no bench netlist $tbf: run 'make -C blocks/$block netlists'" }
  return [list $tbf {*}$files]
}

proc bench::slurp {f} { util::slurp $f }
proc bench::spit {f t} { util::spit $f $t }

# Write the deck of one job; returns its directory.
proc bench::deck {job} {
  set name [dict get $job name]
  set jd [file join [dir] $name]
  file delete -force $jd; file mkdir $jd
  set view [dict get $job view]
  set corner [dict get $job corner]
  set lines [list "* bench [set bench::block]/[set bench::bench], job $name, view $view, corner $corner"]
  if {$view ne "beh"} {
    lappend lines [corners::lib_line $corner]
  }
  lappend lines ".temp [corners::get $corner temp]"
  lappend lines ".include [manifest::params_file]"
  lappend lines ".param vdd=[corners::get $corner vdd]"
  if {[dict exists $job params]} {
    dict for {k v} [dict get $job params] { lappend lines ".param $k=$v" }
  }
  if {[dict exists $job body]} {
    lappend lines {*}[dict get $job body]
  } else {
    set files [view_files $view [dict get $job tb] [expr {[dict exists $job override] ? [dict get $job override] : {}}]]
    # the bench's own netlist goes in as text (its .end would stop the deck)
    foreach l [split [slurp [lindex $files 0]] \n] {
      if {![regexp -nocase {^\s*\.end\s*$} $l]} { lappend lines $l }
    }
    foreach f [lrange $files 1 end] { lappend lines ".include $f" }
  }
  if {[dict exists $job pre]} { lappend lines {*}[dict get $job pre] }
  lappend lines ".control" "set num_threads=1"
  if {[dict exists $job vars]} {
    dict for {k v} [dict get $job vars] { lappend lines "set $k = $v" }
  }
  lappend lines [slurp [dict get $job ctl]] "echo done > done" "quit" ".endc" ".end"
  spit [file join $jd deck.spice] [join $lines \n]\n
  # compatibility mode of the kit, one OpenMP thread per job (jobs run in parallel)
  spit [file join $jd .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
  return $jd
}

# The jobs one bench runs at once without a pool (JOBS, else the core count).
proc bench::ncpu {} { pool::local_size }

# The command that runs one deck.  ngspice 45 seeds its trnoise generator
# from its process id (setseed, .options seed and rndseed do not repeat a
# transient-noise run; a fixed process id does): a job with a pidseed runs in
# a new PID namespace where the seed is the number of processes forked
# before ngspice starts, so the same seed repeats the same noise
# (tests/test_seed.tcl).  ngspice must not be that namespace's first process:
# every seed would then give the same stream.
proc bench::command {pidseed} {
  set ng "ngspice -b deck.spice -o ngspice.log"
  if {$pidseed eq ""} { return [list sh -c "exec $ng"] }
  if {![string is integer -strict $pidseed] || $pidseed < 1} { die "pidseed must be a positive integer, not '$pidseed'" }
  if {[auto_execok unshare] eq ""} { die "transient-noise jobs need 'unshare' (util-linux) to fix ngspice's process id" }
  # ngspice must not be pid 1 of the namespace: sh is, and forks the seed's dummies first
  return [list unshare -pf --mount-proc sh -c "k=0; while \[ \$k -lt $pidseed \]; do true & wait; k=\$((k+1)); done; $ng"]
}

# A job's cost estimate (CPU seconds, relative): its key 'cost', else the
# simulated time over the largest step when its vars give tstop and tmax,
# else 1.  It orders the jobs of one stage in the pool (longest first).
proc bench::cost {job} {
  if {[dict exists $job cost]} { return [dict get $job cost] }
  if {[dict exists $job vars tstop] && [dict exists $job vars tmax]} {
    set a [spice_num [dict get $job vars tstop]]; set b [spice_num [dict get $job vars tmax]]
    if {$a ne "" && $b ne "" && $b > 0} { return [expr {$a/$b}] }
  }
  return 1
}
# A SPICE number (4u, 0.5u, 1.2meg, 3e-6) as a double, or "".
proc bench::spice_num {v} {
  if {[string is double -strict $v]} { return [expr {double($v)}] }
  if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])[a-z]*$} $v -> x s]} { return "" }
  if {![string is double -strict $x]} { return "" }
  set m [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $s]]
  return [expr {$x*$m}]
}
# The table every ngspice job's wall and CPU seconds go to: POOL_JOBS (make
# test: build/tests/jobs.tsv), else the bench's run folder (this run's jobs).
proc bench::jobs_table {} {
  variable jobs_new
  set t [pool::env POOL_JOBS]
  if {$t ne ""} { return $t }
  set t [file join [dir] jobs.tsv]
  if {![info exists jobs_new]} { file delete $t; set jobs_new 1 }
  return $t
}

# Run jobs in parallel, printing progress as they end.  Without a pool (a
# bench by hand, make -C blocks/<block> short, make) at most JOBS (else the
# core count) at once, in list order; in make test (POOL_DIR set) every job
# is posted to the shared pool at once with the stage's priority and its own
# cost, and takes one slot while it runs (tcl/pool.tcl).  Every job's wall
# and CPU seconds go to the jobs table.  Returns a dict job -> ok|fail.
proc bench::run {jobs} {
  variable status [dict create]
  variable ndone 0; variable ntotal [llength $jobs]; variable t0 [util::now]; variable busy 0.0
  variable slots [pool::size]
  if {[pool::enabled] && [pool::env POOL_HELD] ne ""} {
    die "bench $bench::block/$bench::bench: this stage holds a pool slot for its whole run ('# pool: slot'); a stage that runs benches is declared '# pool: jobs'"
  }
  set list {}; set waiting {}; set nshared 0
  variable seeds [dict create]; variable tsims [dict create]; variable keys [dict create]
  foreach j $jobs {
    set ps [expr {[dict exists $j pidseed] ? [dict get $j pidseed] : ""}]
    set name [dict get $j name]
    dict set seeds $name $ps
    dict set tsims $name [tsim $j]
    set jd [deck $j]
    set entry [dict create name $name dir $jd cmd [command $ps] cost [cost $j]]
    # one run of each distinct deck (tcl/share.tcl): every job asks below
    if {[share::enabled]} { lappend waiting [list $entry [share::key $jd $ps]] } else { lappend list $entry }
  }
  # a job identical to one done reads that one's files; one identical to a
  # job in flight elsewhere asks again once this round's runs have ended
  # (and runs itself if that run failed or its process ended)
  while 1 {
    set again {}
    foreach w $waiting {
      lassign $w entry key
      set name [dict get $entry name]
      switch -- [set r [share::try $key [dict get $entry dir]]] {
        run { dict set keys $name $key; lappend list $entry }
        wait { lappend again $w }
        default { _shared $name $r; incr nshared }
      }
    }
    if {[llength $list]} { pool::run $list -started bench::_started -done bench::_done }
    set list {}
    set waiting $again
    if {![llength $waiting]} break
    # waiting for another stage's run: give up this stage's place in the
    # pool's queue (tcl/run.tcl), which would otherwise rank above the very
    # jobs it waits for and keep them from a slot
    pool::yield_place
    after 1000
  }
  set bad [dict keys [dict filter $status value fail]]
  variable failed; lappend failed {*}$bad
  puts [format "   %d ngspice jobs in %s%s%s" [llength $jobs] [util::hms [expr {[util::now]-$t0}]] \
      [expr {$nshared ? " ($nshared shared with an identical run)" : ""}] [expr {[llength $bad] ? ", failed: $bad" : ""}]]
  return $status
}
# The simulated transient time of a job (its vars' tstop; 0 for another analysis).
proc bench::tsim {job} {
  if {[dict exists $job vars tstop]} {
    set t [spice_num [dict get $job vars tstop]]
    if {$t ne ""} { return $t }
  }
  return 0
}
# One line of the jobs table: block, stage, job (bench/view or
# bench/fault/name), wall and CPU seconds, simulated time, 1 if it ran (0:
# answered by an identical run).
proc bench::job_line {name wall cpu run} {
  variable block; variable bench; variable view; variable fault; variable tsims
  set stage [pool::env POOL_STAGE "$block $bench [set bench::mode] $view"]
  set what [expr {$fault ne "" ? "$bench/$fault/$name" : "$bench/$view/$name"}]
  util::append_to [jobs_table] [join [list $block $stage $what [format %.2f $wall] \
      [expr {[pool::num $cpu] ? [format %.2f $cpu] : "nan"}] [dict get $tsims $name] $run] \t]
}
# A job answered by an identical run's files (tcl/share.tcl).
proc bench::_shared {name src} {
  variable status; variable ndone; variable ntotal
  set jd [file join [dir] $name]
  set ok [file exists [file join $jd done]]
  dict set status $name [expr {$ok ? "ok" : "fail"}]
  incr ndone
  job_line $name 0 0 0
  puts [format "   \[%d/%d\] %-16s %s: the identical run %s" $ndone $ntotal $name [expr {$ok ? "shared" : "FAILED"}] \
      [util::relpath $src]]
  flush stdout
}
proc bench::_started {name} {
  variable seeds
  set ps [dict get $seeds $name]
  if {$ps ne ""} { puts "   job $name: transient-noise seed $ps (process id fixed)"; flush stdout }
}
proc bench::_done {name ok dt cpu} {
  variable status; variable ndone; variable ntotal; variable t0; variable busy; variable slots
  set jd [file join [dir] $name]
  # ngspice exits 0 after some errors: the control script must have finished
  if {$ok && ![file exists [file join $jd done]]} { set ok 0 }
  if {!$ok} {
    puts stderr "   job $name FAILED, see [file join $jd ngspice.log]:"
    if {![catch {slurp [file join $jd ngspice.log]} log]} {
      foreach l [lrange [split $log \n] end-8 end] { puts stderr "     $l" }
    }
  }
  dict set status $name [expr {$ok ? "ok" : "fail"}]
  incr ndone
  set busy [expr {$busy+$dt}]
  set el [expr {[util::now]-$t0}]
  job_line $name $dt $cpu 1
  variable keys
  if {[dict exists $keys $name]} { share::done [dict get $keys $name] $jd $ok }
  # time left: the mean job time so far over the remaining jobs, on the slots
  set left [expr {$busy/$ndone*($ntotal-$ndone)/double(min($slots,max(1,$ntotal-$ndone)))}]
  puts [format "   \[%d/%d\] %-16s %s in %s; elapsed %s, about %s left" $ndone $ntotal $name \
      [expr {$ok ? "ok" : "FAILED"}] [util::hms $dt] [util::hms $el] [util::hms $left]]
  flush stdout
}

# Columns of a wrdata file written with 'set wr_singlescale': returns a list
# of lists, one per vector (the time column dropped).
proc bench::read_wrdata {f} {
  set cols {}
  foreach l [split [slurp $f] \n] {
    if {[string trim $l] eq "" || ![string is double [lindex $l 0]]} continue
    set row [lrange $l 1 end]
    if {$cols eq ""} { foreach v $row { lappend cols [list] } }
    set i 0
    foreach v $row { lset cols $i end+1 $v; incr i }
  }
  return $cols
}
# Values written by 'echo name=value > file' lines: returns a dict.
proc bench::read_values {f} {
  set d [dict create]
  foreach l [split [slurp $f] \n] {
    if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $l -> k v]} { dict set d $k $v }
  }
  return $d
}

# Record a measured figure of this bench (written by bench::finish).
proc bench::result {figure corner value unit} {
  variable results
  if {![string is double -strict $value]} { set value nan }
  lappend results [list $figure $corner $value $unit]
}
proc bench::finish {} {
  variable results; variable bench
  set f [file join [resdir] $bench.tsv]
  ::results::write $f $bench $results
  puts "   [llength $results] figures -> [file tail $f]"
  variable failed
  if {[llength $failed]} { puts stderr "ERROR: bench $bench: ngspice jobs failed: $failed"; exit 1 }
}
source [file join $::ROOT tcl results.tcl]
