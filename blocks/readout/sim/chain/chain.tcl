# chain.tcl -- bench chain: the transistor readout (view sch, or pex) in the
# signal path, over corners and mismatch, against eq. (9), the hand analysis
# and the behavioural view.  Test circuit: sim/common/tb_sensor_readout.sch
# (bench sensor -> readout).  Jobs per corner:
#   sig    Cs = 3.9 fF (300 deg/s), G = 1: gain, phase, current, settling, range
#   lin_k  Cs = 1.3, 2.6 fF (and more in full form): linearity over full scale
#   g2     Cs = 3.9 and 1.95 fF at the operating gain G = 2: full scale
#          (0.57 V differential) and half of it; their ratio gives the
#          compression; g2o, g4o, g8o at 1.25 x full scale: the headroom at full scale (output swing)
#   g4, g4h, g8, g8h  the other two gain codes at their full scale (the input
#          that gives the operating output, 0.57 V differential: 150 deg/s at
#          G = 4, 75 deg/s at G = 8) and half of it: their compression
#   lkp/lkn +-ileak_tol (1 nA) common-mode input leakage at full scale
#   (short form, at a MOS x R/C corner: sig, beh, up, lkp, lkn only)
#   up     start-up: the supply ramps from 0 over tramp (10 us), full scale:
#          the first sample after which every sample equals the steady run's
#   pas    the drawn C1, C2, C3 and R_bw_lim at the corner and at tt
#          (sim/common/passives.tcl), run first: the design values times
#          their ratio are the corner's own, and eq. (9) and the pole with
#          them what the circuit is held to; the nominal eq. (9) gives the
#          untrimmed sensitivity
#   beh    the behavioural view with those C1, C2, C3 and R_bw_lim (the
#          reference of the agreement row at the same corner)
#   drift  at typical devices, -40 C and 125 C (and tt): the gain and the
#          offset against temperature (when the run holds tt); with the
#          Monte Carlo, the first seeds again at -40 C and 125 C: the offset
#          drift of mismatched circuits; and, no signal, 10 mV of supply
#          ripple at fc (PSRR) or of the proof-mass bias at fc (CMRR: both
#          inputs, common mode), converted to a differential output by the
#          seed's mismatch
# plus a fixed-seed Monte Carlo (kit mismatch models, tt_mm) at typical.
# Usage: tclsh chain.tcl [short|full] [sch|pex] [-corners SET|LIST] [-fault NAME]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start chain $argv
set view [bench::view]
set here [bench::here]
set ctl [file join $here chain.ctl.spice]
source [file join $here .. common passives.tcl]

# design constants (params.spice); vmid = vcmi + vdet is a fixed bench source
foreach k {fc td vmid c1 c2 c3 csfs} { set $k [bench::param $k] }
set ileak [bench::param ileak_tol]
set vdet0 [bench::param vdet]
set fpd [bench::param fp]
set tp [expr {1/$fc}]
set nskip 1; set npair [bench::pick 3 6]
set m [expr {$nskip+$npair}]
set tstop [expr {1.5*$m*$tp}]
set tw [expr {$td+1.5*($m-1)*$tp}]   ;# start of the last I window
set vars [dict create tperiod [expr {1.5*$tp}] tstop $tstop tmax 0.5u \
  tcyc0 [expr {$tstop-1.5*$tp}] t_samp [expr {$tw+0.5*$tp-50e-9}] \
  t_r1end [expr {$tw+0.625*$tp-50e-9}] t_r2end [expr {$tw+0.75*$tp-50e-9}] t_from [expr {$td+0.02*$tp}] seed 0]
# the gain-code runs need the output amplitude only: 3 pairs after the first
set gm [expr {$nskip+3}]
set gvars [dict create tperiod [expr {1.5*$tp}] tstop [expr {1.5*$gm*$tp}] tmax 0.5u \
  tcyc0 [expr {1.5*($gm-1)*$tp}] t_samp [expr {$td+1.5*($gm-1)*$tp+0.5*$tp-50e-9}] \
  t_r1end [expr {$td+1.5*($gm-1)*$tp+0.625*$tp-50e-9}] t_r2end [expr {$td+1.5*($gm-1)*$tp+0.75*$tp-50e-9}] t_from [expr {$td+0.02*$tp}] seed 0]
# linearity points: fractions of full scale
set lincs [lmap k [bench::pick {1/3. 2/3.} {0.1 1/3. 0.5 2/3. 5/6.}] {format %.4g [expr "$csfs*($k)"]}]
set cshalf [format %.4g [expr {$csfs/2}]]
set nmc [expr {[bench::wants_corner mc] ? [bench::pick 8 30] : 0}]

proc job {name view corner params {seed 0} {v ""}} {
  global ctl vars
  if {$v eq ""} { set v $vars }
  dict create name $name tb tb_sensor_readout view $view corner $corner ctl $ctl params $params \
      vars [dict replace $v seed $seed]
}
# the corner's own passives first: the behavioural reference at each corner uses them
# (and at tt, against which each corner's factors are taken)
set jobs {}
foreach c [lsort -unique [concat tt [bench::corner_names]]] { lappend jobs [passives::job pas_$c $view $c] }
bench::run $jobs
# the design's C1, C2, C3 and R_bw_lim (params.spice) at a corner: each
# design value times its drawn device's value at the corner over that at tt
# (the kit's MIM and poly factors, temperature included).  The drawn C1 is
# 0.75 % below the design value on purpose (it makes room for the layout's
# parasitics across C1, design note L.5): that is the circuit's, not the
# process's, so the reference keeps the design value.
# own: corner -> dict c1 c2 c3 rbw fp (the corner's own values) and drawn
# (the drawn devices' values at the corner); a corner whose passives job
# failed has no entry
set own [dict create]
set t [passives::read pas_tt]
foreach c [bench::corner_names] {
  set p [passives::read pas_$c]
  if {$p eq "" || $t eq ""} continue
  set o [dict create drawn $p]
  foreach k {c1 c2 c3 rbw} d [list $c1 $c2 $c3 [bench::param rbw]] {
    dict set o $k [expr {$d*[dict get $p $k]/[dict get $t $k]}]
  }
  dict set o fp [expr {1/(2*acos(-1)*[dict get $o rbw]*[dict get $o c2])}]
  dict set own $c $o
}
set jobs {}
foreach c [bench::corner_names] {
  if {[dict exists $own $c]} {
    set o [dict get $own $c]
    lappend jobs [job beh_$c beh $c [list csi $csfs {*}[dict filter $o key c1 c2 c3 rbw]]]
  }
  lappend jobs [job sig_$c $view $c [list csi $csfs]]
  # at a MOS x R/C corner the short form runs only what depends on R and C
  # (gain, phase, leakage, settling, start-up: sig, beh, lk, up); the
  # linearity and compression rows are 'rc none' (spec/readout.tcl)
  if {!([bench::pick 1 0] && [corners::rc $c] ne "nom")} {
    set k 0
    foreach cs $lincs { lappend jobs [job lin${k}_$c $view $c [list csi $cs]]; incr k }
    lappend jobs [job g2_$c $view $c [list csi $csfs gc1 0 gc0 1]]
    lappend jobs [job g2h_$c $view $c [list csi $cshalf gc1 0 gc0 1]]
    foreach G {4 8} gc {{1 0} {1 1}} {
      lassign $gc g1 g0
      set cf [format %.4g [expr {$csfs*2.0/$G}]]; set ch [format %.4g [expr {$csfs/$G}]]
      lappend jobs [job g${G}_$c $view $c [list csi $cf gc1 $g1 gc0 $g0] 0 $gvars]
      lappend jobs [job g${G}h_$c $view $c [list csi $ch gc1 $g1 gc0 $g0] 0 $gvars]
    }
    # overrange: 1.25 x each code's full scale (the headroom before clipping)
    foreach G {2 4 8} gc {{0 1} {1 0} {1 1}} {
      lassign $gc g1 g0
      lappend jobs [job g${G}o_$c $view $c [list csi [format %.4g [expr {$csfs*2.5/$G}]] gc1 $g1 gc0 $g0] 0 $gvars]
    }
  }
  lappend jobs [job up_$c $view $c [list csi $csfs vstart 0]]
  lappend jobs [job lkp_$c $view $c [list csi $csfs ileak $ileak]]
  lappend jobs [job lkn_$c $view $c [list csi $csfs ileak [expr {-$ileak}]]]
}
# waveforms for the datasheet (the view under test at typical)
if {[bench::wants_corner tt]} {
  lappend jobs [dict create name wave tb tb_sensor_readout view $view corner tt ctl [file join $here .. common wave.ctl.spice] \
      params [list csi $csfs csq [format %.4g [expr {$csfs/3}]]] vars [dict create tstop [expr {3.2*$tp}] tmax 0.2u]]
}
# drift: typical devices at the temperature extremes (the run's tt is the middle point)
set drift [bench::wants_corner tt]
if {$drift} { foreach c {tt_cold tt_hot} { lappend jobs [job sig_$c $view $c [list csi $csfs]] } }
for {set s 1} {$s <= $nmc} {incr s} { lappend jobs [job mc_$s $view mc [list csi $csfs] $s] }
# offset drift with mismatch: the first seeds again at -40 C and 125 C
set ndr [expr {min($nmc, [bench::pick 3 10])}]
for {set s 1} {$s <= $ndr} {incr s} {
  foreach c {mc_cold mc_hot} { lappend jobs [job ${c}_$s $view $c [list csi $csfs] $s] }
  lappend jobs [job psr_$s $view mc [list csi 0 vrip 0.01] $s]
  lappend jobs [job cmr_$s $view mc [list csi 0 vcmrip 0.01] $s]
}
if {$nmc} { puts "   Monte Carlo: kit mismatch models (tt_mm), ngspice setseed 1..$nmc (one seed per job, repeatable)" }
bench::run $jobs

# demodulated I and Q of a job, offset (raw mean of I samples), measurements
proc get {job} {
  global nskip
  set d [file join [bench::dir] $job]
  if {![file exists $d/samples.txt] || ![file exists $d/meas.txt]} { return {} }
  lassign [bench::read_wrdata $d/samples.txt] vi vq
  # an even number of samples (the first ones after nskip dropped to make it
  # so): the alternating demodulation then cancels the offset, and the mean
  # (the offset) cancels the signal
  set k0 [expr {$nskip+1}]
  if {([llength $vi]-$k0) % 2} { incr k0 }
  set vi [lrange $vi $k0 end]; set vq [lrange $vq $k0 end]
  set s [expr {($k0-1) % 2 ? -1 : 1}]; set si 0.0; set sq 0.0
  foreach a $vi b $vq { set si [expr {$si+$s*$a}]; set sq [expr {$sq+$s*$b}]; set s [expr {-$s}] }
  set n [llength $vi]
  set r [bench::read_values $d/meas.txt]
  dict set r I [expr {-$si/$n}]; dict set r Q [expr {-$sq/$n}]
  dict set r off [stats::mean $vi]
  dict set r vcm [expr {[dict exists $r vinp] && [dict exists $r vinn] ? ([dict get $r vinp]+[dict get $r vinn])/2 : "nan"}]
  return $r
}
# a measured value, or nan when the run did not produce it
proc val {r key} { expr {[dict exists $r $key] ? [dict get $r $key] : "nan"} }
# eq. (9) with the pole, 4 Cs Vdet C2/(C1 C3)/(1+(fc/fp)^2), and the phase
# of the pole, atan(fc/fp)
proc eq9 {cs vdet c1 c2 c3 fp} { global fc; expr {4*$cs*$vdet*$c2/($c1*$c3)/(1+($fc/$fp)**2)} }
set deg [expr {180/acos(-1)}]

foreach c [bench::corner_names] {
  set r [get sig_$c]
  if {$r eq ""} continue
  set vdet [expr {$vmid-[val $r vcm]}]
  set I [val $r I]; set fs [eq9 $csfs $vdet $c1 $c2 $c3 $fpd]
  set phi [expr {-atan2([val $r Q],$I)*$deg}]
  bench::result idd $c [expr {-1e6*[val $r iavg]}] uA
  bench::result vdd $c [val $r vddavg] V
  bench::result vcm_in $c [val $r vcm] V
  bench::result offset_i $c [expr {1e3*[val $r off]}] mV
  # what the process sets: the untrimmed sensitivity against the nominal
  # eq. (9) (design C1, C2, C3, fp and Vdet); the phase of the pole
  bench::result sens_err $c [expr {100*($I/[eq9 $csfs $vdet0 $c1 $c2 $c3 $fpd]-1)}] %
  bench::result phase_err $c $phi deg
  # what the circuit sets: eq. (9) and the pole with the design's C1, C2, C3
  # and R_bw_lim at the corner (own) and the measured Vdet; the behavioural
  # view with the same values
  if {[dict exists $own $c]} {
    set o [dict get $own $c]
    lassign [lmap k {c1 c2 c3 rbw fp} {dict get $o $k}] pc1 pc2 pc3 prbw pfp
    foreach k {c1 c2 c3} { bench::result ${k}_drawn $c [dict get $o drawn $k] F; bench::result $k $c [dict get $o $k] F }
    bench::result rbw $c $prbw Ohm
    bench::result fp $c $pfp Hz
    bench::result gain_err $c [expr {100*($I/[eq9 $csfs $vdet $pc1 $pc2 $pc3 $pfp]-1)}] %
    bench::result phase_rc_err $c [expr {$phi-atan($fc/$pfp)*$deg}] deg
  }
  set b [get beh_$c]
  if {$b ne ""} { bench::result beh_agree $c [expr {100*($I/$vdet/([val $b I]/($vmid-[val $b vcm]))-1)}] % }
  bench::result csa_rst_res $c [expr {1e3*abs([val $r vcsa_rst])}] mV
  bench::result vga_rst_res $c [expr {1e3*abs([val $r vvga_rst])}] mV
  bench::result track_err $c [expr {100*abs([val $r vtrk_vga]-[val $r vtrk_smp])/$fs}] %FS
  # linearity: the sampled I against Cs, largest deviation from the line
  set xs $csfs; set ys [list $I]; set k 0
  foreach cs $lincs {
    set l [get lin${k}_$c]; incr k
    if {$l ne ""} { lappend xs $cs; lappend ys [val $l I] }
  }
  if {[llength $xs] == [llength $lincs]+1} {
    lassign [stats::linfit $xs $ys] a b; set dmax 0.0
    foreach xx $xs yy $ys { set dmax [expr {max($dmax, abs($yy-$a-$b*$xx))}] }
    bench::result inl $c [expr {100*$dmax/$I}] %FS
  }
  # the common mode of the held samples at the ADC interface, against the
  # VGA's reference 0.52 VDD (kcmo)
  bench::result ocm $c [val $r ocm] V
  bench::result ocm_err $c [expr {1e3*([val $r ocm]-[bench::param kcmo]*[val $r vddavg])}] mV
  foreach G {4 8} {
    set g [get g${G}_$c]; set h [get g${G}h_$c]
    if {$g ne "" && $h ne ""} {
      bench::result g${G}_out $c [val $g I] V
      bench::result g${G}_compr $c [expr {100*(1-[val $g I]/(2*[val $h I]))}] %
    }
  }
  # compression at 1.25 x full scale against the half-scale run (G = 2: the
  # half-scale run is g2h), the codes' headroom before they clip
  foreach G {2 4 8} {
    set o [get g${G}o_$c]; set h [get g${G}h_$c]
    if {$o ne "" && $h ne ""} {
      bench::result "over_compr\[G=$G\]" $c [expr {100*(1-[val $o I]/(2.5*[val $h I]))}] %
    }
  }
  set g [get g2_$c]
  if {$g ne ""} {
    bench::result g2_out $c [val $g I] V
    bench::result g2_step $c [expr {100*([val $g I]/(2*$I)-1)}] %
    set h [get g2h_$c]
    if {$h ne ""} { bench::result g2_compr $c [expr {100*(1-[val $g I]/(2*[val $h I]))}] % }
  }
  # leakage: shift of the sampled output (% of full scale) and the range of
  # every amplifier output over the longest interval between resets
  set lo 1e9; set hi -1e9; set vlo 1e9; set vhi -1e9; set dl 0.0
  foreach lk {lkp lkn} {
    set l [get ${lk}_$c]
    if {$l eq ""} { set dl nan; break }
    set dl [expr {max($dl, abs([val $l I]-$I)/$I*100)}]
    set lo [expr {min($lo, [val $l csap_min], [val $l csan_min])}]
    set hi [expr {max($hi, [val $l csap_max], [val $l csan_max])}]
    set vlo [expr {min($vlo, [val $l vgap_min], [val $l vgan_min])}]
    set vhi [expr {max($vhi, [val $l vgap_max], [val $l vgan_max])}]
  }
  bench::result leak_shift $c $dl %FS
  bench::result csa_out_min $c $lo V
  bench::result csa_out_max $c $hi V
  bench::result vga_out_min $c $vlo V
  bench::result vga_out_max $c $vhi V
  # start-up: the first I sample from which on every sample equals the
  # steady run's within 0.1 % of full scale; its time from the start of the ramp
  set fu [file join [bench::dir] up_$c samples.txt]
  set fs0 [file join [bench::dir] sig_$c samples.txt]
  if {[file exists $fu] && [file exists $fs0]} {
    set a [lindex [bench::read_wrdata $fu] 0]; set b [lindex [bench::read_wrdata $fs0] 0]
    set kv [llength $a]
    for {set k [expr {[llength $a]-1}]} {$k >= 1} {incr k -1} {
      if {abs([lindex $a $k]-[lindex $b $k]) > 0.001*abs($I)} break
      set kv $k
    }
    bench::result t_startup $c [expr {$kv < [llength $a] ? 1e6*$kv*1.5*$tp : "nan"}] us
  }
}
# drift over temperature at typical devices: end points -40 C and 125 C
if {$drift} {
  set rc [get sig_tt_cold]; set rh [get sig_tt_hot]; set rt [get sig_tt]
  if {$rc ne "" && $rh ne "" && $rt ne ""} {
    foreach {c r} [list tt_cold $rc tt_hot $rh] {
      bench::result drift_gain $c [val $r I] V
      bench::result drift_offset $c [expr {1e3*[val $r off]}] mV
    }
    bench::result gain_drift tt [expr {1e6*([val $rh I]-[val $rc I])/[val $rt I]/165.0}] ppm/K
    bench::result offset_drift tt [expr {1e6*([val $rh off]-[val $rc off])/165.0}] uV/K
  }
}
# Monte Carlo (corner 'mc': the kit's mismatch models at tt, seeds 1..nmc)
set offs {}; set gains {}; set vcms {}
for {set s 1} {$s <= $nmc} {incr s} {
  set r [get mc_$s]
  if {$r eq ""} continue
  lappend offs [expr {1e3*[val $r off]}]
  lappend gains [val $r I]
  lappend vcms [val $r vcm]
  bench::result "mc_offset\[seed=$s\]" mc [expr {1e3*[val $r off]}] mV
}
bench::result mc_runs mc [llength $offs] 1
set drs {}
for {set s 1} {$s <= $ndr} {incr s} {
  set rc [get mc_cold_$s]; set rh [get mc_hot_$s]
  if {$rc eq "" || $rh eq ""} continue
  set d [expr {1e6*([val $rh off]-[val $rc off])/165.0}]
  lappend drs $d
  bench::result "mc_offset_drift\[seed=$s\]" mc $d uV/K
}
# supply and input common-mode ripple at fc through mismatch: the sampled
# output's amplitude at fc (demodulated I and Q), against the ripple (dB) and
# as the angular rate it reads as (deg/s per 10 mV, against the typical full scale)
set rfs [get sig_tt]
foreach {kind par} {psr psrr cmr cmrr} {
  set ws {}
  for {set s 1} {$s <= $ndr} {incr s} {
    set r [get ${kind}_$s]
    if {$r eq ""} continue
    set a [expr {hypot([val $r I], [val $r Q])}]
    set db [expr {20*log10(0.01/max($a,1e-12))}]
    lappend ws $db
    bench::result "mc_$par\[seed=$s\]" mc $db dB
    if {$rfs ne ""} { bench::result "mc_${par}_dps\[seed=$s\]" mc [expr {300.0*$a/abs([val $rfs I])}] deg/s }
  }
  if {[llength $ws]} { bench::result mc_${par}_min mc [tcl::mathfunc::min {*}$ws] dB }
}
if {[llength $drs] >= 2} {
  bench::result mc_offset_drift_max mc [expr {max(abs([tcl::mathfunc::min {*}$drs]), abs([tcl::mathfunc::max {*}$drs]))}] uV/K
}
if {[llength $offs] >= 3} {
  set om [stats::mean $offs]; set os [stats::stdev $offs]
  bench::result mc_offset_sigma mc $os mV
  bench::result mc_offset_max mc [expr {max(abs([tcl::mathfunc::min {*}$offs]), abs([tcl::mathfunc::max {*}$offs]))}] mV
  bench::result mc_gain_sigma mc [expr {100*[stats::stdev $gains]/[stats::mean $gains]}] %
  bench::result mc_vcm_sigma mc [expr {1e3*[stats::stdev $vcms]}] mV
}
bench::finish
