BENCH := op
include ../../../../tcl/bench.mk
