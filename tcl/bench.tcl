# bench.tcl -- what every bench driver (sim/<bench>/<bench>.tcl) uses:
# corners, ngspice decks, a parallel job pool, sample files and results.
#
# A job is a dict: name, tb (xschem bench name), view (beh | sch | pex ...),
# corner, params (dict of .param overrides), vars (dict of ngspice control
# variables), ctl (control script file), pre (extra deck lines).
# Decks are written under build/sim/<bench>/<job>/ and run there.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl stats.tcl]
source [file join $::ROOT tcl trnoise.tcl]
source [file join $::ROOT tcl netedit.tcl]

namespace eval bench {
  variable corners; array set corners {}
  variable sets;    array set sets {}
  variable bench ""
  variable mode short
  variable results {}
  variable failed {}
}
proc corner {name spec} { set bench::corners($name) $spec }
proc corner_set {name list} { set bench::sets($name) $list }
source [file join $::ROOT spec corners.tcl]

proc bench::die {msg} { puts stderr "ERROR: $msg"; exit 2 }

# Start a bench: name and mode (short | full) from the command line.
proc bench::start {name argv} {
  variable bench $name
  variable mode [expr {[llength $argv] ? [lindex $argv 0] : "short"}]
  if {$mode ni {short full}} { die "$name: mode must be short or full, not '$mode'" }
  if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} {
    die "PDK_ROOT and PDK must be set (for example PDK_ROOT=/opt/pdk PDK=sky130A)"
  }
  file mkdir [dir] [resdir]
  puts "== bench $name ($mode)"
}
# A planted fault (env FAULT, tcl/faults.tcl) runs the bench on a modified
# copy of the netlists; its decks and results go under build/faults/<fault>/.
# env RUNTAG (e.g. pex) keeps another view's run apart: build/<tag>/.
proc bench::base {} {
  if {[info exists ::env(FAULT)] && $::env(FAULT) ne ""} { return [file join $::ROOT build faults $::env(FAULT)] }
  if {[info exists ::env(RUNTAG)] && $::env(RUNTAG) ne ""} { return [file join $::ROOT build $::env(RUNTAG)] }
  return [file join $::ROOT build]
}
proc bench::dir {} { variable bench; return [file join [base] sim $bench] }
proc bench::resdir {} { return [file join [base] results] }
proc bench::pick {short full} { variable mode; return [expr {$mode eq "short" ? $short : $full}] }
# The corners of the mode; env CORNERS narrows them (the planted-fault runs).
proc bench::corner_names {} {
  variable sets; variable mode
  if {[info exists ::env(CORNERS)] && $::env(CORNERS) ne ""} { return $::env(CORNERS) }
  return $sets($mode)
}
proc bench::wants_corner {c} {
  expr {![info exists ::env(CORNERS)] || $::env(CORNERS) eq "" || $c in $::env(CORNERS)}
}
proc bench::corner_get {corner key} {
  variable corners
  if {![info exists corners($corner)]} { die "unknown corner '$corner'" }
  return [dict get $corners($corner) $key]
}

# Netlists a view needs, in include order (written by tcl/netlist.tcl).
# 'over' maps a block name to a file used instead (a modified copy: noise
# sources, an opened loop, a planted fault).  View pex: the extracted readout.
proc bench::view_files {view tb {over {}}} {
  set nl [file join $::ROOT build netlist]
  set files {}
  if {$view eq "pex"} {
    set blocks {readout}
  } else {
    set blocks {bias csa vga sampler}
  }
  foreach b $blocks {
    set f [file join $nl $view $b.spice]
    if {[dict exists $over $b]} { set f [dict get $over $b] } else { set f [fault_file $view $b $f] }
    if {![file exists $f]} { die "no $view netlist of block '$b' ($f): run 'make netlists'" }
    lappend files $f
  }
  if {$view ne "pex"} {
    set f [file join $nl common readout.spice]
    if {[dict exists $over readout]} { set f [dict get $over readout] }
    lappend files $f
  }
  foreach b {sensor clocks} { lappend files [file join $nl common $b.spice] }
  set tbf [file join $nl tb $tb.spice]
  if {![file exists $tbf]} { die "no bench netlist $tbf: run 'make netlists'" }
  return [list $tbf {*}$files]
}
# The netlist of a block under the planted fault named in env FAULT, if the
# fault touches that block and view (tcl/faults.tcl); else the file itself.
proc bench::fault_file {view block f} {
  if {![info exists ::env(FAULT)] || $::env(FAULT) eq ""} { return $f }
  if {[info commands ::fault::apply] eq ""} { namespace eval :: [list source [file join $::ROOT tcl faults.tcl]] }
  return [::fault::apply $::env(FAULT) $view $block $f [base]]
}

proc bench::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc bench::spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# Write the deck of one job; returns its directory.
proc bench::deck {job} {
  set name [dict get $job name]
  set jd [file join [dir] $name]
  file delete -force $jd; file mkdir $jd
  set view [dict get $job view]
  set corner [dict get $job corner]
  set lines [list "* bench [set bench::bench], job $name, view $view, corner $corner"]
  if {$view ne "beh"} {
    lappend lines ".lib $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined/sky130.lib.spice [corner_get $corner lib]"
  }
  lappend lines ".temp [corner_get $corner temp]"
  lappend lines ".include [file join $::ROOT sim common design.spice]"
  lappend lines ".param vdd=[corner_get $corner vdd]"
  if {[dict exists $job params]} {
    dict for {k v} [dict get $job params] { lappend lines ".param $k=$v" }
  }
  set files [view_files $view [dict get $job tb] [expr {[dict exists $job override] ? [dict get $job override] : {}}]]
  # the bench's own netlist goes in as text (its .end would stop the deck)
  foreach l [split [slurp [lindex $files 0]] \n] {
    if {![regexp -nocase {^\s*\.end\s*$} $l]} { lappend lines $l }
  }
  foreach f [lrange $files 1 end] { lappend lines ".include $f" }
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

proc bench::ncpu {} {
  if {[info exists ::env(JOBS)]} { return $::env(JOBS) }
  if {[catch {exec nproc} n]} { return 2 }
  return $n
}

# Run jobs in parallel (at most ncpu at once).  Returns a dict job -> ok|fail.
proc bench::run {jobs} {
  variable pending [list]; variable running 0; variable status [dict create]
  foreach j $jobs { lappend pending [list [dict get $j name] [deck $j]] }
  set max [ncpu]
  set t0 [clock milliseconds]
  while {[llength $pending] || $running} {
    while {$running < $max && [llength $pending]} {
      lassign [lindex $pending 0] name jd
      set pending [lrange $pending 1 end]
      set here [pwd]; cd $jd
      set ch [open "|ngspice -b deck.spice -o ngspice.log 2>@1" r]
      cd $here
      fconfigure $ch -blocking 0
      fileevent $ch readable [list bench::_done $ch $name $jd]
      incr running
    }
    vwait bench::running
  }
  set bad [dict keys [dict filter $status value fail]]
  variable failed; lappend failed {*}$bad
  puts [format "   %d ngspice jobs in %.1f s%s" [llength $jobs] \
      [expr {([clock milliseconds]-$t0)/1000.0}] [expr {[llength $bad] ? ", failed: $bad" : ""}]]
  return $status
}
proc bench::_done {ch name jd} {
  variable running; variable status
  read $ch
  if {![eof $ch]} return
  fconfigure $ch -blocking 1
  set ok [expr {![catch {close $ch}]}]
  # ngspice exits 0 after some errors: the control script must have finished
  if {$ok && ![file exists [file join $jd done]]} { set ok 0 }
  if {!$ok} {
    puts stderr "   job $name FAILED, see [file join $jd ngspice.log]:"
    if {![catch {slurp [file join $jd ngspice.log]} log]} {
      foreach l [lrange [split $log \n] end-8 end] { puts stderr "     $l" }
    }
  }
  dict set status $name [expr {$ok ? "ok" : "fail"}]
  incr running -1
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
  set h [open $f w]
  puts $h "bench\tfigure\tcorner\tvalue\tunit"
  foreach r $results {
    lassign $r fig corner v u
    puts $h [join [list $bench $fig $corner $v $u] \t]
  }
  close $h
  puts "   [llength $results] figures -> [file tail $f]"
  variable failed
  if {[llength $failed]} { puts stderr "ERROR: bench $bench: ngspice jobs failed: $failed"; exit 1 }
}
