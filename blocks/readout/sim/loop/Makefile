BENCH := loop
include ../../../../tcl/bench.mk
