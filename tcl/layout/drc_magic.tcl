# drc_magic.tcl -- Magic drc(full) on a cell; run from the directory holding the .mag files.
#   env CELL (the cell to check), env REPORT (file for the per-rule summary)
set cell $::env(CELL)
set rep drc_magic.txt
if {[info exists ::env(REPORT)]} { set rep $::env(REPORT) }
# Magic checks every generated cell on its own too, where context rules
# (tap distance, pad areas strapped in the parent) fail; the check is
# therefore made on a flattened copy, which is the layout as fabricated.
load $cell
select top cell
flatten ${cell}_drcflat
load ${cell}_drcflat
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n [drc list count total]
set f [open $rep w]
puts $f "cell $cell style drc(full) errors $n"
set why [drc listall why]
foreach {rule boxes} $why {
  puts $f "[llength $boxes] | $rule"
  foreach b [lrange $boxes 0 4] {
    set um {}
    foreach v $b { lappend um [format %.3f [expr {$v*0.005}]] }
    puts $f "    at $um"
  }
}
close $f
puts "DRCCOUNT $cell $n"
quit -noprompt
