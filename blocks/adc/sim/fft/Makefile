BENCH := fft
include ../../../../tcl/bench.mk
