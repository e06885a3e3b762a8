# signal_theory.tcl -- bench signal_theory: the sampled angular-rate (I) and quadrature (Q)
# outputs of the readout against the paper's eq. (9):
#     V_out = 4 Cs Vdet C2 / (C1 C3)         (differential, G = C2/C3)
# 1. far pole (fp = 50 fc, issue 2): I must match eq. (9) within 1 % at
#    three or more Cs up to the 3.9 fF full scale (paper Table III);
# 2. design pole fp (params.spice): the pole lags the current into C2 by
#    phi = atan(fc/fp); with windows aligned to the CSA output peaks the
#    hand analysis (docs/design_note_behavioural.md) predicts
#       I = eq9 / (1 + x^2),  Q(leak) = eq9 * x / (1 + x^2),  x = fc/fp;
# 3. quadrature input: Q output gain and its leak into I.
# Usage: tclsh signal_theory.tcl [short|full] [beh]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start signal_theory $argv
set view [bench::view]
set here [bench::here]

# design constants (params.spice)
foreach k {fc vdet c1 c2 c3 csfs} { set $k [bench::param $k] }
set fpd [bench::param fp]    ;# design pole
set fpfar [expr {50*$fc}]
set nskip 1              ;# I/Q pairs discarded (start-up)
set npair [bench::pick 8 24]
# Cs points: fractions of full scale
set csl [lmap k [bench::pick {1/3. 2/3. 1} {0.1 0.25 1/3. 0.5 2/3. 5/6. 1}] {format %.4g [expr "$csfs*($k)"]}]
set corner tt

set base [dict create tb tb_sensor_readout view $view corner $corner ctl [file join $here .. common samples.ctl.spice] \
    vars [dict create tperiod [expr {1.5/$fc}] tstop [expr {($nskip+$npair)*1.5/$fc}] tmax 0.5u]]
set jobs {}
set i 0
foreach cs $csl {
  lappend jobs [dict merge $base [dict create name far_$i params [dict create csi $cs fp $fpfar rbw [expr {1/(6.283185307*$fpfar*$c2)}]]]]
  incr i
}
lappend jobs [dict merge $base [dict create name far_q params [dict create csq $csfs fp $fpfar rbw [expr {1/(6.283185307*$fpfar*$c2)}]]]]
lappend jobs [dict merge $base [dict create name design_i params [dict create csi $csfs]]]
lappend jobs [dict merge $base [dict create name design_q params [dict create csq $csfs]]]
lappend jobs [dict create name wave tb tb_sensor_readout view $view corner $corner ctl [file join $here .. common wave.ctl.spice] \
    params [dict create csi $csfs csq [format %.4g [expr {$csfs/3}]]] vars [dict create tstop [expr {3.2/$fc}] tmax 0.2u]]
set st [bench::run $jobs]

# demodulated amplitudes: successive I (and Q) windows start half a carrier
# period apart, so the signal alternates in sign; (-1)^m removes any offset,
# as the notch filter does.  Returns {I Q offsetI offsetQ}.
proc demod {job} {
  global nskip
  set f [file join [bench::dir] $job samples.txt]
  if {![file exists $f]} { return {nan nan nan nan} }
  lassign [bench::read_wrdata $f] vi vq
  set vi [lrange $vi [expr {$nskip+1}] end]; set vq [lrange $vq [expr {$nskip+1}] end]
  # row r (r >= 1) holds window pair m = r - 1: I from td + 1.5 m Tp
  set s [expr {$nskip % 2 ? -1 : 1}]
  set si 0.0; set sq 0.0
  foreach a $vi b $vq { set si [expr {$si+$s*$a}]; set sq [expr {$sq+$s*$b}]; set s [expr {-$s}] }
  set n [llength $vi]
  # sign: an angular-rate input (csi > 0) gives a negative I in even windows
  # (CSA and VGA each invert; the window runs from a cos peak to its trough)
  return [list [expr {-$si/$n}] [expr {-$sq/$n}] [stats::mean $vi] [stats::mean $vq]]
}
set eq9 [lmap cs $csl {expr {4*$cs*$vdet*$c2/($c1*$c3)}}]
set i 0; set xs {}; set ys {}
foreach cs $csl e $eq9 {
  lassign [demod far_$i] vI vQ
  set tag [format "cs=%.3gfF" [expr {$cs*1e15}]]
  bench::result "eq9_out\[$tag\]" $corner $vI V
  bench::result "eq9_pred\[$tag\]" $corner $e V
  bench::result "eq9_err\[$tag\]" $corner [expr {100*($vI/$e-1)}] %
  lappend xs $cs; lappend ys $vI
  incr i
}
# linearity: largest deviation from the least-squares line, % of full scale
if {![catch {stats::linfit $xs $ys} ab]} {
  lassign $ab a b; set dmax 0.0
  foreach x $xs y $ys { set dmax [expr {max($dmax, abs($y-$a-$b*$x))}] }
  bench::result eq9_inl $corner [expr {100*$dmax/[lindex $ys end]}] %FS
} else { bench::result eq9_inl $corner nan %FS }

set efs [lindex $eq9 end]
set x [expr {$fc/$fpd}]
lassign [demod design_i] dI dQ offI
bench::result gain_pole $corner [expr {$dI/$efs}] 1
bench::result gain_pole_pred $corner [expr {1/(1+$x*$x)}] 1
bench::result gain_pole_dev $corner [expr {100*($dI/$efs*(1+$x*$x)-1)}] %
# phase error: positive when the output lags (the pole's lag); an in-phase
# input leaks into Q with the opposite sign of the quadrature gain
set phi [expr {-atan2($dQ,$dI)*180/acos(-1)}]
bench::result phase_err $corner $phi deg
bench::result phase_err_pred $corner [expr {atan($x)*180/acos(-1)}] deg
bench::result phase_err_dev $corner [expr {$phi-atan($x)*180/acos(-1)}] deg
bench::result offset_i $corner $offI V
lassign [demod far_q] fI fQ
# sign convention: quadrature input csq > 0 gives Q < 0 in this demodulation;
# quad_gain is reported positive for the expected sign
bench::result quad_gain $corner [expr {-$fQ/$efs}] 1
bench::result quad_to_i $corner [expr {100*$fI/$fQ}] %
lassign [demod design_q] qI qQ
bench::result quad_gain_pole $corner [expr {-$qQ/$efs}] 1
bench::result quad_to_i_pole $corner [expr {100*$qI/$qQ}] %
bench::finish
