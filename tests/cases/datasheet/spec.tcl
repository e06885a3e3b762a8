# A table the datasheet procedures (tcl/datasheet.tcl, sheet::) are tested on
# (tests/test_datasheet.tcl): the checker writes its lines over results/ at
# tt, ss_hot, ff_cold and the Monte Carlo, and the procedures must find, for each
# figure, the value nearest its own evaluated limit.
block sheet {datasheet procedures: worst and limit through the checker's lines}
row {
  parameter "supply current" bench d figure idd required "<= 350 uA" unit uA corners {tt ss_hot ff_cold mc}
  min none max 350 cond "test" reason "max limit: the worst is the largest; the Monte Carlo is nearer still and is left out unless asked"
}
row {
  parameter "phase margin" bench d figure pm required none unit deg corners pvt
  min 45 max none cond "test" reason "min limit: the worst is the smallest"
}
row {
  parameter "untrimmed sensitivity" bench d figure sens_err required none unit % corners pvt
  min -13.5 max 16.5 cond "test" reason "asymmetric band: the worst is nearest the nearer bound, neither the largest nor the largest in magnitude"
}
row {
  parameter "gain error" bench d figure gain_err required none unit % corners pvt
  min -1 max 1 cond "test" reason "band with one corner past its limit: a negative margin is the worst"
}
row {
  parameter "highest output" bench d figure out_max required "tolerate 1 nA" unit V corners pvt
  min none max {$vdd - 0.35} cond "test" reason "limit computed from the supply of each corner: the worst is not the largest value"
}
row {
  parameter "quiescent current over the pin's range" bench d figure idd_q required "<= 350 uA" unit uA corners pvt
  min none max 350 sweep 1 minpoints 3 cond "IBIAS 8, 10, 12 uA" reason "sweep row: worst over every point, or over one"
}
row {
  parameter "start-up" bench d figure t_startup required none unit us corners pvt
  min none max 500 cond "test" reason "a corner whose measurement failed (nan) is the worst"
}
row {
  parameter "leakage shift" bench d figure leak required none unit %FS corners pvt
  min none max 0.5 cond "test" reason "a corner not run (MISSING) is left out"
}
row {
  parameter "rate noise floor, typical" bench d figure rate required none unit deg/s/rtHz corners tt
  min none max 0.003 cond "test" reason "one figure in two rows: the tighter typical limit"
}
row {
  parameter "rate noise floor, over the corners" bench d figure rate required none unit deg/s/rtHz corners pvt
  min none max 0.0036 cond "test" reason "one figure in two rows: the corners' limit"
}
