# Datasheet of the behavioural readout chain (sourced by tcl/datasheet.tcl).
set out [file join $docs datasheet_readout_beh.md]
set L {}
lappend L "# Readout chain, behavioural view: datasheet" "" [stamp] "" \
  "The behavioural view of the pseudo-continuous-time readout (paper: Aaltonen and Halonen, JSSC 2009, Sec. III):" \
  "fully differential CSA (feedback C1, reset r1 shorting C1 and the outputs, input common mode held by" \
  "feedback from the input), R_bw_lim in series with C2 at the VGA input (improved topology, Fig. 12(b))," \
  "VGA integrating on C3 = C2/G (G = 1, 2, 4, 8 from g1,g0), reset r2, and two samplers (I and Q) that hold" \
  "the VGA output at the end of each Tp/2 window. Schematics: \`xschem/beh/\`, parameters \`params.spice\`," \
  "hand analysis \`docs/design_note_behavioural.md\`." "" \
  "| pin | direction | function |" "|---|---|---|" \
  "| VDD, VSS | supply | 1.8 V |" "| IBIAS | in | reference current, 10 uA into the pin |" \
  "| r1, r2 | in | CSA and VGA reset phases (high = reset) |" "| si, sq | in | sampling phases of the I and Q samplers (track high, hold on the falling edge) |" \
  "| g1, g0 | in | VGA gain code: G = 1, 2, 4, 8 |" "| inp, inn | in/out | CSA inputs (virtual ground) from the sensor |" \
  "| oip, oin / oqp, oqn | out | held angular-rate (I) and quadrature (Q) samples, each at 2fc/3 |" ""

# --- timing diagram from the eq9 'wave' job ---------------------------------
set wf [file join $::BLD beh sim signal_theory wave wave.txt]
if {[file exists $wf]} {
  set fc [P fc]
  set ttl "fc = [expr {[P fc]/1e3}] kHz, Cs = [expr {[P csfs]*1e15}] fF (I) + [format %.3g [expr {[P csfs]/3*1e15}]] fF (Q)"
  plot::gp [file join $img readout_beh_timing.png] [subst -nocommands {
set multiplot layout 3,1 title 'Clock phases (paper Fig. 6) and chain waveforms, $ttl'
set lmargin 12
set rmargin 22
set key at screen 0.99, graph 1 right top
set xrange [0:3.2/$fc*1e3]
set ylabel 'clocks'
set yrange [-0.5:9]
set ytics ('r1' 0.9, 'r2' 3.1, 'si' 5.3, 'sq' 7.5)
unset xlabel
plot '$wf' u (\$1*1e3):(\$2*1.0) w l lw 2 t 'r1 (CSA reset)', '' u (\$1*1e3):(\$3+2.2) w l lw 2 t 'r2 (VGA reset)', '' u (\$1*1e3):(\$4+4.4) w l lw 2 t 'si (sample I)', '' u (\$1*1e3):(\$5+6.6) w l lw 2 t 'sq (sample Q)'
set ytics auto
set yrange [*:*]
set ylabel 'V (differential)'
plot '$wf' u (\$1*1e3):6 w l lw 2 t 'CSA output', '' u (\$1*1e3):7 w l lw 2 t 'VGA output'
set xlabel 'time (ms)'
plot '$wf' u (\$1*1e3):8 w l lw 2 t 'I sample (oip-oin)', '' u (\$1*1e3):9 w l lw 2 t 'Q sample (oqp-oqn)'
unset multiplot
}]
  lappend L "## Timing" "" {![timing](img/readout_beh_timing.png)} "" \
    "VGA cycle 3Tp/4: integration Tp/2 (r2 low), then r2; r1 inside r2 for Tp/8. Window starts alternate by Tp/4, so" \
    "even windows (si) integrate the angular-rate current from zero crossing to zero crossing and odd windows (sq)" \
    "the quadrature current; each output is updated at 2fc/3 = 4 kS/s." ""
}

lappend L "## Specification table (typical; behavioural view)" "" [table_md readout_beh beh] "" [table_md trnoise_sizing beh] ""

# limits as the checker evaluated them (spec/readout_beh.tcl on this view, tcl/datasheet.tcl)
proc lim {fig {corner tt}} { sheet::limit readout_beh.tcl beh $fig $corner }

# --- eq. (8) ------------------------------------------------------------------
set rows {}; set tab {}
foreach t [results::tags noise_theory dens] {
  regexp {fp=([0-9.]+)k} $t -> fk
  set n [results::get noise_theory "n\[$t\]"]
  set d [results::get noise_theory "dens\[$t\]"]; set e8 [results::get noise_theory "eq8\[$t\]"]; set e7 [results::get noise_theory "eq7\[$t\]"]
  lappend rows [list $fk [expr {$d*1e6}] [expr {$e8*1e6}] [expr {$e7*1e6}] \
      [expr {$d*1e6*10**(-[stats::chi2_hi_db $n 0.999]/20)}] [expr {$d*1e6*10**(-[stats::chi2_lo_db $n 0.999]/20)}]]
  lappend tab "| $fk | [expr {int($n)}] | [g %.2f [expr {$d*1e6}]] | [g %.2f [expr {$e8*1e6}]] | [g %.2f [expr {$e7*1e6}]] | [g %+.2f [results::get noise_theory "dev8\[$t\]"]] | [lim "dev8\[$t\]"] | [g %+.2f [results::get noise_theory "dev7\[$t\]"]] | [lim "dev7\[$t\]"] | [g %.2f [results::get noise_theory "aerr8\[$t\]"]] |"
}
set df [plot::data eq8_sim $rows]
set fcv [P fc]
plot::gp [file join $img readout_beh_eq8.png] [subst -nocommands {
set title 'Folded output noise density after sampling (cf. paper Fig. 13(a)): 13 uV/rtHz, fc = 6 kHz, C2 = C3 = 1 pF'
set logscale x
set xlabel 'pole fp = 1/(2 pi R_{bw,lim} C2)  (kHz)'
set ylabel 'output noise density (uV/rtHz)'
set key left top
set xrange [10:400]
set xtics (10, 20, 50, 100, 200, 400)
plot 13*sqrt(pi*x*1e3*3/$fcv) w l lw 2 t 'eq. (8), closed form', '$df' u 1:4 w p pt 6 ps 2 t 'eq. (7) integrated (source spectrum)', '$df' u 1:2:5:6 w yerrorbars pt 7 ps 1.5 t 'behavioural chain, transient (trnoise), 99.9 % band'
}]
lappend L "## Folded output noise: eq. (8) and eq. (7)" "" \
  "White trnoise of 13 uV/rtHz drives the VGA input differentially; fc = 6 kHz; C2 = C3 = 1 pF; the density is" \
  "rms(samples)/sqrt(fc/3) over N independent I and Q samples. The band is the 99.9 % chi-square interval of an rms" \
  "from N samples; for eq. (8) it is widened by aerr8 = eq. (8)/eq. (7), the known error of the closed form for this source" \
  "(trnoise's interpolation shapes its spectrum by sinc^4(f NT))." "" \
  "The limits are the checker's, evaluated at each point: eq. (7) within the chi-square interval, eq. (8) within it widened by |aerr8|." "" \
  "| fp (kHz) | N | simulated (uV/rtHz) | eq. (8) | eq. (7) integrated | sim/eq.(8) (dB) | limit | sim/eq.(7) (dB) | limit | aerr8 (dB) |" \
  "|---|---|---|---|---|---|---|---|---|---|" {*}$tab "" {![eq8](img/readout_beh_eq8.png)} ""

# --- eq. (9) ------------------------------------------------------------------
set rows {}; set tab {}
foreach t [results::tags signal_theory eq9_out] {
  regexp {cs=([0-9.]+)fF} $t -> cs
  set o [results::get signal_theory "eq9_out\[$t\]"]; set p [results::get signal_theory "eq9_pred\[$t\]"]
  lappend rows [list $cs [expr {$o*1e3}] [expr {$p*1e3}]]
  lappend tab "| $cs | [g %.2f [expr {$cs/13e-3}]] | [g %.3f [expr {$o*1e3}]] | [g %.3f [expr {$p*1e3}]] | [g %+.3f [results::get signal_theory "eq9_err\[$t\]"]] | [lim "eq9_err\[$t\]"] |"
}
set df [plot::data eq9_sim $rows]
set ttl "Vdet = [P vdet] V, C1 = [expr {[P c1]*1e12}] pF, C2 = [expr {[P c2]*1e12}] pF, C3 = [expr {[P c3]*1e12}] pF"
set k9 [expr {4e-15*[P vdet]*[P c2]/([P c1]*[P c3])*1e15}]
plot::gp [file join $img readout_beh_eq9.png] [subst -nocommands {
set title 'Sampled angular-rate output against eq. (9), fp = 50 fc ($ttl)'
set xlabel 'signal capacitance Cs (fF)'
set ylabel 'sampled output, differential (mV)'
set key left top
set xrange [0:4.2]
plot $k9*x w l lw 2 t 'eq. (9)', '$df' u 1:2 w p pt 7 ps 1.5 t 'behavioural chain'
}]
lappend L "## Signal: eq. (9)" "" \
  "Bench sensor: [expr {[P c0s]*1e12}] pF static per side, Vdet = [P vdet] V, signal capacitance Cs at fc (13 aF per deg/s, paper Table II)." "" \
  "| Cs (fF) | rate (deg/s) | sampled I (mV) | eq. (9) (mV) | error (%) | limit (%) |" "|---|---|---|---|---|---|" {*}$tab "" \
  "Nonlinearity over Cs: [g %.4f [results::get signal_theory eq9_inl]] % of full scale (limit [lim eq9_inl])." "" \
  "At the design pole fp = 100 kHz the hand analysis predicts gain 1/(1+(fc/fp)^2) and phase error atan(fc/fp):" "" \
  "| figure | measured | predicted | measured against predicted: limit |" "|---|---|---|---|" \
  "| gain / eq. (9) | [g %.5f [results::get signal_theory gain_pole]] | [g %.5f [results::get signal_theory gain_pole_pred]] | [lim gain_pole_dev] % |" \
  "| phase error (deg) | [g %.3f [results::get signal_theory phase_err]] | [g %.3f [results::get signal_theory phase_err_pred]] | [lim phase_err_dev] deg |" \
  "| quadrature output gain, far pole | [g %.4f [results::get signal_theory quad_gain]] | 1 | [lim quad_gain] |" \
  "| quadrature leaking into I, far pole (%) | [g %.2f [results::get signal_theory quad_to_i]] | [g %.2f [expr {100/50.0}]] | |" \
  "| quadrature leaking into I, design pole (%) | [g %.2f [results::get signal_theory quad_to_i_pole]] | [g %.2f [expr {100*[P fc]/[P fp]}]] | |" \
  "" {![eq9](img/readout_beh_eq9.png)} ""
set h [open $out w]; puts $h [join $L \n]; close $h
