# requirements.tcl -- the requirements ledger: every item the Gyro sense
# channel requirements ask for, each with where it is built, and the
# requirements' figures that the specification tables must hold unchanged.
#
#   item ID {block B what TEXT source TEXT holds {PREDICATE ...}}
#     one thing the requirements ask for.  It counts as built when the run
#     holds every predicate (tcl/ledger.tcl); until then spec/open.tcl lists
#     it as not built ('unbuilt' entry: block, item, the issue that builds
#     it).  make test fails an item that is neither built nor listed, and an
#     item listed as not built that is built.  Predicates:
#       row TABLE VIEW FIGURE   the table's row was checked on that view and passes
#                               at every corner of the run (a failing line that
#                               the open list names counts as listed, not built)
#       bench BLOCK BENCH VIEW  the bench ran on that view in the run's form
#       cell BLOCK CELL VIEW    beh|sch: the cell is drawn (xschem) and netlisted;
#                               layout: drawn (layout/CELL.tcl), and the block's
#                               layout is clean in both DRC decks and matches in LVS;
#                               pex: the block is extracted and every bench that
#                               runs on the extracted view ran
#       fault BLOCK NAME        the planted fault (netlist or layout) was caught by
#                               the report it must cause, and nothing else failed
#       table BLOCK VIEW        every row of the block's tables on that view was
#                               checked, Monte Carlo rows included, and passes or
#                               is listed
#       ci WHAT                 short: every bench of every block ran in short form;
#                               corners: the short set holds typical, two extremes
#                               or more and the Monte Carlo; mc: Monte Carlo rows
#                               were checked at fixed seeds on every transistor view;
#                               drc, lvs: every block's layout passed them;
#                               time: the run took at most 60 minutes
#
#   require ID {required TEXT rows {{TABLE FIGURE CORNERS} ...} ?min X? ?max X? ?param {NAME MIN}?}
#     a figure of the requirements: every named row exists in each of its
#     table's views, carries TEXT as its 'required', is held at CORNERS, and
#     its limit is no wider than MIN .. MAX (a number, or the expression text
#     itself, which must then stand unchanged); 'param' holds a design or
#     bench constant of the block's params.spice at MIN or above.  Every row
#     that carries a required figure must be named by one of these.
#     Checked by tcl/specpin.tcl (tests/test_spec.tcl), which also holds the
#     corner sets to spec/corners.tcl.

# ---- the first-release table ------------------------------------------------
require supply {
  required "1.8 V" rows {{readout vdd pvt}} min 1.62 max 1.98
}
require current {
  required "<= 350 uA" rows {{readout idd pvt} {readout idd_q pvt}} max 350
}
require leakage {
  required "tolerate 1 nA" rows {{readout leak_shift pvt} {readout csa_out_min pvt}
    {readout csa_out_max pvt} {readout vga_out_min pvt} {readout vga_out_max pvt}}
  param {ileak_tol 1e-9}
}
require noise {
  required "within 1.5 dB of the behavioural value"
  rows {{readout noise_vs_beh pvt} {readout noise_vs_beh_g8 tt}} min -1.5 max 1.5
}
# ---- the noise theory (behavioural view) ------------------------------------------
require eq8 {
  required "reproduce eq. (8)" rows {{readout_beh dev8 tt}}
  min {chi2_lo_db($n, 0.999) - abs($aerr8)} max {chi2_hi_db($n, 0.999) + abs($aerr8)}
}
require eq7 {
  required "numerical integral of eq. (7)" rows {{readout_beh dev7 tt}}
  min {chi2_lo_db($n, 0.999)} max {chi2_hi_db($n, 0.999)}
}
require eq9 {
  required "match eq. (9) within 1 %" rows {{readout_beh eq9_err tt}} min -1 max 1
}
require eq9_pole {
  required "match the hand analysis" rows {{readout_beh gain_pole_dev tt}} min -0.2 max 0.2
}
require eq9_phase {
  required "match the hand analysis" rows {{readout_beh phase_err_dev tt}} min -0.3 max 0.3
}
# ---- the single-slope ADC (behavioural view) --------------------------------------
require adc_resolution {
  required "10 bit" rows {{adc_beh resolution tt}} min 10 max 10
}
require adc_rate {
  required "4 kS/s" rows {{adc_beh rate tt}} min 4000
}
require trnoise {
  required "recover the density within its statistical band" rows {{trnoise_sizing rec tt}}
  min {chi2_lo_db($n, 0.999)} max {chi2_hi_db($n, 0.999)}
}

item supply {block readout source "first-release table: supply 1.8 V"
  what "supply 1.8 V, every row held at 1.62 / 1.8 / 1.98 V"
  holds {{row readout sch vdd} {row readout pex vdd}}}
item current {block readout source "first-release table: CSA plus VGA current at most 350 uA"
  what "CSA + VGA supply current <= 350 uA, in signal and over the IBIAS pin's range"
  holds {{row readout sch idd} {row readout pex idd} {row readout sch idd_q} {row readout pex idd_q}}}
item leakage {block readout source "first-release table: tolerance of 1 nA common-mode input leakage"
  what "1 nA common-mode input leakage tolerated: output shift and output ranges"
  holds {{row readout sch leak_shift} {row readout pex leak_shift} {row readout sch csa_out_min} {row readout pex csa_out_min}
    {row readout sch csa_out_max} {row readout pex csa_out_max} {row readout sch vga_out_min} {row readout pex vga_out_min}
    {row readout sch vga_out_max} {row readout pex vga_out_max}}}
item noise {block readout source "first-release table: sampled output noise within 1.5 dB of the behavioural value"
  what "complete sampled output noise within +-1.5 dB of the behavioural value, G = 2 at every corner and G = 8"
  holds {{row readout sch noise_vs_beh} {row readout pex noise_vs_beh} {row readout sch noise_vs_beh_g8} {row readout pex noise_vs_beh_g8}}}

item eq8 {block readout source "noise theory: eq. (8), VGA input 13 uV/rtHz, 6 kHz carrier, C2 = C3 = 1 pF, sampling at 2fc/3, three pole placements or more"
  what "behavioural view reproduces eq. (8) (and its integral form eq. (7)) at three pole placements or more"
  holds {{row readout_beh beh dev8} {row readout_beh beh dev7} {bench readout noise_theory beh}}}
item eq9 {block readout source "noise theory: the signal equation (9)"
  what "behavioural view reproduces eq. (9): gain, linearity, pole, quadrature"
  holds {{row readout_beh beh eq9_err} {row readout_beh beh eq9_inl} {row readout_beh beh gain_pole_dev} {row readout_beh beh quad_gain}}}
item trnoise {block readout source "noise theory: transient noise from trnoise sources sized from .noise"
  what "trnoise sources sized from a density recover it; the transistor chain's trnoise sized from .noise of the netlist under test"
  holds {{row trnoise_sizing beh rec} {bench readout noise sch} {bench readout noise pex}}}
item rbw {block readout source "noise theory: the improved topology, R_bw_lim at the VGA input"
  what "R_bw_lim at the VGA input: the pole it sets (behavioural gain and phase at the design pole) and its noise (leaving it out fails the noise row)"
  holds {{row readout_beh beh gain_pole_dev} {row readout_beh beh phase_err_dev} {fault readout rbw_noise_missing}}}

foreach {c name} {csa CSA vga VGA sampler "I/Q sampler"} {
  foreach {v w} {beh "behavioural view" sch "transistor view" layout "Magic layout, DRC and LVS clean" pex "extracted view"} {
    item ${c}_$v [list block readout source "first release: CSA, VGA and sampler in both views, Magic layout of the CSA and VGA" \
      what "$name (cell $c): $w" holds [list [list cell readout $c $v]]]
  }
}
item readout_layout {block readout source "the central block is laid out whole"
  what "the readout laid out whole (top cell): DRC and LVS clean, extracted"
  holds {{cell readout readout layout} {cell readout readout pex}}}
item readout_pex_table {block readout source "each layout meets its figures after parasitic extraction"
  what "the extracted view meets its table, Monte Carlo rows included"
  holds {{table readout pex}}}

# ---- the ADC (second block) -------------------------------------------------------
foreach c {ramp comparator counter} {
  item adc_${c}_beh [list block adc source "10-bit 4 kS/s single-slope ADC: ramp, comparator and counter in both views" \
    what "ADC $c: behavioural view" holds [list [list cell adc $c beh]]]
  item adc_${c}_sch [list block adc source "10-bit 4 kS/s single-slope ADC: ramp, comparator and counter in both views" \
    what "ADC $c: transistor view" holds [list [list cell adc $c sch]]]
}
item adc_resolution_beh {block adc source "10-bit single-slope ADC" what "ADC resolution 10 bit, behavioural view"
  holds {{row adc_beh beh resolution}}}
item adc_rate_beh {block adc source "4 kS/s single-slope ADC" what "ADC conversion rate 4 kS/s, behavioural view"
  holds {{row adc_beh beh rate}}}
item adc_resolution_sch {block adc source "10-bit single-slope ADC" what "ADC resolution 10 bit, transistor view"
  holds {{row adc sch resolution}}}
item adc_rate_sch {block adc source "4 kS/s single-slope ADC" what "ADC conversion rate 4 kS/s, transistor view"
  holds {{row adc sch rate}}}
# ---- the quadrature notch filter (third block) ------------------------------------------
item notch_beh {block notch source "then the quadrature notch filter" what "quadrature notch filter: behavioural view"
  holds {{cell notch notch beh}}}
item notch_sch {block notch source "then the quadrature notch filter" what "quadrature notch filter: transistor view"
  holds {{cell notch notch sch}}}

# ---- planted faults ---------------------------------------------------------------
item fault_csa_pair {block readout source "planted fault: shrink the CSA input pair so that noise fails"
  what "CSA input pair shrunk: the noise rows fail, no other"
  holds {{fault readout csa_pair_shrink}}}
item fault_ramp_cap {block adc source "planted fault: mis-size the ramp capacitor so that ADC gain fails"
  what "ramp capacitor mis-sized: the ADC's gain row fails, no other"
  holds {{fault adc ramp_cap}}}
item fault_misize {block readout source "planted layout fault: a key device mis-sized"
  what "a key device mis-sized in the layout: caught by LVS property errors"
  holds {{fault readout misize}}}
item fault_short {block readout source "planted layout fault: a net shorted"
  what "two nets shorted in the layout: caught by LVS"
  holds {{fault readout short}}}
item fault_open {block readout source "planted layout fault: a net opened"
  what "a net opened in the layout: caught by LVS"
  holds {{fault readout open}}}
item fault_spacing {block readout source "planted layout fault: a spacing cut"
  what "a spacing cut in the layout: caught by both DRC decks"
  holds {{fault readout spacing}}}

# ---- CI ---------------------------------------------------------------------------------
item ci_short {block all source "CI: ngspice runs the short form of every test bench"
  what "every bench of every block in short form" holds {{ci short}}}
item ci_corners {block all source "CI: each figure against the table at typical and at least two extreme corners"
  what "the short corner set: typical, two extremes or more, the Monte Carlo" holds {{ci corners}}}
item ci_mc {block all source "CI: a short fixed-seed Monte Carlo where matching matters"
  what "Monte Carlo rows checked at fixed seeds on every transistor view" holds {{ci mc}}}
item ci_drc {block all source "CI: zero errors on the kit's full DRC deck"
  what "every layout DRC clean (Magic drc(full) and KLayout sky130A_mr.drc, all groups)" holds {{ci drc}}}
item ci_lvs {block all source "CI: LVS with pins and device sizes, no property errors, no black box"
  what "every layout matches its schematic in LVS" holds {{ci lvs}}}
item ci_time {block all source "CI ends within 60 minutes"
  what "make test within 60 minutes on 2 cores (the clean-clone time the README records)" holds {{ci time}}}
