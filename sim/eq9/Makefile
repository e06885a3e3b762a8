BENCH := eq9
include ../bench.mk
