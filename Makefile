# drivesync-slope: SKY130 gyroscope sense channel, every block under blocks/.
#   make        the main job: for every block the layout (DRC, LVS, PEX), every
#               bench in full form on every view, the checker over the full
#               corner set and the Monte Carlo, the datasheets
#   make test   the tests (what CI runs): layout with planted faults, every
#               bench in short form, the extracted-view benches at the short
#               PEX corners, the test scripts, the checker, the open-figures
#               list; ends 'N passed, N failed'
# One block: make -C blocks/<block> [all|test|short|full|typical|corners|mc|check|layout] [VIEW=beh|sch|pex]
SHELL := /bin/bash
.PHONY: all test setup netlists datasheets clean

all: setup
	@tclsh tcl/run.tcl all

test: setup
	@tclsh tcl/run.tcl test

setup:
	@tclsh tcl/setup.tcl

netlists:
	@tclsh tcl/netlist.tcl

datasheets:
	@tclsh tcl/datasheet.tcl

clean:
	rm -rf build
