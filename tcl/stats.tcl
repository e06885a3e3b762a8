# stats.tcl -- the few statistics the benches and the checker need.
# Plain Tcl 8.6 (no tcllib): normal quantile, chi-square quantile and the
# confidence band of an rms estimated from N independent Gaussian samples.
namespace eval stats {
  namespace export *
}

# Inverse of the standard normal CDF (P. J. Acklam's rational approximation,
# relative error < 1.2e-9, more than enough for confidence bands).
proc stats::norm_q {p} {
  if {$p <= 0.0 || $p >= 1.0} { error "norm_q: p=$p outside (0,1)" }
  set a {-3.969683028665376e+01 2.209460984245205e+02 -2.759285104469687e+02 1.383577518672690e+02 -3.066479806614716e+01 2.506628277459239e+00}
  set b {-5.447609879822406e+01 1.615858368580409e+02 -1.556989798598866e+02 6.680131188771972e+01 -1.328068155288572e+01}
  set c {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00 -2.549732539343734e+00 4.374664141464968e+00 2.938163982698783e+00}
  set d {7.784695709041462e-03 3.224671290700398e-01 2.445134137142996e+00 3.754408661907416e+00}
  lassign $a a1 a2 a3 a4 a5 a6; lassign $b b1 b2 b3 b4 b5
  lassign $c c1 c2 c3 c4 c5 c6; lassign $d d1 d2 d3 d4
  set plow 0.02425
  if {$p < $plow} {
    set q [expr {sqrt(-2*log($p))}]
    return [expr {((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6) / (((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1)}]
  } elseif {$p > 1-$plow} {
    set q [expr {sqrt(-2*log(1-$p))}]
    return [expr {-((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6) / (((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1)}]
  }
  set q [expr {$p-0.5}]; set r [expr {$q*$q}]
  return [expr {((((($a1*$r+$a2)*$r+$a3)*$r+$a4)*$r+$a5)*$r+$a6)*$q / ((((($b1*$r+$b2)*$r+$b3)*$r+$b4)*$r+$b5)*$r+1)}]
}

# Chi-square quantile with k degrees of freedom (Wilson-Hilferty; the error is
# below 0.1 % of the quantile for k >= 100, the sizes used here).
proc stats::chi2_q {p k} {
  set z [norm_q $p]
  set h [expr {2.0/(9.0*$k)}]
  return [expr {$k*pow(1.0-$h+$z*sqrt($h), 3)}]
}

# Two-sided confidence band, in dB, of (rms estimated from k independent
# zero-mean Gaussian samples) / (true rms), at confidence level conf.
# rms^2 * k / sigma^2 follows chi2(k).
proc stats::chi2_lo_db {k conf} {
  return [expr {10.0*log10([chi2_q [expr {(1.0-$conf)/2}] $k]/$k)}]
}
proc stats::chi2_hi_db {k conf} {
  return [expr {10.0*log10([chi2_q [expr {(1.0+$conf)/2}] $k]/$k)}]
}

proc stats::mean {xs} {
  set s 0.0
  foreach x $xs { set s [expr {$s+$x}] }
  return [expr {$s/[llength $xs]}]
}
proc stats::rms {xs} {
  set s 0.0
  foreach x $xs { set s [expr {$s+$x*$x}] }
  return [expr {sqrt($s/[llength $xs])}]
}
proc stats::stdev {xs} {
  set m [mean $xs]; set s 0.0
  foreach x $xs { set s [expr {$s+($x-$m)**2}] }
  return [expr {sqrt($s/([llength $xs]-1))}]
}
# Least-squares line y = a + b x; returns {a b}.
proc stats::linfit {xs ys} {
  set n [llength $xs]; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
  foreach x $xs y $ys {
    set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]
    set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}]
  }
  set b [expr {($n*$sxy-$sx*$sy)/($n*$sxx-$sx*$sx)}]
  return [list [expr {($sy-$b*$sx)/$n}] $b]
}
