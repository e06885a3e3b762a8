* trnoise_sizing.ctl.spice -- control script of tb_trnoise_sizing (the runner sets
* tperiod = sample spacing, tstop, tmax, and 'probe', the node to sample).
option interp
tran $tperiod $tstop 0 $tmax
let vs = v($probe)
set wr_singlescale
wrdata samples.txt vs
