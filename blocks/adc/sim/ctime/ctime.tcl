# ctime.tcl -- bench ctime: the conversion time, sampling included, against
# the period 1/fs, and the conversion rate.  One conversion with the input
# above the range (the counter runs to 1023, the longest conversion) and one
# at +0.79 V: the time from the start of track (soc rising, 1/fs - ttrk) to
# the register's update.  Second method: the clock count by hand, track +
# the pre-run's start on the clock + npre + 1023 counts + the falling edge
# that takes the code (design note A.4).
# Usage: tclsh ctime.tcl [short|full] [beh]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start ctime $argv
set view [bench::view]
set here [bench::here]
source [file join $here .. common transfer.tcl]
# the measured conversion is the second (track ending at 2/fs); the first
# converts -0.79 V, so that the register's update shows as a change of code
proc two {v} { global fs; format "pwl(0 -0.79 %.9g -0.79 %.9g %s)" [expr {1.5/$fs}] [expr {1.5/$fs + 1e-9}] $v }
bench::run [list [ramp_job ctime_max {} [two 0.9] 3] [ramp_job ctime_079 {} [two 0.79] 3]]
# the first change of the code after the start of the second track
proc update_time {job} {
  global fs ttrk
  set r [rampdata $job]
  if {$r eq ""} { return nan }
  set t [dict get $r t]
  set f [file join [bench::dir] $job ramp.txt]
  set codes {}
  foreach l [split [bench::slurp $f] \n] { if {[llength $l] == 7} { lappend codes [lindex $l 6] } }
  set t0 [expr {2.0/$fs - $ttrk}]
  set prev ""
  foreach tt $t c $codes {
    if {$tt < $t0} { set prev $c; continue }
    if {$prev ne "" && abs($c - $prev) > 0.5} { return [list [expr {$tt - $t0}] $c] }
    set prev $c
  }
  return nan
}
lassign [update_time ctime_max] tmax cmax
lassign [update_time ctime_079] t079 c079
bench::result ctime_max $corner [expr {$tmax*1e6}] us
bench::result ctime_079 $corner [expr {$t079*1e6}] us
bench::result ctime_code $corner $cmax 1
bench::result ctime_079_code $corner $c079 1
# by hand: track, the pre-run's first counted edge after the end of track
# (the first rising edge, half a clock on average), npre + 1023 counts, the
# falling edge that takes 1023
set hand [expr {$ttrk + $T/2 + ($npre + $N - 1)*$T + $T/2}]
bench::result ctime_hand $corner [expr {$hand*1e6}] us
bench::result ctime_dev $corner [expr {($tmax - $hand)*1e6}] us
bench::result rate $corner [expr {$tmax <= 1.0/$fs ? $fs : 1.0/$tmax}] S/s
bench::finish
