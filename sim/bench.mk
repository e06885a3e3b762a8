# bench.mk -- included by every bench folder's Makefile (BENCH set there).
#   make short   the CI form (what 'make test' runs)
#   make full    the full form (what 'make' runs)
.PHONY: short full
short:
	tclsh $(BENCH).tcl short
full:
	tclsh $(BENCH).tcl full
