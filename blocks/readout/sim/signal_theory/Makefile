BENCH := signal_theory
include ../../../../tcl/bench.mk
