# layout/Makefile -- layout of the readout (CSA + VGA + samplers + bias) in Magic Tcl.
#   make -C layout gds      build build/layout/readout.gds (and the .mag cells) from the scripts
#   make -C layout drc      Magic drc(full) and KLayout sky130A_mr.drc (FEOL BEOL offgrid floating_met)
#   make -C layout lvs      Magic extraction + Netgen against the xschem LVS netlists
#   make -C layout pex      flat extraction with parasitic C -> build/netlist/pex/readout.spice
#   make -C layout faults   the four planted layout faults (short, open, spacing, mis-size)
#   make -C layout png      build/layout/readout_layout.png (headless KLayout)
#   make -C layout all      gds drc lvs pex png
#   make -C layout ci       gds drc lvs pex faults (what `make test` runs)
# Verdicts go to LOG (default build/tests/log.txt, relative to the repository root).
SHELL := /bin/bash
ROOT  := $(abspath ..)
LOG   ?= build/tests/log.txt
LOGA  := $(if $(filter /%,$(LOG)),$(LOG),$(ROOT)/$(LOG))
FLOW  := tclsh $(ROOT)/layout/flow.tcl
B     := $(ROOT)/build/layout
SRC   := $(wildcard $(ROOT)/layout/*.tcl)
NET   := $(addprefix $(ROOT)/build/netlist/lvs/,bias.spice csa.spice vga.spice sampler.spice readout.spice)

.PHONY: gds drc lvs pex faults png all ci clean

gds: $(B)/readout.gds

$(NET):
	cd $(ROOT) && tclsh tcl/netlist.tcl

$(B)/readout.gds: $(SRC) $(NET)
	$(FLOW) gds -log $(LOGA)

drc: $(B)/readout.gds
	$(FLOW) drc -log $(LOGA)

lvs: $(B)/readout.gds
	$(FLOW) lvs -log $(LOGA)

pex: $(B)/readout.gds
	$(FLOW) pex -log $(LOGA)

faults: $(B)/readout.gds
	$(FLOW) faults -log $(LOGA)

png: $(B)/readout.gds
	$(FLOW) png -log $(LOGA)

all: gds drc lvs pex png

ci: gds drc lvs pex faults

clean:
	rm -rf $(B) $(ROOT)/build/netlist/pex
