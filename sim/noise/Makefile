BENCH := noise
include ../bench.mk
