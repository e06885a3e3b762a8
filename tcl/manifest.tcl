# manifest.tcl -- read a block's manifest (blocks/<block>/manifest.tcl).
#   manifest::blocks            the blocks, in the order of their folders
#   manifest::load BLOCK        read one; then manifest::get KEY, ::benches, ...
#   manifest::test_corners VIEW / manifest::test_narrow VIEW
#                               what make test holds a table on that view to
# A manifest is Tcl made of the commands defined below; a key it lacks is an
# error that names the key and the file.
source [file join [file dirname [info script]] util.tcl]
namespace eval manifest {
  variable m; array set m {}
  variable block ""
}
proc manifest::blocks {} {
  set r {}
  foreach f [lsort [glob -nocomplain [file join $::ROOT blocks * manifest.tcl]]] {
    lappend r [file tail [file dirname $f]]
  }
  return $r
}
proc manifest::dir {{b ""}} {
  variable block
  if {$b eq ""} { set b $block }
  file join $::ROOT blocks $b
}
namespace eval manifest::dsl {
  foreach k {title cells top pins models params views pex_corners_short clocks pex_nets layout_cost ci_budget} {
    proc $k {v} "set ::manifest::m($k) \$v"
  }
  proc bench {name opts} { lappend ::manifest::m(benches) $name; set ::manifest::m(bench,$name) $opts }
  proc spec {file opts} { lappend ::manifest::m(specs) [list $file $opts] }
  proc netlist_fault {name d} { lappend ::manifest::m(netlist_faults) $name; set ::manifest::m(nfault,$name) $d }
  proc layout_fault {name d} { lappend ::manifest::m(layout_faults) $name; set ::manifest::m(lfault,$name) $d }
}
proc manifest::load {b} {
  variable m; variable block $b
  array unset m
  array set m {benches {} specs {} netlist_faults {} layout_faults {} clocks {} pex_nets {} pex_corners_short {tt} layout_cost {} ci_budget {} views {beh sch}}
  set f [file join [dir $b] manifest.tcl]
  if {![file exists $f]} { util::die "no block '$b': [file join blocks $b manifest.tcl] is missing (blocks: [blocks])" }
  if {[catch {namespace eval dsl [list source $f]} err]} { util::die "manifest of block $b: $err" }
  foreach k {title cells top pins models params} {
    if {![info exists m($k)]} { util::die "manifest of block $b ($f) has no '$k'" }
  }
  return $b
}
# whether the block is laid out yet (layout/<cell>.tcl): a block whose cells
# are drawn in the behavioural view only has no layout steps
proc manifest::has_layout {{b ""}} {
  expr {[llength [glob -nocomplain [file join [dir $b] layout *.tcl]]] > 0}
}
proc manifest::get {k} {
  variable m; variable block
  if {![info exists m($k)]} { util::die "manifest of block $block has no '$k'" }
  return $m($k)
}
proc manifest::benches {} { get benches }
proc manifest::bench_opt {bench key {default ""}} {
  variable m; variable block
  if {![info exists m(bench,$bench)]} { util::die "block $block has no bench '$bench' (benches: [get benches])" }
  if {[dict exists $m(bench,$bench) $key]} { return [dict get $m(bench,$bench) $key] }
  return $default
}
proc manifest::views {bench} { bench_opt $bench views sch }
# The estimated CPU seconds of make test's run of a bench on a view (the
# bench option 'cost', a dict view -> seconds from a measured short run), of
# a layout step (the key 'layout_cost', step -> seconds); 1 when not given.
# make test's pool starts the costliest work first (tcl/run.tcl).
proc manifest::bench_cost {bench view} {
  set c [bench_opt $bench cost {}]
  expr {[dict exists $c $view] ? [dict get $c $view] : 1}
}
proc manifest::layout_cost {step} {
  set c [get layout_cost]
  expr {[dict exists $c $step] ? [dict get $c $step] : 1}
}
proc manifest::nfault {name} {
  variable m; variable block
  if {![info exists m(nfault,$name)]} { util::die "block $block has no planted netlist fault '$name'" }
  return $m(nfault,$name)
}
proc manifest::lfault {name} { variable m; return $m(lfault,$name) }
proc manifest::params_file {} { file join [dir] [get params] }
# What make test holds a table on a view to.  tcl/run.tcl (the checker
# stage of make test and 'check BLOCK short') and tcl/specpin.tcl (which
# holds it to the specification's short set) both ask here, so that they
# cannot disagree.
#   test_corners VIEW   the checker's corner set: 'short'; on the extracted
#                       view the manifest's pex_corners_short
#   test_narrow VIEW    the benches make test runs at fewer corners on that
#                       view, as a dict bench -> corners: the bench option
#                       pex_corners on the extracted view, ci_corners on the others
proc manifest::test_corners {view} {
  expr {$view eq "pex" ? [get pex_corners_short] : "short"}
}
proc manifest::test_narrow {view} {
  set d {}
  foreach bench [benches] {
    set pc [bench_opt $bench [expr {$view eq "pex" ? "pex_corners" : "ci_corners"}] ""]
    if {$pc ne ""} { dict set d $bench $pc }
  }
  return $d
}
