# Datasheet of the readout, transistor view (sourced by tcl/datasheet.tcl).
set out [file join $docs datasheet_readout.md]
set L {}
set c_all [lsort -unique [lmap k [array names results::res "chain|idd|*"] {lindex [split $k |] 2}]]
# The summary's figures go through the checker's lines of spec/readout.tcl on
# this view (tcl/datasheet.tcl, sheet::): 'worst' is the value nearest its
# limit over the corners run, with its corner; 'limit' is the limit the
# checker evaluated (at that corner where it differs between corners);
# 'required' the requirements' figure of the row.  These procedures format.
set SP readout.tcl; set VW sch
proc wc {fmt fig} {
  lassign [sheet::worst $::SP $::VW $fig] v c - f
  if {$c eq ""} { return - }
  if {$f ne $fig && [regexp {\[(.*)\]$} $f -> tag]} { append c ", $tag" }
  return "[g $fmt $v] ($c)"
}
proc wcs {fmt args} { join [lmap f $args { wc $fmt $f }] " / " }
proc lims {args} {
  set t [lmap f $args { sheet::limit $::SP $::VW $f }]
  if {[llength [lsort -unique $t]] == 1} { return [lindex $t 0] }
  return [join $t " / "]
}
proc reqs {args} {
  set r {}
  foreach f $args { set x [sheet::required $::SP $::VW $f]; if {$x ne "" && $x ni $r} { lappend r $x } }
  join $r " / "
}
# a figure no row holds: the largest over the corners run, scaled
proc lg {fmt bench fig {scale 1}} {
  lassign [sheet::largest $bench $fig] v c
  if {$c eq ""} { return - }
  return "[g $fmt [expr {$v*$scale}]] ($c)"
}
proc typ {fmt bench fig {scale 1} {corner tt}} { g $fmt [expr {[results::get $bench $fig $corner]*$scale}] }
# one summary line: TITLE, typical cell, FMT, the figures of the worst column
proc srow {title typ fmt args} { return "| $title | $typ | [wcs $fmt {*}$args] | [lims {*}$args] | [reqs {*}$args] |" }
lappend L "# Readout chain (CSA, R_bw_lim + VGA, I/Q samplers, bias), transistor view: datasheet" "" [stamp] "" \
  "SKY130 (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po / res_xhigh_po, nfet_01v8_lvt for the VGA reset gates: reasons in the design note), 1.8 V." \
  "Design note: \`docs/design_note_readout.md\`; schematics: \`xschem/{readout,csa,vga,sampler,bias}.sch\`;" \
  "benches: \`sim/chain\`, \`sim/loop\`, \`sim/noise\`; table: \`spec/readout.tcl\` (paths in blocks/readout/). Corners run: [join $c_all {, }]." ""
lappend L "## Summary" "" \
  "Worst over the corners run: the value nearest its limit (the smallest margin to the nearer bound of the limit the checker evaluated at that corner), with its corner, the Monte Carlo apart; a figure no row holds shows its largest value. Limit: as the checker evaluated it (the specification table below), at the worst corner where it differs between corners." "" \
  "| figure | typical | worst over the corners run | limit | required |" "|---|---|---|---|---|" \
  [srow "supply current (uA)" [typ %.1f chain idd] %.1f idd] \
  [srow "sampled output noise / behavioural value (dB)" [typ %+.2f noise noise_vs_beh] %+.2f noise_vs_beh] \
  "| sampled output noise density, complete (uV/rtHz), G = 2 | [typ %.3f noise noise_dens 1e6] | largest: [lg %.3f noise noise_dens 1e6] | (no row) | |" \
  "| equivalent noise capacitance, complete chain (aF/rtHz) | [typ %.4f noise cn_chain] | largest: [lg %.4f noise cn_chain] | (no row; paper Table II: 0.12 x, op-amp and input only) | |" \
  "| CSA output density, white (nV/rtHz) / 1/f corner (kHz) | [typ %.1f noise csa_out_white 1e9] / [typ %.0f noise csa_out_fcorner 1e-3] | | | |" \
  "| equivalent noise capacitance, CSA alone (aF/rtHz) | [typ %.4f noise cn_csa] | [wc %.4f cn_csa] | [lims cn_csa] (paper Table II: 0.12 x, 0.22 y) | [reqs cn_csa] |" \
  "| rate noise floor, complete chain (deg/s/rtHz) | [typ %.4f noise rate_chain] | [wc %.4f rate_chain] | [lims rate_chain] (paper: 0.015 x, 0.041 y) | [reqs rate_chain] |" \
  [srow "1 nA leakage: output shift (%FS)" [typ %.3f chain leak_shift] %.3f leak_shift] \
  [srow "CSA output range with +-1 nA, lowest / highest (V)" "[typ %.3f chain csa_out_min] .. [typ %.3f chain csa_out_max]" %.3f csa_out_min csa_out_max] \
  [srow "gain error vs eq. (9) with the corner's own C1, C2, C3 and pole (%)" [typ %+.2f chain gain_err] %+.2f gain_err] \
  [srow "agreement with the behavioural view at the same corner (%)" [typ %+.2f chain beh_agree] %+.2f beh_agree] \
  [srow "untrimmed sensitivity against the nominal eq. (9) (%)" [typ %+.2f chain sens_err] %+.2f sens_err] \
  [srow "phase error (deg)" [typ %.2f chain phase_err] %.2f phase_err] \
  [srow "phase error against the corner's own pole (deg)" [typ %+.2f chain phase_rc_err] %+.2f phase_rc_err] \
  [srow "phase margin, CSA differential, integration (deg)" [typ %.1f loop pm_csa_dm_int] %.1f pm_csa_dm_int] \
  [srow "phase margin, CSA common mode, integration / reset (deg)" "[typ %.1f loop pm_csa_cm_int] / [typ %.1f loop pm_csa_cm_rst]" %.1f pm_csa_cm_int pm_csa_cm_rst] \
  [srow "phase margin, VGA differential G=1 / G=8 / reset (deg)" "[typ %.1f loop pm_vga_dm_g1] / [typ %.1f loop pm_vga_dm_g8] / [typ %.1f loop pm_vga_dm_rst]" %.1f pm_vga_dm_g1 pm_vga_dm_g8 pm_vga_dm_rst] \
  [srow "phase margin, VGA common mode (deg)" [typ %.1f loop pm_vga_cm] %.1f pm_vga_cm] \
  [srow "compression at full scale, G = 2 / 4 / 8 (%)" "[typ %.3f chain g2_compr] / [typ %.3f chain g4_compr] / [typ %.3f chain g8_compr]" %.3f g2_compr g4_compr g8_compr] \
  [srow "compression at 1.25 x full scale, G = 2 / 4 / 8 (%)" "[typ %.3f chain {over_compr[G=2]}] / [typ %.3f chain {over_compr[G=4]}] / [typ %.3f chain {over_compr[G=8]}]" %.3f {over_compr[G=2]} {over_compr[G=4]} {over_compr[G=8]}] \
  "| output common mode at the ADC interface (V) / minus 0.52 VDD (mV) | [typ %.3f chain ocm] / [typ %+.1f chain ocm_err] | [wc %+.1f ocm_err] | [lims ocm_err] | [reqs ocm_err] |" \
  [srow "start-up: first valid sample after a 10 us supply ramp (us)" [typ %.0f chain t_startup] %.0f t_startup] \
  "| gain drift (ppm/K), typical devices | [typ %+.1f chain gain_drift] | | [lims gain_drift] | [reqs gain_drift] |" \
  "| offset drift, largest of the Monte Carlo seeds (uV/K) | [typ %.3f chain mc_offset_drift_max 1 mc] | | [lims mc_offset_drift_max] | [reqs mc_offset_drift_max] |" \
  "| supply ripple at fc: rejection, worst seed (dB) | [typ %.1f chain mc_psrr_min 1 mc] | | [lims mc_psrr_min] | [reqs mc_psrr_min] |" \
  "| input common mode at fc: rejection, worst seed (dB) | [typ %.1f chain mc_cmrr_min 1 mc] | | [lims mc_cmrr_min] | [reqs mc_cmrr_min] |" \
  [srow "IBIAS 8 / 10 / 12 uA: quiescent current (uA)" "[typ %.1f op {idd_q[ib=8u]}] / [typ %.1f op {idd_q[ib=10u]}] / [typ %.1f op {idd_q[ib=12u]}]" %.1f idd_q] \
  "| offset sigma / gain sigma / input CM sigma (Monte Carlo) | [typ %.2f chain mc_offset_sigma 1 mc] mV / [typ %.2f chain mc_gain_sigma 1 mc] % / [typ %.1f chain mc_vcm_sigma 1 mc] mV ([typ %.0f chain mc_runs 1 mc] seeds) | | [lims mc_offset_sigma mc_gain_sigma mc_vcm_sigma] | [reqs mc_offset_sigma mc_gain_sigma mc_vcm_sigma] |" ""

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
  # the band the checker held noise_vs_beh to at this corner
  if {[catch {sheet::line $SP $VW noise_vs_beh $c} ln] || ![sheet::finite [dict get $ln lo]] || ![sheet::finite [dict get $ln hi]]} continue
  lappend rows [list $i $c [expr {$d*1e6}] [expr {$d*1e6*10**(-[stats::chi2_hi_db $n 0.999]/20)}] [expr {$d*1e6*10**(-[stats::chi2_lo_db $n 0.999]/20)}] \
      $ref [expr {$ref*10**([dict get $ln lo]/20)}] [expr {$ref*10**([dict get $ln hi]/20)}]]
  incr i
}
if {[llength $rows]} {
  set df [plot::data readout_noise $rows]
  set nlim [sheet::limit $SP $VW noise_vs_beh]
  set xmax [expr {[llength $rows]-0.5}]
  plot::gp [file join $img readout_noise_corners.png] [subst -nocommands {
set title 'Complete sampled output noise density per corner against the behavioural value at its temperature (G = 2)'
set ylabel 'density (uV/rtHz)'
set xrange [-0.5:$xmax]
set xtics rotate by -30
set yrange [0:*]
plot '$df' u (\$1+0.1):6:7:8 w yerrorbars pt 5 ps 1.2 lc rgb 'red' t 'behavioural value and the checker limits of the ratio, $nlim dB', '$df' u 1:3:4:5:xtic(2) w yerrorbars pt 7 ps 1.5 lc rgb 'blue' t 'transistor chain, 99.9 % band'
}]
  lappend L {![noise per corner](img/readout_noise_corners.png)} "" \
    "The transistor chain's transient carries every mechanism that lands in a sample: trnoise at the CSA and VGA" \
    "input gates sized from \`.noise\` of the netlist under test, R_bw_lim's 4kTR on both sides, and one held value per" \
    "switch instant (kT/C of the reset and sampling gates, the VGA's wideband noise, what the trnoise band leaves out)." \
    "The behavioural value is the behavioural chain at the corner's temperature with the same mechanisms sized by the" \
    "hand budget (design note A.8). Error bars: 99.9 % chi-square interval of each estimate; around the behavioural value, the limits the checker held the ratio to at each corner ([sheet::limit $SP $VW noise_vs_beh] dB; required: [sheet::required $SP $VW noise_vs_beh])." ""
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
