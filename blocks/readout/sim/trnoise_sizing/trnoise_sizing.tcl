# trnoise_sizing.tcl -- bench trnoise_sizing: the sizing helper tcl/trnoise.tcl, proven.
# A density is turned into trnoise() parameters, the source is simulated
# alone through a known filter, and the rms of independent output samples is
# compared with the rms that density predicts:
#   white:        Sw = 20 nV/rtHz (a CSA-like white level), RC low-pass
#   white + 1/f:  Sw = 20 nV/rtHz, 1/f corner 5 kHz (alpha = 1), through a
#                 band-pass at 500 Hz where the 1/f part is ten times the white
# predicted rms^2 = integral of trnoise::psd(f) |H(f)|^2 (the psd includes the
# interpolation shaping), recovered/true density in dB must lie in the 99.9 %
# chi-square band of N samples (spec/trnoise_sizing.tcl).
# Usage: tclsh trnoise_sizing.tcl [short|full] [beh]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start trnoise_sizing $argv
set here [bench::here]
set n [bench::pick 1000 4000]
set corner tt
set pw [trnoise::params -white 20e-9 -nt 1e-6]
set pf [trnoise::params -white 20e-9 -fcorner 5e3 -alpha 1 -nt 4e-6]
set tw 20e-6; set th 318e-6; set tl 318e-6
set off [dict create na 0 nt 1 nalpha 0 namp 0]
proc srcpar {pre p} {
  dict create ${pre}_na [dict get $p na] ${pre}_nt [dict get $p nt] ${pre}_alpha [dict get $p nalpha] ${pre}_amp [dict get $p namp]
}
set jobs [list \
  [dict create name white tb tb_trnoise_sizing view beh corner $corner pidseed 1 ctl [file join $here trnoise_sizing.ctl.spice] \
     params [dict merge [srcpar w $pw] [srcpar f $off] [dict create tau_w $tw tau_h $th tau_l $tl]] \
     vars [dict create probe ow tperiod [expr {10*$tw}] tstop [expr {($n+5)*10*$tw}] tmax [dict get $pw nt]]] \
  [dict create name flicker tb tb_trnoise_sizing view beh corner $corner pidseed 2 ctl [file join $here trnoise_sizing.ctl.spice] \
     params [dict merge [srcpar w [dict replace $off nt 1]] [srcpar f $pf] [dict create tau_w $tw tau_h $th tau_l $tl]] \
     vars [dict create probe of tperiod [expr {10*$th}] tstop [expr {($n+5)*10*$th}] tmax [dict get $pf nt]]]]
bench::run $jobs

# integral of psd |H|^2 on a log grid (Simpson in ln f)
proc predicted {p h} {
  set f1 0.1; set f2 [expr {10.0/[dict get $p nt]}]; set m 6000
  set r [expr {log($f2/$f1)/$m}]; set s 0.0
  for {set i 0} {$i <= $m} {incr i} {
    set f [expr {$f1*exp($i*$r)}]
    set g [expr {[trnoise::psd $p $f]*[{*}$h $f]*$f}]
    set w [expr {$i == 0 || $i == $m ? 1 : ($i % 2 ? 4 : 2)}]
    set s [expr {$s+$w*$g}]
  }
  return [expr {$s*$r/3}]
}
proc h_lp {tau f} { expr {1.0/(1+(6.283185307*$f*$tau)**2)} }
proc h_bp {th tl f} { set a [expr {(6.283185307*$f*$th)**2}]; expr {$a/(1+$a)/(1+(6.283185307*$f*$tl)**2)} }

foreach job {white flicker} p [list $pw $pf] h [list [list h_lp $tw] [list h_bp $th $tl]] {
  set f [file join [bench::dir] $job samples.txt]
  set v {}
  if {[file exists $f]} { set v [lrange [lindex [bench::read_wrdata $f] 0] 6 end] }
  bench::result "n\[$job\]" $corner [llength $v] 1
  set pred [expr {sqrt([predicted $p $h])}]
  bench::result "rms_pred\[$job\]" $corner $pred V
  set meas [expr {[llength $v] ? [stats::rms $v] : "nan"}]
  bench::result "rms\[$job\]" $corner $meas V
  bench::result "rec\[$job\]" $corner [expr {[llength $v] ? 20*log10($meas/$pred) : "nan"}] dB
}
# the sizing formulas themselves, printed for the datasheet
bench::result na_white $corner [dict get $pw na] V
bench::result namp_flicker $corner [dict get $pf namp] V
bench::finish
