# open.tcl -- the open-figures list: every specification figure of any
# block's table that is not yet met, one entry each:
#   open {block B view V figure F corner C limit TEXT measured TEXT why TEXT issue N}
# CI prints the list in full at the end of every run (tcl/summary.tcl); the
# checker reports a failing row named here OPEN, and fails a row named here
# that passes (the entry must then be removed).  A failing row not named here
# fails CI.  No release (git tag) is cut while the list holds a row
# (tests/test_open.tcl).  'measured' says which run measured it and when.

# --- measured on the schematic at all 27 PVT corners (chain, loop and op in
# short form; noise at make test's corners) and on the extracted view at make
# test's corners, 2026-12-16, on the commit of the ratiometric references and
# the new sizes (design note D.5).  The full make (extracted view at every
# corner, noise at the R/C corners) has not run on this commit.
#
# the VGA's reset at ss/-40 C/1.62 V: C2's displacement current across the
# reset gates, which barely conduct at VDD/2 there
open {block readout view sch figure vga_rst_res corner {ss_cold ss_cold_hh ss_cold_ll} limit "<= 0.28 mV"
  measured "0.459 (ss_cold), 0.458 (ss_cold_hh), 0.459 (ss_cold_ll) mV (chain, short)"
  why "i Ron of the 8/8 um reset gates MR1-MR4 at the end of r2 (design note D.5): 20/20 um gates give 0.16 mV but cost the extracted gain 0.6 % through their source-drain coupling across C3; a low-threshold gate (nfet_01v8_lvt) that conducts at VDD/2 is the next step"
  issue 9}
open {block readout view pex figure vga_rst_res corner ss_cold_hh limit "<= 0.28 mV"
  measured "0.456 mV (chain, short)"
  why "as the schematic"
  issue 9}
open {block readout view sch figure phase_rc_err corner {ss_cold ss_cold_hh ss_cold_ll} limit "-0.5 .. 0.5 deg"
  measured "+0.580 (ss_cold), +0.647 (ss_cold_hh), +0.518 (ss_cold_ll) deg; +0.12 .. +0.20 deg at the other 24 corners"
  why "partly the same i Ron term (proportional to the signal's derivative); with 20/20 um gates it was still +0.58 deg, so the rest of the cold corner's extra phase is not yet identified (design note D.5)"
  issue 9}
open {block readout view pex figure phase_rc_err corner ss_cold_hh limit "-0.5 .. 0.5 deg"
  measured "+0.798 deg (chain, short)"
  why "as the schematic"
  issue 9}
