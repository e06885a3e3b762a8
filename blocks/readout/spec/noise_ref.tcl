# Reference noise figures of the signed-off readout at typical (tt, 27 C,
# 1.8 V, G = 1), frozen here so that a noisier netlist fails: the noise bench
# (sim/noise/noise.tcl) holds the transistor chain's sampled output density to
# noise_ref(beh_density).  How they were obtained: `tclsh sim/noise/noise.tcl
# reference` on commit of 2026-12-16 (schematics of the transistor view as
# committed then):
#  * .noise of the CSA in integration (tb_noise_csa), output density fitted
#    with white + 1/f^alpha over 10 Hz - 1 MHz;
#  * .noise of the VGA in integration at G = 1 (tb_noise_vga), noise referred
#    to its input gate, same fit over 10 Hz - 2 MHz (R_bw_lim noiseless there);
#  * the behavioural chain (tb_eq9, view beh, no signal) with trnoise of those
#    densities at the VGA input (CSA output density), at the behavioural
#    op-amp's noise port (VGA input noise) and in series with R_bw_lim
#    (4kT x 796 kOhm at 27 C); NT = 1 us; N = 4000 I and Q samples
#    (99.9 % interval of this estimate +-0.33 dB).
set noise_ref(csa_out_white) 6.759e-8     ;# V/rtHz, differential
set noise_ref(csa_out_kf)    1.3275e-10   ;# V^2/Hz * Hz^alpha
set noise_ref(csa_out_alpha) 0.86
set noise_ref(vga_in_white)  1.481e-8     ;# V/rtHz
set noise_ref(vga_in_kf)     1.3212e-11
set noise_ref(vga_in_alpha)  0.85
set noise_ref(beh_density)   2.3114e-6    ;# V/rtHz: the behavioural value
# R_bw_lim's part of it alone (same chain, only the 4kTR source at 27 C;
# `noise.tcl reference` of 2026-12-16 after C1 = 15.60 um, N = 4000; the
# same run gave the total as 2.263e-6, -0.18 dB from the frozen value above,
# inside its +-0.33 dB band, so the total stays as frozen).  The noise bench
# scales this part, and only this part, to the corner's temperature: the
# transistor chain's R_bw_lim source is 4kTR at the corner's temperature.
set noise_ref(beh_r_density) 1.2537e-6    ;# V/rtHz
