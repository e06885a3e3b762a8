# extract_pex.tcl -- flat parasitic extraction (devices + all capacitances to
# substrate and between nets) of a cell, for simulation.
#   run from the directory holding the .mag files; env CELL, OUT
set cell $::env(CELL)
set out $::env(OUT)
# optional run-time tech file (see flow.tcl, pex)
if {[info exists ::env(TECH)]} { tech load $::env(TECH) }
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do capacitance
extract do coupling
extract do adjust
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice subcircuit top on
ext2spice -o [file normalize $out]
puts "EXTRACTED $cell -> $out"
quit -noprompt
