* wave.ctl.spice -- waveforms of tb_sensor_readout for the timing diagram of the
* datasheet (clocks, CSA, VGA and sampler outputs over three VGA cycles).
tran 0.2u $tstop 0 $tmax
let csa = v(xdut.csap) - v(xdut.csan)
let vga = v(xdut.vgap) - v(xdut.vgan)
let oi = v(oip) - v(oin)
let oq = v(oqp) - v(oqn)
set wr_singlescale
wrdata wave.txt v(r1) v(r2) v(si) v(sq) csa vga oi oq
