* rbw_op.ctl.spice -- resistance of R_bw_lim as the netlist under test draws
* it (the element line copied into the deck by noise.tcl, between ra and rb):
* operating point with 50 mV across it at the input common mode.
op
let rbw = abs(0.05/i(va))
echo "rbw=$&rbw" > rbw.txt
