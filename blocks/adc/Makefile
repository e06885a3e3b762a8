# the ADC block: see tcl/block.mk for the targets
include ../../tcl/block.mk
