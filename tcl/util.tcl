# util.tcl -- the engine's one file reader and writer, its one error exit and
# its one writer of verdict lines (PASS ... / FAIL ... into a log that
# tcl/summary.tcl counts).  Sourced by every engine script.
if {![info exists ::ROOT]} { set ::ROOT [file normalize [file join [file dirname [info script]] ..]] }
namespace eval util {}
proc util::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc util::spit {f t} {
  file mkdir [file dirname $f]
  set h [open $f w]; puts -nonewline $h $t; close $h
}
proc util::append_to {f t} {
  file mkdir [file dirname $f]
  set h [open $f a]; puts $h $t; close $h
}
proc util::die {msg {code 2}} { puts stderr "ERROR: $msg"; exit $code }
# One verdict: appends 'PASS text' or 'FAIL text' to the log (if any) and
# returns the line.
proc util::verdict {log ok text} {
  set l "[expr {$ok ? "PASS" : "FAIL"}] $text"
  if {$log ne ""} { append_to $log $l }
  return $l
}
# The test log every verdict of a run goes to.
proc util::testlog {} { file join $::ROOT build tests log.txt }
# Seconds, for stage and job timing.
proc util::now {} { expr {[clock milliseconds]/1000.0} }
proc util::hms {s} {
  if {![string is double -strict $s] || $s < 0} { return "?" }
  set s [expr {round($s)}]
  if {$s >= 3600} { return [format "%dh%02dm%02ds" [expr {$s/3600}] [expr {$s%3600/60}] [expr {$s%60}]] }
  if {$s >= 60} { return [format "%dm%02ds" [expr {$s/60}] [expr {$s%60}]] }
  return "${s}s"
}
# A path below the project's root, relative to it (others as they are).
proc util::relpath {f} {
  set r $::ROOT/
  expr {[string first $r $f] == 0 ? [string range $f [string length $r] end] : $f}
}
