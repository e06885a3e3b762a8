BENCH := eq8
include ../bench.mk
