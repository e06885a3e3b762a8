* seed test: white trnoise (1 mV rms samples every 1 us) into an RC (10 us),
* 200 samples at 20 us; written by the project for tests/test_seed.tcl
Vn n 0 dc 0 trnoise(1m 1u 0 0)
R1 n o 10k
C1 o 0 1n
.control
set num_threads=1
option interp
tran 20u 4m 0 1u
set wr_singlescale
wrdata samples.txt v(o)
quit
.endc
.end
