* noise_ac.ctl.spice -- .noise of a block, in integration or in reset.
* The runner sets nsrc, the 0 V source placed at the amplifier's input gate in
* a copy of the netlist, and nout, the output: inoise_spectrum is then the
* noise referred to that gate (V/rtHz) and onoise_spectrum the output density.
* Up to 1 GHz: the per-instant parts of the noise bench integrate the whole
* spectrum of the VGA's own noise.
noise $nout $nsrc dec 20 1 1g
setplot noise1
set wr_singlescale
wrdata noise.txt inoise_spectrum onoise_spectrum
