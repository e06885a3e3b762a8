# results.tcl -- the engine's one reader and writer of measured figures:
# TSV files <results dir>/<bench>.tsv with the columns bench figure corner
# value unit, one per bench run.
#   results::write FILE BENCH ROWS       ROWS: {figure corner value unit} ...
#   results::read DIR ?PREFIX?           -> dict "bench|figure|corner" -> {value unit}
#   results::load DIR ?TAG?              into res(), for get/tags (datasheets)
if {[info commands util::slurp] eq ""} { source [file join [file dirname [info script]] util.tcl] }
namespace eval results { variable res; array set res {} }
proc results::write {f bench rows} {
  set t "bench\tfigure\tcorner\tvalue\tunit\n"
  foreach r $rows {
    lassign $r fig corner v u
    append t [join [list $bench $fig $corner $v $u] \t] \n
  }
  util::spit $f $t
}
proc results::read {dir {prefix ""}} {
  set d [dict create]
  foreach f [lsort [glob -nocomplain -directory $dir *.tsv]] {
    foreach l [lrange [split [util::slurp $f] \n] 1 end] {
      if {[string trim $l] eq ""} continue
      lassign [split $l \t] b fig c v u
      dict set d "$prefix$b|$fig|$c" [list $v $u]
    }
  }
  return $d
}
# load DIR: the figures of one results folder; TAG names them tag:<bench>
proc results::load {dir {tag ""}} {
  variable res
  dict for {k vu} [read $dir [expr {$tag eq "" ? "" : "$tag:"}]] { set res($k) [lindex $vu 0] }
}
proc results::get {bench fig {corner tt}} {
  variable res
  if {![info exists res($bench|$fig|$corner)]} { error "no measured figure $bench/$fig at $corner: run the bench first" }
  return $res($bench|$fig|$corner)
}
# the sweep tags of a figure, in numeric order of their value
proc results::tags {bench fig {corner tt}} {
  variable res
  set tags {}
  foreach k [array names res "$bench|$fig\\\[*\\\]|$corner"] {
    regexp {\[(.*)\]} $k -> t; lappend tags $t
  }
  return [lsort -command {apply {{a b} {
    regexp {[-0-9.eE+]+} $a x; regexp {[-0-9.eE+]+} $b y; expr {$x < $y ? -1 : ($x > $y)}}}} $tags]
}
