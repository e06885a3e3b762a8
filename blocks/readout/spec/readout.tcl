# Specification table of the readout (CSA, R_bw_lim + VGA, I/Q samplers,
# bias), transistor view (and, through the view switch, the extracted one).
# The first-release table of the Gyro sense channel requirements: every row
# of it is kept, with the requirements' figure ('required') beside the limit.
# Rows: see tcl/spec.tcl.  'pvt' = the PVT corners of the run (tcl/corners.tcl),
# 'mc' = the kit's mismatch models at tt.
block readout {Readout chain, transistor view: CSA, R_bw_lim + VGA, I/Q samplers, bias}

# ---- the requirements' rows ------------------------------------------------------------
row {
  parameter "supply voltage of the run" bench chain figure vdd required "1.8 V" unit V corners pvt
  min 1.62 max 1.98
  cond "every row of this table is held at 1.8 V +-10 % (the corners' supply)"
  reason "the requirements' 1.8 V with the usual +-10 % tolerance of a 1.8 V SKY130 supply"
}
row {
  parameter "CSA + VGA supply current" bench chain figure idd required "<= 350 uA" unit uA corners pvt
  min none max 350
  cond "whole readout incl. bias branches, clock inverters, samplers and the 10 uA reference, averaged over one I/Q cycle (250 us), full-scale signal"
  reason "the requirements' figure, unchanged"
}
row {
  parameter "1 nA CM input leakage: shift of the sampled output" bench chain figure leak_shift required "tolerate 1 nA" unit %FS corners pvt
  min none max 0.5
  cond "+-1 nA into both CSA inputs, full-scale 300 deg/s, G = 1, longest interval between CSA resets 5Tp/8 = 104 us"
  reason "measurable criterion for 'tolerate': the output moves by less than half of the 1 % eq. (9) accuracy budget (0.5 % = 1.5 deg/s)"
}
row {
  parameter "1 nA CM input leakage: lowest CSA output" bench chain figure csa_out_min required "tolerate 1 nA" unit V corners pvt
  min 0.38 max none
  cond "as above, both outputs over the whole run"
  reason "linear range of the folded-cascode output, VDS(M11) + VDSAT(M7) = 0.38 V (design note A.4)"
}
row {
  parameter "1 nA CM input leakage: highest CSA output" bench chain figure csa_out_max required "tolerate 1 nA" unit V corners pvt
  min none max {$vdd - 0.35}
  cond "as above"
  reason "linear range: VDD - VSD(M3) - VDSAT(M5) = VDD - 0.35 V (design note A.4)"
}
row {
  parameter "1 nA CM input leakage: lowest VGA output" bench chain figure vga_out_min required "tolerate 1 nA" unit V corners pvt
  min 0.38 max none
  cond "as above"
  reason "the VGA has the same folded-cascode output stage (design note A.2, A.4)"
}
row {
  parameter "1 nA CM input leakage: highest VGA output" bench chain figure vga_out_max required "tolerate 1 nA" unit V corners pvt
  min none max {$vdd - 0.35}
  cond "as above"
  reason "as above"
}
row {
  parameter "sampled output noise / behavioural value" bench noise figure noise_vs_beh
  required "within 1.5 dB of the behavioural value" unit dB corners pvt min -1.5 max 1.5
  cond "G = 2 (the operating gain), no signal, complete: CSA and VGA (every device, .noise of the netlist under test, trnoise at their input gates), R_bw_lim on both sides (4kTR, the netlist's R at the corner's temperature), the VGA's wideband noise, the kT/C of the CSA reset, VGA reset and sampler gates (one held value per instant, sim/noise/noise.tcl); behavioural value: the behavioural chain at the corner's temperature and with the corner's own C1, C2, C3, Cs and R_bw_lim (as the gain rows) with the same mechanisms sized by the hand budget (sim/noise/budget.tcl, design note A.8)"
  reason "the requirements' figure on both sides. Until issue 9 the lower bound was revised to -3 dB because the reference was frozen at 27 C and lacked mechanisms; the reference is now a hand derivation at the corner's own temperature and passives that carries every mechanism, so the requirements' +-1.5 dB is restored (what the process does to the noise in volts, kT/C with the MIM corner, is the circuit's own; what it does to the input-referred floor is the rate rows')"
}
row {
  parameter "sampled output noise / behavioural value, G = 8" bench noise figure noise_vs_beh_g8
  required "within 1.5 dB of the behavioural value" unit dB corners tt min -1.5 max 1.5
  cond "as the row above at the highest gain, G = 8, typical"
  reason "the requirements' figure; at G = 8 R_bw_lim and the CSA are four fifths of every sample's noise power (A.8), so this point holds the two mechanisms the readout's noise theory is about at full weight: R_bw_lim's noise left out moves it by -2.2 dB, where at G = 2 it moves the total by only -1.7 dB"
}

# ---- operating point (sim/op) -----------------------------------------------------
row {
  parameter "saturation margin Vds - Vdsat, smallest of the cell's amplifying devices" bench op figure sat_margin required none unit V corners pvt
  min 0.08 max none sweep 1 minpoints 3
  cond "quiescent operating point (power-on reset, no signal), every MOS of bias, CSA and VGA whose gate is not a clock or logic net; PMOS as |Vds| - |Vdsat|; at IBIAS = 10 uA and at the pin's limits 8 and 12 uA (tags ib=)"
  reason "issue 9: 80 mV keeps every current source and cascode in saturation against mismatch (3 sigma of Vth ~ 15 mV), the signal's swing at the folding nodes and the corners' drift of Vdsat; below it the output resistance and the gain of the stage collapse"
}

row {
  parameter "IBIAS pin: quiescent supply current over the pin's range" bench op figure idd_q required "<= 350 uA" unit uA corners pvt
  min none max 350 sweep 1 minpoints 3
  cond "quiescent operating point (power-on reset), IBIAS = 8, 10 and 12 uA: what the pin must guarantee is 10 uA +-20 % (design note D.7); with the saturation margins above at the same three currents"
  reason "the requirements' current limit held over the range a reference current from an on-chip bandgap and poly resistor spans (the kit's high_po +-15 % plus mirror errors): every current of the readout is mirrored from that pin"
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
  row [list parameter "phase margin: $what" bench loop figure $fig required none unit deg corners pvt \
    min 45 max none cond "real loads (sensor 2 pF per side, R_bw_lim + C2, sampler), clocks at VDD" \
    reason "45 deg at the worst corner keeps closed-loop peaking below 2.3 dB and the ringing inside the reset and integration windows (design note A.5)"]
}
row {
  parameter "CSA differential loop in reset: min |1 + T|" bench loop figure mm_csa_dm_rst required none unit dB corners pvt
  min -6 max none
  cond "reset (outputs and C1 shorted by the r1 gates), r1 at VDD"
  reason "the loop barely reaches |T| = 1 at some corners; -6 dB keeps a phase margin >= 29 deg and a gain margin >= 6 dB whichever it does"
}
row {
  parameter "CSA unity-gain frequency, integration" bench loop figure ugf_csa_dm_int required none unit Hz corners pvt
  min 2e6 max none
  cond "as the phase margin"
  reason "eq. (7) assumes the CSA loop is much faster than fp (Table I condition): 20 fp"
}
row {
  parameter "CSA loop gain at the 6 kHz carrier" bench loop figure t6k_csa_dm_int required none unit dB corners pvt
  min 40 max none
  cond "integration"
  reason "1/|T| <= 1 % gain error at the carrier, the eq. (9) budget"
}
foreach {fig lim unit what} {tian_err_db 1e-3 dB "gain" tian_err_deg 0.01 deg "phase" tian_ugf_err 0.5 % "unity-gain frequency" tian_pm_err 0.2 deg "phase margin"} {
  row [list parameter "loop-gain method on a known loop: $what error" bench loop figure $fig required none unit $unit corners tt \
    min none max $lim cond "Tian's method on a loaded gm-R-C loop with a closed form" reason "proves the method: rounding and 40 points/decade interpolation only"]
}
row {
  parameter "loop-gain method: a voltage-probe-only estimate would be off by" bench loop figure tian_tv_dev required none unit dB corners tt
  min 1 max none cond "same known loop" reason "the check circuit must be able to tell the method from a naive one"
}

# ---- signal (sim/chain) --------------------------------------------------------
# gain and phase: what the circuit sets (against eq. (9) and the pole with
# the corner's own C1, C2, C3 and R_bw_lim, sim/common/passives.tcl) apart
# from what the process sets (against the nominal design values)
row {
  parameter "gain error against eq. (9) with the corner's own C1, C2, C3 and pole" bench chain figure gain_err required none unit % corners pvt
  min -1 max 1
  cond "Cs = 3.9 fF (300 deg/s), G = 1; eq. (9) 4 Cs Vdet C2/(C1 C3)/(1+(fc/fp)^2) with the corner's own C1, C2, C3 (G = 1) and fp = 1/(2 pi R_bw_lim C2): the design values times the drawn devices' value at the corner over that at tt (sim/common/passives.tcl); Vdet = vmid - measured input CM"
  reason "the 1 % eq. (9) accuracy of the behavioural view (issue 2), held by the transistor view: what the amplifiers, switches and parasitics add to the ideal charge transfer"
}
row {
  parameter "agreement with the behavioural view at the same corner (gain per volt of Vdet)" bench chain figure beh_agree required none unit % corners pvt
  min -1 max 1
  cond "same bench; the behavioural view with the corner's own C1, C2, C3 and R_bw_lim; Vdet normalised out (each view sets its own input CM)"
  reason "the two views must agree within the eq. (9) accuracy, like for like"
}
row {
  parameter "untrimmed sensitivity against the nominal eq. (9)" bench chain figure sens_err required none unit % corners pvt
  min -13.5 max 16.5
  cond "as the gain error, against eq. (9) with the design values C1 = 0.5 pF, C2 = C3 = 4 pF (G = 1), fp = 100 kHz, Vdet = 9.1 V; the system removes it with a one-point gain trim at test (design note, sensitivity and trim)"
  reason "hand analysis: C2/(C1 C3) follows 1/C of the MIM corner (the kit's hh/ll: C x 1.128 / 0.879, so the gain x 0.886 .. 1.137), Vdet +-1.1 % from the input CM band 0.8 +-0.1 V, the pole +-0.3 %, the circuit's own +-1 %: -13.5 .. +16.4 %"
}
row {
  parameter "phase error (quadrature leak into I)" bench chain figure phase_err required none unit deg corners pvt
  min 1.9 max 5.35
  cond "angular-rate input, G = 1"
  reason "hand analysis of R_bw_lim C2 over the corner set: atan(fc/fp) with the kit's high_po spread (hh/ll x 1.138 / 0.852, the MOS section's poly correlation ff/ss x 1.035 / 0.967, -40 .. 125 C x 0.971 .. 1.062: R x 0.80 .. 1.25) and the MIM's (C2 x 0.879 .. 1.128): fp 71 .. 142 kHz, 2.42 .. 4.84 deg; +-0.5 deg for the amplifiers (the phase_rc_err row). Revised from 2.5 .. 4.5 deg, which held only nominal R and C"
}
row {
  parameter "phase error against the corner's own pole, atan(fc/fp)" bench chain figure phase_rc_err required none unit deg corners pvt
  min -0.5 max 0.5
  cond "as above, fp = 1/(2 pi R_bw_lim C2) with the corner's own R_bw_lim and C2 (as the gain error)"
  reason "what the amplifiers add: the CSA loop (UGF > 2 MHz) and the VGA's finite gain add < 0.3 deg at the carrier (design note A.5); 0.5 deg is 0.9 % quadrature into I, inside the notch filter's rejection"
}
row {
  parameter "nonlinearity over full scale" bench chain figure inl required none unit %FS corners pvt
  min none max 0.1
  cond "Cs from 0 to 3.9 fF, G = 1, largest deviation from the least-squares line"
  reason "the paper's measured x-channel nonlinearity (Table III). R/C: the transfer is set by capacitor ratios of one MIM kind (C2/C3 and Cs/C1 scale together at an R/C corner) and by the amplifiers' swing, which is the MOS corner's: rc none (make test holds it at the corners with nominal R/C, make at all)"
  rc none
}
row {
  parameter "output swing: compression at full scale, G = 2" bench chain figure g2_compr required none unit % corners pvt
  min none max 0.5
  cond "operating gain G = 2: Cs = 3.9 fF (300 deg/s, 0.57 V differential) against 1.95 fF"
  reason "G = 2 is the operating gain: full scale is 75 % of the VGA window the hand analysis gives at 1.62 V (A.4: 0.38 V per side above vcmo = 0.89 V); 0.5 % stays inside the 1 % eq. (9) budget. (A first version tested 0.75 V at G = 4, which is the predicted edge of that window, not a usable range: 0.69 % at ss/125 C/1.62 V.). R/C: compression is the output swing against the window that the MOS corner and the supply set; an R/C corner moves the output amplitude by a capacitor ratio only (C2/C3), which it leaves unchanged: rc none"
  rc none
}
row {
  parameter "output swing: compression at full scale, G = 4" bench chain figure g4_compr required none unit % corners pvt
  min none max 0.5
  cond "G = 4 at its full scale, Cs = 1.95 fF (150 deg/s, 0.57 V differential), against 0.975 fF"
  reason "each code's full-scale input is the one that gives the operating output, 0.57 V differential (A.4: the window holds it at 1.62 V); the same 0.5 % as G = 2. G = 1 at 300 deg/s (0.28 V) is the linearity row. R/C: as G = 2, rc none"
  rc none
}
row {
  parameter "output swing: compression at full scale, G = 8" bench chain figure g8_compr required none unit % corners pvt
  min none max 0.5
  cond "G = 8 at its full scale, Cs = 0.975 fF (75 deg/s, 0.57 V differential), against 0.4875 fF"
  reason "as G = 4; at G = 8 the VGA's loop gain is lowest (beta = C3/(C3 + C2 + Cp) = 0.06 at low frequency), so its dc gain error grows, which is the gain rows' matter, not compression. R/C: as G = 2, rc none"
  rc none
}
row {
  parameter "output swing: compression at 1.25 x full scale (headroom before clipping)" bench chain figure over_compr required none unit % corners pvt
  min none max 1 sweep 1 minpoints 3
  cond "G = 2, 4 and 8 at 1.25 x their full-scale input (0.71 V differential), against the half-scale run"
  reason "hand analysis (A.4): 1.25 x full scale swings each VGA output by 0.36 V around 0.52 VDD, inside the 0.35 .. VDD - 0.35 V window down to 1.62 V, so the codes clip above it; 1 % there says a 25 % overrange (a shock, the drive's start-up) is still read within the sensor's own nonlinearity. R/C: as the compression rows, rc none"
  rc none
}
row {
  parameter "output common mode at the ADC interface, minus 0.52 VDD" bench chain figure ocm_err required none unit mV corners pvt
  min -30 max 30
  cond "common mode of the held I sample, full-scale signal, G = 1, against kcmo x VDD (the VGA's CM reference)"
  reason "the ADC's input common mode window (issue 11) is set from 0.52 VDD: the VGA's CMFB error (loop gain ~40 dB on ~0.1 V of excursion) and the samplers' charge injection (A.7, about 1 mV) predict a few mV; 30 mV leaves the ADC's comparator (issue 11) its own margin"
}
row {
  parameter "CSA reset: residual differential output at the end of r1" bench chain figure csa_rst_res required none unit mV corners pvt
  min none max 1
  cond "end of the last r1 window (20.4 us long)"
  reason "the CSA must start each interval at its operating point; 1 mV is 0.7 % of its full-scale swing (and the VGA stores it anyway)"
}
row {
  parameter "VGA reset: residual differential output at the end of r2" bench chain figure vga_rst_res required none unit mV corners pvt
  min none max 0.28
  cond "end of the last r2 window (41.5 us long)"
  reason "adds to the next sample: 0.1 % of the 283.9 mV full scale at G = 1"
}
row {
  parameter "sampler tracking error at the sampling instant" bench chain figure track_err required none unit %FS corners pvt
  min none max 0.1
  cond "VGA output minus I sample, 50 ns before si falls"
  reason "0.1 % of full scale, one tenth of the eq. (9) budget"
}

# ---- noise (sim/noise) ------------------------------------------------------------
row {
  parameter "behavioural value / analytic hand budget" bench noise figure beh_vs_hand required none unit dB corners pvt
  min {chi2_lo_db($beh_n, 0.999)} max {chi2_hi_db($beh_n, 0.999)}
  cond "the behavioural chain's transient (trnoise sources and per-instant values sized by sim/noise/budget.tcl, N samples) against the budget's own integral of the same mechanisms, at the corner's temperature"
  reason "two evaluations of one hand analysis: they may differ only by the transient estimate's statistics (99.9 % chi-square interval of an rms of N samples); this holds the split into continuous sources and per-instant values to the spectrum it was sized from"
}
row {
  parameter "behavioural value / analytic hand budget, G = 8" bench noise figure beh_vs_hand_g8 required none unit dB corners tt
  min {chi2_lo_db($beh_n_g8, 0.999)} max {chi2_hi_db($beh_n_g8, 0.999)}
  cond "as above, G = 8"
  reason "as above"
}
row {
  parameter "transistor chain: correlation of the run's samples with the anchor's" bench noise figure noise_anchor_corr required none unit 1 corners pvt
  min 0.9 max none
  cond "the run's I and Q samples against those of the anchor (the schematic at typical: the same seeds, the same held values) over the run's chunks, each stream less its mean; G = 2"
  reason "every run's noise figures but the anchor's are its own density times the anchor's over all its chunks / the anchor's over the run's chunks (common random numbers, design note D.6). The ratio adds sqrt((1 - rho^2)/n) to the anchor's own draw error 1/sqrt(2 N) (natural log): at rho = 0.9 and n = 200 samples 0.27 dB, more than the anchor's 0.22 dB over N = 800. Below it the run no longer shares the anchor's draws (a source out of order, a held value on another switch) and its estimate is not what it claims; by hand the corners reach 0.95 (the mechanisms' weights move with temperature and process) and the extracted view at typical 0.999"
}
row {
  parameter "transistor chain: correlation with the anchor, G = 8" bench noise figure noise_anchor_corr_g8 required none unit 1 corners tt
  min 0.9 max none
  cond "as above, G = 8"
  reason "as above"
}
row {
  parameter "rate noise floor of the complete chain, typical" bench noise figure rate_chain required none unit deg/s/rtHz corners tt
  min none max 0.003
  cond "complete sampled density (the noise row's) / (4 Vdet G / C1) / 13 aF per deg/s (the paper's sensor, Table II), G = 2, tt 27 C 1.8 V"
  reason "issue 9's target for the complete chain (the paper measured 0.015 deg/s/rtHz on its x-channel, Table III); the hand budget gives 0.0027 (design note A.8)"
}
row {
  parameter "rate noise floor of the complete chain, over the corners" bench noise figure rate_chain required none unit deg/s/rtHz corners pvt
  min none max 0.0036
  cond "as above, at every corner of the run"
  reason "the 0.003 target taken to the corners by hand analysis: the budget at 125 C is 1.15 times that at 27 C (thermal terms with T, the amplifiers' gm with T: A.8), and high R/C lowers the sensitivity by 10 % (C1) while lowering the kT/C terms by 5 %: 0.003 x 1.15 x 1.05 = 0.0036"
}
row {
  parameter "equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum)" bench noise figure cn_csa required none unit aF/rtHz corners pvt
  min none max 0.12
  cond "CSA output density (white + 1/f fit, 10 Hz - 1 MHz) through eq. (7), fp = 100 kHz"
  reason "the paper's x-channel Cn due to the op-amp and input noise, 0.12 aF/rtHz (Table II)"
}

# ---- supply, common mode, start-up (sim/chain) ---------------------------------------
row {
  parameter "start-up: first valid sample after a supply ramp" bench chain figure t_startup required none unit us corners pvt
  min none max 500
  cond "VDD ramps from 0 over 10 us at t = 0 (clocks running), full-scale signal, G = 1: the time of the first I sample from which on every sample equals the steady run's within 0.1 % FS"
  reason "hand analysis: the references (supply dividers into 0.8 pF, tau 0.1 us), the CM loops (1-2 MHz) and R_bw_lim C2 (1.6 us) settle within microseconds, but the bench clock's power-on reset of the CSA ends at td/2 = 8.3 us, before a 10 us ramp is up, so the C0s charge that follows the rising input common mode lands in the first window: the second I sample, 2 x 1.5/fc = 500 us, is the first valid one"
}
row {
  parameter "supply ripple at the carrier: rejection, worst of the Monte Carlo seeds" bench chain figure mc_psrr_min required none unit dB corners mc
  min 40 max none
  cond "10 mV at fc in series with VDD, no signal, G = 1: 20 log(10 mV / amplitude of the sampled differential output at fc), kit mismatch models, the Monte Carlo's first seeds"
  reason "hand analysis: the input common mode is VDD/2, so 10 mV of ripple moves 10 fC of common-mode charge through each C0s; mismatch of C1 and of the CSA's common-mode path converts about 0.5 % of it (0.05 fC against the 142 fC of full scale): 0.1 mV at the output, 40 dB (0.1 deg/s per 10 mV)"
}
row {
  parameter "input common mode at the carrier: rejection, worst of the Monte Carlo seeds" bench chain figure mc_cmrr_min required none unit dB corners mc
  min 34 max none
  cond "10 mV at fc on the proof-mass bias (both inputs through C0s, common mode), no signal, G = 1, as above"
  reason "hand analysis as the supply ripple, with twice the common-mode charge (20 fC: the whole 10 mV across C0s): 34 dB"
}

# ---- drift over temperature (sim/chain, typical devices) ----------------------------
row {
  parameter "gain drift over temperature" bench chain figure gain_drift required none unit ppm/K corners tt
  min -50 max 50
  cond "sampled I at full scale, typical devices at -40 C and 125 C, (I(125 C) - I(-40 C)) / I(27 C) / 165 K, G = 1"
  reason "hand analysis: the gain 4 Cs Vdet C2/(C1 C3)/(1 + (fc/fp)^2) moves with temperature only through the pole (R_bw_lim +0.05 %/K moves (fc/fp)^2 = 0.36 % by 5 ppm/K), the MIM ratio (none) and Vdet (the input common mode is VDD/2 at every temperature): about -5 ppm/K; ten times that catches a charge loss that grows with temperature (junction leakage, the reset residue)"
}
row {
  parameter "offset drift over temperature, largest of the Monte Carlo seeds" bench chain figure mc_offset_drift_max required none unit uV/K corners mc
  min none max 10
  cond "mean of the raw I samples of one mismatch instance (kit mismatch models, the Monte Carlo's first seeds) at -40 C and 125 C, (hot - cold) / 165 K, G = 1"
  reason "hand analysis: the raw offset (sigma about 1.2 mV, B.8) is charge injection and reset residue that mismatch leaves; it scales with the switches' overdrive, which moves about 1 mV/K on some 0.4 V (0.25 %/K): about 3 uV/K for a 1.2 mV offset, 9 uV/K at 3 sigma; 10 uV/K (1.7 mV, 1.7 deg/s at G = 1 over the whole range) is what a one-temperature offset trim can leave"
}

# ---- mismatch (Monte Carlo, fixed seeds) ------------------------------------------------
row {
  parameter "sampled output offset, sigma" bench chain figure mc_offset_sigma required none unit mV corners mc
  min none max 2
  cond "kit mismatch models (tt_mm), fixed seeds 1..N, G = 1, raw I samples"
  reason "3 sigma = 6 mV is 2 % of the G = 1 full scale: the notch filter removes it, but it takes ADC range"
}
row {
  parameter "gain spread, sigma" bench chain figure mc_gain_sigma required none unit % corners mc
  min none max 0.5
  cond "as above, Cs = 3.9 fF"
  reason "3 sigma within the 1 % eq. (9) budget plus trim"
}
row {
  parameter "CSA input common mode, sigma" bench chain figure mc_vcm_sigma required none unit mV corners mc
  min none max 40
  cond "as above"
  reason "3 sigma = 120 mV keeps the NMOS pair and the CSA output window of A.4 (0.38 .. 1.27 V around 0.8 V) and moves Vdet by 1.3 %"
}
