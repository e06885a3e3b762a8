# trnoise.tcl -- size ngspice trnoise() sources from a noise density.
#
# ngspice's transient analysis carries no device noise, so noise enters the
# transient benches as trnoise(NA NT NALPHA NAMP) sources whose density equals
# the one a .noise run gives.  Facts used (ngspice's trnoise generator,
# src/frontend/trannoise/1-f-code.c of its source, and the sizing measured by
# the project's own bench trnoise_sizing):
#   * white part: Gaussian samples of rms NA every NT, linearly interpolated:
#     one-sided density Sw^2 = 2 NA^2 NT, shaped by sinc^4(f NT);
#   * 1/f^alpha part: Kasdin's filter (1 - z^-1)^(-alpha/2) on white samples of
#     rms NAMP: one-sided density 2 NAMP^2 NT / (2 sin(pi f NT))^alpha,
#     i.e. ~ 2 NAMP^2 NT^(1-alpha) / (2 pi f)^alpha for f << 1/NT.
# A density S(f)^2 = Sw^2 + Kf / f^alpha (V^2/Hz) therefore needs
#   NA   = Sw / sqrt(2 NT)
#   NAMP = sqrt(Kf (2 pi)^alpha NT^(alpha-1) / 2)
namespace eval trnoise {}

# Source parameters for a density.  Options:
#   -white Sw      white density, V/rtHz (required)
#   -kf Kf         flicker coefficient, V^2/Hz * Hz^alpha (default 0)
#   -fcorner fc    alternative to -kf: corner where flicker equals white (alpha=1 form Kf = Sw^2 fc^alpha)
#   -alpha a       flicker exponent (default 1; ngspice allows 0 < a <= 2)
#   -fmax f        highest frequency that must be right; NT = 0.01/f keeps the
#                  sinc^4 shaping below 0.07 % at f (default: -nt must be given)
#   -nt NT         sample interval, overrides -fmax
# Returns a dict {na nt nalpha namp}.
proc trnoise::params {args} {
  array set o {-white {} -kf 0 -fcorner {} -alpha 1 -fmax {} -nt {}}
  foreach {k v} $args {
    if {![info exists o($k)]} { error "trnoise::params: unknown option $k" }
    set o($k) $v
  }
  if {$o(-white) eq "" || ![string is double $o(-white)] || $o(-white) < 0} {
    error "trnoise::params: -white must be a density >= 0 in V/rtHz"
  }
  if {$o(-nt) eq ""} {
    if {$o(-fmax) eq ""} { error "trnoise::params: give -fmax or -nt" }
    set o(-nt) [expr {0.01/$o(-fmax)}]
  }
  set a $o(-alpha)
  if {$a <= 0 || $a > 2} { error "trnoise::params: alpha=$a outside (0, 2]" }
  if {$o(-fcorner) ne ""} { set o(-kf) [expr {$o(-white)**2 * $o(-fcorner)**$a}] }
  set nt $o(-nt)
  set na [expr {$o(-white)/sqrt(2.0*$nt)}]
  set namp [expr {$o(-kf) > 0 ? sqrt($o(-kf)*(2*acos(-1))**$a*$nt**($a-1)/2.0) : 0.0}]
  return [dict create na $na nt $nt nalpha [expr {$o(-kf) > 0 ? $a : 0}] namp $namp]
}

# Source parameters for a fitted density (a dict of trnoise::fit: white kf alpha).
proc trnoise::from_fit {fit nt} {
  params -white [dict get $fit white] -kf [dict get $fit kf] -alpha [dict get $fit alpha] -nt $nt
}
# The one-sided density^2 (V^2/Hz) that a source with these parameters has
# at frequency f, including the interpolation shaping: used by benches that
# predict what a trnoise source should give.
proc trnoise::psd {p f} {
  set nt [dict get $p nt]
  set x [expr {acos(-1)*$f*$nt}]
  set sinc4 [expr {$x == 0 ? 1.0 : (sin($x)/$x)**4}]
  set s [expr {2.0*[dict get $p na]**2*$nt}]
  # the sampled sequence's spectrum repeats every 1/NT: |sin| beyond the
  # first Nyquist zone; at its zeros sinc^4 vanishes faster than the 1/f part grows
  set sx [expr {abs(sin($x))}]
  if {[dict get $p namp] > 0 && $sx > 1e-9} {
    set a [dict get $p nalpha]
    set s [expr {$s + 2.0*[dict get $p namp]**2*$nt/(2*$sx)**$a}]
  }
  return [expr {$s*$sinc4}]
}

# The ngspice source text for a dict from trnoise::params.
proc trnoise::spice {p} {
  return [format "trnoise(%.6g %.6g %.6g %.6g)" [dict get $p na] [dict get $p nt] \
      [dict get $p nalpha] [dict get $p namp]]
}

# Fit S(f)^2 = Sw^2 + Kf/f^alpha to a density curve (freqs in Hz, dens in
# V/rtHz, e.g. the onoise_spectrum of a .noise run) between flo and fhi.
# Weighted least squares on S^2 (relative error), alpha searched in
# [0.6, 1.6].  Returns a dict {white kf alpha fcorner rmserr} where rmserr is
# the rms relative error of the fit in density.
proc trnoise::fit {freqs dens {flo 0} {fhi 1e30}} {
  set pts {}
  foreach f $freqs d $dens {
    if {$f >= $flo && $f <= $fhi && $f > 0} { lappend pts $f [expr {double($d)**2}] }
  }
  if {[llength $pts] < 6} { error "trnoise::fit: fewer than 3 points between $flo and $fhi Hz" }
  set best {}
  for {set i 60} {$i <= 160} {incr i} {
    set a [expr {$i/100.0}]
    # minimise sum ((w + k x - y)/y)^2 with x = f^-a : 2x2 normal equations
    set s11 0.0; set s12 0.0; set s22 0.0; set b1 0.0; set b2 0.0
    foreach {f y} $pts {
      set x [expr {$f**(-$a)}]; set wt [expr {1.0/($y*$y)}]
      set s11 [expr {$s11+$wt}]; set s12 [expr {$s12+$wt*$x}]; set s22 [expr {$s22+$wt*$x*$x}]
      set b1 [expr {$b1+$wt*$y}]; set b2 [expr {$b2+$wt*$x*$y}]
    }
    set det [expr {$s11*$s22-$s12*$s12}]
    set w [expr {($b1*$s22-$b2*$s12)/$det}]
    set k [expr {($s11*$b2-$s12*$b1)/$det}]
    if {$w < 0} { set w 0.0; set k [expr {$b2/$s22}] }
    if {$k < 0} { set k 0.0; set w [expr {$b1/$s11}] }
    set e 0.0; set n 0
    foreach {f y} $pts {
      set m [expr {$w+$k*$f**(-$a)}]
      set e [expr {$e+(sqrt($m/$y)-1)**2}]; incr n
    }
    set e [expr {sqrt($e/$n)}]
    if {$best eq "" || $e < [lindex $best 0]} { set best [list $e $w $k $a] }
  }
  lassign $best e w k a
  set sw [expr {sqrt($w)}]
  set fcor [expr {$w > 0 && $k > 0 ? ($k/$w)**(1.0/$a) : 0.0}]
  return [dict create white $sw kf $k alpha $a fcorner $fcor rmserr $e]
}

# ---- held values drawn by the bench ---------------------------------------------
# A per-instant noise value (a kT/C charge, what a switch freezes) as a
# piecewise-linear source whose values the bench draws itself, so that runs
# of different netlists (views, corners) given the same seed carry the same
# values at the same instants: common random numbers, which ngspice's
# trrandom does not give across netlists (its draws follow the order in
# which the simulator reaches them).
#   trnoise::gauss SEED STREAM N   N standard normal values of stream STREAM
#       (a name) under SEED: splitmix64 (seeded by the md5 of SEED/STREAM,
#       so that streams and seeds are independent), Box-Muller
#   trnoise::held_pwl VALUES SIGMA T0 PERIOD TEDGE
#       the source text: value k (times SIGMA) holds from step k-1 to step k;
#       step k runs from T0 + k PERIOD + 0.2 TEDGE to T0 + k PERIOD + 0.8 TEDGE,
#       inside a clock edge of length TEDGE that starts at T0 + k PERIOD, so
#       that its breakpoints fall where the simulator's step is already short
package require md5
proc trnoise::gauss {seed stream n} {
  set m64 0xFFFFFFFFFFFFFFFF
  scan [string range [md5::md5 -hex "$seed/$stream"] 0 15] %llx s
  set s [expr {$s & $m64}]
  set out {}
  while {[llength $out] < $n} {
    set u {}
    foreach _ {1 2} {
      set s [expr {($s + 0x9E3779B97F4A7C15) & $m64}]
      set z $s
      set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $m64}]
      set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $m64}]
      set z [expr {$z ^ ($z >> 31)}]
      # 53 bits in (0, 1]
      lappend u [expr {(($z >> 11) + 1) / 9007199254740992.0}]
    }
    lassign $u u1 u2
    lappend out [expr {sqrt(-2.0*log($u1))*cos(2*acos(-1)*$u2)}]
  }
  return $out
}
proc trnoise::held_pwl {values sigma t0 period tedge} {
  set pts [list 0 [format %.6g [expr {$sigma*[lindex $values 0]}]]]
  for {set k 1} {$k < [llength $values]} {incr k} {
    set t [expr {$t0 + ($k-1)*$period}]
    lappend pts [format %.12g [expr {$t + 0.2*$tedge}]] [format %.6g [expr {$sigma*[lindex $values [expr {$k-1}]]}]]
    lappend pts [format %.12g [expr {$t + 0.8*$tedge}]] [format %.6g [expr {$sigma*[lindex $values $k]}]]
  }
  return "pwl([join $pts { }])"
}
