# open.tcl -- the open-figures list: every specification figure of any
# block's table that is not yet met, one entry each:
#   open {block B view V figure F corner C limit TEXT measured TEXT why TEXT issue N}
# CI prints the list in full at the end of every run (tcl/summary.tcl); the
# checker reports a failing row named here OPEN, and fails a row named here
# that passes (the entry must then be removed).  A failing row not named here
# fails CI.  No release (git tag) is cut while the list holds a row
# (tests/test_open.tcl).  'measured' says which run measured it and when.

# --- measured on the schematic at all 27 PVT corners (chain, loop and op in
# short form; noise at the three MOS corners and the 14 R/C corners) and on
# the extracted view at the corners of make test, 2026-12-16, on the commit
# that brought the R/C corners into make and make test.  R/C corner names as
# the kit's: first letter the resistors, second the capacitors.  The full make
# (extracted view at every corner) has not run on this commit: it may add
# extracted-view entries at the corners CI does not run.
#
# saturation margins (bench op, issue 9 item 2): every corner
open {block readout view sch figure sat_margin[vga] corner {tt ss_hot ff_cold ss_cold ff_hot sf fs sf_hot fs_hot sf_cold fs_cold tt_lv tt_hv hh ll hl lh hh_hot_lv ll_cold_hv ss_hot_hh ss_hot_ll ss_cold_hh ss_cold_ll ff_hot_hh ff_hot_ll ff_cold_hh ff_cold_ll} limit ">= 0.08 V"
  measured "-0.046 .. +0.011 V (0.000 V at tt): the sinks M11/M12 (Vds = vbnc - VGS(M7)) and the CMFB tail MC0 at the cold corners"
  why "sized before the 80 mV row existed (design note D.4): the redesign of the VGA's sinks, cascode bias, CMFB pair and reference closes it"
  issue 9}
open {block readout view sch figure sat_margin[csa] corner {tt ss_hot ff_cold ss_cold sf fs sf_hot fs_hot sf_cold fs_cold tt_lv tt_hv ll lh hh_hot_lv ll_cold_hv ss_hot_hh ss_hot_ll ss_cold_hh ss_cold_ll ff_cold_hh ff_cold_ll} limit ">= 0.08 V"
  measured "-0.042 .. +0.079 V at these 22 corners (+0.082 .. +0.100 at ff_hot, hh, hl and ff_hot_*): the CMFB tail MC0 (Vds = Vcm - VGS(MC1)) and the PMOS loads M3/M4"
  why "the input common mode of the I x R reference falls to 0.72 V at low R, and the CMFB pair runs in moderate inversion (design note D.4)"
  issue 9}
open {block readout view pex figure sat_margin[vga] corner {tt ss_hot ff_cold ss_cold_hh hh_hot_lv} limit ">= 0.08 V"
  measured "as the schematic (the extracted view adds only capacitance): 0.000 V at tt"
  why "as the schematic"
  issue 9}
open {block readout view pex figure sat_margin[csa] corner {tt ss_hot ff_cold ss_cold_hh hh_hot_lv} limit ">= 0.08 V"
  measured "as the schematic: +0.050 V at tt"
  why "as the schematic"
  issue 9}
#
# the reference: an ideal bench current times an absolute poly resistance
open {block readout view sch figure leak_shift corner {hh_hot_lv ss_hot_hh} limit "<= 0.5 %FS"
  measured "1.535 (hh_hot_lv), 0.670 (ss_hot_hh) %FS"
  why "the input common mode is an ideal bench current times a poly resistance (vref): at high R it rises to 0.94 .. 1.05 V and the leakage swing leaves the CSA's window; a reference ratiometric to VDD (design note D.4: 0.12 %FS at hh_hot_lv in a scratch run) closes it"
  issue 9}
open {block readout view pex figure leak_shift corner hh_hot_lv limit "<= 0.5 %FS"
  measured "1.581 %FS"
  why "as the schematic"
  issue 9}
open {block readout view sch figure csa_out_min corner {ll ll_cold_hv ss_hot_ll ss_cold_ll ff_cold_ll} limit ">= 0.38 V"
  measured "0.334 .. 0.371 V"
  why "the same reference at low R puts the input common mode at 0.71 .. 0.74 V and the CSA output low"
  issue 9}
open {block readout view sch figure g2_compr corner hh_hot_lv limit "<= 0.5 %"
  measured "0.734 %"
  why "the same common-mode shift: the G = 2 full scale reaches the VGA's output window"
  issue 9}
open {block readout view pex figure g2_compr corner hh_hot_lv limit "<= 0.5 %"
  measured "0.811 %"
  why "as the schematic"
  issue 9}
open {block readout view sch figure sens_err corner ff_hot_hh limit "-13.5 .. 16.5 %"
  measured "-14.16 %"
  why "the hand-analysis limit holds the input common mode in 0.8 +-0.1 V (Vdet +-1.1 %); the present reference puts it at 1.05 V there (Vdet -2.8 %)"
  issue 9}
open {block readout view pex figure sens_err corner hh_hot_lv limit "-13.5 .. 16.5 %"
  measured "-14.10 % (schematic -13.21 %)"
  why "as at ff_hot_hh on the schematic (input common mode 0.94 V), plus the layout's -0.8 % of gain"
  issue 9}
#
# the VGA's reset switches at ss/-40 C/1.62 V
open {block readout view sch figure vga_rst_res corner {ss_cold ss_cold_hh ss_cold_ll} limit "<= 0.28 mV"
  measured "0.898 (ss_cold), 2.878 (ss_cold_hh), 0.663 (ss_cold_ll) mV"
  why "C2's displacement current (the CSA integrates during the 20 us between the ends of r1 and r2) across the reset gates' resistance: at VDD/2 with 1.62 V and -40 C neither device of the 2/4 um gate conducts well (design note D.4); 20/40 um gates give 0.11 mV in a scratch run"
  issue 9}
open {block readout view pex figure vga_rst_res corner {ss_cold ss_cold_hh} limit "<= 0.28 mV"
  measured "0.889 mV (ss_cold, make), 2.854 mV (ss_cold_hh)"
  why "as the schematic"
  issue 9}
open {block readout view sch figure phase_rc_err corner ss_cold_hh limit "-0.5 .. 0.5 deg"
  measured "+1.131 deg"
  why "the same i Ron term at the end of r2 is proportional to the signal's derivative: a phase error"
  issue 9}
open {block readout view pex figure phase_rc_err corner ss_cold_hh limit "-0.5 .. 0.5 deg"
  measured "+1.277 deg"
  why "as the schematic"
  issue 9}
open {block readout view pex figure phase_err corner ss_cold_hh limit "1.9 .. 5.35 deg"
  measured "5.42 deg (schematic 5.27)"
  why "the pole's 4.27 deg there plus the reset gates' +1.3 deg (phase_rc_err)"
  issue 9}
