# open.tcl -- the open-figures list: every specification figure of any
# block's table that is not yet met, one entry each:
#   open {block B view V figure F corner C limit TEXT measured TEXT why TEXT issue N}
# CI prints the list in full at the end of every run (tcl/summary.tcl); the
# checker reports a failing row named here OPEN, and fails a row named here
# that passes (the entry must then be removed).  A failing row not named here
# fails CI.  No release (git tag) is cut while the list holds a row
# (tests/test_open.tcl).  'measured' says which run measured it and when.

# --- 2026-12-16 (late): empty.  The last entries (the VGA reset residual at
# ss/-40 C/1.62 V on both views) closed with the low-threshold reset gates
# (nfet_01v8_lvt, design note D.9): 0.0012 mV at ss/-40 C/1.62 V/hh against 0.28.
