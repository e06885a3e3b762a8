# noise.tcl -- bench noise: the readout's complete sampled output noise, as
# the specification asks, and the behavioural value it is held to.  ngspice's
# transient carries no device noise, so every mechanism that lands in a
# sample enters the transient as a source (design note A.8 and D.6):
#  continuous (trnoise, one sample every NT, linearly interpolated: density
#  shaped by sinc^4(f NT)):
#   * the CSA's noise referred to its input gate and the VGA's referred to
#     its input gate, from .noise of the netlist under test (a 0 V source at
#     the gate of XM1; white + 1/f fitted, tcl/trnoise.tcl); this covers
#     every device of each amplifier and its common-mode network;
#   * R_bw_lim's thermal noise, 4kTR on each side (R read from the netlist
#     under test at the corner, by the passives job, at the corner's temperature);
#  per instant (one Gaussian value held per period, in series with the switch
#  whose opening freezes it, changed while that switch is open; in the
#  transistor chain drawn by the bench, in the behavioural value by trrandom):
#   * sampler: kT/Cs per side (the corner's own Cs) plus what the continuous
#     sources carry above their band at the sampling instant: the VGA's own
#     wideband noise (the .noise spectrum of the VGA in integration, minus
#     what its trnoise source carries) and the CSA's and R_bw_lim's noise
#     above the trnoise band through R_bw_lim C2;
#   * VGA reset: the charge that the opening of the reset gates freezes over
#     C3, from .noise of the VGA in reset (the gates' own thermal noise and
#     the amplifier's, output NG v(sum) - v(out) - G v(xp)), minus what the
#     trnoise source carries, plus the same CSA and R_bw_lim remainder;
#   * CSA reset: kT/C1 per side (the corner's own C1); the VGA's reset
#     brackets the CSA's, so this one cancels in every sample (which the
#     transient shows rather than assumes).
#  The remainders are independent from instant to instant because what the
#  trnoise sources leave out lies above ~1/(4 NT), whose correlation time is
#  far below the 83 us between a reset and its sample.  NT = 8 us (instead of
#  the 1 us that carried everything up to ~300 kHz before, and the 4 us after
#  it) makes the transient ~4x cheaper and, with the remainders, loses
#  nothing (design note D.6: the split held mechanism by mechanism and over
#  four seeds at 8 us).
# Common random numbers: every run of the transistor chain draws the same
# values (the same trnoise seeds, sources in the same order; the same held
# values), so that its samples follow the anchor's (the schematic at
# typical) closely; the anchor runs many pairs, every other run few, and a
# run's figure is its own density scaled by the anchor's whole over the
# anchor's part on the same seeds (section 5, design note D.6).
# The behavioural value: the behavioural chain at the corner's temperature,
# with the corner's own C1, C2, C3, Cs and R_bw_lim (design value times the
# drawn device's factor, as the gain rows), with the same mechanisms at the
# same places, sized by the hand budget
# (budget.tcl: the design's devices characterised one at a time, the hand
# circuit around them), not by any run of the readout's netlists.
# Also: the CSA part alone through eq. (7), the equivalent noise capacitance
# (eq. 10), the rate noise floor with the paper's 13 aF/(deg/s).
# Usage: tclsh noise.tcl [short|full] [sch|pex] [-corners SET|LIST] [-fault NAME] [-set KNOB=VALUE]
#   knobs: noise_gain (2), noise_g8 (1: also G = 8 at typical, figures *_g8),
#          noise_g2 (1: the run at noise_gain at every corner; 0 leaves it out,
#          so that a planted fault that explains the G = 8 row runs that alone),
#          noise_pairs (the anchor's pairs at the operating gain: 400 / 800),
#          noise_g8_pairs (the anchor's at G = 8: 200 / 800),
#          noise_run_pairs (every other run's: 100 / 200), noise_beh_pairs (1000 / 2000),
#          noise_nt (8e-6), noise_rbw_src (1; 0 leaves R_bw_lim's noise out),
#          noise_trtol (20: ngspice's truncation-error factor of the noise
#          transients, 7 by default; design note D.6)
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start noise $argv
set view [bench::view]
set here [bench::here]
source [file join $here budget.tcl]
source [file join $here .. common passives.tcl]

foreach k {fc c1 c2 vdet td} { set $k [bench::param $k] }
set kb 1.380649e-23
# the operating gain (300 deg/s -> 0.57 V differential, design note C)
set G [bench::knob noise_gain 2]
set codes {1 {0 0} 2 {0 1} 4 {1 0} 8 {1 1}}
if {![dict exists $codes $G]} { bench::die "noise: gain $G is not a code of the VGA (1 2 4 8)" }
# and G = 8 at typical (knob noise_g8, 1): the highest gain, where R_bw_lim and
# the CSA are most of every sample (design note D.6), so that the row also
# sees a change of either at full weight
set g8 [bench::knob noise_g8 1]
set npair [bench::knob noise_pairs [bench::pick 400 800]]
set nrun [bench::knob noise_run_pairs [bench::pick 100 200]]
set npair8 [bench::knob noise_g8_pairs [bench::pick 200 800]]
set nbeh [bench::knob noise_beh_pairs [bench::pick 1000 2000]]
set rbw_src [bench::knob noise_rbw_src 1]
set ntn [bench::knob noise_nt 8e-6]
set nskip 2
# the truncation-error factor of both transients (the transistor chain's and
# the behavioural value's): 20 instead of ngspice's 7 takes 12 % of the time
# points; with one seed the samples move by 0.1 to 0.2 % of the noise and
# their rms by 0.03 % (design note D.6)
set trtol [list ".options trtol=[bench::knob noise_trtol 20]"]
# chunks of 100 pairs (2 of start-up each), transient-noise seed k for
# chunk k (1, 2, ...; the behavioural value's 101, 102, ...), the same at
# every corner and on both views.  The anchor (the schematic at typical)
# runs noise_pairs; every other run noise_run_pairs, on the anchor's first
# seeds (design note D.6: common random numbers)
set csize 100
# the anchor's chunks at each gain (figure suffix "" for the operating gain,
# _g8 for G = 8), every other run's
proc chunks_of {n} { global csize; expr {max(1, int(ceil($n/double($csize))))} }
set nch_a [dict create "" [chunks_of $npair] _g8 [chunks_of $npair8]]
set nch_r [expr {min([chunks_of $nrun], [tcl::mathfunc::min {*}[dict values $nch_a]])}]
set bchunk [expr {max(1, round($nbeh/500.0))}]
set bpair [expr {int(ceil($nbeh/double($bchunk)))}]
set corners [bench::corner_names]
set hands [lsort -unique [lmap c $corners {budget::hand_corner [bench::corner_get $c temp]}]]
# runs: gain, suffix of its figures and jobs, corners
set runs [expr {[bench::knob noise_g2 1] ? [list [list $G "" $corners]] : {}}]
if {$g8 && $G != 8 && "tt" in $corners} { lappend runs [list 8 _g8 tt] }
proc gpar {G} { lassign [dict get $::codes $G] g1 g0; dict create gc1 $g1 gc0 $g0 }
set acview [expr {$view eq "pex" ? "sch" : $view}]
set jd [file join [bench::dir] netlists]
file mkdir $jd

# ---- 1. the passives at each corner, the hand budget's single devices --------
budget::write_ctl
set jobs {}
foreach c [lsort -unique [concat tt $corners]] {
  foreach v [lsort -unique [list $acview $view]] { lappend jobs [passives::job pas_${v}_$c $v $c] }
}
foreach h $hands { lappend jobs {*}[budget::jobs $h] }
bench::run $jobs
# the circuit's own passives at a corner (design value times the drawn
# device's factor against tt, as the chain's gain rows): the behavioural
# value's C1, C2, C3, Cs and R_bw_lim there
proc own {c} {
  set p [pas sch $c]; set t [pas sch tt]
  set o [dict create]
  foreach k {c1 c2 c3 cs rbw} d [list [bench::param c1] [bench::param c2] [bench::param c3] [bench::param csamp] [bench::param rbw]] {
    dict set o [expr {$k eq "cs" ? "csamp" : $k}] [expr {$d*[dict get $p $k]/[dict get $t $k]}]
  }
  return $o
}
proc pas {v c} {
  set d [passives::read pas_${v}_$c]
  if {$d eq ""} { bench::die "noise: the passives job pas_${v}_$c did not finish" }
  return $d
}

# ---- 2. .noise of each amplifier ---------------------------------------------
# copies of a block netlist with a 0 V (ac) or trnoise source at the gate of XM1
proc gate_source {view block gatenet value} {
  set lines [netedit::read [bench::netlist $view $block]]
  netedit::rename_node lines $block XM1 $gatenet nzg
  netedit::add lines $block "Vnz nzg $gatenet $value"
  return $lines
}
# the VGA for .noise: R_bw_lim noiseless (its noise is a source of its own), a
# 1 Tohm noiseless DC path across C3 (integration), and for the reset the
# frozen charge over C3 as a node: fr = NG v(ap,an) - v(outp,outn) - G v(xp,xn)
proc vga_ac {rbw {ng ""} {g ""}} {
  set lines [gate_source sch vga ap "dc 0 ac 0"]
  foreach s {P N} a {ap an} o {outp outn} n {inp inn} {
    set i [netedit::find $lines vga XRBW$s]
    lset lines $i "XRBW$s [lindex [lindex $lines $i] 1] $n VSS rbwq"
    netedit::add lines vga "Rdc$s $a $o 1e12 noisy=0"
  }
  if {$ng ne ""} { netedit::add lines vga "Efr fr 0 POLY(3) ap an outp outn xp xn 0 $ng -1 -$g" }
  lappend lines ".subckt rbwq a b c" "R1 a b $rbw noisy=0" ".ends"
  return $lines
}
# (at typical too: the anchor of section 3 runs there)
set jobs {}
foreach c [lsort -unique [concat tt $corners]] {
  set f [file join $jd csa_ac_$c.spice]
  netedit::write $f [gate_source $acview csa inp "dc 0 ac 0"]
  lappend jobs [dict create name ac_csa_$c tb tb_noise_csa view $acview corner $c \
      ctl [file join $here noise_ac.ctl.spice] vars {nsrc v.xcsa.vnz nout v(outp,outn)} override [dict create csa $f]]
  set f [file join $jd vga_ac_$c.spice]
  netedit::write $f [vga_ac [dict get [pas $acview $c] rbw]]
}
foreach run $runs {
  lassign $run g sfx rcs
  foreach c [lsort -unique [concat tt $rcs]] {
    lappend jobs [dict create name ac_vga${sfx}_$c tb tb_noise_vga view $acview corner $c params [dict merge [gpar $g] {r2lvl 0}] \
        ctl [file join $here noise_ac.ctl.spice] vars {nsrc v.xvga.vnz nout v(outp,outn)} override [dict create vga [file join $jd vga_ac_$c.spice]]]
  }
}
bench::run $jobs
proc spectrum {job} {
  set f [file join [bench::dir] $job noise.txt]
  if {![file exists $f]} { return {} }
  set fr {}; set in {}; set on {}
  foreach l [split [bench::slurp $f] \n] {
    if {[llength $l] == 3 && [string is double [lindex $l 0]]} {
      lappend fr [lindex $l 0]; lappend in [lindex $l 1]; lappend on [lindex $l 2]
    }
  }
  return [list $fr $in $on]
}
# the VGA's low-frequency noise gain 1 + (C2 + Cp)/C3: output over gate at 1 kHz
proc ng_lf {fr in on} {
  foreach f $fr i $in o $on { if {$f >= 1000} { return [expr {$o/$i}] } }
}
set jobs {}
foreach run $runs {
  lassign $run g sfx rcs
  foreach c [lsort -unique [concat tt $rcs]] {
    lassign [spectrum ac_vga${sfx}_$c] fr in on
    if {$fr eq ""} continue
    set ng [ng_lf $fr $in $on]
    if {$c in $rcs} { bench::result vga_ng_lf$sfx $c $ng 1 }
    set f [file join $jd vgr_ac${sfx}_$c.spice]
    netedit::write $f [vga_ac [dict get [pas $acview $c] rbw] $ng $g]
    lappend jobs [dict create name ac_vgr${sfx}_$c tb tb_noise_vga view $acview corner $c params [dict merge [gpar $g] {r2lvl 1}] \
        ctl [file join $here noise_ac.ctl.spice] vars {nsrc v.xvga.vnz nout v(xvga.fr)} override [dict create vga $f]]
  }
}
bench::run $jobs

# ---- 3. sources, per-instant variances ----------------------------------------
# eq. (7) through R_bw_lim C2 (pole fpd), G = 1, for a fitted density: the
# sampled density rms/sqrt(fc/3) (Simpson on a grid fine against the cosine,
# up to 200 fp; beyond, the 1/f^2 tail alone)
proc eq7_fit {fit fpd} {
  global fc
  set w [dict get $fit white]; set k [dict get $fit kf]; set a [dict get $fit alpha]
  set h [expr {$fc/40.0}]; set n [expr {int(200*$fpd/$h)}]; set s 0.0
  for {set i 1} {$i <= $n} {incr i} {
    set f [expr {$i*$h}]
    set g [expr {($w*$w+$k/$f**$a)*2/(1+($f/$fpd)**2)*(1-cos(acos(-1)*$f/$fc))}]
    set s [expr {$s+($i == $n ? 1 : ($i % 2 ? 4 : 2))*$g}]
  }
  set s [expr {$s*$h/3 + 2*$w*$w*$fpd*$fpd/($n*$h)}]
  return [expr {sqrt($s/($fc/3))}]
}
# what a gate source of parameters p (fitted over the band up to fhi) leaves
# out of the output, from a .noise table (trapezoid on its grid, from 1 kHz:
# below, the source carries everything, sinc^4 > 0.999): within the band the
# fit less what the source carries, above it the whole table less what the
# source carries, through the table's own gate-to-output gain on/in.  With
# 'own' the table holds sources besides the gate (the reset gates, in
# reset): what it has above the fitted gate noise is left out too.  (Within
# the band the transient carries the fit, not the table: their difference is
# the fit error, below 1 % rms and of low frequency, which a per-instant
# value must not stand for.)
proc leftout {fr in on p fit fhi own} {
  set s 0.0; set fo ""; set go 0.0
  foreach f $fr i $in o $on {
    if {$f < 1000} continue
    set h2 [expr {($o/$i)**2}]
    set c [trnoise::psd $p $f]
    set sf [budget::s_true $fit $f]
    if {$f <= $fhi} {
      set g [expr {($sf-$c)*$h2 + ($own ? max(0.0, $o*$o-$sf*$h2) : 0.0)}]
    } else {
      set g [expr {$o*$o-$c*$h2}]
    }
    if {$fo ne ""} { set s [expr {$s+0.5*($g+$go)*($f-$fo)}] }
    set fo $f; set go $g
  }
  return $s
}
# a held Gaussian value per period, drawn at td + phase/fc
proc trr {sigma period phase} {
  global fc td
  format "dc 0 trrandom(2 %.6g %.6g %.6g 0)" [expr {$period/$fc}] [expr {$td+$phase/$fc}] $sigma
}
# the instants (in carrier periods, clocks of xschem/tb/clocks.sch): the CSA
# and VGA reset gates are open at 0.25/fc of every 0.75/fc; both samplers hold
# at 1.375/fc of every 1.5/fc
set at {crst {0.75 0.25} vrst {0.75 0.25} samp {1.5 1.375}}
# put a source (element name src, value) in series with the transmission gate
# between nodes a and b of .subckt sub (the two MOS with their gate on one of
# 'gates'): their b terminals move to node 'new', the source joins new and b
proc add_tg {linesVar sub gates a b new src value} {
  upvar $linesVar lines
  set hits {}
  foreach g $gates {
    foreach {p q} {1 3 3 1} {
      lappend hits {*}[netedit::find_where $lines $sub *fet_01v8* $p $a 2 $g $q $b]
    }
  }
  set hits [lsort -unique $hits]
  # a transmission gate: at least one MOS on each of its two gate nets (an
  # extracted device may come as parallel pieces)
  foreach g $gates {
    set k 0
    foreach m $hits { if {[lindex [lindex $lines [netedit::find $lines $sub $m]] 2] eq $g} { incr k } }
    if {!$k} { error "noise: no MOS of gate $g between $a and $b in $sub (a transmission gate's half is missing): $hits" }
  }
  foreach m $hits { netedit::rename_node lines $sub $m $b $new }
  netedit::add lines $sub "$src $new $b $value"
}
# the one NMOS of the flat extracted readout with gate g and drain d
proc pex_mos {rl d g} {
  set r [concat [netedit::find_where $rl readout *nfet_01v8 1 $d 2 $g] [netedit::find_where $rl readout *nfet_01v8 3 $d 2 $g]]
  if {[llength $r] != 1} { error "noise: [llength $r] NMOS with gate $g and drain or source $d in the extracted readout (want exactly one): $r" }
  return [lindex $r 0]
}
proc pex_res {rl node} {
  set r [concat [netedit::find_where $rl readout *res_high_po* 1 $node] [netedit::find_where $rl readout *res_high_po* 2 $node]]
  if {[llength $r] != 1} { error "noise: [llength $r] high_po resistors on $node in the extracted readout (want R_bw_lim alone)" }
  return [lindex $r 0]
}

set tvars [dict create tperiod [expr {1.5/$fc}] tstop [expr {($nskip+$csize)*1.5/$fc}] tmax $ntn]
set bvars [dict create tperiod [expr {1.5/$fc}] tstop [expr {($nskip+$bpair)*1.5/$fc}] tmax $ntn]
# the held values of the transistor chain: one Gaussian value per instant
# drawn by the bench (trnoise::gauss, seed = the chunk's, one stream per
# switch side), the same at every corner and on both views (common random
# numbers, design note D.6).  A value changes inside a clock edge that comes
# while its switch is open (xschem/tb/clocks.sch): the reset values at the
# samplers' rising edges (td + dnov, every 0.75/fc: r1 and r2 have opened
# 0.2 us and 24 us before), the samplers' values at the VGA reset's rising
# edge where both samplers hold (td + 1.25/fc + dnov, every 1.5/fc); each
# holds through its switch's next closing and opening.
foreach k {dnov tedge} { set $k [bench::param $k] }
set held [dict create \
    r [list [expr {$td+$dnov-$tedge/2}] [expr {0.75/$fc}]] \
    s [list [expr {$td+1.25/$fc+$dnov-$tedge/2}] [expr {1.5/$fc}]]]
proc held {stream kind sigma seed} {
  global held tedge tvars
  lassign [dict get $held $kind] t0 per
  set n [expr {int(([dict get $tvars tstop]-$t0)/$per) + 2}]
  return "dc 0 [trnoise::held_pwl [trnoise::gauss $seed $stream $n] $sigma $t0 $per $tedge]"
}
# a run of the transistor chain: view v at corner c and gain G (figures and
# jobs suffixed sfx), chunks 1..nch (seeds 1..nch); 'emit' reports the
# sources' figures (0 for the typical schematic run that an extracted-view
# bench adds as its anchor).  Returns the jobs and the run's job names.
proc tr_run {v c G sfx nch emit names} {
  global fc c1 vdet kb ntn rbw_src jd here trtol tvars
  lassign [spectrum ac_csa_$c] fr in on
  lassign [spectrum ac_vga${sfx}_$c] vfr vin von
  lassign [spectrum ac_vgr${sfx}_$c] rfr rin ron
  if {$fr eq "" || $vfr eq "" || $rfr eq ""} { return {} }
  set fo [trnoise::fit $fr $on 10 1e6]       ;# CSA output density
  set fi [trnoise::fit $fr $in 10 1e6]       ;# CSA, referred to its input gate
  set fv [trnoise::fit $vfr $vin 10 2e6]     ;# VGA, referred to its input gate
  set p [pas $v $c]
  set temp [bench::corner_get $c temp]
  set kt [expr {$kb*($temp+273.15)}]
  set rbw [dict get $p rbw]; set fpd [dict get $p fp]
  if {$emit} {
    bench::result vga_in_white$sfx $c [dict get $fv white] V/rtHz
    bench::result vga_in_fcorner$sfx $c [dict get $fv fcorner] Hz
  }
  if {$emit && $sfx eq ""} {
    bench::result csa_out_white $c [dict get $fo white] V/rtHz
    bench::result csa_out_fcorner $c [dict get $fo fcorner] Hz
    bench::result csa_out_alpha $c [dict get $fo alpha] 1
    bench::result csa_out_fiterr $c [expr {100*[dict get $fo rmserr]}] %
    bench::result csa_in_white $c [dict get $fi white] V/rtHz
    bench::result rbw $c $rbw Ohm
    # the CSA alone through eq. (7), eq. (10) and the rate floor (13 aF per deg/s)
    set vs [eq7_fit $fo $fpd]
    bench::result csa_sampled $c $vs V/rtHz
    set cn [expr {$vs*$c1/(4*$vdet)}]
    bench::result cn_csa $c [expr {$cn*1e18}] aF/rtHz
    bench::result rate_csa $c [expr {$cn*1e18/13}] deg/s/rtHz
  }
  # continuous sources
  set pc [trnoise::from_fit $fi $ntn]
  set pv [trnoise::from_fit $fv $ntn]
  set wr [expr {sqrt(4*$kt*$rbw)}]
  set pr [trnoise::params -white $wr -nt $ntn]
  # remainders: CSA (its output density; its gate source carries psd x the
  # CSA's gain) and R_bw_lim (both sides) through R_bw_lim C2 and C2/C3 = G
  set hrc [budget::hrc $G $fpd]
  set rem_csa [budget::integrate [list apply {{fo fi pc hrc f} {
      set so [budget::s_true $fo $f]
      expr {($so-[trnoise::psd $pc $f]*$so/[budget::s_true $fi $f])*[{*}$hrc $f]} }} $fo $fi $pc $hrc]]
  set rem_r [expr {$rbw_src ? [budget::rem_rbw $wr $pr $hrc] : 0.0}]
  set rem_vs [leftout $vfr $vin $von $pv $fv 2e6 0]
  set rem_vr [leftout $rfr $rin $ron $pv $fv 2e6 1]
  set d_samp [expr {2*$kt/[dict get $p cs] + $rem_vs + $rem_csa + $rem_r}]
  set d_vrst [expr {$rem_vr + $rem_csa + $rem_r}]
  set d_crst [expr {2*$kt/[dict get $p c1]}]
  foreach k {rem_csa rem_r rem_vs rem_vr d_samp d_vrst d_crst} {
    if {$emit} { bench::result ${k}_rms$sfx $c [expr {sqrt(max(0,[set $k]))}] V }
  }
  foreach k {d_samp d_vrst d_crst} { set s($k) [expr {sqrt(max(0,[set $k])/2)}] }
  set jobs {}
  for {set k 1} {$k <= $nch} {incr k} {
    foreach x {p n} {
      set hv(cr$x) [held cr$x r $s(d_crst) $k]
      set hv(vr$x) [held vr$x r $s(d_vrst) $k]
      set hv(si$x) [held si$x s $s(d_samp) $k]
      set hv(sq$x) [held sq$x s $s(d_samp) $k]
    }
    set tag tr${sfx}_${v}_${c}_$k
    if {$v eq "pex"} {
      # flat extracted readout: the same sources found by their connections,
      # the continuous ones in the order the schematic's hierarchy gives them
      # (the CSA's, the VGA's, R_bw_lim P and N), which is the order in which
      # ngspice draws their values
      set rl [netedit::read [bench::netlist pex readout]]
      set m1 [pex_mos $rl xcsa.f1 inp]
      netedit::rename_node rl readout $m1 inp nzc
      netedit::add rl readout "Vnz nzc inp dc 0 [trnoise::spice $pc]"
      set m2 [pex_mos $rl xvga.f1 xvga.ap]
      netedit::rename_node rl readout $m2 xvga.ap nzv
      netedit::add rl readout "Vnv nzv xvga.ap dc 0 [trnoise::spice $pv]"
      if {$rbw_src} {
        foreach x {p n} {
          netedit::rename_node rl readout [pex_res $rl xvga.x$x] csa$x nzr$x
          netedit::add rl readout "Vnr$x nzr$x csa$x dc 0 [trnoise::spice $pr]"
        }
      }
      foreach x {p n} {
        add_tg rl readout {r1 xcsa.r1b} in$x csa$x nzcr$x Vcr$x $hv(cr$x)
        add_tg rl readout {r2 xvga.r2b} xvga.a$x vga$x nzvr$x Vvr$x $hv(vr$x)
        add_tg rl readout {si xsi.phb} oi$x vga$x nzsi$x Vsi$x $hv(si$x)
        add_tg rl readout {sq xsq.phb} oq$x vga$x nzsq$x Vsq$x $hv(sq$x)
      }
      set fro [file join $jd readout_$tag.spice]; netedit::write $fro $rl
      set over [dict create readout $fro]
    } else {
      set cl [gate_source $v csa inp "dc 0 [trnoise::spice $pc]"]
      set vl [gate_source $v vga ap "dc 0 [trnoise::spice $pv]"]
      # the Q sampler as a cell of its own (sampler_q), so that it holds
      # values of its own
      set sl [netedit::read [bench::netlist $v sampler]]
      set ql [lmap l $sl {regsub {^\.subckt sampler } $l {.subckt sampler_q }}]
      foreach x {p n} X {P N} {
        add_tg cl csa {r1 r1b} in$x out$x nzr$x Vr$x $hv(cr$x)
        add_tg vl vga {r2 r2b} a$x out$x nzr$x Vr$x $hv(vr$x)
        add_tg sl sampler {ph phb} out$x in$x nzs$x Vs$x $hv(si$x)
        add_tg ql sampler_q {ph phb} out$x in$x nzs$x Vs$x $hv(sq$x)
        if {$rbw_src} {
          netedit::rename_node vl vga XRBW$X in$x nzb$x
          netedit::add vl vga "Vb$x nzb$x in$x dc 0 [trnoise::spice $pr]"
        }
      }
      set rl [netedit::read [file join $::ROOT build [bench::block] netlist common readout.spice]]
      set i [netedit::find $rl readout xsq]
      lset rl $i [lreplace [lindex $rl $i] end end sampler_q]
      set over [dict create]
      foreach b {csa vga sampler readout} l [list $cl $vl [concat $sl $ql] $rl] {
        set f [file join $jd ${b}_$tag.spice]; netedit::write $f $l; dict set over $b $f
      }
    }
    lappend jobs [dict create name [lindex $names [expr {$k-1}]] tb tb_sensor_readout view $v corner $c pidseed $k \
        params [gpar $G] ctl [file join $here .. common samples.ctl.spice] vars $tvars override $over pre $trtol]
  }
  return $jobs
}
# the anchor: the schematic at typical, nch_a chunks at each gain; every other
# run (another corner, or the extracted view) takes the first nch_r chunks,
# the anchor's seeds, and its figure is its own density times the anchor's
# over all its chunks / the anchor's over those same chunks (section 5)
proc anc_names {sfx} {
  global nch_a
  set l {}; for {set k 1} {$k <= [dict get $nch_a $sfx]} {incr k} { lappend l anc${sfx}_$k }; return $l
}
proc run_names {sfx c} {
  global nch_r view
  if {$view eq "sch" && $c eq "tt"} { return [anc_names $sfx] }
  set l {}; for {set k 1} {$k <= $nch_r} {incr k} { lappend l tr${sfx}_${c}_$k }; return $l
}
set jobs {}
foreach run $runs {
 lassign $run G sfx rcs
 foreach c $rcs {
   set nm [run_names $sfx $c]
   lappend jobs {*}[tr_run $view $c $G $sfx [llength $nm] 1 $nm]
 }
 if {$view ne "sch" || "tt" ni $rcs} {
   set nm [anc_names $sfx]
   lappend jobs {*}[tr_run sch tt $G $sfx [llength $nm] 0 $nm]
 }
}

# ---- 4. the behavioural value at each hand corner (temperature) ---------------
# (one per corner of the run: the corner's temperature and its own R and C)
set hb [dict create]
foreach run $runs {
 lassign $run G sfx rcs
 foreach c $rcs {
  set h [budget::hand_corner [bench::corner_get $c temp]]
  set oc [own $c]
  if {[catch {budget::eval $h $G $ntn $oc} b]} { bench::die "noise: hand budget at $c: $b" }
  dict set hb $sfx$c $b
  set crst [trr [expr {sqrt([dict get $b d_crst]/2)}] {*}[dict get $at crst]]
  set vrst [trr [expr {sqrt([dict get $b d_vrst]/2)}] {*}[dict get $at vrst]]
  set samp [trr [expr {sqrt([dict get $b d_samp]/2)}] {*}[dict get $at samp]]
  set rl [netedit::read [file join $::ROOT build [bench::block] netlist common readout.spice]]
  netedit::rename_node rl readout xvga csap nzc
  netedit::add rl readout "Vnc nzc csap dc 0 [trnoise::spice [dict get $b pco]]"
  set vl [netedit::read [bench::netlist beh vga]]
  set i [lsearch -regexp $vl {^Vnz }]
  lset vl $i "Vnz vgps vgp dc 0 [trnoise::spice [dict get $b pv]]"
  set cl [netedit::read [bench::netlist beh csa]]
  set sl [netedit::read [bench::netlist beh sampler]]
  foreach x {p n} {
    netedit::rename_node vl vga Rbw$x in$x nzb$x
    netedit::add vl vga "Vb$x nzb$x in$x dc 0 [trnoise::spice [dict get $b pr]]"
    netedit::rename_node vl vga Sr$x out$x nzr$x
    netedit::add vl vga "Vr$x nzr$x out$x $vrst"
    netedit::rename_node cl csa S1$x out$x nzr$x
    netedit::add cl csa "Vr$x nzr$x out$x $crst"
    netedit::rename_node sl sampler S$x in$x nzs$x
    netedit::add sl sampler "Vs$x nzs$x in$x $samp"
  }
  set over [dict create]
  foreach n {readout vga csa sampler} l [list $rl $vl $cl $sl] {
    set f [file join $jd ${n}_beh${sfx}_$c.spice]; netedit::write $f $l; dict set over $n $f
  }
  for {set k 1} {$k <= $bchunk} {incr k} {
    lappend jobs [dict create name beh${sfx}_${c}_$k tb tb_sensor_readout view beh corner $h pidseed [expr {100+$k}] \
        params [dict merge [gpar $G] $oc] ctl [file join $here .. common samples.ctl.spice] vars $bvars override $over pre $trtol]
  }
 }
}
puts "   transient noise: chunks of $csize I/Q pairs; the anchor (schematic, tt) [join [lmap {k v} $nch_a {expr {$k eq "" ? "$v chunk(s) at the operating gain" : "$v at G = 8"}}] {, }], every other run $nch_r, seeds 1..$nch_r; behavioural value: $bchunk chunk(s) of $bpair pairs per corner; NT = $ntn s; gains [join [lmap r $runs {lindex $r 0}] {, }]"
bench::run $jobs

# ---- 5. results ----------------------------------------------------------------
# the I and Q samples of one or more jobs (chunks of one run) after the
# start-up pairs, each stream less its mean (the offset)
proc streams {jobs} {
  global nskip
  set si {}; set sq {}
  foreach job $jobs {
    set f [file join [bench::dir] $job samples.txt]
    if {![file exists $f]} { return {} }
    lassign [bench::read_wrdata $f] vi vq
    lappend si {*}[lrange $vi [expr {$nskip+1}] end]
    lappend sq {*}[lrange $vq [expr {$nskip+1}] end]
  }
  set out {}
  foreach s [list $si $sq] {
    set m [stats::mean $s]
    lappend out [lmap x $s {expr {$x-$m}}]
  }
  return $out
}
# the sampled density of centred streams, rms/sqrt(fc/3) (the two means cost
# two degrees of freedom), and its degrees of freedom
proc dens {st} {
  global fc
  if {$st eq ""} { return {nan 0} }
  set v [concat {*}$st]
  set n [expr {[llength $v]-2}]
  list [expr {sqrt([llength $v]/double($n))*[stats::rms $v]/sqrt($fc/3)}] $n
}
proc sampled {jobs} { dens [streams $jobs] }
# the correlation of two runs' centred streams, I with I and Q with Q, pooled
proc corr {a b} {
  set ab 0.0; set aa 0.0; set bb 0.0
  foreach x [concat {*}$a] y [concat {*}$b] {
    set ab [expr {$ab+$x*$y}]; set aa [expr {$aa+$x*$x}]; set bb [expr {$bb+$y*$y}]
  }
  expr {$aa > 0 && $bb > 0 ? $ab/sqrt($aa*$bb) : 0.0}
}
foreach run $runs {
 lassign $run G sfx rcs
 set gain [expr {4*$vdet*$G/$c1}]      ;# d(Vout)/d(Cs) at gain G (eq. 9)
 set bref [dict create]; set bn [dict create]; set bvh [dict create]
 foreach h $rcs {
  set chunks {}
  for {set k 1} {$k <= $bchunk} {incr k} { lappend chunks beh${sfx}_${h}_$k }
  lassign [sampled $chunks] d n
  dict set bref $h $d
  set b [dict get $hb $sfx$h]
  # the hand budget per mechanism, as densities rms/sqrt(fc/3)
  foreach k {v_csa v_r v_vga v_swvga v_samp total} m {csa rbw vga vga_gates sampler total} {
    bench::result hand_$m$sfx $h [expr {sqrt([dict get $b $k])/sqrt($fc/3)}] V/rtHz
  }
  if {$sfx eq ""} {
    foreach {k u} {csa_out_white V/rtHz csa_out_fcorner Hz vga_in_white V/rtHz ngc 1 cp_vga F gbw Hz fcl Hz ron Ohm} {
      bench::result hand_$k $h [dict get $b $k] $u
    }
  }
  dict set bn $h $n
  dict set bvh $h [expr {20*log10($d/(sqrt([dict get $b total])/sqrt($fc/3)))}]
 }
 # the anchor over all its chunks
 set anc [anc_names $sfx]
 lassign [sampled $anc] da na
 foreach c $rcs {
  # the run's own density over its chunks, and the anchor's over the same
  # chunks (the same seeds): the run's figure is its own density times the
  # anchor's whole over the anchor's part, a ratio estimate whose added
  # error is sqrt((1 - rho^2)/n) (natural log; rho their correlation)
  set own [run_names $sfx $c]
  set sx [streams $own]
  set sa [streams [lrange $anc 0 [expr {[llength $own]-1}]]]
  lassign [dens $sx] dx n
  lassign [dens $sa] dak
  bench::result noise_n$sfx $c $n 1
  if {$n && $na} {
    set d [expr {$dx*$da/$dak}]
    bench::result noise_anchor_n$sfx $c $na 1
    bench::result noise_dens_own$sfx $c $dx V/rtHz
    bench::result noise_anchor_corr$sfx $c [corr $sx $sa] 1
  } else {
    set d nan
  }
  bench::result noise_dens$sfx $c $d V/rtHz
  set h $c
  if {$n && $na && [dict exists $bref $h]} {
    set ref [dict get $bref $h]
    bench::result noise_beh_ref$sfx $c $ref V/rtHz
    bench::result beh_n$sfx $c [dict get $bn $h] 1
    bench::result beh_vs_hand$sfx $c [dict get $bvh $h] dB
    bench::result noise_vs_beh$sfx $c [expr {20*log10($d/$ref)}] dB
    bench::result cn_chain$sfx $c [expr {$d/$gain*1e18}] aF/rtHz
    bench::result rate_chain$sfx $c [expr {$d/$gain*1e18/13}] deg/s/rtHz
  }
 }
}
bench::finish
