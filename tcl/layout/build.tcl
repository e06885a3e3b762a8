# build.tcl -- run inside Magic from build/<block>/layout/mag (tcl/layout/flow.tcl):
#   magic -dnull -noconsole -rcfile <kit rc> <engine>/tcl/layout/build.tcl
# with env LAYOUT_CONF, a file the flow writes from the block's manifest:
#   blockdir, cells, top, clocks, netdir, gds (output)
# Sources the block's layout/<cell>.tcl for each leaf cell and the top, writes
# the .mag files here, the top's GDS, and features.tcl (geometry used by the
# fault scripts and the area report).
set here [file dirname [file normalize [info script]]]
source $env(LAYOUT_CONF)
source $here/lib.tcl
set lay::clocks $clocks
foreach b [concat $cells $top] {
  lay::read_netlist [file join $netdir $b.spice]
}
set built [concat $cells $top]
if {[info exists ::env(BLOCKS)]} { set built $::env(BLOCKS) }
foreach b $built {
  set t0 [::tcl::clock::milliseconds]
  source [file join $blockdir layout $b.tcl]
  puts "LAYOUT cell $b built in [expr {[::tcl::clock::milliseconds]-$t0}] ms: bbox [dict get $::info($b) bbox]"
}
writeall force
if {[lsearch $built $top] >= 0} {
  load $top
  select top cell
  gds write [file normalize $gds]
}
set f [open features.tcl w]
puts $f "set features {"
foreach r $lay::features { puts $f "  [list $r]" }
puts $f "}"
foreach b $built { puts $f [list set info($b) $::info($b)] }
close $f
quit -noprompt
