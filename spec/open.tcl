# open.tcl -- the open-figures list: every specification figure of any
# block's table that is not yet met, one entry each:
#   open {block B view V figure F corner C limit TEXT measured TEXT why TEXT issue N}
# CI prints the list in full at the end of every run (tcl/summary.tcl); the
# checker reports a failing row named here OPEN, and fails a row named here
# that passes (the entry must then be removed).  A failing row not named here
# fails CI.  No release (git tag) is cut while the list holds a row
# (tests/test_open.tcl).  'measured' says which run measured it and when.

# --- 2026-12-17, on the commit of C1 = 15.615 um and the even-sample
# demodulation: the chain, op, loop and noise benches in short form at all 27
# PVT corners on both views (the full make's corners; not its full form).
# The VGA reset residual of the earlier list closed with the low-threshold
# reset gates (design note D.9).
#
# the extracted view's gain at ss/-40 C/1.62 V with low MIM and low R
open {block readout view pex figure gain_err corner ss_cold_ll limit "-1 .. 1 %"
  measured "-1.025 % (chain, short, 27-corner run of 2026-12-17); the other 26 corners -0.885 .. -0.352 % extracted, +0.49 .. +0.85 % on the schematic"
  why "the extraction takes 1.3 % of gain (parasitic capacitance across C1 and C3 in the layout, design note L.5) on top of the schematic's corner spread of 0.5 %: the two views together span 1.87 % of the +-1 % window, and recentring C1 (15.615 um) leaves 0.01 % at the ends; the layout of issue 10 (a third of today's area, symmetric and shorter summing nodes) is where the extracted loss shrinks"
  issue 10}
