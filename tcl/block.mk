# block.mk -- included by every block's Makefile (blocks/<block>/Makefile):
#   make            all: layout, every bench in full form on every view, checker (full set), datasheet
#   make test       this block's part of make test
#   make short      every bench in short form (CI sizes, short corner set)
#   make full       every bench in full form (full corner set and the Monte Carlo)
#   make typical    full sizes at tt only
#   make corners    full sizes over every PVT corner, no Monte Carlo
#   make mc         full sizes, the Monte Carlo only
#   make check      the checker on this block's results (CORNERS=short|full|..., default full)
#   make layout     DRC, LVS, PEX and the layout picture
#   make netlists   the xschem netlists
# VIEW=beh|sch|pex runs the benches on that view only (default: each bench on
# its first view in the manifest).
ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BLOCK   := $(notdir $(CURDIR))
RUN     := tclsh $(ROOT)/tcl/run.tcl
VIEW    ?=
CORNERS ?= full
.PHONY: all test short full typical corners mc check layout netlists

all:
	@tclsh $(ROOT)/tcl/setup.tcl
	@$(RUN) all $(BLOCK)
test:
	@tclsh $(ROOT)/tcl/setup.tcl
	@$(RUN) test $(BLOCK)
short:
	@$(RUN) benches $(BLOCK) short short $(VIEW)
full:
	@$(RUN) benches $(BLOCK) full full $(VIEW)
typical:
	@$(RUN) benches $(BLOCK) full typical $(VIEW)
corners:
	@$(RUN) benches $(BLOCK) full corners $(VIEW)
mc:
	@$(RUN) benches $(BLOCK) full mc $(VIEW)
check:
	@$(RUN) check $(BLOCK) $(CORNERS)
layout:
	@for s in gds drc lvs pex png; do tclsh $(ROOT)/tcl/layout/flow.tcl $$s -block $(BLOCK) || exit 1; done
netlists:
	@tclsh $(ROOT)/tcl/netlist.tcl $(BLOCK)
