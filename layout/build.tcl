# build.tcl -- run inside Magic from build/layout/mag:
#   magic -dnull -noconsole -rcfile <kit rc> ../../../layout/build.tcl
# Builds the blocks and the top cell 'readout', writes .mag files here and
# build/layout/readout.gds, plus features.tcl (geometry used by the fault scripts).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/lib.tcl
foreach b {bias csa vga sampler readout} {
  lay::read_netlist $root/build/netlist/lvs/$b.spice
}
set blocks {bias csa vga sampler readout}
if {[info exists ::env(BLOCKS)]} { set blocks $::env(BLOCKS) }
foreach b $blocks {
  set t0 [::tcl::clock::milliseconds]
  source $here/$b.tcl
  puts "LAYOUT block $b built in [expr {[::tcl::clock::milliseconds]-$t0}] ms: bbox [dict get $::info($b) bbox]"
}
writeall force
if {[lsearch $blocks readout] >= 0} {
  load readout
  select top cell
  gds write [file normalize ../readout.gds]
}
set f [open features.tcl w]
puts $f "set features {"
foreach r $lay::features { puts $f "  [list $r]" }
puts $f "}"
foreach b $blocks { puts $f [list set info($b) $::info($b)] }
close $f
quit -noprompt
