BENCH := chain
include ../../../../tcl/bench.mk
