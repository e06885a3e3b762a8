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

# --- resistor and capacitor corners (the kit's hh/ll sections), measured by
# issue 9 with the chain bench on the landed main; those corners are not yet
# in tcl/corners.tcl, so CI cannot check these rows until issue 9 adds them
open {block readout view sch figure gain_err corner hh limit "-1 .. 1 %"
  measured "-11.5 % (issue 9, 2026-12-16)"
  why "C1 and C3 move +11 % with the MIM corner and the gain is C2/(C1 C3): the eq. (9) gain tracks the absolute capacitance; needs a ratio-only gain or a trim"
  issue 9}
open {block readout view sch figure gain_err corner ll limit "-1 .. 1 %"
  measured "+15.0 % (issue 9, 2026-12-16)"
  why "as at hh, the other way"
  issue 9}
open {block readout view sch figure phase_err corner hh_hot_lv limit "2.5 .. 4.5 deg"
  measured "4.88 deg at hh, 125 C, 1.62 V (4.59 deg at hh, 27 C) (issue 9, 2026-12-16)"
  why "R_bw_lim C2 is an absolute RC: +15 % R and +11 % C lower fp by 22 %"
  issue 9}
open {block readout view sch figure leak_shift corner hh_hot_lv limit "<= 0.5 %FS"
  measured "1.54 %FS (issue 9, 2026-12-16)"
  why "the input common mode is an ideal bench current times a poly resistance; at high R it moves to 1.055 V and the leakage swing eats the CSA's window"
  issue 9}
open {block readout view sch figure g2_compr corner hh_hot_lv limit "<= 0.5 %"
  measured "0.73 % (issue 9, 2026-12-16)"
  why "same common-mode shift: the G = 2 full scale reaches the VGA's output window"
  issue 9}
