BENCH := ctime
include ../../../../tcl/bench.mk
