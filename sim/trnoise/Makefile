BENCH := trnoise
include ../bench.mk
