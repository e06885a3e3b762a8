# Two rows over tt, ss_hot and the MOS x R/C corner hh_hot_lv
# (tests/test_checker.tcl): one that depends on R and C, one marked 'rc
# none', which make test (-rc needed) holds at the corners with nominal R/C
# only and make (-rc all) at every corner.
block rc {checker: rows on and off the MOS x R/C corners}
row {
  parameter "gain error" bench g figure gain_err required none unit % corners pvt
  min -1 max 1 cond "test" reason "depends on R and C"
}
row {
  parameter "compression" bench g figure compr required none unit % corners pvt
  min none max 0.5 cond "test" reason "a ratio of like capacitors and the MOS swing"
  rc none
}
