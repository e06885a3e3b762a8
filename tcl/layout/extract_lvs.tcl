# extract_lvs.tcl -- Magic extraction for LVS (devices and connectivity only).
#   run from the directory holding the .mag files; env CELL, OUT (spice file)
set cell $::env(CELL)
set out $::env(OUT)
load $cell
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o [file normalize $out]
puts "EXTRACTED $cell -> $out"
quit -noprompt
