# transfer.tcl -- what the ADC's benches share (sourced after bench::start
# with 'here' set): the design constants they all read, the static transfer
# from one conversion, and conversions of held levels, one per period.
#   T, N, lsb, vcm, corner    clock period, codes, LSB, the input's common mode
#                             (the readout's at tt, design note A.1), tt
#   ramp_job NAME PARAMS VD   one conversion with the held input VD above
#                             the range: the comparator's input, its common
#                             mode, the ramp and the clock on a T/4 grid
#   levels RUN PARAMS         the transition levels T(1..N-1) from the pair
#                             of runs ramp_RUN and ramp2_RUN (design note B.1)
#   figures LEVELS            DNL, INL (end-point, best-fit), missing codes,
#                             offset and gain error of a set of levels
#   predict LEVELS V          the code that transition levels give input V
#   held_job NAME LEVELS PARAMS   a job converting LEVELS, level i held from
#                             (i + 1/2)/fs so that the track ending at
#                             (i + 1)/fs samples it
#   held_codes JOB            its codes, one per level ({} if it did not run)
foreach k {fclk fs ttrk npre nbits vfs csmp cpar vcc tdc vos kcm1 kcm2} { set $k [bench::param $k] }
set T [expr {1.0/$fclk}]
set N [expr {1 << int(round($nbits))}]
set lsb [expr {$vfs/$N}]
set vcm 0.95
set corner tt
# the clock into the analog domain (it shows the phase the derivation reads)
set probe [list "Aclkp \[clk\] \[clkprobe\] clk_probe" ".model clk_probe dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)"]
# one conversion: the track that ends at 1/fs, then the conversion
proc ramp_job {name params vd {periods 2}} {
  global here fs probe T vcm
  # VD a held level (a number) or a source (pwl(...))
  set src [expr {[string is double -strict $vd] ? "dc $vd" : $vd}]
  dict create name $name tb tb_adc view [bench::view] corner tt ctl [file join $here .. common ramp.ctl.spice] \
      params [dict merge [dict create vcm $vcm] $params] pre [concat [list "Vd vd 0 $src"] $probe] \
      vars [dict create tstep [expr {$T/4}] tstop [expr {$periods/$fs}] tmax 1u]
}
# two inputs above the range: the difference of the comparator's input
# between them is the sampler's gain k (input to comparator, with the charge
# the ramp takes from the bottom plates), measured rather than assumed
set vr1 0.9; set vr2 1.2
# the transition levels of one pair of runs of kind 1; {} if they did not run
proc rampdata {job} {
  set f [file join [bench::dir] $job ramp.txt]
  if {![file exists $f]} { return {} }
  set r {t {} dc {} cm {} rd {} ck {} soc {}}
  foreach l [split [bench::slurp $f] \n] {
    if {[llength $l] != 7} continue
    foreach k {t dc cm rd ck soc} x [lrange $l 0 5] { dict lappend r $k $x }
  }
  return $r
}
proc levels {n params} {
  global T fs npre N vcc tdc vos kcm1 kcm2 vr1 vr2
  set a [rampdata ramp_$n]; set b [rampdata ramp2_$n]
  if {$a eq "" || $b eq ""} { return {} }
  set t [dict get $a t]; set soc [dict get $a soc]; set ck [dict get $a ck]
  set p [dict merge [dict create tdc $tdc vos $vos kcm1 $kcm1 kcm2 $kcm2] $params]
  set h [expr {$T/4}]
  # the clock's phase: its level a quarter period after a multiple of T
  set n0 [expr {int(round((1.0/$fs + 20*$T + $T/4 - [lindex $t 0])/$h))}]
  set hi [expr {[lindex $ck $n0] > 0.5}]
  # rising edges at k T + phi: phi = 0 if the clock is high a quarter period
  # after k T, T/2 if low
  set phi [expr {$hi ? 0.0 : $T/2}]
  # the end of track: soc's fall
  set i0 [lsearch [lmap s $soc {expr {$s > 0.9 ? 1 : 0}}] 1]
  set t0 ""
  for {set i [expr {$i0 + 1}]} {$i < [llength $t]} {incr i} {
    if {[lindex $soc $i] < 0.9} { set t0 [expr {[lindex $t $i] - $h/2}]; break }
  }
  if {$t0 eq ""} { return {} }
  # t_E: the falling edge after the npre-th rising edge after t0
  set r1 [expr {ceil(($t0 - $phi)/$T)*$T + $phi}]
  set tE [expr {$r1 + ($npre - 1)*$T + $T/2}]
  set td [dict get $p tdc]
  set da [dict get $a dc]; set db [dict get $b dc]; set cm [dict get $a cm]
  set lv {}; set ks {}
  for {set j 1} {$j < $N} {incr j} {
    set tt [expr {$tE + ($j - 1)*$T - $td}]
    set x [expr {($tt - [lindex $t 0])/$h}]
    set i [expr {int(floor($x))}]; set u [expr {$x - $i}]
    if {$i < 0 || $i + 1 >= [llength $t]} { return {} }
    set d1 [expr {(1-$u)*[lindex $da $i] + $u*[lindex $da [expr {$i+1}]]}]
    set d2 [expr {(1-$u)*[lindex $db $i] + $u*[lindex $db [expr {$i+1}]]}]
    set k [expr {($d1 - $d2)/($vr2 - $vr1)}]
    lappend ks $k
    set c [expr {(1-$u)*[lindex $cm $i] + $u*[lindex $cm [expr {$i+1}]] - $vcc}]
    set os [expr {[dict get $p vos] + [dict get $p kcm1]*$c + [dict get $p kcm2]*$c*$c}]
    lappend lv [expr {$vr1 + ($d1 + $os)/$k}]
  }
  return [list $lv $hi $tE [stats::mean $ks]]
}
# figures of a set of transition levels T(1..N-1)
proc figures {lv} {
  global lsb N vfs
  set t1 [lindex $lv 0]; set tn [lindex $lv end]
  set w [expr {($tn - $t1)/($N - 2)}]     ;# the end-point LSB
  set dnl {}; set miss 0
  for {set j 0} {$j < $N - 2} {incr j} {
    set d [expr {([lindex $lv [expr {$j+1}]] - [lindex $lv $j])/$w - 1}]
    lappend dnl $d
    if {$d <= -1} { incr miss }
  }
  set inl {}
  set j 0
  foreach v $lv { lappend inl [expr {($v - ($t1 + $j*$w))/$w}]; incr j }
  # best fit: least squares of T against j
  set xs {}; for {set j 0} {$j < [llength $lv]} {incr j} { lappend xs $j }
  lassign [stats::linfit $xs $lv] a b
  set inlb [lmap x $xs v $lv {expr {($v - ($a + $b*$x))/$b}}]
  set ideal1 [expr {-$vfs/2 + $lsb}]
  dict create dnl_max [tcl::mathfunc::max {*}$dnl] dnl_min [tcl::mathfunc::min {*}$dnl] \
      inl_ep [tcl::mathfunc::max {*}[lmap x $inl {expr {abs($x)}}]] \
      inl_ep_mid [lindex $inl [expr {$N/2 - 1}]] \
      inl_bf [tcl::mathfunc::max {*}[lmap x $inlb {expr {abs($x)}}]] \
      missing $miss offset [expr {($t1 - $ideal1)/$lsb}] \
      gain_err [expr {100*($lsb/$w - 1)}] lsb_ep $w dnl $dnl inl $inl
}

# the codes of a run of codes.ctl.spice: one per period 1/fs, from the row at
# each multiple of 1/fs (rows every tstep); element m is the code held at m/fs
proc period_codes {job tstep} {
  global fs
  set f [file join [bench::dir] $job codes.txt]
  if {![file exists $f]} { return {} }
  lassign [bench::read_wrdata $f] c
  set stride [expr {int(round(1.0/($fs*$tstep)))}]
  set out {}
  for {set i 0} {$i < [llength $c]} {incr i $stride} { lappend out [lindex $c $i] }
  return $out
}
proc predict {lv v} { set c 0; foreach t $lv { if {$t <= $v} { incr c } }; return $c }
proc held_job {name levels params} {
  global here fs vcm
  set pwl [list 0 [format %.9g [lindex $levels 0]]]
  for {set i 1} {$i < [llength $levels]} {incr i} {
    lappend pwl [format %.9g [expr {($i + 0.5)/$fs}]] [lindex $pwl end] \
        [format %.9g [expr {($i + 0.5)/$fs + 1e-9}]] [format %.9g [lindex $levels $i]]
  }
  dict create name $name tb tb_adc view [bench::view] corner tt ctl [file join $here .. common codes.ctl.spice] \
      params [dict merge [dict create vcm $vcm] $params] pre [list "Vd vd 0 pwl([join $pwl { }])"] \
      vars [dict create tstep 1e-6 tstop [expr {([llength $levels] + 2.0)/$fs}] tmax 1e-6] n [llength $levels]
}
# the code held at (i + 2)/fs is that of level i (its conversion ends 218 us
# after the track that ends at (i + 1)/fs)
proc held_codes {job} {
  set c [period_codes [dict get $job name] 1e-6]
  if {![llength $c]} { return {} }
  set out {}
  for {set i 0} {$i < [dict get $job n]} {incr i} { lappend out [expr {int(round([lindex $c [expr {$i + 2}]]))}] }
  return $out
}
