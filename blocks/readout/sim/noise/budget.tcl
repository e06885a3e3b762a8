# budget.tcl -- the readout's sampled-noise budget by hand analysis (design
# note A.8): the behavioural value that the transistor chain's sampled noise is
# held to.  It is an independent derivation: the hand circuit (the design's
# device sizes and bias currents, the design's capacitors, hand estimates of
# the node parasitics and of the VGA's bandwidth) with single-device data
# characterised by ngspice on one transistor at a time (gate-referred noise,
# gm, Cgg at the design's current and Vds = 0.9 V; as the design note's A.1
# table), never a run of the readout's netlists.  Sourced by noise.tcl.
#
#   budget::jobs CORNER        char jobs (one device each) at a hand corner
#   budget::hand_corner TEMP   tt at that temperature (tt, tt_hot, tt_cold)
#   budget::eval CORNER G NT   after the jobs: dict of the hand densities
#                              (trnoise parameter dicts for the behavioural
#                              chain's sources), per-instant variances and the
#                              analytic budget per mechanism
namespace eval budget {
  variable kb 1.380649e-23
  # devices of the hand analysis: type W L nf and the design's drain current
  # (design note A.3; every current is mirrored from IBIAS = 10 uA)
  variable dev {
    csa_m1  {n 800 0.5 40 48e-6}
    csa_m3  {p 138 2   12 58e-6}
    csa_m11 {n 16  6   2  10e-6}
    vga_m1  {n 100 0.5 10 19e-6}
    vga_m3  {p 60  2   5  24e-6}
    vga_m11 {n 24  6   2  5e-6}
  }
  # hand estimates of what the sized circuit adds (design note A.8):
  #  cp_csa  CSA input node besides Cgg(M1): CMFB gate MC1 (20/1 um, 2/3 of
  #          W L Cox = 8.8 fF/um^2) 0.12 pF, reset gates' junctions 0.02 pF
  #  cp_vga  VGA summing node besides Cgg(M1): reset and gain-bank gates'
  #          junctions, 4 x (8 + 8..16 um) x 0.29 um diffusion, about 0.05 pF
  #  cl_vga  VGA output load besides C3: COP 1 pF + the tracking sampler 1 pF
  #          + the CM sense network's 0.1 pF
  variable cp_csa 0.14e-12
  variable cp_vga 0.10e-12
  variable cl_vga 5.1e-12
  # R_bw_lim's temperature coefficient (high_po, design note A.2)
  variable tc_rbw 5e-4
}
proc budget::hand_corner {temp} {
  expr {$temp < 0 ? "tt_cold" : ($temp > 60 ? "tt_hot" : "tt")}
}
# one job per device: operating point at its drain current (a high-gain
# servo holds the drain at 0.9 V through a 1 GH choke, so it is open at the
# frequencies of the .noise run), gm, Cgg, and the gate-referred density;
# and one for the VGA reset gate's resistance (16/16 um transmission gate,
# low-threshold nfet: design note D.9)
proc budget::jobs {corner} {
  variable dev
  set here [file dirname [info script]]
  set jobs {}
  foreach {name d} $dev {
    lassign $d t w l nf id
    set mod [expr {$t eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    if {$t eq "n"} {
      set body [list "Vdd vdd 0 1.8" "Idd vdd d $id" "XM d g 0 0 $mod W=$w L=$l nf=$nf"]
    } else {
      set body [list "Vdd s 0 1.8" "Idd d 0 $id" "XM d g s s $mod W=$w L=$l nf=$nf"]
    }
    lappend body "Vref dref 0 0.9" "Eg ge 0 d dref 1e4" "Lg ge g 1e9" "Cg g ac 1" "Vac ac 0 dc 0 ac 1"
    lappend jobs [dict create name hand_${name}_$corner view sch corner $corner body $body \
        ctl [file join [bench::dir] device_$t.ctl.spice]]
  }
  set vm [bench::param vcmo]
  lappend jobs [dict create name hand_sw_$corner view sch corner $corner \
      body [list "Va a 0 [expr {$vm+0.001}]" "Vb b 0 $vm" "Vh h 0 1.8" \
          "XN a h b 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2" "XP a 0 b h sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2"] \
      ctl [file join [bench::dir] switch.ctl.spice]]
  return $jobs
}
# the control scripts of those jobs (written under build/, one per device type)
proc budget::write_ctl {} {
  foreach t {n p} {
    set m [expr {$t eq "n" ? "m.xm.msky130_fd_pr__nfet_01v8" : "m.xm.msky130_fd_pr__pfet_01v8"}]
    bench::spit [file join [bench::dir] device_$t.ctl.spice] [join [list \
        "* device_$t.ctl.spice -- one device at its drain current: gm, Cgg, gate-referred noise" \
        "op" "let gm = @$m\[gm\]" "let cgg = @$m\[cgg\]" \
        "echo \"gm=\$&gm\" > dev.txt" "echo \"cgg=\$&cgg\" >> dev.txt" \
        "noise v(d) vac dec 20 10 100meg" "setplot noise1" "set wr_singlescale" \
        "wrdata noise.txt inoise_spectrum"] \n]\n
  }
  bench::spit [file join [bench::dir] switch.ctl.spice] [join [list \
      "* switch.ctl.spice -- the VGA reset gate's resistance at the output common mode" \
      "op" "let ron = 0.001/abs(i(va))" "echo \"ron=\$&ron\" > dev.txt"] \n]\n
}
proc budget::read_dev {job} {
  set d [bench::read_values [file join [bench::dir] $job dev.txt]]
  set f [file join [bench::dir] $job noise.txt]
  if {[file exists $f]} {
    lassign [bench::read_wrdata $f] s
    set fr {}
    foreach l [split [bench::slurp $f] \n] {
      if {[llength $l] == 2 && [string is double [lindex $l 0]]} { lappend fr [lindex $l 0] }
    }
    dict set d freq $fr
    dict set d sg $s
  }
  return $d
}
# the one-sided S(f)^2 of a trnoise source's true density (white + 1/f^alpha)
proc budget::s_true {fit f} {
  expr {[dict get $fit white]**2 + ([dict get $fit kf] > 0 ? [dict get $fit kf]/$f**[dict get $fit alpha] : 0)}
}
# integral of cmd(f) df over 1 Hz .. fmax on a logarithmic grid (trapezoid)
proc budget::integrate {cmd {fmax 2e9} {ppd 60}} {
  set n [expr {int($ppd*log10($fmax))}]
  set s 0.0; set fo 1.0; set go [{*}$cmd 1.0]
  for {set i 1} {$i <= $n} {incr i} {
    set f [expr {10**($i/double($ppd))}]
    set g [{*}$cmd $f]
    set s [expr {$s+0.5*($g+$go)*($f-$fo)}]
    set fo $f; set go $g
  }
  return $s
}
# |H|^2 helpers (complex arithmetic by hand)
proc budget::cabs2 {re im} { expr {$re*$re+$im*$im} }
# |H|^2 from R_bw_lim's series source (or the CSA output) to the VGA output:
# C2/C3 = G through the pole of R_bw_lim and C2
proc budget::hrc {G fp} { list apply {{G fp f} {expr {$G*$G/(1+($f/$fp)**2)}}} $G $fp }
# what the white trnoise sources of R_bw_lim (density w each, parameters p)
# leave out above their band, both sides, through hrc: V^2 per instant
proc budget::rem_rbw {w p hrc} {
  expr {2*[integrate [list apply {{w p hrc f} {
      expr {($w*$w-[trnoise::psd $p $f])*[{*}$hrc $f]} }} $w $p $hrc]]}
}
# amplifier input-referred density (differential, referred to one input gate)
# from the three devices of a folded cascode: pair, PMOS loads, NMOS sinks
proc budget::amp_in {d1 d3 d11} {
  set g1 [dict get $d1 gm]
  set s {}
  foreach f [dict get $d1 freq] a [dict get $d1 sg] b [dict get $d3 sg] c [dict get $d11 sg] {
    lappend s [expr {sqrt(2*($a*$a + ([dict get $d3 gm]/$g1)**2*$b*$b + ([dict get $d11 gm]/$g1)**2*$c*$c))}]
  }
  return $s
}
# own: the circuit's own passives at the run's corner (design value times the
# drawn device's factor at that corner: c1 c2 c3 csamp, and rbw there), as the
# gain rows take them (what the circuit sets); without, the design values and
# R_bw_lim with its temperature coefficient
proc budget::eval {corner G nt {own {}}} {
  variable kb; variable cp_csa; variable cp_vga; variable cl_vga; variable tc_rbw
  foreach n {csa_m1 csa_m3 csa_m11 vga_m1 vga_m3 vga_m11} { set D($n) [read_dev hand_${n}_$corner] }
  set ron [dict get [read_dev hand_sw_$corner] ron]
  set temp [corners::get $corner temp]
  set kt [expr {$kb*($temp+273.15)}]
  foreach k {c1 c2 c3 csamp c0s rbw} { set $k [bench::param $k] }
  set r [expr {$rbw*(1+$tc_rbw*($temp-27))}]
  foreach k {c1 c2 c3 csamp} { if {[dict exists $own $k]} { set $k [dict get $own $k] } }
  if {[dict exists $own rbw]} { set r [dict get $own rbw] }
  set c3g [expr {$c3/$G}]
  set fp [expr {1/(2*acos(-1)*$r*$c2)}]
  set fr [dict get $D(csa_m1) freq]
  # CSA: input-referred density times the noise gain of its input node
  set ngc [expr {($c1+$c0s+[dict get $D(csa_m1) cgg]+$cp_csa)/$c1}]
  set sc [lmap x [amp_in $D(csa_m1) $D(csa_m3) $D(csa_m11)] {expr {$x*$ngc}}]
  set fco [trnoise::fit $fr $sc 10 1e6]
  # VGA: input-referred density; its summing node and bandwidth
  set sv [amp_in $D(vga_m1) $D(vga_m3) $D(vga_m11)]
  set fvi [trnoise::fit $fr $sv 10 2e6]
  set cp [expr {[dict get $D(vga_m1) cgg]+$cp_vga}]
  set gbw [expr {[dict get $D(vga_m1) gm]/(2*acos(-1)*$cl_vga)}]
  set fcl [expr {$gbw*$c3g/($c3g+$cp)}]
  set frst $gbw
  # the behavioural op-amp has no input capacitance: its noise port carries the
  # VGA density scaled by the hand noise gain ratio at low frequency
  set kv [expr {(1+($c2+$cp)/$c3g)/(1+$c2/$c3g)}]
  set fvb [dict replace $fvi white [expr {[dict get $fvi white]*$kv}] kf [expr {[dict get $fvi kf]*$kv*$kv}]]
  # trnoise sources of the behavioural chain
  set pco [trnoise::from_fit $fco $nt]
  set pv  [trnoise::from_fit $fvb $nt]
  set pr  [trnoise::params -white [expr {sqrt(4*$kt*$r)}] -nt $nt]
  # what the trnoise sources leave out above their band lands in the samples
  # as independent values per instant (design note A.8): the remainders
  set hrc [hrc $G $fp]
  # a fitted source of parameters p through transfer h: what it leaves out
  set left [list apply {{fit p h f} {
      expr {([budget::s_true $fit $f]-[trnoise::psd $p $f])*[{*}$h $f]} }}]
  set rem_csa [integrate [concat $left [list $fco $pco $hrc]]]
  set rem_r [rem_rbw [expr {sqrt(4*$kt*$r)}] $pr $hrc]
  # VGA at the sample: gate -> output, NG(f)/(1 + j f/fcl)
  set hvs [list apply {{G fp cp c3 fcl f} {
      set x [expr {$f/$fp}]
      set re [expr {1+$cp/$c3+$G/(1+$x*$x)}]; set im [expr {-$G*$x/(1+$x*$x)}]
      set y [expr {$f/$fcl}]
      expr {($re*$re+$im*$im)/(1+$y*$y)} }} $G $fp $cp $c3g $fcl]
  # VGA at the reset's release: the frozen charge over C3,
  # (Cp/C3 + G/(1 + j f/fp)) / (1 + j f/frst)
  set hvr [list apply {{G fp cp c3 frst f} {
      set x [expr {$f/$fp}]
      set re [expr {$cp/$c3+$G/(1+$x*$x)}]; set im [expr {-$G*$x/(1+$x*$x)}]
      set y [expr {$f/$frst}]
      expr {($re*$re+$im*$im)/(1+$y*$y)} }} $G $fp $cp $c3g $frst]
  set pvi [trnoise::from_fit $fvi $nt]
  set rem_vs [integrate [concat $left [list $fvi $pvi $hvs]]]
  set rem_vr [integrate [concat $left [list $fvi $pvi $hvr]]]
  # the reset gates' thermal noise (both sides) frozen over C3 through the
  # loop's bandwidth in reset
  set sw_vga [expr {2*4*$kt*$ron*acos(-1)/2*$frst}]
  # per-instant differential variances (V^2)
  set d_samp [expr {2*$kt/$csamp + $rem_vs + $rem_csa + $rem_r}]
  set d_vrst [expr {$rem_vr + $sw_vga + $rem_csa + $rem_r}]
  set d_crst [expr {2*$kt/$c1}]
  # the analytic budget per mechanism (one sample, differential V rms): the
  # continuous sources through the CDS of the VGA (reset to sample Tp/2, eq. 7)
  set tp2 [expr {0.5/[bench::param fc]}]
  set cds [list apply {{tp2 f} {expr {2*(1-cos(2*acos(-1)*$f*$tp2))}}} $tp2]
  set v_csa [integrate [list apply {{fco hrc cds f} {expr {[budget::s_true $fco $f]*[{*}$hrc $f]*[{*}$cds $f]}}} $fco $hrc $cds]]
  set v_r [integrate [list apply {{w hrc cds f} {expr {2*$w*$w*[{*}$hrc $f]*[{*}$cds $f]}}} [expr {sqrt(4*$kt*$r)}] $hrc $cds]]
  # the VGA's own: its value at the sample minus what the reset froze; the two
  # are the same low-frequency noise through different transfers (hvs, hvr),
  # correlated over Tp/2: |Hs|^2 + |Hr|^2 - 2 Re(Hs Hr*) cos(2 pi f Tp/2)
  set v_vga [integrate [list apply {{fv G fp cp c3 fcl frst tp2 f} {
      set x [expr {$f/$fp}]
      set are [expr {1+$cp/$c3+$G/(1+$x*$x)}]; set aim [expr {-$G*$x/(1+$x*$x)}]
      set y [expr {$f/$fcl}]; set bre [expr {1/(1+$y*$y)}]; set bim [expr {-$y/(1+$y*$y)}]
      set sre [expr {$are*$bre-$aim*$bim}]; set sim [expr {$are*$bim+$aim*$bre}]
      set cre [expr {$cp/$c3+$G/(1+$x*$x)}]; set cim $aim
      set z [expr {$f/$frst}]; set dre [expr {1/(1+$z*$z)}]; set dim [expr {-$z/(1+$z*$z)}]
      set rre [expr {$cre*$dre-$cim*$dim}]; set rim [expr {$cre*$dim+$cim*$dre}]
      set cross [expr {$sre*$rre+$sim*$rim}]
      expr {[budget::s_true $fv $f]*($sre*$sre+$sim*$sim+$rre*$rre+$rim*$rim-2*$cross*cos(2*acos(-1)*$f*$tp2))} }} \
      $fvi $G $fp $cp $c3g $fcl $frst $tp2]]
  set v_samp [expr {2*$kt/$csamp}]
  set total [expr {$v_csa+$v_r+$v_vga+$sw_vga+$v_samp}]
  return [dict create pco $pco pv $pv pr $pr \
      d_samp $d_samp d_vrst $d_vrst d_crst $d_crst \
      rem_csa $rem_csa rem_r $rem_r rem_vs $rem_vs rem_vr $rem_vr sw_vga $sw_vga \
      v_csa $v_csa v_r $v_r v_vga $v_vga v_swvga $sw_vga v_samp $v_samp total $total \
      csa_out_white [dict get $fco white] csa_out_fcorner [dict get $fco fcorner] \
      vga_in_white [dict get $fvi white] ngc $ngc cp_vga $cp gbw $gbw fcl $fcl ron $ron rbw $r fp $fp]
}
