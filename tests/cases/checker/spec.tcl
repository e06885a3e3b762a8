# A small specification the checker's own tests hold three result sets against.
block demo {checker self-test}
row {
  parameter "gain" bench demo figure gain required "1 +- 1 %" unit 1 corners tt
  min {0.99} max {1.01} cond "test" reason "test"
}
row {
  parameter "current" bench demo figure idd required "<= 350 uA" unit uA corners pvt
  min none max {350} cond "test" reason "test"
}
row {
  parameter "noise ratio" bench demo figure dev sweep 1 minpoints 2 required "none" unit dB corners tt
  min {chi2_lo_db($n, 0.999)} max {chi2_hi_db($n, 0.999)} cond "test" reason "limit computed from the sample count n of the same point"
}
