* noise_ac.ctl.spice -- .noise of a block in its integration configuration.
* The runner sets nsrc, the 0 V source placed at the amplifier's input gate in
* a copy of the netlist: inoise_spectrum is then the noise referred to that
* gate (V/rtHz) and onoise_spectrum the differential output density.
noise v(outp,outn) $nsrc dec 10 1 100meg
setplot noise1
set wr_singlescale
wrdata noise.txt inoise_spectrum onoise_spectrum
