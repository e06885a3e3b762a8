BENCH := chain
include ../bench.mk
