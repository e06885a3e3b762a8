# drivesync-slope: SKY130 gyroscope sense channel.
#   make        the main job: every bench in full form, the specification
#               check over the full corner set, the datasheets (docs/)
#   make test   the tests (what CI runs): every bench in short form, the
#               checker at typical and two extreme corners, the checker's and
#               helpers' own tests, the planted faults; ends 'N passed, N failed'
SHELL   := /bin/bash
BENCHES := trnoise eq9 eq8 chain loop noise
SPECS   := $(wildcard spec/*.tcl)
SPECS   := $(filter-out spec/corners.tcl,$(SPECS))
LOG     := build/tests/log.txt

.PHONY: all test setup netlists benches-full pex-full check-full datasheets clean

all: setup netlists
	@rm -rf build/tests build/pex; mkdir -p build/tests
	$(MAKE) --no-print-directory -C layout all LOG=$(LOG)
	$(MAKE) --no-print-directory benches-full pex-full
	@$(MAKE) --no-print-directory check-full; rc=$$?; $(MAKE) --no-print-directory datasheets && exit $$rc

# the extracted layout is held to the same table as the schematic, at every
# corner in make and at typical and the two extreme corners in make test
PEX_BENCHES := chain loop noise
PEX_TEST := noise chain loop
# corners of the extracted view in make test: the short set of spec/corners.tcl
# without the Monte Carlo (mismatch is a property of the devices, which the
# schematic run holds in make test; make runs it on the extracted view too)
PEX_CORNERS := tt ss_hot ff_cold

test: setup netlists
	@rm -rf build/tests build/results build/pex build/faults; mkdir -p build/tests build/results
	@$(MAKE) --no-print-directory -C layout ci LOG=$(LOG) || echo "FAIL layout flow stopped" >> $(LOG)
	@# the extracted-view benches and the test scripts (planted faults, checker
	@# self-tests) run beside the schematic benches, each in its own build tree
	@# (build/pex/, build/faults/), output in build/tests/*.txt: the noise
	@# transients are three long jobs per view, and on 2 cores the side-by-side
	@# runs leave no core idle where one run alone would leave one
	@( for b in $(PEX_TEST); do \
	  if RUNTAG=pex CORNERS="$(PEX_CORNERS)" tclsh sim/$$b/$$b.tcl short pex; then echo "PASS bench $$b ran on the extracted layout" >> $(LOG); \
	  else echo "FAIL bench $$b ran on the extracted layout (see build/pex/sim/$$b)" >> $(LOG); fi; done ) \
	  > build/tests/pex_benches.txt 2>&1 & pex=$$!; \
	( for t in tests/test_*.tcl; do tclsh $$t || echo "FAIL test script $$t stopped" >> $(LOG); done ) \
	  > build/tests/test_scripts.txt 2>&1 & tst=$$!; \
	for b in $(BENCHES); do \
	  if $(MAKE) --no-print-directory -C sim/$$b short; then echo "PASS bench $$b ran" >> $(LOG); \
	  else echo "FAIL bench $$b ran (see build/sim/$$b)" >> $(LOG); fi; done; \
	wait $$pex $$tst; echo "== extracted-view benches:"; cat build/tests/pex_benches.txt; \
	echo "== test scripts:"; cat build/tests/test_scripts.txt
	-@tclsh tcl/checker.tcl -mode short -log $(LOG) -md build/tests/spec_tables.md $(SPECS)
	-@if [ -n "$(PEX_TEST)" ]; then tclsh tcl/checker.tcl -mode short -corners "$(PEX_CORNERS)" -label extracted -results build/pex/results -log $(LOG) -md build/tests/spec_tables_pex.md spec/readout.tcl; fi
	@tclsh tcl/summary.tcl $(LOG)

setup:
	@tclsh tcl/setup.tcl

netlists:
	@tclsh tcl/netlist.tcl

benches-full:
	@rm -rf build/results; mkdir -p build/results
	@for b in $(BENCHES); do $(MAKE) --no-print-directory -C sim/$$b full || exit 1; done

pex-full:
	@for b in $(PEX_BENCHES); do RUNTAG=pex tclsh sim/$$b/$$b.tcl full pex || exit 1; done

check-full:
	@mkdir -p build/tables; rc=0; \
	for s in $(SPECS); do n=$$(basename $$s .tcl); \
	  tclsh tcl/checker.tcl -mode full -md build/tables/$$n.md $$s || rc=1; done; \
	tclsh tcl/checker.tcl -mode full -label extracted -results build/pex/results -md build/tables/readout_pex.md spec/readout.tcl || rc=1; \
	exit $$rc

datasheets:
	tclsh tcl/datasheet.tcl

clean:
	rm -rf build
