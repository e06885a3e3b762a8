# One row of each kind of gate the checker holds, over the three corners the
# test runs (tests/test_checker.tcl): a min limit, a max limit, a band, a
# sweep row with a band, a limit computed from another figure of the same
# corner, and a chi-square band computed from the sample count of the same
# sweep point.  The base result set (gates/) passes every line with margin;
# the test plants one value just past or exactly at a limit in a copy.
block gates {checker gates: one row of each kind}
row {
  parameter "phase margin" bench g figure pm required none unit deg corners pvt
  min 45 max none cond "test" reason "a min limit"
}
row {
  parameter "supply current" bench g figure idd required "<= 350 uA" unit uA corners pvt
  min none max 350 cond "test" reason "a max limit"
}
row {
  parameter "gain error" bench g figure gain_err required none unit % corners pvt
  min -1 max 1 cond "test" reason "a band: min and max on one row"
}
row {
  parameter "saturation margin" bench g figure sat sweep 1 minpoints 3 required none unit V corners pvt
  min 0.08 max 0.5 cond "three bias points (tags ib=)" reason "a sweep row with a band"
}
row {
  parameter "highest output" bench g figure out_max required "tolerate 1 nA" unit V corners pvt
  min none max {$vdd - 0.35} cond "test" reason "a limit computed from another figure (the supply of the same corner)"
}
row {
  parameter "noise ratio" bench g figure dev sweep 1 minpoints 2 required none unit dB corners pvt
  min {chi2_lo_db($n, 0.999)} max {chi2_hi_db($n, 0.999)}
  cond "two points (tags a, b), each with its own sample count n" reason "a chi-square band from the sample count of the same point and corner"
}
