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
# typical devices at the temperature extremes: the reference points of hand
# analyses that depend on temperature only (in no set of their own)
corners::corner tt_hot  {lib tt temp 125 vdd 1.8}
corners::corner tt_cold {lib tt temp -40 vdd 1.8}
# Monte Carlo: the kit's mismatch models at typical (seeds fixed by the bench)
corners::corner mc      {lib tt_mm temp 27 vdd 1.8}
# the same mismatch models at the temperature extremes (offset drift; a seed
# draws the same mismatch instance at every temperature)
corners::corner mc_cold {lib tt_mm temp -40 vdd 1.8}
corners::corner mc_hot  {lib tt_mm temp 125 vdd 1.8}

# Resistor and capacitor corners.  The kit's tt/ss/ff/sf/fs sections hold R
# and C at nominal; only its hh/ll/hl/lh sections move them (res high/low,
# cap high/low), with the MOS at tt.  'rc' composes a MOS section with an R/C
# corner at run time (corners::lib_line): the kit's MOS section with its
# res/cap parameter and rescap files swapped for the R/C corner's, written
# under build/corners/, including the kit's files where they lie.
corners::corner hh        {lib tt rc hh temp 27  vdd 1.8}
corners::corner ll        {lib tt rc ll temp 27  vdd 1.8}
corners::corner hl        {lib tt rc hl temp 27  vdd 1.8}
corners::corner lh        {lib tt rc lh temp 27  vdd 1.8}
corners::corner hh_hot_lv {lib tt rc hh temp 125 vdd 1.62}
corners::corner ll_cold_hv {lib tt rc ll temp -40 vdd 1.98}
corners::corner ss_hot_hh  {lib ss rc hh temp 125 vdd 1.62}
corners::corner ss_hot_ll  {lib ss rc ll temp 125 vdd 1.62}
corners::corner ss_cold_hh {lib ss rc hh temp -40 vdd 1.62}
corners::corner ss_cold_ll {lib ss rc ll temp -40 vdd 1.62}
corners::corner ff_hot_hh  {lib ff rc hh temp 125 vdd 1.98}
corners::corner ff_hot_ll  {lib ff rc ll temp 125 vdd 1.98}
corners::corner ff_cold_hh {lib ff rc hh temp -40 vdd 1.98}
corners::corner ff_cold_ll {lib ff rc ll temp -40 vdd 1.98}

# Sets, as make targets name them: 'short' is what make test runs, 'full'
# what make runs; 'typical', 'corners' and 'mc' are the Wulff-style targets.
corners::set_ typical {tt}
corners::set_ mos     {tt ss_hot ff_cold ss_cold ff_hot sf fs sf_hot fs_hot sf_cold fs_cold tt_lv tt_hv}
corners::set_ mc      {mc}
# the R/C corners and the MOS x R/C combinations
corners::set_ rc      {hh ll hl lh hh_hot_lv ll_cold_hv ss_hot_hh ss_hot_ll ss_cold_hh ss_cold_ll ff_hot_hh ff_hot_ll ff_cold_hh ff_cold_ll}
# every PVT corner: the MOS corners at nominal R/C and the R/C corners
corners::set_ corners [concat $corners::sets(mos) $corners::sets(rc)]
corners::set_ full    [concat $corners::sets(corners) mc]
# make test: typical, the two MOS extremes, the two MOS x R/C corners that
# the blocks' full runs found worst (each block's manifest says why) and the
# Monte Carlo.  spec/corners.tcl is the specification these sets are held to.
corners::set_ short   {tt ss_hot ff_cold ss_cold_hh hh_hot_lv mc}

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
# the R/C corner of a corner: nom, or hh, ll, hl, lh (a MOS x R/C pair)
proc corners::rc {name} {
  variable c
  if {![info exists c($name)]} { util::die "unknown corner '$name' (corners: [lsort [array names c]])" }
  expr {[dict exists $c($name) rc] ? [dict get $c($name) rc] : "nom"}
}
proc corners::pvt {list} { lmap x $list { expr {$x eq "mc" ? [continue] : $x} } }
proc corners::has_mc {list} { expr {"mc" in $list} }

# The .lib line of a corner's models: a section of a library composed under
# build/corners/ from the kit's own section text, its .include lines pointing
# at the kit's files where they lie.  Nominal R/C: the kit's section <mos> as
# it stands.  Another R/C corner: a section <mos>_<rc>, the res/cap parameter
# and rescap files swapped for the R/C corner's.  (ngspice reads every
# section's files when a deck names one section of the kit's combined
# library: about 4.5 s per run, against 0.4 s for the one section alone,
# with the same models.)
proc corners::lib_line {name} {
  set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined]
  set lib [get $name lib]
  variable c
  set rc [expr {[dict exists $c($name) rc] ? [dict get $c($name) rc] : "nom"}]
  set f [compose $kit $lib $rc]
  return ".lib $f [expr {$rc eq "nom" ? $lib : "${lib}_$rc"}]"
}
proc corners::compose {kit mos rc} {
  set nom [expr {$rc eq "nom"}]
  set sec [expr {$nom ? $mos : "${mos}_$rc"}]
  set out [file join $::ROOT build corners sky130_$sec.lib.spice]
  set txt [util::slurp [file join $kit sky130.lib.spice]]
  if {![regexp "(?w)^\.lib $mos\n(.*?)^\.endl $mos" $txt -> body]} { util::die "the kit's combined library has no section '$mos'" }
  array set word {h high l low n nom o nom}
  set r $word([string index $rc 0]); set k $word([string index $rc 1])
  set n 0
  set lines {}
  foreach l [split $body \n] {
    if {!$nom} {
      if {[regsub {parameters_res_nom\.spice} $l "parameters_res_$r.spice" l]} { incr n }
      if {[regsub {parameters_cap_nom\.spice} $l "parameters_cap_$k.spice" l]} { incr n }
      if {[regsub {rescap/res_typical__cap_typical} $l "rescap/res_${r}__cap_$k" l]} { incr n }
    }
    if {[regexp {^\.include\s+(\S+)} $l -> inc]} { set l ".include [file join $kit $inc]" }
    lappend lines $l
  }
  if {!$nom && $n != 4} { util::die "corner composition: the kit's section '$mos' has another shape ($n of 4 res/cap lines found)" }
  # a file left by an earlier run is used only if it is what this run
  # composes; otherwise written whole, then renamed (parallel jobs may
  # compose the same file)
  set what [expr {$nom ? "as it stands" : "with resistors $r, capacitors $k"}]
  set t "* composed by tcl/corners.tcl: the kit's section '$mos' $what\n.lib $sec\n[join $lines \n]\n.endl $sec\n"
  if {[file exists $out] && [util::slurp $out] eq $t} { return $out }
  set tmp $out.[pid]
  util::spit $tmp $t
  file rename -force $tmp $out
  return $out
}
