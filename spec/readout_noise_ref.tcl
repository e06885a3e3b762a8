# Reference noise figures of the signed-off readout at typical (tt, 27 C,
# 1.8 V, G = 1), frozen here so that a noisier netlist fails: the noise bench
# (sim/noise/noise.tcl) holds the transistor chain's sampled output density
# to noise_ref(beh_density), and mode 'reference' is how these were obtained.
# Placeholder values until the first reference run.
set noise_ref(csa_out_white) 0
set noise_ref(csa_out_kf) 0
set noise_ref(csa_out_alpha) 1
set noise_ref(vga_in_white) 0
set noise_ref(vga_in_kf) 0
set noise_ref(vga_in_alpha) 1
set noise_ref(beh_density) 1
