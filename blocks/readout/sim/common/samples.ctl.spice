* samples.ctl.spice -- control script shared by the benches that read the
* held I and Q samples (tb_sensor_readout / tb_noise_theory).  The runner sets tperiod (1.5/fc),
* tstop and tmax.  The clock phase origin td = 0.1/fc puts every multiple of
* 1.5/fc in the hold time of both samplers, so ngspice's interpolated output
* at step 1.5/fc is exactly one I sample and one Q sample per row.
option interp
tran $tperiod $tstop 0 $tmax
let vi = v(oip) - v(oin)
let vq = v(oqp) - v(oqn)
set wr_singlescale
wrdata samples.txt vi vq
