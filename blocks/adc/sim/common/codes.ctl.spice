* codes.ctl.spice -- the output code of every conversion.  The runner sets
* tstep, tstop and tmax (tstep = tmax: a first argument larger than tmax
* makes ngspice start its steps coarser, and a decision near a clock edge
* then lands on the neighbouring code; design note B.1).  At every multiple
* of 1/fs the register holds the code of the conversion that ended in the
* period before, so the rows at multiples of 1/fs are one code each.
option interp
tran $tstep $tstop 0 $tmax
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7) + 256*v(d8) + 512*v(d9))/v(VDD)
set wr_singlescale
wrdata codes.txt code
