# bench.mk -- included by every bench folder's Makefile (BENCH set there):
#   make short     CI sizes over the short corner set (what make test runs)
#   make full      full sizes over the full corner set and the Monte Carlo (what make runs)
#   make typical   full sizes at tt only
#   make corners   full sizes over every PVT corner, no Monte Carlo
#   make mc        full sizes, the Monte Carlo only
# VIEW=beh|sch|pex picks the view (default: the bench's first view in the
# block's manifest).
VIEW ?=
.PHONY: short full typical corners mc
short:
	tclsh $(BENCH).tcl short $(VIEW)
full:
	tclsh $(BENCH).tcl full $(VIEW)
typical:
	tclsh $(BENCH).tcl full $(VIEW) -corners typical
corners:
	tclsh $(BENCH).tcl full $(VIEW) -corners corners
mc:
	tclsh $(BENCH).tcl full $(VIEW) -corners mc
