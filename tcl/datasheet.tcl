# datasheet.tcl -- write each block's datasheets (blocks/<block>/docs/) from
# this commit's runs: build/<block>/<view>/results/*.tsv (the figures),
# build/<block>/tables/<spec>_<view>.md and .tsv (the checker's tables: its
# Markdown and the same lines machine-readable) and plots drawn here with
# gnuplot into blocks/<block>/docs/img/.  Every number in a datasheet is read
# from those files; none is typed in, and every limit is the checker's own
# evaluated text.
#   tclsh tcl/datasheet.tcl ?-out DIR? ?BLOCK ...?
# -out DIR: write the datasheets and their pictures under DIR/<block>/
# instead of blocks/<block>/docs/ (a look at a partial run without touching
# the committed ones).
# A block's generators are its docs/src/datasheet_*.tcl; they see: docs, img,
# ::BLD (build/<block>), ::BDIR (blocks/<block>), results::get (figures of the
# beh and sch views by bench name, of the extracted view as pex:<bench>),
# table_md SPEC VIEW, the checker's lines (sheet::worst, sheet::limit,
# sheet::required, sheet::line, sheet::largest below), stamp, g FMT VALUE,
# P NAME (a design constant of params.spice), plot::gp / plot::data.
# Sourced by another script (a test), this file defines its procedures and
# writes nothing.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
source [file join $::ROOT tcl stats.tcl]
source [file join $::ROOT tcl plot.tcl]
source [file join $::ROOT tcl results.tcl]
source [file join $::ROOT tcl manifest.tcl]
source [file join $::ROOT tcl params.tcl]
source [file join $::ROOT tcl spec.tcl]
# a design constant of the block (params.spice), formatted
proc P {name {fmt %.4g}} { format $fmt [params::get $name] }
proc table_md {spec view} {
  set f [file join $::BLD tables ${spec}_$view.md]
  if {![file exists $f]} { error "no checker table $f: run the checker over the full set first (make, or make -C blocks/$::BLOCK check)" }
  # drop the table's own heading line
  return [join [lrange [split [string trim [util::slurp $f]] \n] 1 end] \n]
}
# ---- the checker's lines --------------------------------------------------------------
# The checker writes, beside each table's Markdown, build/<block>/tables/
# <spec>_<view>.tsv with one line per table line: table figure parameter
# corner required limit lo hi measured unit status (figure with its sweep tag;
# limit the text it printed; lo and hi the evaluated limits or 'none').  A
# figure is named as the results name it: F, or F[tag] for one sweep point;
# F alone also takes every point of a sweep row.
namespace eval sheet { variable cache; array set cache {} }
proc sheet::lines {spec view} {
  variable cache
  set f [file join $::BLD tables [file rootname $spec]_$view.tsv]
  if {![info exists cache($f)]} {
    if {![file exists $f]} { error "no checker table $f: run the checker first (make, or make -C blocks/$::BLOCK check)" }
    set ls [split [string trimright [util::slurp $f] \n] \n]
    set head [split [lindex $ls 0] \t]
    set cache($f) [lmap l [lrange $ls 1 end] {
      set d [dict create]
      foreach k $head x [split $l \t] { dict set d $k $x }
      set d
    }]
  }
  return $cache($f)
}
# the lines of a figure (every corner, every row that holds it)
proc sheet::of {spec view fig} {
  set r {}
  foreach d [lines $spec $view] {
    set f [dict get $d figure]
    if {$f eq $fig || ([string first {[} $fig] < 0 && [string match "$fig\\\[*\\\]" $f])} { lappend r $d }
  }
  if {![llength $r]} { error "no line of $fig in the checker's table [file rootname $spec]_$view" }
  return $r
}
proc sheet::finite {v} { expr {[string is double -strict $v] && $v == $v && abs($v) < Inf} }
# the margin of a line to the nearer bound of its own evaluated limits: below
# zero past it; -Inf when the measured value or a limit is not a number
proc sheet::margin {d} {
  set v [dict get $d measured]; set lo [dict get $d lo]; set hi [dict get $d hi]
  if {![finite $v]} { return -Inf }
  set m Inf
  foreach {l sign} [list $lo 1 $hi -1] {
    if {$l eq "none"} continue
    if {![finite $l]} { return -Inf }
    set m [expr {min($m, $sign*($v - $l))}]
  }
  return $m
}
# the line of FIG nearest its limit over the corners run: the smallest margin
# to the nearer bound of its own evaluated limits (a line whose value is not a
# number is nearest of all; a MISSING line was not run and is left out; the
# first of equal margins).  The Monte Carlo ('mc') is left out unless -mc.
# Returns {value corner limit figure}: the measured value as the checker read
# it, its corner, its limit text (with ' (at CORNER)' when the limit is not the
# same on every line; ' (at CORNER, TAG)' when the lines are several sweep
# points) and its figure with the sweep tag.  {- "" LIMIT ""} when no line was run.
proc sheet::worst {spec view fig args} {
  set mc [expr {"-mc" in $args}]
  set ls [lmap d [of $spec $view $fig] { expr {$mc || [dict get $d corner] ne "mc" ? $d : [continue]} }]
  set best ""; set bm ""
  foreach d $ls {
    if {[dict get $d status] eq "MISSING"} continue
    set m [margin $d]
    if {$best eq "" || $m < $bm} { set best $d; set bm $m }
  }
  set texts [lsort -unique [lmap d $ls { dict get $d limit }]]
  if {$best eq ""} { return [list - "" [join $texts " / "] ""] }
  set t [dict get $best limit]
  set f [dict get $best figure]
  set where [dict get $best corner]
  # several sweep points: name the point too
  if {[llength [lsort -unique [lmap d $ls { dict get $d figure }]]] > 1 && [regexp {\[(.*)\]$} $f -> tag]} { append where ", $tag" }
  if {[llength $texts] > 1} { append t " (at $where)" }
  return [list [dict get $best measured] [dict get $best corner] $t $f]
}
# the limit of FIG as the checker evaluated it: at CORNER, that line's text;
# without, the text if it is the same on every line (the Monte Carlo's too),
# else the text of the line nearest its limit with ' (at CORNER)'
proc sheet::limit {spec view fig {corner ""}} {
  if {$corner ne ""} {
    foreach d [of $spec $view $fig] { if {[dict get $d corner] eq $corner} { return [dict get $d limit] } }
    error "no line of $fig at $corner in the checker's table [file rootname $spec]_$view"
  }
  set texts [lsort -unique [lmap d [of $spec $view $fig] { dict get $d limit }]]
  if {[llength $texts] == 1} { return [lindex $texts 0] }
  set w [worst $spec $view $fig]
  if {[lindex $w 1] eq ""} { set w [worst $spec $view $fig -mc] }
  return [lindex $w 2]
}
# the requirements' figure beside the row(s) that hold FIG ('' where none)
proc sheet::required {spec view fig} {
  set r {}
  foreach d [of $spec $view $fig] {
    set x [dict get $d required]
    if {$x ne "none" && $x ni $r} { lappend r $x }
  }
  join $r " / "
}
# the checker's line of FIG at CORNER, as a dict by column
proc sheet::line {spec view fig corner} {
  foreach d [of $spec $view $fig] { if {[dict get $d corner] eq $corner} { return $d } }
  error "no line of $fig at $corner in the checker's table [file rootname $spec]_$view"
}
# a figure no table row holds (no limit to be near): the largest over the
# corners run, without the Monte Carlo; {value corner}, {- ""} if none
proc sheet::largest {bench fig} {
  set best {- ""}
  foreach k [array names results::res "$bench|[string map {\[ \\[ \] \\]} $fig]|*"] {
    set c [lindex [split $k |] end]
    set v $results::res($k)
    if {$c eq "mc" || ![finite $v]} continue
    if {[lindex $best 1] eq "" || $v > [lindex $best 0]} { set best [list $v $c] }
  }
  return $best
}

proc stamp {} {
  set rev [string trim [exec git -C $::ROOT rev-parse --short HEAD]]
  set dirty [expr {[catch {exec git -C $::ROOT diff --quiet HEAD -- tcl blocks/$::BLOCK spec}] ? " (with uncommitted changes)" : ""}]
  # make sets DATASHEET_FORM=full; a datasheet drawn from other runs says so
  if {[info exists ::env(DATASHEET_FORM)] && $::env(DATASHEET_FORM) eq "full"} {
    return "Generated by \`make\` on [clock format [clock seconds] -format %Y-%m-%d] from the runs of commit $rev$dirty (every bench in full form)."
  }
  return "Generated on [clock format [clock seconds] -format %Y-%m-%d] by \`tclsh tcl/datasheet.tcl\` from the runs of commit $rev$dirty in build/: NOT the full make; the benches ran in the form and at the corners the tables below list."

}
# a picture of one of the block's schematics (xschem/<name>.sch) drawn by xschem into docs/img/<block>_sch_<name>.png; xschem
# draws PNGs only on an X display, so it runs under xvfb-run (tcl/setup.tcl
# installs xvfb).  Returns the Markdown image line, or a line that says why
# there is no picture.
proc schematic_png {name {w 2400} {h 1300}} {
  set sch [file join $::BDIR xschem $name.sch]
  if {![file exists $sch]} { error "no schematic xschem/$name.sch in blocks/$::BLOCK" }
  set tail "${::BLOCK}_sch_[file tail $name].png"
  set png [file join $::DOCS img $tail]
  file delete $png
  catch {exec timeout 300 xvfb-run -a -s "-screen 0 1600x1000x24" xschem -q --rcfile [file join $::ROOT tcl xschemrc] \
      --command "xschem zoom_full; xschem print png $png $w $h; exit" $sch >/dev/null 2>@1}
  if {![file exists $png] || [file size $png] == 0} { return "(no picture of $name: xschem under xvfb-run drew nothing)" }
  return "!\[schematic $name\](img/$tail)"
}
proc g {fmt v} { if {[sheet::finite $v]} { format $fmt $v } else { return $v } }
proc bench_slurp {f} { util::slurp $f }

if {[file normalize [info script]] ne [file normalize $::argv0]} return

set bad 0
set outdir ""
if {[lindex $argv 0] eq "-out"} { set outdir [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end] }
set blocks [expr {[llength $argv] ? $argv : [manifest::blocks]}]
foreach ::BLOCK $blocks {
  manifest::load $::BLOCK
  set ::BLD [file join $::ROOT build $::BLOCK]
  set ::BDIR [manifest::dir $::BLOCK]
  params::load [manifest::params_file]
  array unset results::res
  results::load [file join $::BLD beh results]
  results::load [file join $::BLD sch results]
  results::load [file join $::BLD pex results] pex
  set docs [expr {$outdir ne "" ? [file join $outdir $::BLOCK] : [file join $::BDIR docs]}]
  set img [file join $docs img]
  set ::DOCS $docs
  file mkdir $img
  foreach ds [lsort [glob -nocomplain [file join $::BDIR docs src datasheet_*.tcl]]] {
    puts "datasheet: $::BLOCK/[file tail $ds]"
    if {[catch {source $ds} err]} { puts stderr "ERROR: $::BLOCK/[file tail $ds]: $err"; set bad 1 }
  }
}
exit $bad
