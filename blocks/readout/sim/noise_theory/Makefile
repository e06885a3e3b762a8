BENCH := noise_theory
include ../../../../tcl/bench.mk
