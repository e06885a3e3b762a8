# Datasheet of the readout, transistor view (sourced by tcl/datasheet.tcl).
set out [file join $docs datasheet_readout.md]
set L {}
set c_all [lsort -unique [lmap k [array names results::res "chain|idd|*"] {lindex [split $k |] 2}]]
# the value nearest its limit over the corners run: the largest (max), the
# smallest (min), or the largest in magnitude with its sign (absmax, for a
# limit symmetric about zero)
proc worst {bench fig how} {
  set v {}
  foreach k [array names results::res "$bench|[string map {\[ \\[ \] \\]} $fig]|*"] {
    if {[lindex [split $k |] 2] eq "mc"} continue
    lappend v $results::res($k)
  }
  if {![llength $v]} { return nan }
  if {$how eq "absmax"} {
    set w [lindex $v 0]
    foreach x $v { if {abs($x) > abs($w)} { set w $x } }
    return $w
  }
  return [tcl::mathfunc::$how {*}$v]
}
lappend L "# Readout chain (CSA, R_bw_lim + VGA, I/Q samplers, bias), transistor view: datasheet" "" [stamp] "" \
  "SKY130 (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po / res_xhigh_po, nfet_01v8_lvt for the VGA reset gates: reasons in the design note), 1.8 V." \
  "Design note: \`docs/design_note_readout.md\`; schematics: \`xschem/{readout,csa,vga,sampler,bias}.sch\`;" \
  "benches: \`sim/chain\`, \`sim/loop\`, \`sim/noise\`; table: \`spec/readout.tcl\` (paths in blocks/readout/). Corners run: [join $c_all {, }]." ""
lappend L "## Summary" "" "| figure | typical | worst over the corners run | limit |" "|---|---|---|---|" \
  "| supply current (uA) | [g %.1f [results::get chain idd tt]] | [g %.1f [worst chain idd max]] | [limit_of readout.tcl idd] |" \
  "| sampled output noise / behavioural value (dB) | [g %+.2f [results::get noise noise_vs_beh tt]] | [g %+.2f [worst noise noise_vs_beh max]] / [g %+.2f [worst noise noise_vs_beh min]] | [limit_of readout.tcl noise_vs_beh] |" \
  "| sampled output noise density, complete (uV/rtHz), G = 2 | [g %.3f [expr {1e6*[results::get noise noise_dens tt]}]] | [g %.3f [expr {1e6*[worst noise noise_dens max]}]] | |" \
  "| equivalent noise capacitance, complete chain (aF/rtHz) | [g %.4f [results::get noise cn_chain tt]] | [g %.4f [worst noise cn_chain max]] | (paper Table II: 0.12 x, op-amp and input only) |" \
  "| CSA output density, white (nV/rtHz) / 1/f corner (kHz) | [g %.1f [expr {1e9*[results::get noise csa_out_white tt]}]] / [g %.0f [expr {1e-3*[results::get noise csa_out_fcorner tt]}]] | | |" \
  "| equivalent noise capacitance, CSA alone (aF/rtHz) | [g %.4f [results::get noise cn_csa tt]] | [g %.4f [worst noise cn_csa max]] | [limit_of readout.tcl cn_csa] (paper Table II: 0.12 x, 0.22 y) |" \
  "| rate noise floor, complete chain (deg/s/rtHz) | [g %.4f [results::get noise rate_chain tt]] | [g %.4f [worst noise rate_chain max]] | [limit_of readout.tcl rate_chain] (paper: 0.015 x, 0.041 y) |" \
  "| 1 nA leakage: output shift (%FS) | [g %.3f [results::get chain leak_shift tt]] | [g %.3f [worst chain leak_shift max]] | [limit_of readout.tcl leak_shift] |" \
  "| CSA output range with +-1 nA (V) | [g %.3f [results::get chain csa_out_min tt]] .. [g %.3f [results::get chain csa_out_max tt]] | [g %.3f [worst chain csa_out_min min]] .. [g %.3f [worst chain csa_out_max max]] | [limit_of readout.tcl csa_out_min] / [limit_of readout.tcl csa_out_max] |" \
  "| gain error vs eq. (9) with the corner's own C1, C2, C3 and pole (%) | [g %+.2f [results::get chain gain_err tt]] | [g %+.2f [worst chain gain_err absmax]] | [limit_of readout.tcl gain_err] |" \
  "| agreement with the behavioural view at the same corner (%) | [g %+.2f [results::get chain beh_agree tt]] | [g %+.2f [worst chain beh_agree absmax]] | [limit_of readout.tcl beh_agree] |" \
  "| untrimmed sensitivity against the nominal eq. (9) (%) | [g %+.2f [results::get chain sens_err tt]] | [g %+.2f [worst chain sens_err min]] / [g %+.2f [worst chain sens_err max]] | [limit_of readout.tcl sens_err] |" \
  "| phase error (deg) | [g %.2f [results::get chain phase_err tt]] | [g %.2f [worst chain phase_err min]] / [g %.2f [worst chain phase_err max]] | [limit_of readout.tcl phase_err] |" \
  "| phase error against the corner's own pole (deg) | [g %+.2f [results::get chain phase_rc_err tt]] | [g %+.2f [worst chain phase_rc_err absmax]] | [limit_of readout.tcl phase_rc_err] |" \
  "| phase margin, CSA differential, integration (deg) | [g %.1f [results::get loop pm_csa_dm_int tt]] | [g %.1f [worst loop pm_csa_dm_int min]] | [limit_of readout.tcl pm_csa_dm_int] |" \
  "| phase margin, CSA common mode, integration / reset (deg) | [g %.1f [results::get loop pm_csa_cm_int tt]] / [g %.1f [results::get loop pm_csa_cm_rst tt]] | [g %.1f [worst loop pm_csa_cm_int min]] / [g %.1f [worst loop pm_csa_cm_rst min]] | [limit_of readout.tcl pm_csa_dm_int] |" \
  "| phase margin, VGA differential G=1 / G=8 / reset (deg) | [g %.1f [results::get loop pm_vga_dm_g1 tt]] / [g %.1f [results::get loop pm_vga_dm_g8 tt]] / [g %.1f [results::get loop pm_vga_dm_rst tt]] | [g %.1f [worst loop pm_vga_dm_g1 min]] / [g %.1f [worst loop pm_vga_dm_g8 min]] / [g %.1f [worst loop pm_vga_dm_rst min]] | [limit_of readout.tcl pm_csa_dm_int] |" \
  "| phase margin, VGA common mode (deg) | [g %.1f [results::get loop pm_vga_cm tt]] | [g %.1f [worst loop pm_vga_cm min]] | [limit_of readout.tcl pm_csa_dm_int] |" \
  "| compression at full scale, G = 2 / 4 / 8 (%) | [g %.3f [results::get chain g2_compr tt]] / [g %.3f [results::get chain g4_compr tt]] / [g %.3f [results::get chain g8_compr tt]] | [g %.3f [worst chain g2_compr max]] / [g %.3f [worst chain g4_compr max]] / [g %.3f [worst chain g8_compr max]] | [limit_of readout.tcl g2_compr] |" \
  "| compression at 1.25 x full scale, G = 2 / 4 / 8 (%) | [g %.3f [results::get chain {over_compr[G=2]} tt]] / [g %.3f [results::get chain {over_compr[G=4]} tt]] / [g %.3f [results::get chain {over_compr[G=8]} tt]] | [g %.3f [worst chain {over_compr[G=2]} max]] / [g %.3f [worst chain {over_compr[G=4]} max]] / [g %.3f [worst chain {over_compr[G=8]} max]] | [limit_of readout.tcl over_compr] |" \
  "| output common mode at the ADC interface (V) / minus 0.52 VDD (mV) | [g %.3f [results::get chain ocm tt]] / [g %+.1f [results::get chain ocm_err tt]] | [g %+.1f [worst chain ocm_err absmax]] | [limit_of readout.tcl ocm_err] |" \
  "| start-up: first valid sample after a 10 us supply ramp (us) | [g %.0f [results::get chain t_startup tt]] | [g %.0f [worst chain t_startup max]] | [limit_of readout.tcl t_startup] |" \
  "| gain drift (ppm/K), typical devices | [g %+.1f [results::get chain gain_drift tt]] | | [limit_of readout.tcl gain_drift] |" \
  "| offset drift, largest of the Monte Carlo seeds (uV/K) | [g %.3f [results::get chain mc_offset_drift_max mc]] | | [limit_of readout.tcl mc_offset_drift_max] |" \
  "| supply ripple at fc: rejection, worst seed (dB) | [g %.1f [results::get chain mc_psrr_min mc]] | | [limit_of readout.tcl mc_psrr_min] |" \
  "| input common mode at fc: rejection, worst seed (dB) | [g %.1f [results::get chain mc_cmrr_min mc]] | | [limit_of readout.tcl mc_cmrr_min] |" \
  "| IBIAS 8 / 10 / 12 uA: quiescent current (uA) | [g %.1f [results::get op {idd_q[ib=8u]} tt]] / [g %.1f [results::get op {idd_q[ib=10u]} tt]] / [g %.1f [results::get op {idd_q[ib=12u]} tt]] | [g %.1f [worst op {idd_q[ib=12u]} max]] | [limit_of readout.tcl idd_q] |" \
  "| offset sigma / gain sigma / input CM sigma (Monte Carlo) | [g %.2f [results::get chain mc_offset_sigma mc]] mV / [g %.2f [results::get chain mc_gain_sigma mc]] % / [g %.1f [results::get chain mc_vcm_sigma mc]] mV ([g %.0f [results::get chain mc_runs mc]] seeds) | | [limit_of readout.tcl mc_offset_sigma] / [limit_of readout.tcl mc_gain_sigma] / [limit_of readout.tcl mc_vcm_sigma] |" ""

# --- noise plots ---------------------------------------------------------------
set nf [file join $::BLD sch sim noise ac_csa_tt noise.txt]
if {[file exists $nf]} {
  set w [results::get noise csa_out_white tt]
  plot::gp [file join $img readout_csa_noise.png] [subst -nocommands {
set title 'CSA output noise density, integration configuration, tt 27 C (differential)'
set logscale xy
set xlabel 'frequency (Hz)'
set ylabel 'density (V/rtHz)'
set xrange [1:1e8]
set format y '10^{%L}'
plot '$nf' u 1:3 w l lw 2 t 'CSA output (.noise)', '$nf' u 1:2 w l lw 2 t 'referred to the input gate', $w w l dt 2 t 'fitted white level'
}]
  lappend L "## Noise" "" {![csa noise](img/readout_csa_noise.png)} ""
}
# the noise budget at typical: the hand analysis per mechanism and the
# transistor chain's per-instant values (rms per sample, differential)
if {![catch {results::get noise hand_total tt}]} {
  set k [expr {1e6*sqrt([P fc]/3)}]
  lappend L "### Noise budget at tt, G = 2 (uV rms per sample, differential)" "" \
    "| mechanism | hand budget (sim/noise/budget.tcl) | transistor chain |" "|---|---|---|" \
    "| CSA (every device, through R_bw_lim C2 and the VGA's reset-to-sample difference) | [g %.1f [expr {$k*[results::get noise hand_csa tt]}]] | in the transient (trnoise at its input gate); above the trnoise band [g %.1f [expr {1e6*[results::get noise rem_csa_rms tt]}]] per instant |" \
    "| R_bw_lim, both sides | [g %.1f [expr {$k*[results::get noise hand_rbw tt]}]] | in the transient (4kTR); above the band [g %.1f [expr {1e6*[results::get noise rem_r_rms tt]}]] per instant |" \
    "| VGA amplifier (low band through the reset's CDS, wideband at the sample and at the reset's release) | [g %.1f [expr {$k*[results::get noise hand_vga tt]}]] | low band in the transient; wideband [g %.1f [expr {1e6*[results::get noise rem_vs_rms tt]}]] at the sample, [g %.1f [expr {1e6*[results::get noise rem_vr_rms tt]}]] at the reset (with its gates) |" \
    "| VGA reset gates | [g %.1f [expr {$k*[results::get noise hand_vga_gates tt]}]] | (in the reset value above, .noise in reset) |" \
    "| samplers' kT/C | [g %.1f [expr {$k*[results::get noise hand_sampler tt]}]] | kT/Cs with the corner's Cs |" \
    "| CSA reset kT/C1 | cancels (the VGA's reset brackets it) | [g %.1f [expr {1e6*[results::get noise d_crst_rms tt]}]] per instant, in the transient |" \
    "| **total** | **[g %.1f [expr {$k*[results::get noise hand_total tt]}]]** (behavioural chain: [g %.1f [expr {$k*[results::get noise noise_beh_ref tt]}]]) | **[g %.1f [expr {$k*[results::get noise noise_dens tt]}]]** |" ""
}
set rows {}; set i 0
foreach c $c_all {
  if {[catch {results::get noise noise_dens $c} d]} continue
  set n [results::get noise noise_n $c]
  set ref [expr {1e6*[results::get noise noise_beh_ref $c]}]
  lappend rows [list $i $c [expr {$d*1e6}] [expr {$d*1e6*10**(-[stats::chi2_hi_db $n 0.999]/20)}] [expr {$d*1e6*10**(-[stats::chi2_lo_db $n 0.999]/20)}] \
      $ref [expr {$ref*10**(-1.5/20)}] [expr {$ref*10**(1.5/20)}]]
  incr i
}
if {[llength $rows]} {
  set df [plot::data readout_noise $rows]
  set xmax [expr {[llength $rows]-0.5}]
  plot::gp [file join $img readout_noise_corners.png] [subst -nocommands {
set title 'Complete sampled output noise density per corner against the behavioural value at its temperature (G = 2)'
set ylabel 'density (uV/rtHz)'
set xrange [-0.5:$xmax]
set xtics rotate by -30
set yrange [0:*]
plot '$df' u (\$1+0.1):6:7:8 w yerrorbars pt 5 ps 1.2 lc rgb 'red' t 'behavioural value, +-1.5 dB (requirements)', '$df' u 1:3:4:5:xtic(2) w yerrorbars pt 7 ps 1.5 lc rgb 'blue' t 'transistor chain, 99.9 % band'
}]
  lappend L {![noise per corner](img/readout_noise_corners.png)} "" \
    "The transistor chain's transient carries every mechanism that lands in a sample: trnoise at the CSA and VGA" \
    "input gates sized from \`.noise\` of the netlist under test, R_bw_lim's 4kTR on both sides, and one held value per" \
    "switch instant (kT/C of the reset and sampling gates, the VGA's wideband noise, what the trnoise band leaves out)." \
    "The behavioural value is the behavioural chain at the corner's temperature with the same mechanisms sized by the" \
    "hand budget (design note A.8). Error bars: 99.9 % chi-square interval of each estimate; the requirements' +-1.5 dB." ""
}

# --- waveforms ---------------------------------------------------------------------------
set wf [file join $::BLD sch sim chain wave wave.txt]
set bf [file join $::BLD beh sim signal_theory wave wave.txt]
if {[file exists $wf]} {
  set ttl "Cs = [expr {[P csfs]*1e15}] fF (I) + [format %.3g [expr {[P csfs]/3*1e15}]] fF (Q)"
  set xmx [expr {3.2/[P fc]*1e3}]
  plot::gp [file join $img readout_waves.png] [subst -nocommands {
set multiplot layout 2,1 title 'Transistor chain at tt (lines) and behavioural view (dashed): $ttl, G = 1'
set ylabel 'V (differential)'
set xrange [0:$xmx]
plot '$wf' u (\$1*1e3):6 w l lw 2 t 'CSA output', '' u (\$1*1e3):7 w l lw 2 t 'VGA output', '$bf' u (\$1*1e3):6 w l dt 2 lc rgb 'black' t 'behavioural CSA', '' u (\$1*1e3):7 w l dt 2 lc rgb 'gray' t 'behavioural VGA'
set xlabel 'time (ms)'
plot '$wf' u (\$1*1e3):8 w l lw 2 t 'I sample', '' u (\$1*1e3):9 w l lw 2 t 'Q sample', '$bf' u (\$1*1e3):8 w l dt 2 lc rgb 'black' t 'behavioural I', '' u (\$1*1e3):9 w l dt 2 lc rgb 'gray' t 'behavioural Q'
unset multiplot
}]
  lappend L "## Signal waveforms" "" {![waveforms](img/readout_waves.png)} ""
}

# --- schematics (xschem under xvfb, tcl/datasheet.tcl) ------------------------------------
lappend L "## Schematics" "" "Transistor view as drawn (\`blocks/readout/xschem/\`): the top cell, then each leaf cell." ""
foreach c {readout csa vga bias sampler} { lappend L "### $c" "" [schematic_png $c] "" }

lappend L "## Specification table" "" [table_md readout sch] ""
set h [open $out w]; puts $h [join $L \n]; close $h

# --- layout, checks and the extracted view -------------------------------------------------
set lay [file join $::BLD layout]
set L2 {}
if {[file exists $lay/readout_layout.png]} {
  file copy -force $lay/readout_layout.png [file join $img readout_layout.png]
  set area [string trim [bench_slurp $lay/area.txt]]
  lappend L2 "## Layout" "" {![layout](img/readout_layout.png)} "" "Area: $area" ""
  file mkdir [file join $docs reports]
  foreach r {drc_summary lvs_summary pex_summary} {
    if {[file exists $lay/$r.md]} {
      file copy -force $lay/$r.md [file join $docs reports readout_$r.md]
      lappend L2 "- [string map {_summary {}} $r]: \[docs/reports/readout_$r.md\](reports/readout_$r.md)"
    }
  }
  lappend L2 ""
}
# schematic and extracted figures side by side
set figs {chain idd uA "supply current" chain gain_err % "gain error vs eq. (9)" chain beh_agree % "agreement with behavioural"
          chain phase_err deg "phase error" chain leak_shift %FS "1 nA leakage shift" chain inl %FS "nonlinearity"
          chain g2_compr % "compression at full scale, G = 2" chain offset_i mV "offset (raw samples)" noise noise_vs_beh dB "noise / behavioural value"
          noise rate_chain deg/s/rtHz "rate noise floor" loop pm_csa_dm_int deg "PM CSA DM int" loop pm_vga_dm_g1 deg "PM VGA DM G=1"
          loop pm_vga_cm deg "PM VGA CM"}
set cs {tt ss_hot ff_cold}
set hdr "| figure | unit |"; set sep "|---|---|"
foreach c $cs { append hdr " $c schematic | $c extracted |"; append sep "---|---|" }
set tab [list $hdr $sep]
foreach {b f u t} $figs {
  set line "| $t | $u |"
  foreach c $cs {
    foreach bb [list $b pex:$b] {
      if {[catch {results::get $bb $f $c} v]} { set v - } else { set v [format %.4g $v] }
      append line " $v |"
    }
  }
  lappend tab $line
}
if {![catch {results::get pex:chain idd tt}]} {
  lappend L2 "## Schematic and extracted layout side by side" "" {*}$tab "" \
    "The full table of the extracted view:" "" [table_md readout pex] ""
}
set h [open $out a]; puts $h [join $L2 \n]; close $h
