BENCH := static
include ../../../../tcl/bench.mk
