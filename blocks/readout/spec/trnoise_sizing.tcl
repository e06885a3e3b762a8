# Specification of the trnoise sizing helper (tcl/trnoise.tcl, issue 2 item 5):
# a source sized from a density must give that density.
block trnoise_sizing {trnoise sizing helper: density in, density out}
row {
  parameter "recovered / requested density" bench trnoise_sizing figure rec sweep 1 minpoints 2
  required "recover the density within its statistical band" unit dB corners tt
  min {chi2_lo_db($n, 0.999)} max {chi2_hi_db($n, 0.999)}
  cond "white 20 nV/rtHz (RC low-pass); white + 1/f with a 5 kHz corner (band-pass at 500 Hz); N independent samples"
  reason "99.9 % chi-square interval of an rms from N samples; the prediction integrates the exact source spectrum"
}
