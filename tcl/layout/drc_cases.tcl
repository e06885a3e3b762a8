# drc_cases.tcl -- the planted DRC copies, inside Magic (tcl/layout/flow.tcl):
#   run from a directory holding a copy of the block's .mag files; env
#   CASES  a Tcl file setting 'copies': a list of {name cell edits}, one per copy
#          (edits: {erase|paint LAYER x1 y1 x2 y2} in microns, or {magic SCRIPT})
#   GDS    the GDS to write: one top cell 'drc_cases' holding every copy side by side
#   REPORT the Magic result per copy: lines "name count {{rule n} ...}"
# Each copy is the named cell flattened (the layout as fabricated), then the
# edits; Magic's drc(full) style checks each copy on its own.
source $::env(CASES)
set rep [open $::env(REPORT) w]
drc style drc(full)
drc euclidean on
array set flat {}
set placed {}
foreach c $copies {
  lassign $c name cell edits
  if {![info exists flat($cell)]} {
    load $cell
    select top cell
    flatten ${cell}__flat
    set flat($cell) ${cell}__flat
  }
  load $flat($cell)
  select top cell
  flatten $name
  load $name
  select clear
  foreach e $edits {
    if {[lindex $e 0] eq "magic"} { eval [lindex $e 1]; continue }
    lassign $e op layer x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    $op $layer
  }
  select clear
  save $name
  select top cell
  drc check
  drc catchup
  set n [drc list count total]
  set rules {}
  foreach {rule boxes} [drc listall why] { lappend rules [list $rule [llength $boxes]] }
  puts $rep [list $name $n $rules]
  lappend placed $name [box values]
}
close $rep
# every copy side by side, 30 um apart, in one top cell for KLayout
load drc_cases
# (getcell puts the lower left corner of the cell's bounding box at the box)
set x 0
foreach {name bb} $placed {
  lassign $bb x1 y1 x2 y2
  box ${x}i 0i ${x}i 0i
  getcell $name
  set x [expr {$x + ($x2-$x1) + 6000}]
}
save drc_cases
select top cell
gds write [file normalize $::env(GDS)]
puts "DRCCASES [expr {[llength $placed]/2}]"
quit -noprompt
