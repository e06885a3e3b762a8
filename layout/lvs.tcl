# lvs.tcl -- Netgen LVS of an extracted layout against the xschem LVS netlist.
#   netgen -batch source lvs.tcl  with env LAYOUT (spice), SCHEM (spice), CELL, REPORT, SETUP
set layout $::env(LAYOUT)
set schem $::env(SCHEM)
set cell $::env(CELL)
set report $::env(REPORT)
set setup $::env(SETUP)
lvs "$layout $cell" "$schem $cell" $setup $report -json
quit
