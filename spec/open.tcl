# open.tcl -- the open-figures list: every specification figure of any
# block's table that is not yet met, one entry each:
#   open {block B view V figure F corner C limit TEXT measured TEXT why TEXT issue N}
# CI prints the list in full at the end of every run (tcl/summary.tcl); the
# checker reports a failing row named here OPEN, and fails a row named here
# that passes (the entry must then be removed).  A failing row not named here
# fails CI.  No release (git tag) is cut while the list holds a row
# (tests/test_open.tcl).  'measured' says which run measured it and when.

# --- measured on 2026-12-16 (late), on the commit of the noise redesign
# (C2 = C3 = 4 pF, COP 3 pF, Cs 2 pF, sampler gates 8/16 um, reset gates
# 16/16 um, IBIAS mirrors at twice the width; design note D.8): the chain at
# tt and the three ss/-40 C/1.62 V corners on both views.
#
# the VGA's reset at ss/-40 C/1.62 V: C2's displacement current across the
# reset gates, which barely conduct at 0.52 VDD there
open {block readout view sch figure vga_rst_res corner {ss_cold ss_cold_hh ss_cold_ll} limit "<= 0.28 mV"
  measured "0.438 (ss_cold), 0.436 (ss_cold_hh), 0.440 (ss_cold_ll) mV (chain, short); 0.036 .. 0.05 mV at the other corners run"
  why "i Ron of the reset gates MR1-MR4 at the end of r2 (design note D.5, D.8): C2 doubled (4 pF, for noise) and the gates doubled with it (16/16 um), so the residual stays where it was; at 1.62 V and -40 C the pfet is off at 0.52 VDD and the nfet barely on. A low-threshold gate (nfet_01v8_lvt) that conducts there is the next step"
  issue 9}
open {block readout view pex figure vga_rst_res corner {ss_cold ss_cold_hh ss_cold_ll} limit "<= 0.28 mV"
  measured "0.437 (ss_cold), 0.435 (ss_cold_hh), 0.439 (ss_cold_ll) mV (chain, short)"
  why "as the schematic"
  issue 9}
