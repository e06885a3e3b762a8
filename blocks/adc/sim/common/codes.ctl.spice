* codes.ctl.spice -- the output code of every conversion.  The runner sets
* tperiod (1/fs), tstop and tmax.  At every multiple of 1/fs the register
* holds the code of the conversion that ended in the period before (the
* track of the next ends there, its code comes 218 us later), so ngspice's
* interpolated output at step 1/fs is one code per row.
option interp
tran $tperiod $tstop 0 $tmax
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7) + 256*v(d8) + 512*v(d9))/v(VDD)
set wr_singlescale
wrdata codes.txt code
