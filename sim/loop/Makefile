BENCH := loop
include ../bench.mk
# the same loops on the extracted readout (build/netlist/pex/readout.spice);
# decks and results under build/pex/
.PHONY: short-pex full-pex
short-pex:
	tclsh $(BENCH).tcl short pex
full-pex:
	tclsh $(BENCH).tcl full pex
