# faults.tcl -- the planted netlist faults of a block (its manifest's
# netlist_fault entries): each is a small scripted change of a COPY of one
# cell's netlist, made under build/<block>/faults/<fault>/netlist/.  The
# tests (tests/test_faults.tcl) run the fault's benches with -fault <name>
# at its corners and require the checker to fail exactly the rows the fault
# explains.  Keys: view cell desc edit benches explains, and optionally
#   knobs     bench knobs (-set) for its runs
#   corners   the corners (a set or a list, tcl/corners.tcl) its benches and
#             the checker run at; typical (tt) when absent
#   fails_at  where its first explained row fails: a list of corners, each
#             optionally with the one sweep point (tag) failing there, e.g.
#             {{ff_cold ib=12u}}; every other line of that row must pass
# An entry whose 'explains' is empty is a change inside every limit: no row
# may fail (the counterpart of a fault just past a limit).
if {[info commands manifest::nfault] eq ""} { source [file join [file dirname [info script]] manifest.tcl] }
if {[info commands corners::resolve] eq ""} { source [file join [file dirname [info script]] corners.tcl] }
if {[info commands netedit::read] eq ""} { source [file join [file dirname [info script]] netedit.tcl] }
namespace eval fault {}
proc fault::names {} { manifest::get netlist_faults }
proc fault::field {name key} {
  set d [manifest::nfault $name]
  if {![dict exists $d $key]} { util::die "planted fault $name of block $manifest::block has no '$key'" }
  dict get $d $key
}
proc fault::describe {name} { field $name desc }
proc fault::explains {name} { field $name explains }
proc fault::opt {name key default} {
  set d [manifest::nfault $name]
  if {[dict exists $d $key]} { return [dict get $d $key] }
  return $default
}
proc fault::corners {name} { corners::resolve [opt $name corners typical] }
proc fault::fails_at {name} { opt $name fails_at {} }
# the netlist of 'cell' in 'view' under fault 'name': a modified copy if the
# fault touches that cell and view, else the file itself
proc fault::apply {name view cell f base} {
  if {[field $name view] ne $view || [field $name cell] ne $cell} { return $f }
  set out [file join $base netlist $view $cell.spice]
  set lines [netedit::read $f]
  eval [field $name edit]
  netedit::write $out $lines
  return $out
}
