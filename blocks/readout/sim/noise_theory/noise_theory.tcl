# noise_theory.tcl -- bench noise_theory: folded output noise of the improved topology
# (paper Fig. 12(b)) against the closed form eq. (8) and the numerical
# integral of eq. (7).
#   white trnoise of density vndens = 13 uV/rtHz (the paper's example) drives
#   the VGA input differentially; fc = 6 kHz, C2 = C3 = 1 pF (G = 1); the
#   VGA output is sampled at the end of each Tp/2 window; I and Q samples
#   (each stream at 2fc/3) are independent noise samples.
#   density = rms(samples) / sqrt(fc/3)
#   eq. (8): (C2/C3) vndens sqrt(pi fp 3/fc)
#   eq. (7): integrated numerically with the source's own spectrum (trnoise's
#            linear interpolation shapes it by sinc^4(f NT)).
# Pass bands (spec/readout_beh.tcl): the chi-square interval of an rms from
# N samples at 99.9 % (a fixed transient-noise seed per job makes a run
# repeatable, but the seed is still one draw), widened for eq. (8) by the
# known error of its approximation, eq8/eq7 here, which this bench computes.
# Sample independence: successive windows share only the R_bw_lim C2 state,
# whose correlation over the Tp/4 gap is exp(-2 pi fp Tp/4) < 0.6 % at 20 kHz.
# Usage: tclsh noise_theory.tcl [short|full] [beh]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start noise_theory $argv
set here [bench::here]

set fc [bench::param fc]
# the paper's worked example of Sec. III-C (not the block's design values):
# Vndens = 13 uV/rtHz, C2 = C3 = 1 pF
set vn 13e-6; set c2 1e-12; set c3 1e-12
set fps [bench::pick {20e3 63.2e3 200e3} {20e3 35.6e3 63.2e3 112e3 200e3}]
set npair [bench::pick 400 1500]     ;# N = 2 npair samples per pole
# trnoise sample interval NT = ntf/fp: the run time grows as 1/NT (ngspice
# puts a breakpoint on every sample); the sinc^4 shaping it causes is in the
# eq. (7) integral exactly and in the eq. (8) band as a known error
set ntf [bench::pick 0.02 0.01]
set nskip 1
set corner tt

# each pole placement in chunks of about 100 I/Q pairs, run in parallel, one
# transient-noise seed each (distinct over the whole bench), pooled below
set nchunk [expr {max(1, round($npair/100.0))}]
set cpair [expr {int(ceil($npair/double($nchunk)))}]
set jobs {}
set seed 0
foreach fp $fps {
  set p [trnoise::params -white $vn -nt [expr {$ntf/$fp}]]
  dict set nts $fp $p
  for {set k 1} {$k <= $nchunk} {incr k} {
    lappend jobs [dict create name fp[expr {round($fp/1e3)}]k_$k tb tb_noise_theory view beh corner $corner pidseed [incr seed] \
        ctl [file join $here .. common samples.ctl.spice] \
        params [dict create c2 $c2 c3 $c3 gc1 0 gc0 0 fp $fp rbw [expr {1/(6.283185307*$fp*$c2)}] \
                    vn_na [dict get $p na] vn_nt [dict get $p nt]] \
        vars [dict create tperiod [expr {1.5/$fc}] tstop [expr {($nskip+$cpair)*1.5/$fc}] tmax [dict get $p nt]]]
  }
}
# the long pole placements first, so that the pool ends together
set jobs [lsort -decreasing -command {apply {{a b} {expr {[dict get $a params fp] < [dict get $b params fp] ? -1 : ([dict get $a params fp] > [dict get $b params fp] ? 1 : 0)}}}} $jobs]
bench::run $jobs

# eq. (7) integrated over 0..inf: smooth part s(f) = 2 S(f)/S0 / (1 + (f/fp)^2)
# times (1 - cos(pi f/fc)).  Below fa Simpson on a grid fine against the
# cosine; above fa the cosine averages out over each period (s is nearly
# linear there) and s alone is integrated on a logarithmic grid.
proc eq7_ms {fp fc p} {
  set s0 [trnoise::psd $p 0]
  set pi [expr {acos(-1)}]
  set fa [expr {2*$fc*ceil(max(100*$fc, 50*$fp)/(2*$fc))}]
  set h [expr {$fc/40.0}]; set n [expr {int(round($fa/$h))}]
  set sum 0.0
  for {set i 0} {$i <= $n} {incr i} {
    set f [expr {$i*$h}]
    set g [expr {2*[trnoise::psd $p $f]/$s0/(1+($f/$fp)**2)*(1-cos($pi*$f/$fc))}]
    set w [expr {$i == 0 || $i == $n ? 1 : ($i % 2 ? 4 : 2)}]
    set sum [expr {$sum+$w*$g}]
  }
  set sum [expr {$sum*$h/3}]
  set fb [expr {100.0/[dict get $p nt]}]
  set m 4000; set r [expr {log($fb/$fa)/$m}]; set t 0.0
  for {set i 0} {$i <= $m} {incr i} {
    set f [expr {$fa*exp($i*$r)}]
    set g [expr {2*[trnoise::psd $p $f]/$s0/(1+($f/$fp)**2)*$f}]
    set w [expr {$i == 0 || $i == $m ? 1 : ($i % 2 ? 4 : 2)}]
    set t [expr {$t+$w*$g}]
  }
  return [expr {$sum+$t*$r/3}]   ;# in units of vndens^2
}

set pi [expr {acos(-1)}]
foreach fp $fps {
  set job fp[expr {round($fp/1e3)}]k
  set tag [format "fp=%gk" [expr {$fp/1e3}]]
  set v {}
  for {set k 1} {$k <= $nchunk} {incr k} {
    set f [file join [bench::dir] ${job}_$k samples.txt]
    if {![file exists $f]} { set v {}; break }
    lassign [bench::read_wrdata $f] vi vq
    lappend v {*}[lrange $vi [expr {$nskip+1}] end] {*}[lrange $vq [expr {$nskip+1}] end]
  }
  set n [llength $v]
  set dens [expr {$n ? [stats::rms $v]/sqrt($fc/3) : "nan"}]
  set e8 [expr {$c2/$c3*$vn*sqrt($pi*$fp*3/$fc)}]
  set e7 [expr {$c2/$c3*$vn*sqrt([eq7_ms $fp $fc [dict get $nts $fp]])/sqrt($fc/3)}]
  bench::result "n\[$tag\]" $corner $n 1
  bench::result "dens\[$tag\]" $corner $dens V/rtHz
  bench::result "eq8\[$tag\]" $corner $e8 V/rtHz
  bench::result "eq7\[$tag\]" $corner $e7 V/rtHz
  bench::result "aerr8\[$tag\]" $corner [expr {20*log10($e8/$e7)}] dB
  bench::result "dev8\[$tag\]" $corner [expr {$n ? 20*log10($dens/$e8) : "nan"}] dB
  bench::result "dev7\[$tag\]" $corner [expr {$n ? 20*log10($dens/$e7) : "nan"}] dB
}
bench::finish
