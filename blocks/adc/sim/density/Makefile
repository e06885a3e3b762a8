BENCH := density
include ../../../../tcl/bench.mk
