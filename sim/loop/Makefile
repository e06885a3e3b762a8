BENCH := loop
include ../bench.mk
