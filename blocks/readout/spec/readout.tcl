# Specification table of the readout (CSA, R_bw_lim + VGA, I/Q samplers,
# bias), transistor view (and, through the view switch, the extracted one).
# First-release table of the brief; every brief row is kept with the brief's
# figure beside our limit.  Rows: see tcl/checker.tcl.  'pvt' = the corner
# set of the mode (spec/corners.tcl), 'mc' = the kit's mismatch models at tt.
source [file join [file dirname [info script]] noise_ref.tcl]
block readout {Readout chain, transistor view: CSA, R_bw_lim + VGA, I/Q samplers, bias}

# ---- brief rows ------------------------------------------------------------
row {
  parameter "supply voltage of the run" bench chain figure vdd brief "1.8 V" unit V corners pvt
  min 1.62 max 1.98
  cond "every row of this table is held at 1.8 V +-10 % (the corners' supply)"
  reason "the brief's 1.8 V with the usual +-10 % tolerance of a 1.8 V SKY130 supply"
}
row {
  parameter "CSA + VGA supply current" bench chain figure idd brief "<= 350 uA" unit uA corners pvt
  min none max 350
  cond "whole readout incl. bias branches, clock inverters, samplers and the 10 uA reference, averaged over one I/Q cycle (250 us), full-scale signal"
  reason "the brief's figure, unchanged"
}
row {
  parameter "1 nA CM input leakage: shift of the sampled output" bench chain figure leak_shift brief "tolerate 1 nA" unit %FS corners pvt
  min none max 0.5
  cond "+-1 nA into both CSA inputs, full-scale 300 deg/s, G = 1, longest interval between CSA resets 5Tp/8 = 104 us"
  reason "measurable criterion for 'tolerate': the output moves by less than half of the 1 % eq. (9) accuracy budget (0.5 % = 1.5 deg/s)"
}
row {
  parameter "1 nA CM input leakage: lowest CSA output" bench chain figure csa_out_min brief "tolerate 1 nA" unit V corners pvt
  min 0.38 max none
  cond "as above, both outputs over the whole run"
  reason "linear range of the folded-cascode output, VDS(M11) + VDSAT(M7) = 0.38 V (design note A.4)"
}
row {
  parameter "1 nA CM input leakage: highest CSA output" bench chain figure csa_out_max brief "tolerate 1 nA" unit V corners pvt
  min none max {$vdd - 0.35}
  cond "as above"
  reason "linear range: VDD - VSD(M3) - VDSAT(M5) = VDD - 0.35 V (design note A.4)"
}
row {
  parameter "1 nA CM input leakage: lowest VGA output" bench chain figure vga_out_min brief "tolerate 1 nA" unit V corners pvt
  min 0.38 max none
  cond "as above"
  reason "the VGA has the same folded-cascode output stage (design note A.2, A.4)"
}
row {
  parameter "1 nA CM input leakage: highest VGA output" bench chain figure vga_out_max brief "tolerate 1 nA" unit V corners pvt
  min none max {$vdd - 0.35}
  cond "as above"
  reason "as above"
}
row [list parameter "sampled output noise / behavioural value" bench noise figure noise_vs_beh \
  brief "within 1.5 dB of the behavioural value" unit dB corners pvt min -3.0 max 1.5 \
  cond [format "G = 1, no signal; trnoise at the CSA and VGA input gates sized from .noise of the netlist under test, R_bw_lim 4kTR at the corner's temperature; behavioural value %.4g V/rtHz at 27 C (spec/readout_noise_ref.tcl), its R_bw_lim part (%.4g V/rtHz) taken to the same temperature as the transistor chain's" $noise_ref(beh_density) $noise_ref(beh_r_density)] \
  reason "upper bound: the brief's 1.5 dB, unchanged; the behavioural value's amplifier densities are frozen at typical so that a noisier netlist fails, and its R_bw_lim part is 4kTR at the temperature of the run, as in the transistor chain (like for like: the same resistor in both views; until 2026-12-16 it was held at 27 C, which charged the transistor view with +0.40 dB at 125 C that the behavioural view's own resistor would show too). Lower bound revised once at this first milestone from hand analysis: the thermal part of every source scales with absolute temperature (-1.1 dB at -40 C against the 27 C reference) and the 1/f part of the CSA with the corner, so a cold corner is legitimately quieter than the reference (measured -0.8 .. -1.6 dB at ff/-40 C); being quieter is no defect, and -3 dB still catches a lost noise source (the CSA source alone removed gives -3.6 dB)"]

# ---- operating point (sim/op) -----------------------------------------------------
row {
  parameter "saturation margin Vds - Vdsat, smallest of the cell's amplifying devices" bench op figure sat_margin brief none unit V corners pvt
  min 0.08 max none sweep 1 minpoints 3
  cond "quiescent operating point (power-on reset, no signal), every MOS of bias, CSA and VGA whose gate is not a clock or logic net; PMOS as |Vds| - |Vdsat|"
  reason "issue 9: 80 mV keeps every current source and cascode in saturation against mismatch (3 sigma of Vth ~ 15 mV), the signal's swing at the folding nodes and the corners' drift of Vdsat; below it the output resistance and the gain of the stage collapse"
}

# ---- stability (sim/loop, Tian's method) --------------------------------------
foreach {fig what} {
  pm_csa_dm_int "CSA differential loop, integration"
  pm_csa_cm_int "CSA common-mode loop (input CM feedback), integration"
  pm_csa_cm_rst "CSA common-mode loop, reset"
  pm_vga_dm_g1  "VGA differential loop, integration, G = 1"
  pm_vga_dm_g8  "VGA differential loop, integration, G = 8"
  pm_vga_dm_rst "VGA differential loop, reset, G = 1"
  pm_vga_dm_rst_g8 "VGA differential loop, reset, G = 8"
  pm_vga_cm     "VGA common-mode loop (RC CM extraction), worst of its configurations"
} {
  row [list parameter "phase margin: $what" bench loop figure $fig brief none unit deg corners pvt \
    min 45 max none cond "real loads (sensor 2 pF per side, R_bw_lim + C2, sampler), clocks at VDD" \
    reason "45 deg at the worst corner keeps closed-loop peaking below 2.3 dB and the ringing inside the reset and integration windows (design note A.5)"]
}
row {
  parameter "CSA differential loop in reset: min |1 + T|" bench loop figure mm_csa_dm_rst brief none unit dB corners pvt
  min -6 max none
  cond "reset (outputs and C1 shorted by the r1 gates), r1 at VDD"
  reason "the loop barely reaches |T| = 1 at some corners; -6 dB keeps a phase margin >= 29 deg and a gain margin >= 6 dB whichever it does"
}
row {
  parameter "CSA unity-gain frequency, integration" bench loop figure ugf_csa_dm_int brief none unit Hz corners pvt
  min 2e6 max none
  cond "as the phase margin"
  reason "eq. (7) assumes the CSA loop is much faster than fp (Table I condition): 20 fp"
}
row {
  parameter "CSA loop gain at the 6 kHz carrier" bench loop figure t6k_csa_dm_int brief none unit dB corners pvt
  min 40 max none
  cond "integration"
  reason "1/|T| <= 1 % gain error at the carrier, the eq. (9) budget"
}
foreach {fig lim unit what} {tian_err_db 1e-3 dB "gain" tian_err_deg 0.01 deg "phase" tian_ugf_err 0.5 % "unity-gain frequency" tian_pm_err 0.2 deg "phase margin"} {
  row [list parameter "loop-gain method on a known loop: $what error" bench loop figure $fig brief none unit $unit corners tt \
    min none max $lim cond "Tian's method on a loaded gm-R-C loop with a closed form" reason "proves the method: rounding and 40 points/decade interpolation only"]
}
row {
  parameter "loop-gain method: a voltage-probe-only estimate would be off by" bench loop figure tian_tv_dev brief none unit dB corners tt
  min 1 max none cond "same known loop" reason "the check circuit must be able to tell the method from a naive one"
}

# ---- signal (sim/chain) --------------------------------------------------------
# gain and phase: what the circuit sets (against eq. (9) and the pole with
# the corner's own C1, C2, C3 and R_bw_lim, sim/common/passives.tcl) apart
# from what the process sets (against the nominal design values)
row {
  parameter "gain error against eq. (9) with the corner's own C1, C2, C3 and pole" bench chain figure gain_err brief none unit % corners pvt
  min -1 max 1
  cond "Cs = 3.9 fF (300 deg/s), G = 1; eq. (9) 4 Cs Vdet C2/(C1 C3)/(1+(fc/fp)^2) with the corner's own C1, C2, C3 (G = 1) and fp = 1/(2 pi R_bw_lim C2): the design values times the drawn devices' value at the corner over that at tt (sim/common/passives.tcl); Vdet = vmid - measured input CM"
  reason "the 1 % eq. (9) accuracy of the behavioural view (issue 2), held by the transistor view: what the amplifiers, switches and parasitics add to the ideal charge transfer"
}
row {
  parameter "agreement with the behavioural view at the same corner (gain per volt of Vdet)" bench chain figure beh_agree brief none unit % corners pvt
  min -1 max 1
  cond "same bench; the behavioural view with the corner's own C1, C2, C3 and R_bw_lim; Vdet normalised out (each view sets its own input CM)"
  reason "the two views must agree within the eq. (9) accuracy, like for like"
}
row {
  parameter "untrimmed sensitivity against the nominal eq. (9)" bench chain figure sens_err brief none unit % corners pvt
  min -13.5 max 16.5
  cond "as the gain error, against eq. (9) with the design values C1 = 0.5 pF, C2 = C3 = 2 pF, fp = 100 kHz, Vdet = 9.1 V; the system removes it with a one-point gain trim at test (design note, sensitivity and trim)"
  reason "hand analysis: C2/(C1 C3) follows 1/C of the MIM corner (the kit's hh/ll: C x 1.128 / 0.879, so the gain x 0.886 .. 1.137), Vdet +-1.1 % from the input CM band 0.8 +-0.1 V, the pole +-0.3 %, the circuit's own +-1 %: -13.5 .. +16.4 %"
}
row {
  parameter "phase error (quadrature leak into I)" bench chain figure phase_err brief none unit deg corners pvt
  min 1.9 max 5.35
  cond "angular-rate input, G = 1"
  reason "hand analysis of R_bw_lim C2 over the corner set: atan(fc/fp) with the kit's high_po spread (hh/ll x 1.138 / 0.852, the MOS section's poly correlation ff/ss x 1.035 / 0.967, -40 .. 125 C x 0.971 .. 1.062: R x 0.80 .. 1.25) and the MIM's (C2 x 0.879 .. 1.128): fp 71 .. 142 kHz, 2.42 .. 4.84 deg; +-0.5 deg for the amplifiers (the phase_rc_err row). Revised from 2.5 .. 4.5 deg, which held only nominal R and C"
}
row {
  parameter "phase error against the corner's own pole, atan(fc/fp)" bench chain figure phase_rc_err brief none unit deg corners pvt
  min -0.5 max 0.5
  cond "as above, fp = 1/(2 pi R_bw_lim C2) with the corner's own R_bw_lim and C2 (as the gain error)"
  reason "what the amplifiers add: the CSA loop (UGF > 2 MHz) and the VGA's finite gain add < 0.3 deg at the carrier (design note A.5); 0.5 deg is 0.9 % quadrature into I, inside the notch filter's rejection"
}
row {
  parameter "nonlinearity over full scale" bench chain figure inl brief none unit %FS corners pvt
  min none max 0.1
  cond "Cs from 0 to 3.9 fF, G = 1, largest deviation from the least-squares line"
  reason "the paper's measured x-channel nonlinearity (Table III)"
}
row {
  parameter "output swing: compression at full scale, G = 2" bench chain figure g2_compr brief none unit % corners pvt
  min none max 0.5
  cond "operating gain G = 2: Cs = 3.9 fF (300 deg/s, 0.57 V differential) against 1.95 fF"
  reason "G = 2 is the operating gain: full scale is 75 % of the VGA window the hand analysis gives at 1.62 V (A.4: 0.38 V per side above vcmo = 0.89 V); 0.5 % stays inside the 1 % eq. (9) budget. (A first version tested 0.75 V at G = 4, which is the predicted edge of that window, not a usable range: 0.69 % at ss/125 C/1.62 V.)"
}
row {
  parameter "CSA reset: residual differential output at the end of r1" bench chain figure csa_rst_res brief none unit mV corners pvt
  min none max 1
  cond "end of the last r1 window (20.4 us long)"
  reason "the CSA must start each interval at its operating point; 1 mV is 0.7 % of its full-scale swing (and the VGA stores it anyway)"
}
row {
  parameter "VGA reset: residual differential output at the end of r2" bench chain figure vga_rst_res brief none unit mV corners pvt
  min none max 0.28
  cond "end of the last r2 window (41.5 us long)"
  reason "adds to the next sample: 0.1 % of the 283.9 mV full scale at G = 1"
}
row {
  parameter "sampler tracking error at the sampling instant" bench chain figure track_err brief none unit %FS corners pvt
  min none max 0.1
  cond "VGA output minus I sample, 50 ns before si falls"
  reason "0.1 % of full scale, one tenth of the eq. (9) budget"
}

# ---- noise (sim/noise) ------------------------------------------------------------
row {
  parameter "rate noise floor of the chain (transient, CSA + R_bw_lim + VGA)" bench noise figure rate_chain brief none unit deg/s/rtHz corners pvt
  min none max 0.015
  cond "sampled density / (4 Vdet / C1) / 13 aF per deg/s (paper Table II); sampler kT/C not included"
  reason "no worse than the paper's measured x-channel floor, 0.015 deg/s/rtHz (Table III)"
}
row {
  parameter "equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum)" bench noise figure cn_csa brief none unit aF/rtHz corners pvt
  min none max 0.12
  cond "CSA output density (white + 1/f fit, 10 Hz - 1 MHz) through eq. (7), fp = 100 kHz"
  reason "the paper's x-channel Cn due to the op-amp and input noise, 0.12 aF/rtHz (Table II)"
}

# ---- mismatch (Monte Carlo, fixed seeds) ------------------------------------------------
row {
  parameter "sampled output offset, sigma" bench chain figure mc_offset_sigma brief none unit mV corners mc
  min none max 2
  cond "kit mismatch models (tt_mm), fixed seeds 1..N, G = 1, raw I samples"
  reason "3 sigma = 6 mV is 2 % of the G = 1 full scale: the notch filter removes it, but it takes ADC range"
}
row {
  parameter "gain spread, sigma" bench chain figure mc_gain_sigma brief none unit % corners mc
  min none max 0.5
  cond "as above, Cs = 3.9 fF"
  reason "3 sigma within the 1 % eq. (9) budget plus trim"
}
row {
  parameter "CSA input common mode, sigma" bench chain figure mc_vcm_sigma brief none unit mV corners mc
  min none max 40
  cond "as above"
  reason "3 sigma = 120 mV keeps the NMOS pair and the CSA output window of A.4 (0.38 .. 1.27 V around 0.8 V) and moves Vdet by 1.3 %"
}
