BENCH := trnoise_sizing
include ../../../../tcl/bench.mk
