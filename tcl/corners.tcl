# corners.tcl -- the process, temperature and supply corners (the kit's, not
# a block's) and the engine's one corner loader.
#   corners::get NAME KEY     lib | temp | vdd of a corner
#   corners::resolve ARG      a set name or a list of corner names -> list
#   corners::pvt LIST / corners::has_mc LIST
# lib: section of the kit's combined model library (sky130.lib.spice); the
# *_mm sections add the kit's mismatch models (Monte Carlo).
source [file join [file dirname [info script]] util.tcl]
namespace eval corners {
  variable c; array set c {}
  variable sets; array set sets {}
}
proc corners::corner {name spec} { variable c; set c($name) $spec }
proc corners::set_ {name list} { variable sets; set sets($name) $list }

corners::corner tt      {lib tt temp 27  vdd 1.8}
corners::corner ss_hot  {lib ss temp 125 vdd 1.62}
corners::corner ff_cold {lib ff temp -40 vdd 1.98}
corners::corner ss_cold {lib ss temp -40 vdd 1.62}
corners::corner ff_hot  {lib ff temp 125 vdd 1.98}
corners::corner sf      {lib sf temp 27  vdd 1.8}
corners::corner fs      {lib fs temp 27  vdd 1.8}
corners::corner sf_hot  {lib sf temp 125 vdd 1.62}
corners::corner fs_hot  {lib fs temp 125 vdd 1.62}
corners::corner sf_cold {lib sf temp -40 vdd 1.98}
corners::corner fs_cold {lib fs temp -40 vdd 1.98}
corners::corner tt_lv   {lib tt temp 27  vdd 1.62}
corners::corner tt_hv   {lib tt temp 27  vdd 1.98}
# Monte Carlo: the kit's mismatch models at typical (seeds fixed by the bench)
corners::corner mc      {lib tt_mm temp 27 vdd 1.8}

# Sets, as make targets name them: 'short' is what make test runs, 'full'
# what make runs; 'typical', 'corners' and 'mc' are the Wulff-style targets.
corners::set_ typical {tt}
corners::set_ corners {tt ss_hot ff_cold ss_cold ff_hot sf fs sf_hot fs_hot sf_cold fs_cold tt_lv tt_hv}
corners::set_ mc      {mc}
corners::set_ short   {tt ss_hot ff_cold mc}
corners::set_ full    [concat $corners::sets(corners) mc]

proc corners::exists {name} { variable c; info exists c($name) }
proc corners::get {name key} {
  variable c
  if {![info exists c($name)]} { util::die "unknown corner '$name' (corners: [lsort [array names c]])" }
  return [dict get $c($name) $key]
}
proc corners::set_names {} { variable sets; lsort [array names sets] }
# A set name, or a list of corner names: the list of corners.
proc corners::resolve {arg} {
  variable sets
  if {[llength $arg] == 1 && [info exists sets($arg)]} { return $sets($arg) }
  foreach n $arg { if {![exists $n]} { util::die "'$n' is neither a corner nor a corner set (sets: [set_names])" } }
  return $arg
}
# the process/voltage/temperature corners of a list (without the Monte Carlo)
proc corners::pvt {list} { lmap x $list { expr {$x eq "mc" ? [continue] : $x} } }
proc corners::has_mc {list} { expr {"mc" in $list} }
