# faults.tcl -- the planted faults of the netlists: each is a small scripted
# change of a COPY of one block's netlist, made under build/faults/<fault>/.
# The tests (tests/test_faults.tcl) run benches with env FAULT=<name> and
# require the checker to fail exactly the rows the fault explains.
namespace eval fault {
  # name -> {view block description script explains}; the script edits
  # 'lines'; 'explains' lists the spec figures the fault may fail (and the
  # first of them must fail)
  variable defs {
    csa_pair_shrink {sch csa "CSA input pair M1/M2 shrunk 20x in width (W 800 -> 40 um, L and fingers kept)" {
      netedit::scale lines csa XM1 W 0.05
      netedit::scale lines csa XM2 W 0.05
    } {noise_vs_beh rate_chain cn_csa}}
  }
}
proc fault::names {} { variable defs; dict keys $defs }
proc fault::describe {name} { variable defs; lindex [dict get $defs $name] 2 }
proc fault::explains {name} { variable defs; lindex [dict get $defs $name] 4 }
proc fault::apply {name view block f base} {
  variable defs
  if {![dict exists $defs $name]} { error "unknown planted fault '$name'" }
  lassign [dict get $defs $name] fview fblock desc script
  if {$fview ne $view || $fblock ne $block} { return $f }
  set out [file join $base netlist $view $block.spice]
  set lines [netedit::read $f]
  eval $script
  netedit::write $out $lines
  return $out
}
