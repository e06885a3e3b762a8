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

.PHONY: all test setup netlists benches-short benches-full check-short check-full datasheets unit-tests clean

all: setup netlists benches-full
	@$(MAKE) --no-print-directory check-full; rc=$$?; $(MAKE) --no-print-directory datasheets && exit $$rc

test: setup netlists
	@rm -rf build/tests build/results; mkdir -p build/tests build/results
	@for b in $(BENCHES); do \
	  if $(MAKE) --no-print-directory -C sim/$$b short; then echo "PASS bench $$b ran" >> $(LOG); \
	  else echo "FAIL bench $$b ran (see build/sim/$$b)" >> $(LOG); fi; done
	-@tclsh tcl/checker.tcl -mode short -log $(LOG) -md build/tests/spec_tables.md $(SPECS)
	-@for t in tests/test_*.tcl; do tclsh $$t || echo "FAIL test script $$t stopped" >> $(LOG); done
	@tclsh tcl/summary.tcl $(LOG)

setup:
	@tclsh tcl/setup.tcl

netlists:
	@tclsh tcl/netlist.tcl

benches-full:
	@rm -rf build/results; mkdir -p build/results
	@for b in $(BENCHES); do $(MAKE) --no-print-directory -C sim/$$b full || exit 1; done

check-full:
	@mkdir -p build/tables; rc=0; \
	for s in $(SPECS); do n=$$(basename $$s .tcl); \
	  tclsh tcl/checker.tcl -mode full -md build/tables/$$n.md $$s || rc=1; done; exit $$rc

datasheets:
	tclsh tcl/datasheet.tcl

clean:
	rm -rf build
