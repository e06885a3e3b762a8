* eq9.ctl.spice -- control script of tb_eq9 (the runner adds .control/.endc
* and sets: tperiod, tstop, tmax).  The clock phase origin td = 0.1/fc puts every
* multiple of 1.5/fc in the hold time of both samplers, so the interpolated
* output at step 1.5/fc is exactly one I sample and one Q sample per row.
option interp
tran $tperiod $tstop 0 $tmax
let vi = v(oip) - v(oin)
let vq = v(oqp) - v(oqn)
set wr_singlescale
wrdata samples.txt vi vq
