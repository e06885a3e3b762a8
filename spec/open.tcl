# open.tcl -- the open list: every specification figure of any block's
# table that is not yet met, and every item of the requirements ledger
# (spec/requirements.tcl) that is not yet built, one entry each:
#   open {block B view V figure F corner C limit TEXT measured TEXT why TEXT issue N}
#   unbuilt {block B item ID why TEXT issue N|none}
# CI prints the list in full before its last line (tcl/summary.tcl).  The
# checker reports a failing row named here OPEN, and fails a row named here
# that passes (the entry must then be removed); a failing row not named here
# fails CI.  tcl/ledger.tcl fails an item of the ledger that is neither built
# nor named here, and an item named here that is built.  No release (git tag)
# is cut while the list holds an entry (tests/test_open.tcl).  'measured'
# says which run measured it and when.

# ---- items of the requirements not yet built --------------------------------------
# The single-slope ADC: its behavioural view and its rows are built; the
# comparator and the ramp at transistor level with the ramp-capacitor fault
# come next, then the counter and register and the whole transistor view.
unbuilt {block adc item adc_ramp_sch why "the ramp at transistor level follows the behavioural view" issue 21}
unbuilt {block adc item adc_comparator_sch why "the comparator at transistor level follows the behavioural view" issue 21}
unbuilt {block adc item fault_ramp_cap why "the ramp-capacitor fault needs the ramp at transistor level and the ADC's gain row" issue 21}
unbuilt {block adc item adc_counter_sch why "the counter and output register at transistor level follow the comparator and ramp" issue 25}
unbuilt {block adc item adc_resolution_sch why "the whole ADC at transistor level holds its 10 bit with the counter drawn" issue 25}
unbuilt {block adc item adc_rate_sch why "the whole ADC at transistor level holds its 4 kS/s with the counter drawn" issue 25}
# The quadrature notch filter follows the ADC; no issue builds it yet.
unbuilt {block notch item notch_beh why "the third block, after the ADC: not begun" issue none}
unbuilt {block notch item notch_sch why "the third block, after the ADC: not begun" issue none}

# ---- figures not yet met ------------------------------------------------------------

# --- 2026-12-17, on the commit of C1 = 15.615 um and the even-sample
# demodulation: the chain, op, loop and noise benches in short form at all 27
# PVT corners on both views (the full make's corners; not its full form).
# The VGA reset residual of the earlier list closed with the low-threshold
# reset gates (design note D.9).
#
# the extracted view's gain at ss/-40 C/1.62 V with low MIM and low R
open {block readout view pex figure gain_err corner ss_cold_ll limit "-1 .. 1 %"
  measured "-1.025 % (chain, short, 27-corner run of 2026-12-17); the other 26 corners -0.885 .. -0.352 % extracted, +0.49 .. +0.85 % on the schematic"
  why "the extraction takes 1.3 % of gain (parasitic capacitance across C1 and C3 in the layout, design note L.5) on top of the schematic's corner spread of 0.5 %: the two views together span 1.87 % of the +-1 % window, and recentring C1 (15.615 um) leaves 0.01 % at the ends; the readout's layout redrawn (a third of today's area, mirrored halves, shorter summing nodes) is where the extracted loss shrinks"
  issue 23}
#
# --- the extracted view's Monte Carlo (held in CI since the extracted view's
# rows are checked at the short set's Monte Carlo too)
open {block readout view pex figure mc_psrr_min corner mc limit ">= 40 dB"
  measured "36.4 dB in make test (seeds 1-3: 39.7, 36.4, 36.5 dB; 2026-12-17); 35.1 dB, worst of 30 seeds, in the full make of cacbde0 (seeds 1-10: 39.7, 36.4, 36.5, 35.8, 35.3, 36.0, 35.8, 35.1, 41.6, 37.4 dB); the schematic reads 49.5 dB (seeds 1-3) and 46.8 dB (30 seeds)"
  why "the extracted layout turns supply ripple into a differential output through asymmetric parasitics of the differential halves (not mirrored about one axis, P and N summing nodes and clock crossings unequal): a property of the layout, seen at nearly every seed, not a tail; the schematic meets it with 6.8 dB to spare"
  issue 23}
