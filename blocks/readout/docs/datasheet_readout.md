# Readout chain (CSA, R_bw_lim + VGA, I/Q samplers, bias), transistor view: datasheet

Generated on 2026-12-17 by `tclsh tcl/datasheet.tcl` from the runs of commit 56ddfc6 in build/: NOT the full make; the benches ran in the form and at the corners the tables below list.

SKY130 (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po / res_xhigh_po, nfet_01v8_lvt for the VGA reset gates: reasons in the design note), 1.8 V.
Design note: `docs/design_note_readout.md`; schematics: `xschem/{readout,csa,vga,sampler,bias}.sch`;
benches: `sim/chain`, `sim/loop`, `sim/noise`; table: `spec/readout.tcl` (paths in blocks/readout/). Corners run: ff_cold, hh_hot_lv, ss_cold_hh, ss_hot, tt.

## Summary

| figure | typical | worst over the corners run | limit |
|---|---|---|---|
| supply current (uA) | 269.2 | 274.9 | <= 350 (required: <= 350 uA) |
| sampled output noise / behavioural value (dB) | +0.25 | +0.60 / -0.25 | -1.5 .. 1.5 (required: within 1.5 dB of the behavioural value) |
| sampled output noise density, complete (uV/rtHz), G = 2 | 5.282 | 5.768 | |
| equivalent noise capacitance, complete chain (aF/rtHz) | 0.0363 | 0.0396 | (paper Table II: 0.12 x, op-amp and input only) |
| CSA output density, white (nV/rtHz) / 1/f corner (kHz) | 66.3 / 177 | | |
| equivalent noise capacitance, CSA alone (aF/rtHz) | 0.0242 | 0.0242 | <= 0.12 (paper Table II: 0.12 x, 0.22 y) |
| rate noise floor, complete chain (deg/s/rtHz) | 0.0028 | 0.0030 | <= 0.003 (paper: 0.015 x, 0.041 y) |
| 1 nA leakage: output shift (%FS) | 0.034 | 0.138 | <= 0.5 (required: tolerate 1 nA) |
| CSA output range with +-1 nA (V) | 0.575 .. 1.236 | 0.471 .. 1.333 | >= 0.38 (required: tolerate 1 nA) / <= $vdd - 0.35 (required: tolerate 1 nA) |
| gain error vs eq. (9) with the corner's own C1, C2, C3 and pole (%) | +0.72 | +0.82 | -1 .. 1 |
| agreement with the behavioural view at the same corner (%) | +0.82 | +0.92 | -1 .. 1 |
| untrimmed sensitivity against the nominal eq. (9) (%) | +0.68 | -10.57 / +1.59 | -13.5 .. 16.5 |
| phase error (deg) | 3.64 | 3.63 / 4.93 | 1.9 .. 5.35 |
| phase error against the corner's own pole (deg) | +0.21 | +0.27 | -0.5 .. 0.5 |
| phase margin, CSA differential, integration (deg) | 80.8 | 79.6 | >= 45 |
| phase margin, CSA common mode, integration / reset (deg) | 87.0 / 63.2 | 85.9 / 51.6 | >= 45 |
| phase margin, VGA differential G=1 / G=8 / reset (deg) | 81.8 / 88.9 / 80.3 | 73.5 / 87.7 / 77.1 | >= 45 |
| phase margin, VGA common mode (deg) | 69.4 | 68.4 | >= 45 |
| compression at full scale, G = 2 / 4 / 8 (%) | 0.060 / 0.082 / 0.081 | 0.105 / 0.109 / 0.101 | <= 0.5 |
| compression at 1.25 x full scale, G = 2 / 4 / 8 (%) | 0.107 / 0.070 / 0.084 | 0.147 / 0.119 / 0.136 | <= 1 |
| output common mode at the ADC interface (V) / minus 0.52 VDD (mV) | 0.953 / +16.8 | +20.6 | -30 .. 30 |
| start-up: first valid sample after a 10 us supply ramp (us) | 500 | 500 | <= 500 |
| gain drift (ppm/K), typical devices | +1.5 | | -50 .. 50 |
| offset drift, largest of the Monte Carlo seeds (uV/K) | 0.125 | | <= 10 |
| supply ripple at fc: rejection, worst seed (dB) | 49.5 | | >= 40 |
| input common mode at fc: rejection, worst seed (dB) | 46.5 | | >= 34 |
| IBIAS 8 / 10 / 12 uA: quiescent current (uA) | 217.7 / 269.2 / 320.5 | 327.0 | <= 350 (required: <= 350 uA) |
| offset sigma / gain sigma / input CM sigma (Monte Carlo) | 0.71 mV / 0.14 % / 12.5 mV (8 seeds) | | <= 2 / <= 0.5 / <= 40 |

## Noise

![csa noise](img/readout_csa_noise.png)

### Noise budget at tt, G = 2 (uV rms per sample, differential)

| mechanism | hand budget (sim/noise/budget.tcl) | transistor chain |
|---|---|---|
| CSA (every device, through R_bw_lim C2 and the VGA's reset-to-sample difference) | 150.7 | in the transient (trnoise at its input gate); above the trnoise band 56.6 per instant |
| R_bw_lim, both sides | 130.9 | in the transient (4kTR); above the band 69.7 per instant |
| VGA amplifier (low band through the reset's CDS, wideband at the sample and at the reset's release) | 95.2 | low band in the transient; wideband 72.7 at the sample, 69.6 at the reset (with its gates) |
| VGA reset gates | 12.6 | (in the reset value above, .noise in reset) |
| samplers' kT/C | 64.4 | kT/Cs with the corner's Cs |
| CSA reset kT/C1 | cancels (the VGA's reset brackets it) | 129.1 per instant, in the transient |
| **total** | **230.7** (behavioural chain: 229.6) | **236.2** |

![noise per corner](img/readout_noise_corners.png)

The transistor chain's transient carries every mechanism that lands in a sample: trnoise at the CSA and VGA
input gates sized from `.noise` of the netlist under test, R_bw_lim's 4kTR on both sides, and one held value per
switch instant (kT/C of the reset and sampling gates, the VGA's wideband noise, what the trnoise band leaves out).
The behavioural value is the behavioural chain at the corner's temperature with the same mechanisms sized by the
hand budget (design note A.8). Error bars: 99.9 % chi-square interval of each estimate; the requirements' +-1.5 dB.

## Signal waveforms

![waveforms](img/readout_waves.png)

## Schematics

Transistor view as drawn (`blocks/readout/xschem/`): the top cell, then each leaf cell.

### readout

![schematic readout](img/readout_sch_readout.png)

### csa

![schematic csa](img/readout_sch_csa.png)

### vga

![schematic vga](img/readout_sch_vga.png)

### bias

![schematic bias](img/readout_sch_bias.png)

### sampler

![schematic sampler](img/readout_sch_sampler.png)

## Specification table


| parameter | corner | required | limit | measured | unit | status |
|---|---|---|---|---|---|---|
| supply voltage of the run | tt | 1.8 V | 1.62 .. 1.98 | 1.8 | V | pass |
| supply voltage of the run | ss_hot | 1.8 V | 1.62 .. 1.98 | 1.62 | V | pass |
| supply voltage of the run | ff_cold | 1.8 V | 1.62 .. 1.98 | 1.98 | V | pass |
| supply voltage of the run | ss_cold_hh | 1.8 V | 1.62 .. 1.98 | 1.62 | V | pass |
| supply voltage of the run | hh_hot_lv | 1.8 V | 1.62 .. 1.98 | 1.62 | V | pass |
| CSA + VGA supply current | tt | <= 350 uA | <= 350 | 269.2 | uA | pass |
| CSA + VGA supply current | ss_hot | <= 350 uA | <= 350 | 267.6 | uA | pass |
| CSA + VGA supply current | ff_cold | <= 350 uA | <= 350 | 274.9 | uA | pass |
| CSA + VGA supply current | ss_cold_hh | <= 350 uA | <= 350 | 246.2 | uA | pass |
| CSA + VGA supply current | hh_hot_lv | <= 350 uA | <= 350 | 268.9 | uA | pass |
| 1 nA CM input leakage: shift of the sampled output | tt | tolerate 1 nA | <= 0.5 | 0.03391 | %FS | pass |
| 1 nA CM input leakage: shift of the sampled output | ss_hot | tolerate 1 nA | <= 0.5 | 0.1378 | %FS | pass |
| 1 nA CM input leakage: shift of the sampled output | ff_cold | tolerate 1 nA | <= 0.5 | 0.01897 | %FS | pass |
| 1 nA CM input leakage: shift of the sampled output | ss_cold_hh | tolerate 1 nA | <= 0.5 | 0.01138 | %FS | pass |
| 1 nA CM input leakage: shift of the sampled output | hh_hot_lv | tolerate 1 nA | <= 0.5 | 0.08153 | %FS | pass |
| 1 nA CM input leakage: lowest CSA output | tt | tolerate 1 nA | >= 0.38 | 0.5748 | V | pass |
| 1 nA CM input leakage: lowest CSA output | ss_hot | tolerate 1 nA | >= 0.38 | 0.4709 | V | pass |
| 1 nA CM input leakage: lowest CSA output | ff_cold | tolerate 1 nA | >= 0.38 | 0.6742 | V | pass |
| 1 nA CM input leakage: lowest CSA output | ss_cold_hh | tolerate 1 nA | >= 0.38 | 0.5185 | V | pass |
| 1 nA CM input leakage: lowest CSA output | hh_hot_lv | tolerate 1 nA | >= 0.38 | 0.5098 | V | pass |
| 1 nA CM input leakage: highest CSA output | tt | tolerate 1 nA | <= 1.45 | 1.236 | V | pass |
| 1 nA CM input leakage: highest CSA output | ss_hot | tolerate 1 nA | <= 1.27 | 1.134 | V | pass |
| 1 nA CM input leakage: highest CSA output | ff_cold | tolerate 1 nA | <= 1.63 | 1.333 | V | pass |
| 1 nA CM input leakage: highest CSA output | ss_cold_hh | tolerate 1 nA | <= 1.27 | 1.107 | V | pass |
| 1 nA CM input leakage: highest CSA output | hh_hot_lv | tolerate 1 nA | <= 1.27 | 1.097 | V | pass |
| 1 nA CM input leakage: lowest VGA output | tt | tolerate 1 nA | >= 0.38 | 0.807 | V | pass |
| 1 nA CM input leakage: lowest VGA output | ss_hot | tolerate 1 nA | >= 0.38 | 0.7105 | V | pass |
| 1 nA CM input leakage: lowest VGA output | ff_cold | tolerate 1 nA | >= 0.38 | 0.906 | V | pass |
| 1 nA CM input leakage: lowest VGA output | ss_cold_hh | tolerate 1 nA | >= 0.38 | 0.7228 | V | pass |
| 1 nA CM input leakage: lowest VGA output | hh_hot_lv | tolerate 1 nA | >= 0.38 | 0.7288 | V | pass |
| 1 nA CM input leakage: highest VGA output | tt | tolerate 1 nA | <= 1.45 | 1.101 | V | pass |
| 1 nA CM input leakage: highest VGA output | ss_hot | tolerate 1 nA | <= 1.27 | 1.071 | V | pass |
| 1 nA CM input leakage: highest VGA output | ff_cold | tolerate 1 nA | <= 1.63 | 1.196 | V | pass |
| 1 nA CM input leakage: highest VGA output | ss_cold_hh | tolerate 1 nA | <= 1.27 | 0.9889 | V | pass |
| 1 nA CM input leakage: highest VGA output | hh_hot_lv | tolerate 1 nA | <= 1.27 | 1.045 | V | pass |
| sampled output noise / behavioural value | tt | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | 0.2478 | dB | pass |
| sampled output noise / behavioural value | ss_hot | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | -0.2494 | dB | pass |
| sampled output noise / behavioural value | ff_cold | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | 0.1174 | dB | pass |
| sampled output noise / behavioural value | ss_cold_hh | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | 0.5952 | dB | pass |
| sampled output noise / behavioural value | hh_hot_lv | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | -0.06124 | dB | pass |
| sampled output noise / behavioural value, G = 8 | tt | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | -0.02344 | dB | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=8u) | tt | none | >= 0.08 | 0.5198 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=12u) | tt | none | >= 0.08 | 0.4641 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias) | tt | none | >= 0.08 | 0.4904 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=8u) | tt | none | >= 0.08 | 0.1092 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=12u) | tt | none | >= 0.08 | 0.1221 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa) | tt | none | >= 0.08 | 0.1157 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=8u) | tt | none | >= 0.08 | 0.108 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=12u) | tt | none | >= 0.08 | 0.1197 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga) | tt | none | >= 0.08 | 0.1138 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=8u) | ss_hot | none | >= 0.08 | 0.4381 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=12u) | ss_hot | none | >= 0.08 | 0.3707 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias) | ss_hot | none | >= 0.08 | 0.4024 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=8u) | ss_hot | none | >= 0.08 | 0.1309 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=12u) | ss_hot | none | >= 0.08 | 0.1431 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa) | ss_hot | none | >= 0.08 | 0.1379 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=8u) | ss_hot | none | >= 0.08 | 0.1262 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=12u) | ss_hot | none | >= 0.08 | 0.1386 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga) | ss_hot | none | >= 0.08 | 0.1324 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=8u) | ff_cold | none | >= 0.08 | 0.5791 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=12u) | ff_cold | none | >= 0.08 | 0.5873 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias) | ff_cold | none | >= 0.08 | 0.5837 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=8u) | ff_cold | none | >= 0.08 | 0.09054 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=12u) | ff_cold | none | >= 0.08 | 0.1031 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa) | ff_cold | none | >= 0.08 | 0.09688 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=8u) | ff_cold | none | >= 0.08 | 0.09178 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=12u) | ff_cold | none | >= 0.08 | 0.1032 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga) | ff_cold | none | >= 0.08 | 0.09753 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=8u) | ss_cold_hh | none | >= 0.08 | 0.2608 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=12u) | ss_cold_hh | none | >= 0.08 | 0.214 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias) | ss_cold_hh | none | >= 0.08 | 0.2361 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=8u) | ss_cold_hh | none | >= 0.08 | 0.08933 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=12u) | ss_cold_hh | none | >= 0.08 | 0.08962 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa) | ss_cold_hh | none | >= 0.08 | 0.09479 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=8u) | ss_cold_hh | none | >= 0.08 | 0.08948 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=12u) | ss_cold_hh | none | >= 0.08 | 0.09896 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga) | ss_cold_hh | none | >= 0.08 | 0.09433 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=8u) | hh_hot_lv | none | >= 0.08 | 0.4485 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=12u) | hh_hot_lv | none | >= 0.08 | 0.3828 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias) | hh_hot_lv | none | >= 0.08 | 0.4144 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=8u) | hh_hot_lv | none | >= 0.08 | 0.1229 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=12u) | hh_hot_lv | none | >= 0.08 | 0.1449 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa) | hh_hot_lv | none | >= 0.08 | 0.1381 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=8u) | hh_hot_lv | none | >= 0.08 | 0.127 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=12u) | hh_hot_lv | none | >= 0.08 | 0.1393 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga) | hh_hot_lv | none | >= 0.08 | 0.1332 | V | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=8u) | tt | <= 350 uA | <= 350 | 217.7 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=10u) | tt | <= 350 uA | <= 350 | 269.2 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=12u) | tt | <= 350 uA | <= 350 | 320.5 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=8u) | ss_hot | <= 350 uA | <= 350 | 216.3 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=10u) | ss_hot | <= 350 uA | <= 350 | 267.6 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=12u) | ss_hot | <= 350 uA | <= 350 | 318.6 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=8u) | ff_cold | <= 350 uA | <= 350 | 222.5 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=10u) | ff_cold | <= 350 uA | <= 350 | 274.9 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=12u) | ff_cold | <= 350 uA | <= 350 | 327 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=8u) | ss_cold_hh | <= 350 uA | <= 350 | 198.3 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=10u) | ss_cold_hh | <= 350 uA | <= 350 | 246.2 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=12u) | ss_cold_hh | <= 350 uA | <= 350 | 293.8 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=8u) | hh_hot_lv | <= 350 uA | <= 350 | 217.4 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=10u) | hh_hot_lv | <= 350 uA | <= 350 | 269 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=12u) | hh_hot_lv | <= 350 uA | <= 350 | 320.2 | uA | pass |
| phase margin: CSA differential loop, integration | tt | none | >= 45 | 80.85 | deg | pass |
| phase margin: CSA differential loop, integration | ss_hot | none | >= 45 | 81.23 | deg | pass |
| phase margin: CSA differential loop, integration | ff_cold | none | >= 45 | 81 | deg | pass |
| phase margin: CSA differential loop, integration | ss_cold_hh | none | >= 45 | 79.61 | deg | pass |
| phase margin: CSA differential loop, integration | hh_hot_lv | none | >= 45 | 81.52 | deg | pass |
| phase margin: CSA common-mode loop (input CM feedback), integration | tt | none | >= 45 | 86.96 | deg | pass |
| phase margin: CSA common-mode loop (input CM feedback), integration | ss_hot | none | >= 45 | 89.98 | deg | pass |
| phase margin: CSA common-mode loop (input CM feedback), integration | ff_cold | none | >= 45 | 85.88 | deg | pass |
| phase margin: CSA common-mode loop (input CM feedback), integration | ss_cold_hh | none | >= 45 | 86.07 | deg | pass |
| phase margin: CSA common-mode loop (input CM feedback), integration | hh_hot_lv | none | >= 45 | 88.93 | deg | pass |
| phase margin: CSA common-mode loop, reset | tt | none | >= 45 | 63.23 | deg | pass |
| phase margin: CSA common-mode loop, reset | ss_hot | none | >= 45 | 65.35 | deg | pass |
| phase margin: CSA common-mode loop, reset | ff_cold | none | >= 45 | 63.75 | deg | pass |
| phase margin: CSA common-mode loop, reset | ss_cold_hh | none | >= 45 | 51.6 | deg | pass |
| phase margin: CSA common-mode loop, reset | hh_hot_lv | none | >= 45 | 65.91 | deg | pass |
| phase margin: VGA differential loop, integration, G = 1 | tt | none | >= 45 | 81.76 | deg | pass |
| phase margin: VGA differential loop, integration, G = 1 | ss_hot | none | >= 45 | 82.23 | deg | pass |
| phase margin: VGA differential loop, integration, G = 1 | ff_cold | none | >= 45 | 82.04 | deg | pass |
| phase margin: VGA differential loop, integration, G = 1 | ss_cold_hh | none | >= 45 | 73.54 | deg | pass |
| phase margin: VGA differential loop, integration, G = 1 | hh_hot_lv | none | >= 45 | 82.77 | deg | pass |
| phase margin: VGA differential loop, integration, G = 8 | tt | none | >= 45 | 88.87 | deg | pass |
| phase margin: VGA differential loop, integration, G = 8 | ss_hot | none | >= 45 | 89.98 | deg | pass |
| phase margin: VGA differential loop, integration, G = 8 | ff_cold | none | >= 45 | 88.28 | deg | pass |
| phase margin: VGA differential loop, integration, G = 8 | ss_cold_hh | none | >= 45 | 87.67 | deg | pass |
| phase margin: VGA differential loop, integration, G = 8 | hh_hot_lv | none | >= 45 | 89.23 | deg | pass |
| phase margin: VGA differential loop, reset, G = 1 | tt | none | >= 45 | 80.28 | deg | pass |
| phase margin: VGA differential loop, reset, G = 1 | ss_hot | none | >= 45 | 80.6 | deg | pass |
| phase margin: VGA differential loop, reset, G = 1 | ff_cold | none | >= 45 | 80.58 | deg | pass |
| phase margin: VGA differential loop, reset, G = 1 | ss_cold_hh | none | >= 45 | 77.14 | deg | pass |
| phase margin: VGA differential loop, reset, G = 1 | hh_hot_lv | none | >= 45 | 81.61 | deg | pass |
| phase margin: VGA differential loop, reset, G = 8 | tt | none | >= 45 | 80.26 | deg | pass |
| phase margin: VGA differential loop, reset, G = 8 | ss_hot | none | >= 45 | 80.63 | deg | pass |
| phase margin: VGA differential loop, reset, G = 8 | ff_cold | none | >= 45 | 80.52 | deg | pass |
| phase margin: VGA differential loop, reset, G = 8 | ss_cold_hh | none | >= 45 | 76.71 | deg | pass |
| phase margin: VGA differential loop, reset, G = 8 | hh_hot_lv | none | >= 45 | 81.62 | deg | pass |
| phase margin: VGA common-mode loop (RC CM extraction), worst of its configurations | tt | none | >= 45 | 69.38 | deg | pass |
| phase margin: VGA common-mode loop (RC CM extraction), worst of its configurations | ss_hot | none | >= 45 | 68.42 | deg | pass |
| phase margin: VGA common-mode loop (RC CM extraction), worst of its configurations | ff_cold | none | >= 45 | 70.34 | deg | pass |
| phase margin: VGA common-mode loop (RC CM extraction), worst of its configurations | ss_cold_hh | none | >= 45 | 72.77 | deg | pass |
| phase margin: VGA common-mode loop (RC CM extraction), worst of its configurations | hh_hot_lv | none | >= 45 | 71.34 | deg | pass |
| CSA differential loop in reset: min |1 + T| | tt | none | >= -6 | -1.315 | dB | pass |
| CSA differential loop in reset: min |1 + T| | ss_hot | none | >= -6 | -1.464 | dB | pass |
| CSA differential loop in reset: min |1 + T| | ff_cold | none | >= -6 | -0.8973 | dB | pass |
| CSA differential loop in reset: min |1 + T| | ss_cold_hh | none | >= -6 | -1.851 | dB | pass |
| CSA differential loop in reset: min |1 + T| | hh_hot_lv | none | >= -6 | -1.159 | dB | pass |
| CSA unity-gain frequency, integration | tt | none | >= 2e+06 | 8.834e+06 | Hz | pass |
| CSA unity-gain frequency, integration | ss_hot | none | >= 2e+06 | 6.971e+06 | Hz | pass |
| CSA unity-gain frequency, integration | ff_cold | none | >= 2e+06 | 1.07e+07 | Hz | pass |
| CSA unity-gain frequency, integration | ss_cold_hh | none | >= 2e+06 | 9.942e+06 | Hz | pass |
| CSA unity-gain frequency, integration | hh_hot_lv | none | >= 2e+06 | 6.956e+06 | Hz | pass |
| CSA loop gain at the 6 kHz carrier | tt | none | >= 40 | 51.64 | dB | pass |
| CSA loop gain at the 6 kHz carrier | ss_hot | none | >= 40 | 49.52 | dB | pass |
| CSA loop gain at the 6 kHz carrier | ff_cold | none | >= 40 | 53.22 | dB | pass |
| CSA loop gain at the 6 kHz carrier | ss_cold_hh | none | >= 40 | 53.54 | dB | pass |
| CSA loop gain at the 6 kHz carrier | hh_hot_lv | none | >= 40 | 50.11 | dB | pass |
| loop-gain method on a known loop: gain error | tt | none | <= 0.001 | 8.752e-07 | dB | pass |
| loop-gain method on a known loop: phase error | tt | none | <= 0.01 | 1.251e-05 | deg | pass |
| loop-gain method on a known loop: unity-gain frequency error | tt | none | <= 0.5 | 0.00483 | % | pass |
| loop-gain method on a known loop: phase margin error | tt | none | <= 0.2 | 0.004647 | deg | pass |
| loop-gain method: a voltage-probe-only estimate would be off by | tt | none | >= 1 | 16.07 | dB | pass |
| gain error against eq. (9) with the corner's own C1, C2, C3 and pole | tt | none | -1 .. 1 | 0.7202 | % | pass |
| gain error against eq. (9) with the corner's own C1, C2, C3 and pole | ss_hot | none | -1 .. 1 | 0.5822 | % | pass |
| gain error against eq. (9) with the corner's own C1, C2, C3 and pole | ff_cold | none | -1 .. 1 | 0.8174 | % | pass |
| gain error against eq. (9) with the corner's own C1, C2, C3 and pole | ss_cold_hh | none | -1 .. 1 | 0.4464 | % | pass |
| gain error against eq. (9) with the corner's own C1, C2, C3 and pole | hh_hot_lv | none | -1 .. 1 | 0.5956 | % | pass |
| agreement with the behavioural view at the same corner (gain per volt of Vdet) | tt | none | -1 .. 1 | 0.8209 | % | pass |
| agreement with the behavioural view at the same corner (gain per volt of Vdet) | ss_hot | none | -1 .. 1 | 0.684 | % | pass |
| agreement with the behavioural view at the same corner (gain per volt of Vdet) | ff_cold | none | -1 .. 1 | 0.9187 | % | pass |
| agreement with the behavioural view at the same corner (gain per volt of Vdet) | ss_cold_hh | none | -1 .. 1 | 0.5436 | % | pass |
| agreement with the behavioural view at the same corner (gain per volt of Vdet) | hh_hot_lv | none | -1 .. 1 | 0.6946 | % | pass |
| untrimmed sensitivity against the nominal eq. (9) | tt | none | -13.5 .. 16.5 | 0.684 | % | pass |
| untrimmed sensitivity against the nominal eq. (9) | ss_hot | none | -13.5 .. 16.5 | 1.593 | % | pass |
| untrimmed sensitivity against the nominal eq. (9) | ff_cold | none | -13.5 .. 16.5 | -0.2988 | % | pass |
| untrimmed sensitivity against the nominal eq. (9) | ss_cold_hh | none | -13.5 .. 16.5 | -10.57 | % | pass |
| untrimmed sensitivity against the nominal eq. (9) | hh_hot_lv | none | -13.5 .. 16.5 | -10.54 | % | pass |
| phase error (quadrature leak into I) | tt | none | 1.9 .. 5.35 | 3.643 | deg | pass |
| phase error (quadrature leak into I) | ss_hot | none | 1.9 .. 5.35 | 3.785 | deg | pass |
| phase error (quadrature leak into I) | ff_cold | none | 1.9 .. 5.35 | 3.63 | deg | pass |
| phase error (quadrature leak into I) | ss_cold_hh | none | 1.9 .. 5.35 | 4.385 | deg | pass |
| phase error (quadrature leak into I) | hh_hot_lv | none | 1.9 .. 5.35 | 4.931 | deg | pass |
| phase error against the corner's own pole, atan(fc/fp) | tt | none | -0.5 .. 0.5 | 0.2093 | deg | pass |
| phase error against the corner's own pole, atan(fc/fp) | ss_hot | none | -0.5 .. 0.5 | 0.2593 | deg | pass |
| phase error against the corner's own pole, atan(fc/fp) | ff_cold | none | -0.5 .. 0.5 | 0.1778 | deg | pass |
| phase error against the corner's own pole, atan(fc/fp) | ss_cold_hh | none | -0.5 .. 0.5 | 0.2561 | deg | pass |
| phase error against the corner's own pole, atan(fc/fp) | hh_hot_lv | none | -0.5 .. 0.5 | 0.2701 | deg | pass |
| nonlinearity over full scale | tt | none | <= 0.1 | 0.005671 | %FS | pass |
| nonlinearity over full scale | ss_hot | none | <= 0.1 | 0.005211 | %FS | pass |
| nonlinearity over full scale | ff_cold | none | <= 0.1 | 0.0105 | %FS | pass |
| nonlinearity over full scale | ss_cold_hh | none | <= 0.1 | 0.003842 | %FS | pass |
| nonlinearity over full scale | hh_hot_lv | none | <= 0.1 | 0.002458 | %FS | pass |
| output swing: compression at full scale, G = 2 | tt | none | <= 0.5 | 0.0601 | % | pass |
| output swing: compression at full scale, G = 2 | ss_hot | none | <= 0.5 | 0.03501 | % | pass |
| output swing: compression at full scale, G = 2 | ff_cold | none | <= 0.5 | 0.1048 | % | pass |
| output swing: compression at full scale, G = 2 | ss_cold_hh | none | <= 0.5 | -0.03305 | % | pass |
| output swing: compression at full scale, G = 2 | hh_hot_lv | none | <= 0.5 | 0.02575 | % | pass |
| output swing: compression at full scale, G = 4 | tt | none | <= 0.5 | 0.08164 | % | pass |
| output swing: compression at full scale, G = 4 | ss_hot | none | <= 0.5 | 0.06289 | % | pass |
| output swing: compression at full scale, G = 4 | ff_cold | none | <= 0.5 | 0.1086 | % | pass |
| output swing: compression at full scale, G = 4 | ss_cold_hh | none | <= 0.5 | -0.03273 | % | pass |
| output swing: compression at full scale, G = 4 | hh_hot_lv | none | <= 0.5 | 0.0298 | % | pass |
| output swing: compression at full scale, G = 8 | tt | none | <= 0.5 | 0.08108 | % | pass |
| output swing: compression at full scale, G = 8 | ss_hot | none | <= 0.5 | 0.07143 | % | pass |
| output swing: compression at full scale, G = 8 | ff_cold | none | <= 0.5 | 0.1006 | % | pass |
| output swing: compression at full scale, G = 8 | ss_cold_hh | none | <= 0.5 | -0.03295 | % | pass |
| output swing: compression at full scale, G = 8 | hh_hot_lv | none | <= 0.5 | 0.04036 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=2) | tt | none | <= 1 | 0.1071 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=4) | tt | none | <= 1 | 0.07 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=8) | tt | none | <= 1 | 0.08364 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=2) | ss_hot | none | <= 1 | 0.0959 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=4) | ss_hot | none | <= 1 | 0.09864 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=8) | ss_hot | none | <= 1 | 0.1356 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=2) | ff_cold | none | <= 1 | 0.147 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=4) | ff_cold | none | <= 1 | 0.1194 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=8) | ff_cold | none | <= 1 | 0.1159 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=2) | ss_cold_hh | none | <= 1 | -0.041 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=4) | ss_cold_hh | none | <= 1 | -0.06517 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=8) | ss_cold_hh | none | <= 1 | -0.0624 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=2) | hh_hot_lv | none | <= 1 | 0.07742 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=4) | hh_hot_lv | none | <= 1 | 0.05755 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=8) | hh_hot_lv | none | <= 1 | 0.05632 | % | pass |
| output common mode at the ADC interface, minus 0.52 VDD | tt | none | -30 .. 30 | 16.78 | mV | pass |
| output common mode at the ADC interface, minus 0.52 VDD | ss_hot | none | -30 .. 30 | 18.44 | mV | pass |
| output common mode at the ADC interface, minus 0.52 VDD | ff_cold | none | -30 .. 30 | 20.64 | mV | pass |
| output common mode at the ADC interface, minus 0.52 VDD | ss_cold_hh | none | -30 .. 30 | 11.08 | mV | pass |
| output common mode at the ADC interface, minus 0.52 VDD | hh_hot_lv | none | -30 .. 30 | 19.1 | mV | pass |
| CSA reset: residual differential output at the end of r1 | tt | none | <= 1 | 0.00424 | mV | pass |
| CSA reset: residual differential output at the end of r1 | ss_hot | none | <= 1 | 0.005232 | mV | pass |
| CSA reset: residual differential output at the end of r1 | ff_cold | none | <= 1 | 0.001196 | mV | pass |
| CSA reset: residual differential output at the end of r1 | ss_cold_hh | none | <= 1 | 0.03695 | mV | pass |
| CSA reset: residual differential output at the end of r1 | hh_hot_lv | none | <= 1 | 0.002946 | mV | pass |
| VGA reset: residual differential output at the end of r2 | tt | none | <= 0.28 | 0.04585 | mV | pass |
| VGA reset: residual differential output at the end of r2 | ss_hot | none | <= 0.28 | 0.05183 | mV | pass |
| VGA reset: residual differential output at the end of r2 | ff_cold | none | <= 0.28 | 0.04068 | mV | pass |
| VGA reset: residual differential output at the end of r2 | ss_cold_hh | none | <= 0.28 | 0.001198 | mV | pass |
| VGA reset: residual differential output at the end of r2 | hh_hot_lv | none | <= 0.28 | 0.05599 | mV | pass |
| sampler tracking error at the sampling instant | tt | none | <= 0.1 | 0.002122 | %FS | pass |
| sampler tracking error at the sampling instant | ss_hot | none | <= 0.1 | 0.0006998 | %FS | pass |
| sampler tracking error at the sampling instant | ff_cold | none | <= 0.1 | 0.003217 | %FS | pass |
| sampler tracking error at the sampling instant | ss_cold_hh | none | <= 0.1 | 0.004551 | %FS | pass |
| sampler tracking error at the sampling instant | hh_hot_lv | none | <= 0.1 | 0.0003499 | %FS | pass |
| behavioural value / analytic hand budget | tt | none | -0.4617 .. 0.4431 | -0.04151 | dB | pass |
| behavioural value / analytic hand budget | ss_hot | none | -0.4617 .. 0.4431 | -0.04908 | dB | pass |
| behavioural value / analytic hand budget | ff_cold | none | -0.4617 .. 0.4431 | -0.02972 | dB | pass |
| behavioural value / analytic hand budget | ss_cold_hh | none | -0.4617 .. 0.4431 | -0.04131 | dB | pass |
| behavioural value / analytic hand budget | hh_hot_lv | none | -0.4617 .. 0.4431 | -0.05651 | dB | pass |
| behavioural value / analytic hand budget, G = 8 | tt | none | -0.4617 .. 0.4431 | -0.09875 | dB | pass |
| rate noise floor of the complete chain, typical | tt | none | <= 0.003 | 0.002791 | deg/s/rtHz | pass |
| rate noise floor of the complete chain, over the corners | tt | none | <= 0.0036 | 0.002791 | deg/s/rtHz | pass |
| rate noise floor of the complete chain, over the corners | ss_hot | none | <= 0.0036 | 0.003048 | deg/s/rtHz | pass |
| rate noise floor of the complete chain, over the corners | ff_cold | none | <= 0.0036 | 0.002466 | deg/s/rtHz | pass |
| rate noise floor of the complete chain, over the corners | ss_cold_hh | none | <= 0.0036 | 0.002384 | deg/s/rtHz | pass |
| rate noise floor of the complete chain, over the corners | hh_hot_lv | none | <= 0.0036 | 0.002811 | deg/s/rtHz | pass |
| equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum) | tt | none | <= 0.12 | 0.02421 | aF/rtHz | pass |
| equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum) | ss_hot | none | <= 0.12 | 0.01408 | aF/rtHz | pass |
| equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum) | ff_cold | none | <= 0.12 | 0.02211 | aF/rtHz | pass |
| equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum) | ss_cold_hh | none | <= 0.12 | 0.01919 | aF/rtHz | pass |
| equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum) | hh_hot_lv | none | <= 0.12 | 0.01318 | aF/rtHz | pass |
| start-up: first valid sample after a supply ramp | tt | none | <= 500 | 500 | us | pass |
| start-up: first valid sample after a supply ramp | ss_hot | none | <= 500 | 500 | us | pass |
| start-up: first valid sample after a supply ramp | ff_cold | none | <= 500 | 500 | us | pass |
| start-up: first valid sample after a supply ramp | ss_cold_hh | none | <= 500 | 500 | us | pass |
| start-up: first valid sample after a supply ramp | hh_hot_lv | none | <= 500 | 500 | us | pass |
| supply ripple at the carrier: rejection, worst of the Monte Carlo seeds | mc | none | >= 40 | 49.52 | dB | pass |
| input common mode at the carrier: rejection, worst of the Monte Carlo seeds | mc | none | >= 34 | 46.52 | dB | pass |
| gain drift over temperature | tt | none | -50 .. 50 | 1.455 | ppm/K | pass |
| offset drift over temperature, largest of the Monte Carlo seeds | mc | none | <= 10 | 0.1245 | uV/K | pass |
| sampled output offset, sigma | mc | none | <= 2 | 0.7083 | mV | pass |
| gain spread, sigma | mc | none | <= 0.5 | 0.1423 | % | pass |
| CSA input common mode, sigma | mc | none | <= 40 | 12.51 | mV | pass |

## Layout

![layout](img/readout_layout.png)

Area: block | width um | height um | area um2
bias | 23.2 | 52.3 | 1216
csa | 235.2 | 123.7 | 29098
vga | 251.3 | 303.0 | 76166
sampler | 111.6 | 59.3 | 6611
readout | 762.7 | 332.2 | 253371

- drc: [docs/reports/readout_drc_summary.md](reports/readout_drc_summary.md)
- lvs: [docs/reports/readout_lvs_summary.md](reports/readout_lvs_summary.md)
- pex: [docs/reports/readout_pex_summary.md](reports/readout_pex_summary.md)

## Schematic and extracted layout side by side

| figure | unit | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|---|
| supply current | uA | 269.2 | 269.3 | 267.6 | 267.6 | 274.9 | 274.9 |
| gain error vs eq. (9) | % | 0.7202 | -0.5705 | 0.5822 | -0.7161 | 0.8174 | -0.4637 |
| agreement with behavioural | % | 0.8209 | -0.4711 | 0.684 | -0.6156 | 0.9187 | -0.3637 |
| phase error | deg | 3.643 | 3.75 | 3.785 | 3.9 | 3.63 | 3.733 |
| 1 nA leakage shift | %FS | 0.03391 | 0.03729 | 0.1378 | 0.1494 | 0.01897 | 0.02078 |
| nonlinearity | %FS | 0.005671 | 0.008635 | 0.005211 | 0.004758 | 0.0105 | 0.01404 |
| compression at full scale, G = 2 | % | 0.0601 | 0.1089 | 0.03501 | 0.09639 | 0.1048 | 0.1333 |
| offset (raw samples) | mV | -5e-07 | 0.5506 | 0 | 0.4995 | 0 | 0.6032 |
| noise / behavioural value | dB | 0.2478 | 0.4211 | -0.2494 | -0.1473 | 0.1174 | 0.3079 |
| rate noise floor | deg/s/rtHz | 0.002791 | 0.002847 | 0.003048 | 0.003084 | 0.002466 | 0.002521 |
| PM CSA DM int | deg | 80.85 | 81.21 | 81.23 | 81.59 | 81 | 81.3 |
| PM VGA DM G=1 | deg | 81.76 | 84.44 | 82.23 | 85.05 | 82.04 | 83.77 |
| PM VGA CM | deg | 69.38 | 66.64 | 68.42 | 65.65 | 70.34 | 67.54 |

The full table of the extracted view:


| parameter | corner | required | limit | measured | unit | status |
|---|---|---|---|---|---|---|
| supply voltage of the run | tt | 1.8 V | 1.62 .. 1.98 | 1.8 | V | pass |
| supply voltage of the run | ss_hot | 1.8 V | 1.62 .. 1.98 | 1.62 | V | pass |
| supply voltage of the run | ff_cold | 1.8 V | 1.62 .. 1.98 | 1.98 | V | pass |
| supply voltage of the run | ss_cold_hh | 1.8 V | 1.62 .. 1.98 | 1.62 | V | pass |
| supply voltage of the run | hh_hot_lv | 1.8 V | 1.62 .. 1.98 | 1.62 | V | pass |
| CSA + VGA supply current | tt | <= 350 uA | <= 350 | 269.3 | uA | pass |
| CSA + VGA supply current | ss_hot | <= 350 uA | <= 350 | 267.6 | uA | pass |
| CSA + VGA supply current | ff_cold | <= 350 uA | <= 350 | 274.9 | uA | pass |
| CSA + VGA supply current | ss_cold_hh | <= 350 uA | <= 350 | 246.2 | uA | pass |
| CSA + VGA supply current | hh_hot_lv | <= 350 uA | <= 350 | 268.9 | uA | pass |
| 1 nA CM input leakage: shift of the sampled output | tt | tolerate 1 nA | <= 0.5 | 0.03729 | %FS | pass |
| 1 nA CM input leakage: shift of the sampled output | ss_hot | tolerate 1 nA | <= 0.5 | 0.1494 | %FS | pass |
| 1 nA CM input leakage: shift of the sampled output | ff_cold | tolerate 1 nA | <= 0.5 | 0.02078 | %FS | pass |
| 1 nA CM input leakage: shift of the sampled output | ss_cold_hh | tolerate 1 nA | <= 0.5 | 0.01145 | %FS | pass |
| 1 nA CM input leakage: shift of the sampled output | hh_hot_lv | tolerate 1 nA | <= 0.5 | 0.08936 | %FS | pass |
| 1 nA CM input leakage: lowest CSA output | tt | tolerate 1 nA | >= 0.38 | 0.5786 | V | pass |
| 1 nA CM input leakage: lowest CSA output | ss_hot | tolerate 1 nA | >= 0.38 | 0.475 | V | pass |
| 1 nA CM input leakage: lowest CSA output | ff_cold | tolerate 1 nA | >= 0.38 | 0.678 | V | pass |
| 1 nA CM input leakage: lowest CSA output | ss_cold_hh | tolerate 1 nA | >= 0.38 | 0.5214 | V | pass |
| 1 nA CM input leakage: lowest CSA output | hh_hot_lv | tolerate 1 nA | >= 0.38 | 0.513 | V | pass |
| 1 nA CM input leakage: highest CSA output | tt | tolerate 1 nA | <= 1.45 | 1.235 | V | pass |
| 1 nA CM input leakage: highest CSA output | ss_hot | tolerate 1 nA | <= 1.27 | 1.133 | V | pass |
| 1 nA CM input leakage: highest CSA output | ff_cold | tolerate 1 nA | <= 1.63 | 1.332 | V | pass |
| 1 nA CM input leakage: highest CSA output | ss_cold_hh | tolerate 1 nA | <= 1.27 | 1.106 | V | pass |
| 1 nA CM input leakage: highest CSA output | hh_hot_lv | tolerate 1 nA | <= 1.27 | 1.097 | V | pass |
| 1 nA CM input leakage: lowest VGA output | tt | tolerate 1 nA | >= 0.38 | 0.8087 | V | pass |
| 1 nA CM input leakage: lowest VGA output | ss_hot | tolerate 1 nA | >= 0.38 | 0.7123 | V | pass |
| 1 nA CM input leakage: lowest VGA output | ff_cold | tolerate 1 nA | >= 0.38 | 0.9077 | V | pass |
| 1 nA CM input leakage: lowest VGA output | ss_cold_hh | tolerate 1 nA | >= 0.38 | 0.7242 | V | pass |
| 1 nA CM input leakage: lowest VGA output | hh_hot_lv | tolerate 1 nA | >= 0.38 | 0.7302 | V | pass |
| 1 nA CM input leakage: highest VGA output | tt | tolerate 1 nA | <= 1.45 | 1.099 | V | pass |
| 1 nA CM input leakage: highest VGA output | ss_hot | tolerate 1 nA | <= 1.27 | 1.052 | V | pass |
| 1 nA CM input leakage: highest VGA output | ff_cold | tolerate 1 nA | <= 1.63 | 1.195 | V | pass |
| 1 nA CM input leakage: highest VGA output | ss_cold_hh | tolerate 1 nA | <= 1.27 | 0.9877 | V | pass |
| 1 nA CM input leakage: highest VGA output | hh_hot_lv | tolerate 1 nA | <= 1.27 | 1.028 | V | pass |
| sampled output noise / behavioural value | tt | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | 0.4211 | dB | pass |
| sampled output noise / behavioural value | ss_hot | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | -0.1473 | dB | pass |
| sampled output noise / behavioural value | ff_cold | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | 0.3079 | dB | pass |
| sampled output noise / behavioural value | ss_cold_hh | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | 0.7403 | dB | pass |
| sampled output noise / behavioural value | hh_hot_lv | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | 0.02459 | dB | pass |
| sampled output noise / behavioural value, G = 8 | tt | within 1.5 dB of the behavioural value | -1.5 .. 1.5 | -0.04452 | dB | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=8u) | tt | none | >= 0.08 | 0.5151 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=12u) | tt | none | >= 0.08 | 0.4644 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias) | tt | none | >= 0.08 | 0.4906 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=8u) | tt | none | >= 0.08 | 0.1092 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=12u) | tt | none | >= 0.08 | 0.1221 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa) | tt | none | >= 0.08 | 0.1156 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=8u) | tt | none | >= 0.08 | 0.108 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=12u) | tt | none | >= 0.08 | 0.1197 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga) | tt | none | >= 0.08 | 0.1138 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=8u) | ss_hot | none | >= 0.08 | 0.4383 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=12u) | ss_hot | none | >= 0.08 | 0.371 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias) | ss_hot | none | >= 0.08 | 0.4027 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=8u) | ss_hot | none | >= 0.08 | 0.1309 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=12u) | ss_hot | none | >= 0.08 | 0.1432 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa) | ss_hot | none | >= 0.08 | 0.1379 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=8u) | ss_hot | none | >= 0.08 | 0.1262 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=12u) | ss_hot | none | >= 0.08 | 0.1386 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga) | ss_hot | none | >= 0.08 | 0.1324 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=8u) | ff_cold | none | >= 0.08 | 0.5641 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=12u) | ff_cold | none | >= 0.08 | 0.5731 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias) | ff_cold | none | >= 0.08 | 0.5691 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=8u) | ff_cold | none | >= 0.08 | 0.09053 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=12u) | ff_cold | none | >= 0.08 | 0.1031 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa) | ff_cold | none | >= 0.08 | 0.09687 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=8u) | ff_cold | none | >= 0.08 | 0.09178 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=12u) | ff_cold | none | >= 0.08 | 0.1032 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga) | ff_cold | none | >= 0.08 | 0.09754 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=8u) | ss_cold_hh | none | >= 0.08 | 0.261 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=12u) | ss_cold_hh | none | >= 0.08 | 0.2143 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias) | ss_cold_hh | none | >= 0.08 | 0.2363 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=8u) | ss_cold_hh | none | >= 0.08 | 0.08932 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=12u) | ss_cold_hh | none | >= 0.08 | 0.08968 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa) | ss_cold_hh | none | >= 0.08 | 0.09478 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=8u) | ss_cold_hh | none | >= 0.08 | 0.08948 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=12u) | ss_cold_hh | none | >= 0.08 | 0.09898 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga) | ss_cold_hh | none | >= 0.08 | 0.09434 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=8u) | hh_hot_lv | none | >= 0.08 | 0.4276 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias ib=12u) | hh_hot_lv | none | >= 0.08 | 0.3831 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (bias) | hh_hot_lv | none | >= 0.08 | 0.4146 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=8u) | hh_hot_lv | none | >= 0.08 | 0.1227 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa ib=12u) | hh_hot_lv | none | >= 0.08 | 0.1448 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (csa) | hh_hot_lv | none | >= 0.08 | 0.138 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=8u) | hh_hot_lv | none | >= 0.08 | 0.127 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga ib=12u) | hh_hot_lv | none | >= 0.08 | 0.1393 | V | pass |
| saturation margin Vds - Vdsat, smallest of the cell's amplifying devices (vga) | hh_hot_lv | none | >= 0.08 | 0.1332 | V | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=8u) | tt | <= 350 uA | <= 350 | 217.7 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=10u) | tt | <= 350 uA | <= 350 | 269.3 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=12u) | tt | <= 350 uA | <= 350 | 320.5 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=8u) | ss_hot | <= 350 uA | <= 350 | 216.3 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=10u) | ss_hot | <= 350 uA | <= 350 | 267.6 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=12u) | ss_hot | <= 350 uA | <= 350 | 318.6 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=8u) | ff_cold | <= 350 uA | <= 350 | 222.5 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=10u) | ff_cold | <= 350 uA | <= 350 | 274.9 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=12u) | ff_cold | <= 350 uA | <= 350 | 327 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=8u) | ss_cold_hh | <= 350 uA | <= 350 | 198.3 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=10u) | ss_cold_hh | <= 350 uA | <= 350 | 246.2 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=12u) | ss_cold_hh | <= 350 uA | <= 350 | 293.8 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=8u) | hh_hot_lv | <= 350 uA | <= 350 | 217.4 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=10u) | hh_hot_lv | <= 350 uA | <= 350 | 269 | uA | pass |
| IBIAS pin: quiescent supply current over the pin's range (ib=12u) | hh_hot_lv | <= 350 uA | <= 350 | 320.2 | uA | pass |
| phase margin: CSA differential loop, integration | tt | none | >= 45 | 81.21 | deg | pass |
| phase margin: CSA differential loop, integration | ss_hot | none | >= 45 | 81.59 | deg | pass |
| phase margin: CSA differential loop, integration | ff_cold | none | >= 45 | 81.3 | deg | pass |
| phase margin: CSA differential loop, integration | ss_cold_hh | none | >= 45 | 79.89 | deg | pass |
| phase margin: CSA differential loop, integration | hh_hot_lv | none | >= 45 | 81.36 | deg | pass |
| phase margin: CSA common-mode loop (input CM feedback), integration | tt | none | >= 45 | 86.46 | deg | pass |
| phase margin: CSA common-mode loop (input CM feedback), integration | ss_hot | none | >= 45 | 88.8 | deg | pass |
| phase margin: CSA common-mode loop (input CM feedback), integration | ff_cold | none | >= 45 | 85.44 | deg | pass |
| phase margin: CSA common-mode loop (input CM feedback), integration | ss_cold_hh | none | >= 45 | 85.65 | deg | pass |
| phase margin: CSA common-mode loop (input CM feedback), integration | hh_hot_lv | none | >= 45 | 86.61 | deg | pass |
| phase margin: CSA common-mode loop, reset | tt | none | >= 45 | 63.42 | deg | pass |
| phase margin: CSA common-mode loop, reset | ss_hot | none | >= 45 | 65.14 | deg | pass |
| phase margin: CSA common-mode loop, reset | ff_cold | none | >= 45 | 64.11 | deg | pass |
| phase margin: CSA common-mode loop, reset | ss_cold_hh | none | >= 45 | 50.85 | deg | pass |
| phase margin: CSA common-mode loop, reset | hh_hot_lv | none | >= 45 | 65.48 | deg | pass |
| phase margin: VGA differential loop, integration, G = 1 | tt | none | >= 45 | 84.44 | deg | pass |
| phase margin: VGA differential loop, integration, G = 1 | ss_hot | none | >= 45 | 85.05 | deg | pass |
| phase margin: VGA differential loop, integration, G = 1 | ff_cold | none | >= 45 | 83.77 | deg | pass |
| phase margin: VGA differential loop, integration, G = 1 | ss_cold_hh | none | >= 45 | 73.63 | deg | pass |
| phase margin: VGA differential loop, integration, G = 1 | hh_hot_lv | none | >= 45 | 84.84 | deg | pass |
| phase margin: VGA differential loop, integration, G = 8 | tt | none | >= 45 | 90.86 | deg | pass |
| phase margin: VGA differential loop, integration, G = 8 | ss_hot | none | >= 45 | 92.06 | deg | pass |
| phase margin: VGA differential loop, integration, G = 8 | ff_cold | none | >= 45 | 89.57 | deg | pass |
| phase margin: VGA differential loop, integration, G = 8 | ss_cold_hh | none | >= 45 | 92.65 | deg | pass |
| phase margin: VGA differential loop, integration, G = 8 | hh_hot_lv | none | >= 45 | 90.99 | deg | pass |
| phase margin: VGA differential loop, reset, G = 1 | tt | none | >= 45 | 82.15 | deg | pass |
| phase margin: VGA differential loop, reset, G = 1 | ss_hot | none | >= 45 | 82.14 | deg | pass |
| phase margin: VGA differential loop, reset, G = 1 | ff_cold | none | >= 45 | 81.49 | deg | pass |
| phase margin: VGA differential loop, reset, G = 1 | ss_cold_hh | none | >= 45 | 74.74 | deg | pass |
| phase margin: VGA differential loop, reset, G = 1 | hh_hot_lv | none | >= 45 | 82.67 | deg | pass |
| phase margin: VGA differential loop, reset, G = 8 | tt | none | >= 45 | 82.68 | deg | pass |
| phase margin: VGA differential loop, reset, G = 8 | ss_hot | none | >= 45 | 82.94 | deg | pass |
| phase margin: VGA differential loop, reset, G = 8 | ff_cold | none | >= 45 | 81.79 | deg | pass |
| phase margin: VGA differential loop, reset, G = 8 | ss_cold_hh | none | >= 45 | 73.62 | deg | pass |
| phase margin: VGA differential loop, reset, G = 8 | hh_hot_lv | none | >= 45 | 83.21 | deg | pass |
| phase margin: VGA common-mode loop (RC CM extraction), worst of its configurations | tt | none | >= 45 | 66.64 | deg | pass |
| phase margin: VGA common-mode loop (RC CM extraction), worst of its configurations | ss_hot | none | >= 45 | 65.65 | deg | pass |
| phase margin: VGA common-mode loop (RC CM extraction), worst of its configurations | ff_cold | none | >= 45 | 67.54 | deg | pass |
| phase margin: VGA common-mode loop (RC CM extraction), worst of its configurations | ss_cold_hh | none | >= 45 | 78.54 | deg | pass |
| phase margin: VGA common-mode loop (RC CM extraction), worst of its configurations | hh_hot_lv | none | >= 45 | 68.58 | deg | pass |
| CSA differential loop in reset: min |1 + T| | tt | none | >= -6 | -1.329 | dB | pass |
| CSA differential loop in reset: min |1 + T| | ss_hot | none | >= -6 | -1.522 | dB | pass |
| CSA differential loop in reset: min |1 + T| | ff_cold | none | >= -6 | -0.8428 | dB | pass |
| CSA differential loop in reset: min |1 + T| | ss_cold_hh | none | >= -6 | -2.16 | dB | pass |
| CSA differential loop in reset: min |1 + T| | hh_hot_lv | none | >= -6 | -1.165 | dB | pass |
| CSA unity-gain frequency, integration | tt | none | >= 2e+06 | 7.258e+06 | Hz | pass |
| CSA unity-gain frequency, integration | ss_hot | none | >= 2e+06 | 5.713e+06 | Hz | pass |
| CSA unity-gain frequency, integration | ff_cold | none | >= 2e+06 | 8.888e+06 | Hz | pass |
| CSA unity-gain frequency, integration | ss_cold_hh | none | >= 2e+06 | 7.948e+06 | Hz | pass |
| CSA unity-gain frequency, integration | hh_hot_lv | none | >= 2e+06 | 5.793e+06 | Hz | pass |
| CSA loop gain at the 6 kHz carrier | tt | none | >= 40 | 50.67 | dB | pass |
| CSA loop gain at the 6 kHz carrier | ss_hot | none | >= 40 | 48.52 | dB | pass |
| CSA loop gain at the 6 kHz carrier | ff_cold | none | >= 40 | 52.31 | dB | pass |
| CSA loop gain at the 6 kHz carrier | ss_cold_hh | none | >= 40 | 51.76 | dB | pass |
| CSA loop gain at the 6 kHz carrier | hh_hot_lv | none | >= 40 | 48.63 | dB | pass |
| loop-gain method on a known loop: gain error | tt | none | <= 0.001 | 8.752e-07 | dB | pass |
| loop-gain method on a known loop: phase error | tt | none | <= 0.01 | 1.251e-05 | deg | pass |
| loop-gain method on a known loop: unity-gain frequency error | tt | none | <= 0.5 | 0.00483 | % | pass |
| loop-gain method on a known loop: phase margin error | tt | none | <= 0.2 | 0.004647 | deg | pass |
| loop-gain method: a voltage-probe-only estimate would be off by | tt | none | >= 1 | 16.07 | dB | pass |
| gain error against eq. (9) with the corner's own C1, C2, C3 and pole | tt | none | -1 .. 1 | -0.5705 | % | pass |
| gain error against eq. (9) with the corner's own C1, C2, C3 and pole | ss_hot | none | -1 .. 1 | -0.7161 | % | pass |
| gain error against eq. (9) with the corner's own C1, C2, C3 and pole | ff_cold | none | -1 .. 1 | -0.4637 | % | pass |
| gain error against eq. (9) with the corner's own C1, C2, C3 and pole | ss_cold_hh | none | -1 .. 1 | -0.7176 | % | pass |
| gain error against eq. (9) with the corner's own C1, C2, C3 and pole | hh_hot_lv | none | -1 .. 1 | -0.5853 | % | pass |
| agreement with the behavioural view at the same corner (gain per volt of Vdet) | tt | none | -1 .. 1 | -0.4711 | % | pass |
| agreement with the behavioural view at the same corner (gain per volt of Vdet) | ss_hot | none | -1 .. 1 | -0.6156 | % | pass |
| agreement with the behavioural view at the same corner (gain per volt of Vdet) | ff_cold | none | -1 .. 1 | -0.3637 | % | pass |
| agreement with the behavioural view at the same corner (gain per volt of Vdet) | ss_cold_hh | none | -1 .. 1 | -0.6215 | % | pass |
| agreement with the behavioural view at the same corner (gain per volt of Vdet) | hh_hot_lv | none | -1 .. 1 | -0.4874 | % | pass |
| untrimmed sensitivity against the nominal eq. (9) | tt | none | -13.5 .. 16.5 | -0.6066 | % | pass |
| untrimmed sensitivity against the nominal eq. (9) | ss_hot | none | -13.5 .. 16.5 | 0.2814 | % | pass |
| untrimmed sensitivity against the nominal eq. (9) | ff_cold | none | -13.5 .. 16.5 | -1.566 | % | pass |
| untrimmed sensitivity against the nominal eq. (9) | ss_cold_hh | none | -13.5 .. 16.5 | -11.61 | % | pass |
| untrimmed sensitivity against the nominal eq. (9) | hh_hot_lv | none | -13.5 .. 16.5 | -11.59 | % | pass |
| phase error (quadrature leak into I) | tt | none | 1.9 .. 5.35 | 3.75 | deg | pass |
| phase error (quadrature leak into I) | ss_hot | none | 1.9 .. 5.35 | 3.9 | deg | pass |
| phase error (quadrature leak into I) | ff_cold | none | 1.9 .. 5.35 | 3.733 | deg | pass |
| phase error (quadrature leak into I) | ss_cold_hh | none | 1.9 .. 5.35 | 4.489 | deg | pass |
| phase error (quadrature leak into I) | hh_hot_lv | none | 1.9 .. 5.35 | 5.059 | deg | pass |
| phase error against the corner's own pole, atan(fc/fp) | tt | none | -0.5 .. 0.5 | 0.3167 | deg | pass |
| phase error against the corner's own pole, atan(fc/fp) | ss_hot | none | -0.5 .. 0.5 | 0.3746 | deg | pass |
| phase error against the corner's own pole, atan(fc/fp) | ff_cold | none | -0.5 .. 0.5 | 0.2808 | deg | pass |
| phase error against the corner's own pole, atan(fc/fp) | ss_cold_hh | none | -0.5 .. 0.5 | 0.3595 | deg | pass |
| phase error against the corner's own pole, atan(fc/fp) | hh_hot_lv | none | -0.5 .. 0.5 | 0.3986 | deg | pass |
| nonlinearity over full scale | tt | none | <= 0.1 | 0.008635 | %FS | pass |
| nonlinearity over full scale | ss_hot | none | <= 0.1 | 0.004758 | %FS | pass |
| nonlinearity over full scale | ff_cold | none | <= 0.1 | 0.01404 | %FS | pass |
| nonlinearity over full scale | ss_cold_hh | none | <= 0.1 | 0.003902 | %FS | pass |
| nonlinearity over full scale | hh_hot_lv | none | <= 0.1 | 0.003432 | %FS | pass |
| output swing: compression at full scale, G = 2 | tt | none | <= 0.5 | 0.1089 | % | pass |
| output swing: compression at full scale, G = 2 | ss_hot | none | <= 0.5 | 0.09639 | % | pass |
| output swing: compression at full scale, G = 2 | ff_cold | none | <= 0.5 | 0.1333 | % | pass |
| output swing: compression at full scale, G = 2 | ss_cold_hh | none | <= 0.5 | -0.03532 | % | pass |
| output swing: compression at full scale, G = 2 | hh_hot_lv | none | <= 0.5 | 0.05352 | % | pass |
| output swing: compression at full scale, G = 4 | tt | none | <= 0.5 | 0.1066 | % | pass |
| output swing: compression at full scale, G = 4 | ss_hot | none | <= 0.5 | 0.1041 | % | pass |
| output swing: compression at full scale, G = 4 | ff_cold | none | <= 0.5 | 0.1296 | % | pass |
| output swing: compression at full scale, G = 4 | ss_cold_hh | none | <= 0.5 | -0.03549 | % | pass |
| output swing: compression at full scale, G = 4 | hh_hot_lv | none | <= 0.5 | 0.05298 | % | pass |
| output swing: compression at full scale, G = 8 | tt | none | <= 0.5 | 0.09987 | % | pass |
| output swing: compression at full scale, G = 8 | ss_hot | none | <= 0.5 | 0.09299 | % | pass |
| output swing: compression at full scale, G = 8 | ff_cold | none | <= 0.5 | 0.1241 | % | pass |
| output swing: compression at full scale, G = 8 | ss_cold_hh | none | <= 0.5 | -0.03478 | % | pass |
| output swing: compression at full scale, G = 8 | hh_hot_lv | none | <= 0.5 | 0.05313 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=2) | tt | none | <= 1 | 0.1443 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=4) | tt | none | <= 1 | 0.1291 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=8) | tt | none | <= 1 | 0.1276 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=2) | ss_hot | none | <= 1 | 0.1449 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=4) | ss_hot | none | <= 1 | 0.1476 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=8) | ss_hot | none | <= 1 | 0.1572 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=2) | ff_cold | none | <= 1 | 0.1777 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=4) | ff_cold | none | <= 1 | 0.1575 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=8) | ff_cold | none | <= 1 | 0.156 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=2) | ss_cold_hh | none | <= 1 | -0.0437 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=4) | ss_cold_hh | none | <= 1 | -0.06444 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=8) | ss_cold_hh | none | <= 1 | -0.06408 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=2) | hh_hot_lv | none | <= 1 | 0.09344 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=4) | hh_hot_lv | none | <= 1 | 0.07424 | % | pass |
| output swing: compression at 1.25 x full scale (headroom before clipping) (G=8) | hh_hot_lv | none | <= 1 | 0.07858 | % | pass |
| output common mode at the ADC interface, minus 0.52 VDD | tt | none | -30 .. 30 | 17.21 | mV | pass |
| output common mode at the ADC interface, minus 0.52 VDD | ss_hot | none | -30 .. 30 | 18.78 | mV | pass |
| output common mode at the ADC interface, minus 0.52 VDD | ff_cold | none | -30 .. 30 | 21.12 | mV | pass |
| output common mode at the ADC interface, minus 0.52 VDD | ss_cold_hh | none | -30 .. 30 | 11.39 | mV | pass |
| output common mode at the ADC interface, minus 0.52 VDD | hh_hot_lv | none | -30 .. 30 | 19.42 | mV | pass |
| CSA reset: residual differential output at the end of r1 | tt | none | <= 1 | 0.002932 | mV | pass |
| CSA reset: residual differential output at the end of r1 | ss_hot | none | <= 1 | 0.004113 | mV | pass |
| CSA reset: residual differential output at the end of r1 | ff_cold | none | <= 1 | 0.0008134 | mV | pass |
| CSA reset: residual differential output at the end of r1 | ss_cold_hh | none | <= 1 | 0.03734 | mV | pass |
| CSA reset: residual differential output at the end of r1 | hh_hot_lv | none | <= 1 | 0.00253 | mV | pass |
| VGA reset: residual differential output at the end of r2 | tt | none | <= 0.28 | 0.04564 | mV | pass |
| VGA reset: residual differential output at the end of r2 | ss_hot | none | <= 0.28 | 0.05056 | mV | pass |
| VGA reset: residual differential output at the end of r2 | ff_cold | none | <= 0.28 | 0.04053 | mV | pass |
| VGA reset: residual differential output at the end of r2 | ss_cold_hh | none | <= 0.28 | 0.00114 | mV | pass |
| VGA reset: residual differential output at the end of r2 | hh_hot_lv | none | <= 0.28 | 0.05474 | mV | pass |
| sampler tracking error at the sampling instant | tt | none | <= 0.1 | 0.0007072 | %FS | pass |
| sampler tracking error at the sampling instant | ss_hot | none | <= 0.1 | 0.0006998 | %FS | pass |
| sampler tracking error at the sampling instant | ff_cold | none | <= 0.1 | 0.002502 | %FS | pass |
| sampler tracking error at the sampling instant | ss_cold_hh | none | <= 0.1 | 0.004201 | %FS | pass |
| sampler tracking error at the sampling instant | hh_hot_lv | none | <= 0.1 | 0.00105 | %FS | pass |
| behavioural value / analytic hand budget | tt | none | -0.4617 .. 0.4431 | -0.04151 | dB | pass |
| behavioural value / analytic hand budget | ss_hot | none | -0.4617 .. 0.4431 | -0.04908 | dB | pass |
| behavioural value / analytic hand budget | ff_cold | none | -0.4617 .. 0.4431 | -0.02972 | dB | pass |
| behavioural value / analytic hand budget | ss_cold_hh | none | -0.4617 .. 0.4431 | -0.04131 | dB | pass |
| behavioural value / analytic hand budget | hh_hot_lv | none | -0.4617 .. 0.4431 | -0.05651 | dB | pass |
| behavioural value / analytic hand budget, G = 8 | tt | none | -0.4617 .. 0.4431 | -0.09875 | dB | pass |
| rate noise floor of the complete chain, typical | tt | none | <= 0.003 | 0.002847 | deg/s/rtHz | pass |
| rate noise floor of the complete chain, over the corners | tt | none | <= 0.0036 | 0.002847 | deg/s/rtHz | pass |
| rate noise floor of the complete chain, over the corners | ss_hot | none | <= 0.0036 | 0.003084 | deg/s/rtHz | pass |
| rate noise floor of the complete chain, over the corners | ff_cold | none | <= 0.0036 | 0.002521 | deg/s/rtHz | pass |
| rate noise floor of the complete chain, over the corners | ss_cold_hh | none | <= 0.0036 | 0.002424 | deg/s/rtHz | pass |
| rate noise floor of the complete chain, over the corners | hh_hot_lv | none | <= 0.0036 | 0.002839 | deg/s/rtHz | pass |
| equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum) | tt | none | <= 0.12 | 0.02421 | aF/rtHz | pass |
| equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum) | ss_hot | none | <= 0.12 | 0.01408 | aF/rtHz | pass |
| equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum) | ff_cold | none | <= 0.12 | 0.02211 | aF/rtHz | pass |
| equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum) | ss_cold_hh | none | <= 0.12 | 0.01919 | aF/rtHz | pass |
| equivalent noise capacitance of the CSA alone (eq. 7 with its .noise spectrum) | hh_hot_lv | none | <= 0.12 | 0.01318 | aF/rtHz | pass |
| start-up: first valid sample after a supply ramp | tt | none | <= 500 | 500 | us | pass |
| start-up: first valid sample after a supply ramp | ss_hot | none | <= 500 | 500 | us | pass |
| start-up: first valid sample after a supply ramp | ff_cold | none | <= 500 | 500 | us | pass |
| start-up: first valid sample after a supply ramp | ss_cold_hh | none | <= 500 | 500 | us | pass |
| start-up: first valid sample after a supply ramp | hh_hot_lv | none | <= 500 | 500 | us | pass |
| gain drift over temperature | tt | none | -50 .. 50 | -0.9229 | ppm/K | pass |

