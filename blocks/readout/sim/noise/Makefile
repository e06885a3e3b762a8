BENCH := noise
include ../../../../tcl/bench.mk
