# static.tcl -- bench static: the ADC's static transfer (design note A.9, part B).
#  1. transition levels: one conversion with the input above the range, so
#     that the counter runs through every code.  The comparator decides when
#     its input difference v(cp,cn) plus its offset crosses zero; v(cp,cn) =
#     k (ramp - v_in) + e for any held input (k = C_s / (C_s + C_par), e the
#     sampler's own share), so the input that makes the comparator decide at
#     time t is  v_in(t) = v_r + (v(cp,cn)(t) + v_os(t)) / k  with v_r this
#     run's input.  The code is the count at the first falling clock edge
#     after the decision; the counter counts the rising edges that follow
#     the falling edge t_E at which the pre-run ends.  So the transition into
#     code j (the lowest input that gives j) is v_in at t_E + (j - 1)/fclk
#     minus the comparator's delay: the counter's edges over one conversion,
#     corrected for the comparator's offset and delay.
#     From them: DNL, INL (end-point and best-fit), missing codes, offset,
#     gain error.
#  2. direct conversions of input levels spread over the range (8 short, 64
#     full), none within 0.1 LSB of a transition: each must land on the code
#     the transition levels predict.
#  3. the parameters that must show (design note A.9), each a conversion of
#     kind 1 with one parameter changed: a ramp bow as INL, an offset that
#     moves with the comparator's common mode as INL, a delay as offset, a
#     mis-sized ramp capacitor as gain error; each against its hand value.
# Usage: tclsh static.tcl [short|full] [beh]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start static $argv
set view [bench::view]
set here [bench::here]
set ndir [bench::pick 8 64]
source [file join $here .. common transfer.tcl]

# ---- 1. transition levels ------------------------------------------------------------
# the parameter runs (item 3): name, parameters, what they must show
set pruns [list \
    nominal {} \
    bow [dict create bow 0.005] \
    cm [dict create kcm2 2 rmis 0.1] \
    delay [dict create tdc [expr {2*$tdc}]] \
    cr [dict create crk 1.05]]
set jobs {}
# two inputs above the range (vr1, vr2: transfer.tcl) for each
foreach {n p} $pruns { lappend jobs [ramp_job ramp_$n $p $vr1] [ramp_job ramp2_$n $p $vr2] }
bench::run $jobs

set res [dict create]
foreach {n p} $pruns {
  set l [levels $n $p]
  if {$l eq ""} { puts "   static: run ramp_$n gave no transition levels"; continue }
  lassign $l lv hi tE kk
  dict set res $n [figures $lv]
  dict set res $n k $kk
  dict set res $n levels $lv
  if {$n eq "nominal"} {
    bench::result sampler_gain $corner $kk 1
    set lv0 $lv
  }
}
if {![dict exists $res nominal]} { bench::die "static: the nominal conversion gave no transition levels" }
set f0 [dict get $res nominal]
foreach k {dnl_max dnl_min inl_ep inl_bf offset gain_err} u {LSB LSB LSB LSB LSB %} {
  bench::result $k $corner [dict get $f0 $k] $u
}
bench::result missing $corner [dict get $f0 missing] 1
# the input range the codes cover: the first and the last transition
bench::result range_lo $corner [lindex [dict get $f0 levels] 0] V
bench::result range_hi $corner [lindex [dict get $f0 levels] end] V
bench::result resolution $corner [expr {log(1 + [llength [dict get $f0 levels]])/log(2)}] bit
# the transfer for the datasheet: DNL and INL per code
set fh [open [file join [bench::dir] transfer.tsv] w]
puts $fh "code\ttransition_V\tdnl_LSB\tinl_LSB"
set j 1
foreach v [dict get $f0 levels] d [concat [dict get $f0 dnl] {{}}] i [dict get $f0 inl] {
  puts $fh "$j\t$v\t$d\t$i"; incr j
}
close $fh

# ---- 3. the parameters that must show, against their hand values ---------------------
set hand [dict create]
if {[dict exists $res bow]} {
  # INL = b x N / 8 at mid-scale, end-point (design note A.3); the bow's run
  # against the nominal, so that only the bow's share remains
  set m [expr {[dict get $res bow inl_ep_mid] - [dict get $f0 inl_ep_mid]}]
  # (the bow runs over the whole travel, npre + N clocks; the transitions
  # span N - 2 LSB of it: b / 8 x (N - 2) x N / (N + npre))
  set pred [expr {0.005*($N - 2)/8.0*$N/double($N + $npre)}]
  bench::result bow_inl $corner $m LSB
  bench::result bow_inl_pred $corner $pred LSB
  bench::result bow_inl_ratio $corner [expr {$m/$pred}] 1
}
if {[dict exists $res delay]} {
  # a delay td more shifts every transition down by td / T LSB
  set d [expr {[dict get $res delay offset] - [dict get $f0 offset]}]
  set pred [expr {-$tdc/$T}]
  bench::result delay_offset $corner $d LSB
  bench::result delay_offset_pred $corner $pred LSB
  bench::result delay_offset_ratio $corner [expr {$d/$pred}] 1
}
if {[dict exists $res cr]} {
  # C_r x (1 + e): the slope falls by 1/(1 + e), the codes per volt rise by (1 + e)
  set g [expr {[dict get $res cr gain_err] - [dict get $f0 gain_err]}]
  set pred 5.0
  bench::result cr_gain $corner $g %
  bench::result cr_gain_pred $corner $pred %
  bench::result cr_gain_ratio $corner [expr {$g/$pred}] 1
}
if {[dict exists $res cm]} {
  # an offset k2 c^2 in the comparator's common mode c, which the ramps'
  # slope mismatch m moves linearly over the conversion, c = c0 + (c1 - c0) x:
  # its curvature k2 (c1 - c0)^2 x^2 is INL, -k2 (c1 - c0)^2 / 4 at mid-scale
  # (end-point), over k (design note A.5); c0, c1 from the run itself
  set f [file join [bench::dir] ramp_cm ramp.txt]
  set ts {}; set cms {}
  foreach l [split [bench::slurp $f] \n] { if {[llength $l] == 7} { lappend ts [lindex $l 0]; lappend cms [lindex $l 2] } }
  lassign [levels cm [dict create kcm2 2 rmis 0.1]] lv - tE k
  set x0 [expr {int(round(($tE - $tdc - [lindex $ts 0])/($T/4)))}]
  set c0 [lindex $cms $x0]; set c1 [lindex $cms [expr {$x0 + 4*($N - 2)}]]
  set pred [expr {-2.0*($c1 - $c0)**2/4/$k/$lsb}]
  set m [expr {[dict get $res cm inl_ep_mid] - [dict get $f0 inl_ep_mid]}]
  bench::result cm_inl $corner $m LSB
  bench::result cm_inl_pred $corner $pred LSB
  bench::result cm_inl_ratio $corner [expr {$m/$pred}] 1
}

# ---- 2. direct conversions ---------------------------------------------------------------
# levels spread over the range, each moved off any transition by at least 0.1 LSB
set levels {}
for {set i 0} {$i < $ndir} {incr i} {
  set v [expr {-0.79 + 1.58*($i + 0.37)/$ndir}]
  foreach t $lv0 {
    if {abs($v - $t) < 0.1*$lsb} { set v [expr {$t + 0.3*$lsb}] }
  }
  lappend levels $v
}
bench::run [list [set dj [held_job direct $levels {}]]]
set off 0; set n 0; set worst 0
set codes [held_codes $dj]
foreach v $levels c $codes {
  if {$c eq ""} break
  set p [predict $lv0 $v]
  incr n
  if {$c != $p} { incr off; set worst [expr {max($worst, abs($c - $p))}] }
  lappend dlog "$v $p $c"
}
if {[info exists dlog]} { bench::spit [file join [bench::dir] direct.txt] [join $dlog \n]\n }
bench::result direct_n $corner $n 1
bench::result direct_off $corner $off 1
bench::result direct_worst $corner $worst code
bench::finish
