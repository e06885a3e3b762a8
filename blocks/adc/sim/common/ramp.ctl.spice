* ramp.ctl.spice -- one conversion with the input above the range: the
* comparator's input difference v(cp,cn), its common mode and the
* differential ramp on a grid of tstep, the clock and the code.  The runner
* sets tstep, tstop and tmax.
option interp
tran $tstep $tstop 0 $tmax
let dc = v(xdut.cp) - v(xdut.cn)
let cmc = (v(xdut.cp) + v(xdut.cn))/2
let rd = v(xdut.rp) - v(xdut.rn)
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7) + 256*v(d8) + 512*v(d9))/v(VDD)
set wr_singlescale
wrdata ramp.txt dc cmc rd v(clkprobe) v(soc) code
