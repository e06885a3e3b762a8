# noise.tcl -- bench noise: the readout's sampled output noise, as the brief
# asks: ngspice's transient carries no device noise, so
#  1. .noise of each amplifier in its integration configuration, on a copy of
#     its netlist with a 0 V source at the input-pair gate (XM1): the noise
#     referred to that gate, white + 1/f fitted (tcl/trnoise.tcl);
#     the CSA run also gives the CSA output density;
#  2. a transient of the whole chain (sensor without signal -> readout) with
#     trnoise sources of those densities at the CSA and VGA input gates and
#     R_bw_lim's thermal noise (4kTR, R read from the netlist under test at
#     the corner, by an operating-point job) in series with it; the held I
#     and Q samples give the sampled output density rms/sqrt(fc/3).  Each
#     corner's transient is split into chunks with distinct transient-noise
#     seeds (tcl/bench.tcl, pidseed) that run in parallel and are pooled;
#  3. the behavioural value it is held to (spec/noise_ref.tcl): the
#     behavioural chain with, at the same places, the VGA-input density (the
#     signed-off CSA output density at typical), R_bw_lim's thermal noise and
#     the VGA's input noise at typical.  Mode 'reference' recomputes it.
# Also: the CSA part alone through eq. (7), the equivalent noise capacitance
# (eq. 10) and the rate noise floor with the paper's 13 aF/(deg/s).
# Usage: tclsh noise.tcl [short|full|reference] [sch|pex] [-corners SET|LIST] [-fault NAME] [-set noise_pairs=N]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
set refmode [expr {[lindex $argv 0] eq "reference"}]
if {$refmode} { set argv [lreplace $argv 0 0 full] }
bench::start noise $argv
set view [bench::view]
set here [bench::here]
source [file join [manifest::dir] spec noise_ref.tcl]
source [file join $here .. common passives.tcl]

# design constants (params.spice)
foreach k {fc c1 c2 vdet} { set $k [bench::param $k] }
set fpd [bench::param fp]
set tp [expr {1/$fc}]
set kb 1.380649e-23
# I/Q pairs per corner; the planted-fault runs need fewer (-set noise_pairs=N):
# the fault moves the noise by ~3 dB
set npair [bench::knob noise_pairs [expr {$refmode ? 2000 : [bench::pick 400 800]}]]
set nskip 2
# chunks of about 200 pairs (2 of start-up each), one transient-noise seed
# each: few enough that the start-up and the model parsing cost little, many
# enough that every core has a job (2 per corner in make test, 4 in make)
set nchunk [expr {max(1, round($npair/200.0))}]
set cpair [expr {int(ceil($npair/double($nchunk)))}]
# trnoise sample interval, the same in both views so that the comparison is
# like for like: 1 us passes what R_bw_lim C2 lets through (fp = 100 kHz)
# and cuts the VGA's own wideband noise above ~300 kHz in both views.  The
# transistor chain costs ~0.8 ms per time point and ngspice takes ~4.5 points
# per trnoise sample: 1 s per I/Q pair at NT = 1 us.
set ntn [expr {0.1/$fpd}]
set corners [expr {$refmode ? "tt" : [bench::corner_names]}]

# copies of the block netlists with a 0 V (ac) or trnoise source at the gate
proc gate_source {view block gatenet value out} {
  set lines [netedit::read [bench::netlist $view $block]]
  netedit::rename_node lines $block XM1 $gatenet nzg
  netedit::add lines $block "Vnz nzg $gatenet $value"
  return $lines
}
proc vga_copy {view value rvalue acmode out {rbw ""}} {
  set lines [gate_source $view vga ap $value $out]
  foreach s {P N} n {inp inn} {
    if {$acmode} {
      # R_bw_lim noiseless here: its noise enters as a source of its own
      set i [netedit::find $lines vga XRBW$s]
      lset lines $i "XRBW$s [lindex [lindex $lines $i] 1] $n VSS rbwq"
      netedit::add lines vga "Rdc$s a[string tolower [string index $s 0]] out[string tolower [string index $s 0]] 1e12 noisy=0"
    } elseif {$s eq "P"} {
      netedit::rename_node lines vga XRBWP inp nzr
      netedit::add lines vga "Vnr nzr inp $rvalue"
    }
  }
  if {$acmode} {
    lappend lines ".subckt rbwq a b c" "R1 a b $rbw noisy=0" ".ends"
  }
  netedit::write $out $lines
  return $out
}
set jd [file join [bench::dir] netlists]
# .noise runs on the transistor schematic of each block; for the extracted
# view the same device noise is injected into the flat extracted netlist
set acview [expr {$view eq "pex" ? "sch" : $view}]

# its resistance at the corner: an operating-point job with the same element
# (model, length) biased at the input common mode, 50 mV across it
set vcm [bench::param vcmi]
set rviews [lsort -unique [list $acview $view]]
set jobs {}
foreach c $corners {
  foreach rv $rviews {
    set toks [passives::rbw_line $rv]
    lappend jobs [dict create name rbw_${rv}_$c view $rv corner $c ctl [file join $here rbw_op.ctl.spice] \
        body [list "Va ra 0 dc [expr {$vcm+0.05}]" "Vb rb 0 dc $vcm" "XRT ra rb 0 [join [lrange $toks 4 end] { }]"]]
  }
}
bench::run $jobs
proc rbw_at {rv c} {
  set f [file join [bench::dir] rbw_${rv}_$c rbw.txt]
  if {![file exists $f]} { return nan }
  return [dict get [bench::read_values $f] rbw]
}
set jobs {}
foreach c $corners {
  set rbw [rbw_at $acview $c]
  set f [file join $jd csa_ac_$c.spice]
  netedit::write $f [gate_source $acview csa inp "dc 0 ac 0" $f]
  lappend jobs [dict create name ac_csa_$c tb tb_noise_csa view $acview corner $c \
      ctl [file join $here noise_ac.ctl.spice] vars {nsrc v.xcsa.vnz} override [dict create csa $f]]
  set f [vga_copy $acview "dc 0 ac 0" {} 1 [file join $jd vga_ac_$c.spice] $rbw]
  lappend jobs [dict create name ac_vga_$c tb tb_noise_vga view $acview corner $c \
      ctl [file join $here noise_ac.ctl.spice] vars {nsrc v.xvga.vnz} override [dict create vga $f]]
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
# eq. (7) through R_bw_lim C2 (pole fpd), G = 1, for a fitted density: the
# sampled density rms/sqrt(fc/3) (Simpson on a grid fine against the cosine,
# up to 200 fp; beyond, the 1/f^2 tail alone)
proc eq7_fit {fit} {
  global fc fpd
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

set fits {}
foreach c $corners {
  lassign [spectrum ac_csa_$c] fr in on
  lassign [spectrum ac_vga_$c] vfr vin von
  if {$fr eq "" || $vfr eq ""} continue
  set fo [trnoise::fit $fr $on 10 1e6]       ;# CSA output density
  set fi [trnoise::fit $fr $in 10 1e6]       ;# CSA, referred to its input gate
  set fv [trnoise::fit $vfr $vin 10 2e6]     ;# VGA, referred to its input gate
  dict set fits $c [list $fo $fi $fv]
  bench::result csa_out_white $c [dict get $fo white] V/rtHz
  bench::result csa_out_fcorner $c [dict get $fo fcorner] Hz
  bench::result csa_out_alpha $c [dict get $fo alpha] 1
  bench::result csa_out_fiterr $c [expr {100*[dict get $fo rmserr]}] %
  bench::result csa_in_white $c [dict get $fi white] V/rtHz
  bench::result vga_in_white $c [dict get $fv white] V/rtHz
  bench::result vga_in_fcorner $c [dict get $fv fcorner] Hz
  # the CSA alone through eq. (7), eq. (10) and the rate floor (13 aF per deg/s)
  set vs [eq7_fit $fo]
  bench::result csa_sampled $c $vs V/rtHz
  set cn [expr {$vs*$c1/(4*$vdet)}]
  bench::result cn_csa $c [expr {$cn*1e18}] aF/rtHz
  bench::result rate_csa $c [expr {$cn*1e18/13}] deg/s/rtHz
  set cnw [expr {$c1/$vdet*sqrt(2*acos(-1)*$fpd/32*3/$fc)*[dict get $fo white]}]
  bench::result cn_csa_eq10 $c [expr {$cnw*1e18}] aF/rtHz
}

# the one NMOS of the flat extracted readout with gate g and drain d; Magic
# writes a symmetric device's diffusions in either order, so d may be node 1 or 3
proc pex_mos {rl d g} {
  set r [concat [netedit::find_where $rl readout *nfet_01v8 1 $d 2 $g] [netedit::find_where $rl readout *nfet_01v8 3 $d 2 $g]]
  if {[llength $r] != 1} { error "noise: [llength $r] NMOS with gate $g and drain or source $d in the extracted readout (want exactly one): $r" }
  return [lindex $r 0]
}
# transient jobs: the transistor chain with its own densities, in chunks
set tvars [dict create tperiod [expr {1.5*$tp}] tstop [expr {($nskip+$cpair)*1.5*$tp}] tmax $ntn]
set rvars [dict create tperiod [expr {1.5*$tp}] tstop [expr {($nskip+$npair)*1.5*$tp}] tmax $ntn]
puts "   transient noise: $nchunk chunk(s) of $cpair I/Q pairs per corner, seeds 1..$nchunk"
set jobs {}
foreach c [expr {$refmode ? "" : $corners}] {
  if {![dict exists $fits $c]} continue
  lassign [dict get $fits $c] fo fi fv
  set temp [bench::corner_get $c temp]
  set rbw [rbw_at $view $c]
  bench::result rbw $c $rbw Ohm
  set pr [trnoise::params -white [expr {sqrt(4*$kb*($temp+273.15)*$rbw)}] -nt $ntn]
  set pc [trnoise::params -white [dict get $fi white] -kf [dict get $fi kf] -alpha [dict get $fi alpha] -nt $ntn]
  set pv [trnoise::params -white [dict get $fv white] -kf [dict get $fv kf] -alpha [dict get $fv alpha] -nt $ntn]
  if {$view eq "pex"} {
    # flat extracted readout: find the two input devices and R_bw_lim (P side)
    # by their connections and put the same three sources there
    set rl [netedit::read [bench::netlist pex readout]]
    set m1 [pex_mos $rl xcsa.f1 inp]
    netedit::rename_node rl readout $m1 inp nzc
    netedit::add rl readout "Vnz nzc inp dc 0 [trnoise::spice $pc]"
    set m2 [pex_mos $rl xvga.f1 xvga.ap]
    netedit::rename_node rl readout $m2 xvga.ap nzv
    netedit::add rl readout "Vnv nzv xvga.ap dc 0 [trnoise::spice $pv]"
    netedit::rename_node rl readout [passives::rbw_pex_inst $rl] csap nzr
    netedit::add rl readout "Vnr nzr csap dc 0 [trnoise::spice $pr]"
    set fro [file join $jd readout_tr_$c.spice]; netedit::write $fro $rl
    set over [dict create readout $fro]
  } else {
    set fcsa [file join $jd csa_tr_$c.spice]
    netedit::write $fcsa [gate_source $view csa inp "dc 0 [trnoise::spice $pc]" $fcsa]
    set fvga [vga_copy $view "dc 0 [trnoise::spice $pv]" "dc 0 [trnoise::spice $pr]" 0 [file join $jd vga_tr_$c.spice]]
    set over [dict create csa $fcsa vga $fvga]
  }
  for {set k 1} {$k <= $nchunk} {incr k} {
    lappend jobs [dict create name tr_${c}_$k tb tb_sensor_readout view $view corner $c pidseed $k \
        ctl [file join $here .. common samples.ctl.spice] vars $tvars override $over]
  }
}
# the behavioural value: densities at typical from the reference file, or
# (mode reference) from this run's tt fits
if {$refmode} {
  lassign [dict get $fits tt] fo fi fv
  set rcsa [dict create white [dict get $fo white] kf [dict get $fo kf] alpha [dict get $fo alpha]]
  set rvga [dict create white [dict get $fv white] kf [dict get $fv kf] alpha [dict get $fv alpha]]
  set pr [trnoise::params -white [expr {sqrt(4*$kb*300.15*[bench::param rbw])}] -nt $ntn]
  set po [trnoise::params -white [dict get $rcsa white] -kf [dict get $rcsa kf] -alpha [dict get $rcsa alpha] -nt $ntn]
  set pv [trnoise::params -white [dict get $rvga white] -kf [dict get $rvga kf] -alpha [dict get $rvga alpha] -nt $ntn]
  set rl [netedit::read [file join $::ROOT build readout netlist common readout.spice]]
  netedit::rename_node rl readout xvga csap nzc
  netedit::add rl readout "Vnc nzc csap dc 0 [trnoise::spice $po]"
  set fro [file join $jd readout_beh.spice]; netedit::write $fro $rl
  set vl [netedit::read [bench::netlist beh vga]]
  set i [lsearch -regexp $vl {^Vnz }]
  lset vl $i "Vnz vgps vgp dc 0 [trnoise::spice $pv]"
  netedit::rename_node vl vga Rbwp inp nzr
  netedit::add vl vga "Vnr nzr inp dc 0 [trnoise::spice $pr]"
  set fvb [file join $jd vga_beh.spice]; netedit::write $fvb $vl
  lappend jobs [dict create name beh_ref tb tb_sensor_readout view beh corner tt pidseed 1 \
      ctl [file join $here .. common samples.ctl.spice] vars $rvars override [dict create readout $fro vga $fvb]]
  # R_bw_lim's part alone (the only source whose value is a temperature, 4kTR:
  # see the comparison below)
  set vl [netedit::read [bench::netlist beh vga]]
  netedit::rename_node vl vga Rbwp inp nzr
  netedit::add vl vga "Vnr nzr inp dc 0 [trnoise::spice $pr]"
  set fvr [file join $jd vga_beh_r.spice]; netedit::write $fvr $vl
  lappend jobs [dict create name beh_ref_r tb tb_sensor_readout view beh corner tt pidseed 2 \
      ctl [file join $here .. common samples.ctl.spice] vars $rvars override [dict create vga $fvr]]
}
bench::run $jobs

# the pooled I and Q samples of one or more jobs (chunks of one corner)
proc sampled {jobs} {
  global nskip fc
  set si {}; set sq {}
  foreach job $jobs {
    set f [file join [bench::dir] $job samples.txt]
    if {![file exists $f]} { return {nan 0} }
    lassign [bench::read_wrdata $f] vi vq
    lappend si {*}[lrange $vi [expr {$nskip+1}] end]
    lappend sq {*}[lrange $vq [expr {$nskip+1}] end]
  }
  # noise is the fluctuation: each stream's mean (the offset, a layout or
  # mismatch figure of its own, the same in every chunk) is removed, which
  # costs one degree of freedom
  set v {}
  foreach s [list $si $sq] {
    set m [stats::mean $s]
    foreach x $s { lappend v [expr {$x-$m}] }
  }
  set n [expr {[llength $v]-2}]
  return [list [expr {sqrt([llength $v]/double($n))*[stats::rms $v]/sqrt($fc/3)}] $n]
}
set gain1 [expr {4*$vdet/$c1}]      ;# d(Vout)/d(Cs) at G = 1 (eq. 9)
foreach c [expr {$refmode ? "" : $corners}] {
  if {![dict exists $fits $c]} continue
  set chunks {}
  for {set k 1} {$k <= $nchunk} {incr k} { lappend chunks tr_${c}_$k }
  lassign [sampled $chunks] d n
  bench::result noise_n $c $n 1
  bench::result noise_dens $c $d V/rtHz
  if {$n} {
    # the behavioural value at the corner's temperature: the transistor chain's
    # R_bw_lim source is 4kTR at that temperature (above), so the reference's
    # R_bw_lim part is scaled the same way; its op-amp densities stay frozen
    # at typical, so that a noisier amplifier still fails
    set tk [expr {[bench::corner_get $c temp]+273.15}]
    set ref [expr {sqrt($noise_ref(beh_density)**2 + $noise_ref(beh_r_density)**2*($tk/300.15-1))}]
    bench::result noise_beh_ref $c $ref V/rtHz
    bench::result noise_vs_beh $c [expr {20*log10($d/$ref)}] dB
    bench::result cn_chain $c [expr {$d/$gain1*1e18}] aF/rtHz
    bench::result rate_chain $c [expr {$d/$gain1*1e18/13}] deg/s/rtHz
  }
}
if {$refmode} {
  lassign [sampled beh_ref] d n
  bench::result beh_density tt $d V/rtHz
  bench::result beh_n tt $n 1
  lassign [sampled beh_ref_r] dr nr
  bench::result beh_r_density tt $dr V/rtHz
  puts "                        R_bw_lim part alone $dr V/rtHz from N = $nr samples"
  lassign [dict get $fits tt] fo fi fv
  puts "reference figures (tt): csa_out white [dict get $fo white] kf [dict get $fo kf] alpha [dict get $fo alpha]"
  puts "                        vga_in  white [dict get $fv white] kf [dict get $fv kf] alpha [dict get $fv alpha]"
  puts "                        behavioural density $d V/rtHz from N = $n samples"
}
bench::finish
