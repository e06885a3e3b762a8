# open.tcl -- the open-figures list: every specification figure of any
# block's table that is not yet met, one entry each:
#   open {block B view V figure F corner C limit TEXT measured TEXT why TEXT issue N}
# CI prints the list in full at the end of every run (tcl/summary.tcl); the
# checker reports a failing row named here OPEN, and fails a row named here
# that passes (the entry must then be removed).  A failing row not named here
# fails CI.  No release (git tag) is cut while the list holds a row
# (tests/test_open.tcl).  'measured' says which run measured it and when.

# --- found by the full make on the landed main (2 h 41 min, 6 cores) and again
# on the block-major tree (1 h 21 min, 6 cores), 2026-12-16
open {block readout view sch figure vga_rst_res corner ss_cold limit "<= 0.28 mV"
  measured "0.898 mV (make, schematic, 2026-12-16)"
  why "not yet analysed; at this corner issue 9 finds the CMFB tails of the CSA and VGA out of saturation (Vds - Vdsat -0.032/-0.034 V), the likely cause of a slow reset"
  issue 9}
open {block readout view pex figure vga_rst_res corner ss_cold limit "<= 0.28 mV"
  measured "0.889 mV (make, extracted view, 2026-12-16)"
  why "not yet analysed; at this corner issue 9 finds the CMFB tails of the CSA and VGA out of saturation (Vds - Vdsat -0.032/-0.034 V), the likely cause of a slow reset"
  issue 9}

# --- resistor and capacitor corners: the kit's hh/ll/hl/lh and the MOS x R/C
# combinations of tcl/corners.tcl (set 'rc', composed at run time), not yet
# in make's set.  Measured by this session on the schematic, 2026-12-16:
# chain and loop benches in short form with -corners rc (every loop margin
# passes at all 14), noise bench likewise.  R/C naming as the kit's: first
# letter the resistors, second the capacitors.
open {block readout view sch figure gain_err corner {hh lh hh_hot_lv ss_hot_hh ss_cold_hh ff_hot_hh ff_cold_hh} limit "-1 .. 1 %"
  measured "-11.4 .. -11.9 % at the seven high-capacitor corners (chain, short, rc set)"
  why "the gain is 4 Cs Vdet C2/(C1 C3): with every MIM capacitor +11.6 % it falls by 1/1.116; the circuit follows eq. (9) with its own capacitors, the row compares with the nominal ones. Issue 9 splits the row (circuit against eq. (9) with the corner's C; process spread and trim against hand analysis)"
  issue 9}
open {block readout view sch figure gain_err corner {ll hl ll_cold_hv ss_hot_ll ss_cold_ll ff_hot_ll ff_cold_ll} limit "-1 .. 1 %"
  measured "+14.9 .. +15.0 % at the seven low-capacitor corners (chain, short, rc set)"
  why "as above, with every MIM capacitor -11.1 %"
  issue 9}
open {block readout view sch figure beh_agree corner {hh lh hh_hot_lv ss_hot_hh ss_cold_hh ff_hot_hh ff_cold_hh ll hl ll_cold_hv ss_hot_ll ss_cold_ll ff_hot_ll ff_cold_ll} limit "-1 .. 1 %"
  measured "-11.3 .. -11.8 % (high C), +15.0 .. +15.1 % (low C) (chain, short, rc set)"
  why "the behavioural reference is taken at typical (nominal C); like for like needs the behavioural view at the same R/C corner (issue 9)"
  issue 9}
open {block readout view sch figure phase_err corner {hh hh_hot_lv ss_hot_hh ss_cold_hh ff_hot_hh ff_cold_hh} limit "2.5 .. 4.5 deg"
  measured "4.58 (hh), 4.88 (hh_hot_lv), 4.73 (ss_hot_hh), 5.27 (ss_cold_hh), 5.02 (ff_hot_hh), 4.58 (ff_cold_hh) deg"
  why "R_bw_lim C2 is an absolute RC: +15 % R and +11.6 % C lower fp by 22 %; the limits need the hand analysis over the R/C spread (issue 9)"
  issue 9}
open {block readout view sch figure leak_shift corner {hh_hot_lv ss_hot_hh} limit "<= 0.5 %FS"
  measured "1.535 (hh_hot_lv), 0.670 (ss_hot_hh) %FS"
  why "the input common mode is an ideal bench current times a poly resistance (vref): at high R it rises to 0.94 .. 1.05 V and the leakage swing leaves the CSA's window; a tracking bias (issue 9) keeps it at 0.8 V"
  issue 9}
open {block readout view sch figure csa_out_min corner {ll ll_cold_hv ss_hot_ll ss_cold_ll ff_cold_ll} limit ">= 0.38 V"
  measured "0.334 .. 0.371 V"
  why "the same reference at low R puts the input common mode at 0.71 .. 0.74 V and the CSA output low"
  issue 9}
open {block readout view sch figure g2_compr corner hh_hot_lv limit "<= 0.5 %"
  measured "0.734 %"
  why "same common-mode shift: the G = 2 full scale reaches the VGA's output window"
  issue 9}
open {block readout view sch figure vga_rst_res corner {ss_cold_hh ss_cold_ll} limit "<= 0.28 mV"
  measured "2.878 (ss_cold_hh), 0.663 (ss_cold_ll) mV"
  why "as at ss_cold: the reset settles slowly at ss/-40 C/1.62 V, worse with high R and C"
  issue 9}
