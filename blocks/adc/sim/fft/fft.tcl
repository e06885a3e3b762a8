# fft.tcl -- bench fft: SNDR, SFDR and ENOB from a coherent sine at 4 kS/s,
# with the comparator's noise on and off.
#   held input: A sin(2 pi M m / N), m = 0 .. N-1, one level per conversion
#   (N = 256 short, 4096 full; M = 13 or 211, odd and prime to N, so that
#   every sample falls on another phase), A = 0.78 V (-0.22 dB of the 0.8 V
#   range), in chunks of 512 conversions.  The sampler holds each level, so
#   the conversions see what a sampled sine gives them.
#   SNDR: the sine's bin against every other bin but DC; ENOB referred to
#   full scale: (SNDR + 20 log(0.8/A) - 1.76) / 6.02.
# Second method: the same samples through the transition levels of bench
# static's nominal pair (the same decks) in Tcl, plus, with the noise on, the
# comparator's noise referred to the input (vnc / k, k the sampler's gain)
# added to the quantisation noise: the predicted SNDR and ENOB.
# Usage: tclsh fft.tcl [short|full] [beh]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start fft $argv
set view [bench::view]
set here [bench::here]
set vnc [bench::param vnc]
source [file join $here .. common transfer.tcl]

set n [bench::pick 256 4096]
set M [bench::pick 13 211]
set A 0.78
set chunk 512
set pi [expr {acos(-1)}]
set samples {}
for {set m 0} {$m < $n} {incr m} { lappend samples [expr {$A*sin(2*$pi*$M*$m/double($n))}] }

# the conversions, noise off and on (one transient-noise seed per chunk)
set jobs [list [ramp_job ramp_nominal {} $vr1] [ramp_job ramp2_nominal {} $vr2]]
foreach mode {off on} {
  for {set q 0} {$q*$chunk < $n} {incr q} {
    set j [held_job ${mode}_$q [lrange $samples [expr {$q*$chunk}] [expr {($q + 1)*$chunk - 1}]] \
        [dict create ncmp [expr {$mode eq "on" ? 1 : 0}]]]
    if {$mode eq "on"} { dict set j pidseed [expr {$q + 1}] }
    lappend jobs $j
  }
}
bench::run $jobs

# radix-2 FFT of a real sequence (length a power of 2): the power per bin 0 .. n/2
proc power_spectrum {x} {
  set n [llength $x]
  set bits [expr {int(round(log($n)/log(2)))}]
  set re [lrepeat $n 0.0]; set im [lrepeat $n 0.0]
  for {set i 0} {$i < $n} {incr i} {
    set r 0
    for {set b 0} {$b < $bits} {incr b} { if {$i & (1 << $b)} { set r [expr {$r | (1 << ($bits - 1 - $b))}] } }
    lset re $r [lindex $x $i]
  }
  set pi [expr {acos(-1)}]
  for {set len 2} {$len <= $n} {set len [expr {2*$len}]} {
    set h [expr {$len/2}]
    for {set k 0} {$k < $h} {incr k} {
      set wr [expr {cos(-2*$pi*$k/$len)}]; set wi [expr {sin(-2*$pi*$k/$len)}]
      for {set s $k} {$s < $n} {incr s $len} {
        set t [expr {$s + $h}]
        set ar [lindex $re $s]; set ai [lindex $im $s]
        set br [lindex $re $t]; set bi [lindex $im $t]
        set xr [expr {$br*$wr - $bi*$wi}]; set xi [expr {$br*$wi + $bi*$wr}]
        lset re $s [expr {$ar + $xr}]; lset im $s [expr {$ai + $xi}]
        lset re $t [expr {$ar - $xr}]; lset im $t [expr {$ai - $xi}]
      }
    }
  }
  set p {}
  for {set i 0} {$i <= $n/2} {incr i} { lappend p [expr {[lindex $re $i]**2 + [lindex $im $i]**2}] }
  return $p
}
# SNDR, SFDR (dB) of a code sequence with the sine in bin M
proc sndr {codes M} {
  set p [power_spectrum $codes]
  set sig [lindex $p $M]
  set rest 0.0; set spur 0.0
  for {set i 1} {$i < [llength $p]} {incr i} {
    if {$i == $M} continue
    set rest [expr {$rest + [lindex $p $i]}]
    set spur [expr {max($spur, [lindex $p $i])}]
  }
  list [expr {10*log10($sig/$rest)}] [expr {10*log10($sig/$spur)}]
}
proc enob {s} { global A vfs; expr {($s + 20*log10($vfs/2/$A) - 1.76)/6.02} }

set l [levels nominal {}]
if {$l eq ""} { bench::die "fft: the transition levels did not come out" }
lassign $l lv0 - - k
set pred [lmap v $samples {predict $lv0 $v}]
lassign [sndr $pred $M] sp fp
set res [dict create]
foreach mode {off on} {
  set codes {}
  foreach j $jobs {
    if {![string match ${mode}_* [dict get $j name]]} continue
    set c [held_codes $j]
    if {![llength $c]} { bench::die "fft: [dict get $j name] did not run" }
    lappend codes {*}$c
  }
  lassign [sndr $codes $M] s f
  bench::result sndr_$mode $corner $s dB
  bench::result sfdr_$mode $corner $f dB
  bench::result enob_$mode $corner [enob $s] bit
  dict set res $mode $s
}
# the predictions: the transition levels' own quantisation, and with the
# comparator's noise its power in LSB^2 added to the rest of the spectrum
set nsig [lindex [power_spectrum $pred] $M]
set pq [expr {$nsig/10**($sp/10.0)}]
# white noise of variance s^2 (codes^2) puts n^2 s^2 / 2 into bins 1 .. n/2
set sn [expr {$vnc/$k/$lsb}]
set sp_on [expr {10*log10($nsig/($pq + $n*$n*$sn*$sn/2.0))}]
bench::result enob_pred_off $corner [enob $sp] bit
bench::result enob_pred_on $corner [enob $sp_on] bit
bench::result enob_dev_off $corner [expr {[enob [dict get $res off]] - [enob $sp]}] bit
bench::result enob_dev_on $corner [expr {[enob [dict get $res on]] - [enob $sp_on]}] bit
bench::result sfdr_pred $corner $fp dB
bench::finish
