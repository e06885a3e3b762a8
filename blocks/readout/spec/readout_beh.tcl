# Specification table of the behavioural readout chain (issue 2): the
# behavioural view must reproduce the paper's eq. (8) (folded output noise)
# and eq. (9) (signal), so that it can serve as the reference the transistor
# view is held to.  Rows: see tcl/checker.tcl.  Limits that depend on a
# sample count are computed from it (chi-square), never typed in.
block readout_beh {Behavioural readout chain (CSA, R_bw_lim + VGA, I/Q samplers)}

row {
  parameter "eq. (8): simulated / closed-form output noise density" bench noise_theory figure dev8 sweep 1 minpoints 3
  required "reproduce eq. (8)" unit dB corners tt
  min {chi2_lo_db($n, 0.999) - abs($aerr8)}
  max {chi2_hi_db($n, 0.999) + abs($aerr8)}
  cond "white 13 uV/rtHz at the VGA input, fc = 6 kHz, C2 = C3 = 1 pF, sampled at 2fc/3, N samples"
  reason "99.9 % chi-square interval of an rms from N independent samples, widened by the known error of eq. (8) for this source (aerr8: its approximation and the trnoise interpolation, computed by the bench)"
}
row {
  parameter "eq. (7) integrated: simulated / numerical output noise density" bench noise_theory figure dev7 sweep 1 minpoints 3
  required "numerical integral of eq. (7)" unit dB corners tt
  min {chi2_lo_db($n, 0.999)}
  max {chi2_hi_db($n, 0.999)}
  cond "as above; eq. (7) integrated with the source's own spectrum"
  reason "99.9 % chi-square interval of an rms from N samples: the integral itself is exact to < 0.01 dB"
}
row {
  parameter "eq. (9): sampled angular-rate output / eq. (9), far pole" bench signal_theory figure eq9_err sweep 1 minpoints 3
  required "match eq. (9) within 1 %" unit % corners tt
  min {-1} max {1}
  cond "fp = 50 fc = 300 kHz, Vdet = 9.1 V, C1 = 0.5 pF, C2 = C3 = 4 pF, Cs up to 3.9 fF"
  reason "the issue's 1 %; the hand analysis expects -0.1 % (pole (fc/fp)^2 = 0.04 %, op-amp gain 0.05 %)"
}
row {
  parameter "eq. (9) nonlinearity over Cs (largest deviation from a line)" bench signal_theory figure eq9_inl
  required "none" unit %FS corners tt
  min none max {0.1}
  cond "far pole, Cs from 0 to full scale"
  reason "the behavioural chain is linear by construction; 0.1 % is the paper's measured x-channel nonlinearity (Table III)"
}
row {
  parameter "gain at the design pole / hand-analysis prediction 1/(1+(fc/fp)^2) - 1" bench signal_theory figure gain_pole_dev
  required "match the hand analysis" unit % corners tt
  min {-0.2} max {0.2}
  cond "fp = 100 kHz (design), Cs = 3.9 fF"
  reason "terms the prediction leaves out: finite op-amp gain (-0.07 %) and delay; 0.2 % is three times their sum"
}
row {
  parameter "phase error at the design pole minus prediction atan(fc/fp)" bench signal_theory figure phase_err_dev
  required "match the hand analysis" unit deg corners tt
  min {-0.3} max {0.3}
  cond "fp = 100 kHz, angular-rate input, phase = atan(Q leak / I)"
  reason "the op-amps' closed-loop delay (about 40 ns, 0.09 deg at 6 kHz) is left out of the prediction; 0.3 deg bounds it three times"
}
row {
  parameter "quadrature output gain / eq. (9), far pole" bench signal_theory figure quad_gain
  required "none" unit 1 corners tt
  min {0.99} max {1.01}
  cond "quadrature input Cq = 3.9 fF, fp = 300 kHz"
  reason "the Q windows are the I windows shifted by Tp/4: the same 1 % as eq. (9)"
}
