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
foreach k {fclk fs ttrk npre nbits vfs csmp cpar vcc tdc vos kcm1 kcm2 vnc} { set $k [bench::param $k] }
set T [expr {1.0/$fclk}]
set N [expr {1 << int(round($nbits))}]
set lsb [expr {$vfs/$N}]
set vcm 0.95
set corner tt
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
    set pwl {}
    set nq [expr {min($chunk, $n - $q*$chunk)}]
    for {set i 0} {$i < $nq} {incr i} {
      set v [format %.9g [lindex $samples [expr {$q*$chunk + $i}]]]
      if {$i == 0} { lappend pwl 0 $v } else {
        lappend pwl [format %.9g [expr {($i + 0.5)/$fs}]] [lindex $pwl end] [format %.9g [expr {($i + 0.5)/$fs + 1e-9}]] $v
      }
    }
    set j [dict create name ${mode}_$q tb tb_adc view $view corner tt ctl [file join $here .. common codes.ctl.spice] \
        params [dict create vcm $vcm ncmp [expr {$mode eq "on" ? 1 : 0}]] pre [list "Vd vd 0 pwl([join $pwl { }])"] \
        vars [dict create tstep 1e-6 tstop [expr {($nq + 2.0)/$fs}] tmax 1e-6] n $nq]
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
proc predict {lv v} { set c 0; foreach t $lv { if {$t <= $v} { incr c } }; return $c }
set pred [lmap v $samples {predict $lv0 $v}]
lassign [sndr $pred $M] sp fp
set res [dict create]
foreach mode {off on} {
  set codes {}
  foreach j $jobs {
    if {![string match ${mode}_* [dict get $j name]]} continue
    set c [period_codes [dict get $j name] 1e-6]
    if {![llength $c]} { bench::die "fft: [dict get $j name] did not run" }
    for {set i 0} {$i < [dict get $j n]} {incr i} { lappend codes [expr {round([lindex $c [expr {$i + 2}]])}] }
  }
  lassign [sndr $codes $M] s f
  bench::result sndr_$mode $corner $s dB
  bench::result sfdr_$mode $corner $f dB
  bench::result enob_$mode $corner [enob $s] bit
  dict set res $mode $s
}
# the predictions: the transition levels' own quantisation, and with the
# comparator's noise its power in LSB^2 added to the rest of the spectrum
set pq [expr {[lindex [power_spectrum $pred] $M]/10**($sp/10.0)}]
set nsig [expr {[lindex [power_spectrum $pred] $M]}]
# the noise power in the spectrum's units: n^2/4 x sigma^2 per... the rest
# is the sum over bins of |X|^2 for bins 1 .. n/2 (one side), which for white
# noise of variance s^2 (codes^2) is n^2 s^2 / 2
set sn [expr {$vnc/$k/$lsb}]
set sp_on [expr {10*log10($nsig/($pq + $n*$n*$sn*$sn/2.0))}]
bench::result enob_pred_off $corner [enob $sp] bit
bench::result enob_pred_on $corner [enob $sp_on] bit
bench::result enob_dev_off $corner [expr {[enob [dict get $res off]] - [enob $sp]}] bit
bench::result enob_dev_on $corner [expr {[enob [dict get $res on]] - [enob $sp_on]}] bit
bench::result sfdr_pred $corner $fp dB
bench::finish
