# density.tcl -- bench density: DNL and INL a second way, from code density.
# A slow full-range ramp at the input: M held levels evenly spaced by delta
# over -0.82 .. +0.82 V (4096 short, 16384 full), one per conversion, in
# chunks of 1024 conversions.  The count of code c is its width over delta
# (within one count), so the transition into code c is the start plus delta
# times the number of levels below it (within delta / 2).  Its DNL and INL,
# through the same figures as the transition levels of bench static (the
# nominal pair of runs of kind 1, shared with that bench), must agree with
# those within the histogram's band: delta over the LSB (one count).
# Usage: tclsh density.tcl [short|full] [beh]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start density $argv
set view [bench::view]
set here [bench::here]
foreach k {fclk fs ttrk npre nbits vfs csmp cpar vcc tdc vos kcm1 kcm2} { set $k [bench::param $k] }
set T [expr {1.0/$fclk}]
set N [expr {1 << int(round($nbits))}]
set lsb [expr {$vfs/$N}]
set vcm 0.95
set corner tt
source [file join $here .. common transfer.tcl]

set M [bench::pick 4096 16384]
set chunk 1024
set v0 -0.82; set v1 0.82
set delta [expr {($v1 - $v0)/$M}]
# the transition levels (bench static's nominal pair, the same decks)
set jobs [list [ramp_job ramp_nominal {} $vr1] [ramp_job ramp2_nominal {} $vr2]]
# the histogram's chunks: level m (0 .. M-1) = v0 + (m + 1/2) delta; chunk
# q converts levels q chunk .. (q + 1) chunk - 1, one per period
for {set q 0} {$q < $M/$chunk} {incr q} {
  set pwl {}
  for {set i 0} {$i < $chunk} {incr i} {
    set v [format %.9g [expr {$v0 + ($q*$chunk + $i + 0.5)*$delta}]]
    if {$i == 0} { lappend pwl 0 $v } else {
      lappend pwl [format %.9g [expr {($i + 0.5)/$fs}]] [lindex $pwl end] [format %.9g [expr {($i + 0.5)/$fs + 1e-9}]] $v
    }
  }
  lappend jobs [dict create name hist_$q tb tb_adc view $view corner tt ctl [file join $here .. common codes.ctl.spice] \
      params [dict create vcm $vcm] pre [list "Vd vd 0 pwl([join $pwl { }])"] \
      vars [dict create tperiod [expr {1.0/$fs}] tstop [expr {($chunk + 1.0)/$fs}] tmax 2u]]
}
bench::run $jobs

set l [levels nominal {}]
if {$l eq ""} { bench::die "density: the transition levels did not come out" }
lassign $l lv0
set fs0 [figures $lv0]
# the codes: row i + 1 of chunk q holds the code of level q chunk + i
set h [lrepeat $N 0]
set n 0
for {set q 0} {$q < $M/$chunk} {incr q} {
  set f [file join [bench::dir] hist_$q codes.txt]
  if {![file exists $f]} { bench::die "density: chunk $q did not run" }
  lassign [bench::read_wrdata $f] codes
  for {set i 0} {$i < $chunk} {incr i} {
    set c [expr {int(round([lindex $codes [expr {$i + 2}]]))}]
    if {$c < 0 || $c >= $N} continue
    lset h $c [expr {[lindex $h $c] + 1}]
    incr n
  }
}
# transition into code c: v0 + delta x (levels below c)
set lvh {}
set cum [lindex $h 0]
for {set c 1} {$c < $N} {incr c} {
  lappend lvh [expr {$v0 + $cum*$delta}]
  set cum [expr {$cum + [lindex $h $c]}]
}
set fh [figures $lvh]
set w [dict get $fs0 lsb_ep]
set band [expr {$delta/$w}]
set ddnl 0.0; set dinl 0.0
foreach a [dict get $fh dnl] b [dict get $fs0 dnl] { set ddnl [expr {max($ddnl, abs($a - $b))}] }
foreach a [dict get $fh inl] b [dict get $fs0 inl] { set dinl [expr {max($dinl, abs($a - $b))}] }
bench::result hist_n $corner $n 1
bench::result hist_per_code $corner [expr {$w/$delta}] 1
bench::result hist_band $corner $band LSB
foreach k {dnl_max dnl_min inl_ep inl_bf missing} u {LSB LSB LSB LSB 1} {
  bench::result hist_$k $corner [dict get $fh $k] $u
}
bench::result hist_dnl_dev $corner $ddnl LSB
bench::result hist_inl_dev $corner $dinl LSB
bench::finish
