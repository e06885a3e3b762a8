# Datasheet of the ADC's behavioural view (sourced by tcl/datasheet.tcl).
set out [file join $docs datasheet_adc_beh.md]
set L {}
lappend L "# Single-slope ADC, behavioural view: datasheet" "" [stamp] "" \
  "A 10-bit, 4 kS/s single-slope ADC for each held sample of the readout (one per output, I and Q). The held" \
  "differential input is sampled on the bottom plates of C_s = [expr {[P csmp]*1e12}] pF per side in the last" \
  "[expr {[P ttrk]*1e6}] us of the readout's sampling phase; complementary ramps on the bottom plates then move" \
  "the comparator's input through zero, and a ripple counter clocked at [expr {[P fclk]/1e6}] MHz counts until the" \
  "comparator decides; the register takes the count. Schematics \`xschem/beh/\`, parameters \`params.spice\`," \
  "hand analysis \`docs/design_note_adc.md\` (part A), benches \`sim/\`." "" \
  "| pin | direction | function |" "|---|---|---|" \
  "| VDD, VSS | supply | 1.8 V |" "| IBIAS | in | bias current, 10 uA into the pin |" \
  "| VREF | in | ramp reference, [P vref] V: sets the full scale (+-2 VREF differential) |" \
  "| clk | in | counter clock, [expr {[P fclk]/1e6}] MHz |" "| soc | in | track while high (the last [expr {[P ttrk]*1e6}] us of each period), convert after its fall |" \
  "| inp, inn | in | held differential input, +-0.8 V around 0.80 .. 1.10 V |" "| d0 .. d9 | out | code, held until the next conversion's decision |" ""

# DNL and INL of the static transfer (bench static)
set tf [file join $::BLD beh sim static transfer.tsv]
if {[file exists $tf]} {
  plot::gp [file join $img adc_beh_transfer.png] [subst -nocommands {
set multiplot layout 2,1 title 'Static transfer from the transition levels (behavioural view, tt)'
set lmargin 12
set ylabel 'DNL (LSB)'
unset xlabel
plot '$tf' every ::1 u 1:3 w l lw 1 t 'DNL'
set xlabel 'code'
set ylabel 'INL (LSB)'
plot '$tf' every ::1 u 1:4 w l lw 1 t 'INL, end-point'
unset multiplot
}]
  lappend L "## Static transfer" "" {![transfer](img/adc_beh_transfer.png)} "" \
    "Transition levels from one conversion: the comparator's input at each of the counter's edges, corrected for its" \
    "offset and delay (bench static); they predict every direct conversion exactly, and the code density of a slow" \
    "ramp agrees with them within one count (bench density)." ""
}
lappend L "## Specification table (typical; behavioural view)" "" [table_md adc_beh beh] ""
set h [open $out w]; puts $h [join $L \n]; close $h
