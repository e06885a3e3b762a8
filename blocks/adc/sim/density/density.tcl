# density.tcl -- bench density: DNL and INL a second way, from code density.
# A slow ramp at the input: held levels evenly spaced by delta, 16 per code,
# one per conversion, in chunks of 1024 conversions: over a window of 32
# codes at mid-scale in the short form (512 conversions), over every code in
# the full form (16352).  The count of code c is its width over delta
# (within one count), so the transition into code c is the start plus delta
# times the number of levels below it (within delta / 2).  Its DNL and INL,
# through the same figures as the transition levels of bench static (the
# nominal pair of runs of kind 1, shared with that bench), must agree with
# those within the histogram's band: delta over the LSB (one count), plus
# the bench's time resolution at the decision (2 ns, 0.01 LSB).
# Usage: tclsh density.tcl [short|full] [beh]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start density $argv
set view [bench::view]
set here [bench::here]
source [file join $here .. common transfer.tcl]

# short: a window of 32 codes at mid-scale, 16 levels per code (512
# conversions); full: every code, 16 per code (16352)
set window [bench::pick {496 527} {1 1022}]
lassign $window clo chi
set M [expr {16*($chi - $clo + 1)}]
set chunk 1024
# the transition levels (bench static's nominal pair, the same decks) first:
# they place the window
bench::run [list [ramp_job ramp_nominal {} $vr1] [ramp_job ramp2_nominal {} $vr2]]
set l [levels nominal {}]
if {$l eq ""} { bench::die "density: the transition levels did not come out" }
lassign $l lv0
set fs0 [figures $lv0]
set w [dict get $fs0 lsb_ep]
# levels from 2 LSB below the window's first transition to 2 LSB above its last
set v0 [expr {[lindex $lv0 [expr {$clo - 1}]] - 2*$w}]
set v1 [expr {[lindex $lv0 [expr {min($chi, $N - 2)}]] + 2*$w}]
set delta [expr {($v1 - $v0)/$M}]
# chunk q converts levels q chunk .. (q + 1) chunk - 1, one per period;
# level m = v0 + (m + 1/2) delta
set jobs {}
for {set q 0} {$q*$chunk < $M} {incr q} {
  set lv {}
  for {set m [expr {$q*$chunk}]} {$m < min(($q + 1)*$chunk, $M)} {incr m} { lappend lv [expr {$v0 + ($m + 0.5)*$delta}] }
  lappend jobs [held_job hist_$q $lv {}]
}
bench::run $jobs
# the histogram
set h [lrepeat $N 0]
set ntot 0
foreach j $jobs {
  set codes [held_codes $j]
  if {![llength $codes]} { bench::die "density: [dict get $j name] did not run" }
  foreach c $codes {
    if {$c < 0 || $c >= $N} continue
    lset h $c [expr {[lindex $h $c] + 1}]
    incr ntot
  }
}
# transition into code c (clo .. chi + 1): v0 + delta x (levels below c);
# code c's width: delta x its count
set below 0
for {set c 0} {$c < $clo} {incr c} { incr below [lindex $h $c] }
set tdev 0.0; set wdev 0.0
set th {}
for {set c $clo} {$c <= $chi + 1 && $c < $N} {incr c} {
  set t [expr {$v0 + $below*$delta}]
  lappend th $t
  set tdev [expr {max($tdev, abs($t - [lindex $lv0 [expr {$c - 1}]])/$w)}]
  if {$c <= $chi} {
    set wh [expr {[lindex $h $c]*$delta}]
    set ws [expr {[lindex $lv0 $c] - [lindex $lv0 [expr {$c - 1}]]}]
    set wdev [expr {max($wdev, abs($wh - $ws)/$w)}]
  }
  incr below [lindex $h $c]
}
# one count (delta / LSB), plus the 1 ns by which the bench's time points
# precede the instant at which a decision must reach the register (tb_adc,
# design note B.1), at both ends of a code: 2 x 1 ns x fclk
set band [expr {$delta/$w + 2*1e-9*$fclk}]
bench::result hist_n $corner $ntot 1
bench::result hist_codes $corner [expr {$chi - $clo + 1}] 1
bench::result hist_per_code $corner [expr {$w/$delta}] 1
bench::result hist_band $corner $band LSB
# DNL from the counts against DNL from the transition levels (the widths),
# and the transitions themselves (INL): within one count
bench::result hist_dnl_dev $corner $wdev LSB
bench::result hist_inl_dev $corner $tdev LSB
if {$clo == 1 && $chi >= $N - 2} {
  set fh [figures [lrange [concat [lrepeat 0 {}] $th] 0 end-0]]
  foreach k {dnl_max dnl_min inl_ep inl_bf missing} u {LSB LSB LSB LSB 1} {
    bench::result hist_$k $corner [dict get $fh $k] $u
  }
} else {
  set mn 1e9; set mx -1e9
  for {set c $clo} {$c <= $chi} {incr c} {
    set d [expr {[lindex $h $c]*$delta/$w - 1}]
    set mn [expr {min($mn, $d)}]; set mx [expr {max($mx, $d)}]
  }
  bench::result hist_dnl_max $corner $mx LSB
  bench::result hist_dnl_min $corner $mn LSB
}
bench::finish
