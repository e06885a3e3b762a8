# Design note: behavioural view of the readout chain

Block: `readout` (CSA, R_bw_lim + C2 + VGA, I and Q samplers, bias), behavioural
view in `xschem/beh/`, benches `sim/noise_theory`, `sim/signal_theory`, `sim/trnoise_sizing`.
Reference: Aaltonen and Halonen, JSSC 2009, Sec. III (the paper below).
This note predicts what the behavioural benches must show; the last section
says which predictions the simulations confirmed.

## 1. Timing (paper Fig. 6)

Carrier fc = 6 kHz, Tp = 1/fc = 166.7 us. The VGA runs a cycle of 3Tp/4:

| phase | from (relative to window start tk) | to | purpose |
|---|---|---|---|
| integration (r2 low) | tk | tk + Tp/2 | VGA integrates the current through C2 on C3 |
| s (si or sq) high | tk + dnov | tk + Tp/2 | sampler tracks the VGA output, holds at tk + Tp/2 |
| r2 high | tk + Tp/2 + dnov | tk + 3Tp/4 | VGA reset (C3 shorted) |
| r1 high | tk + Tp/2 + 2 dnov | tk + Tp/2 + Tp/8 | CSA reset (C1 and outputs shorted), ends while r2 is high |

tk = td + k 3Tp/4. Modulo Tp the starts are 0, 3Tp/4, Tp/2, Tp/4, ...: even
windows start at zero crossings of the angular-rate current (si, I output),
odd windows a quarter period later (sq, Q output); successive windows of one
output start half a period apart, so the signal alternates in sign and the
notch filter (or here the `(-1)^m` demodulation) removes offsets. Each output
runs at 2/(3Tp) = 2fc/3 = 4 kS/s, the VGA is sampled at 4fc/3.

Because r1 ends while r2 is still high, the noise sampled on C1 at the end of
the CSA reset is also stored on C2 (paper Sec. III) and never reaches C3.
The longest interval between CSA resets is 3Tp/4 - Tp/8 = 5Tp/8 = 104 us:
1 nA of common-mode input leakage moves the CSA output common mode by
1 nA x 104 us / C1 = 208 mV (C1 = 0.5 pF) before the next reset.

Edges 10 ns (on-chip logic), non-overlap dnov = 200 ns. At power-up the bench
holds r1 until td/2 and r2 until td, so the first window already starts from
reset. td = 0.1 Tp puts every multiple of 1.5 Tp inside the hold time of both
samplers; the benches read one I and one Q sample per 1.5 Tp with ngspice's
`interp` output, with no searching.

## 2. Signal: eq. (9) and the pole of R_bw_lim C2

Sensor: capacitance C(t) = C0 +- Cs cos(wc t) per side biased by Vdet, so the
differential CSA output is 2 Vdet Cs cos(wc t) / C1 (plus a constant set at
the end of each reset). The VGA integrates C2 dV/dt for Tp/2 from a cos peak
to the trough:

    V_out = (C2/C3) 2 x 2 Vdet Cs / C1 = 4 Cs Vdet C2/(C1 C3)        (eq. 9)

Design values: Vdet = 9.1 V (paper Table III), C1 = 0.5 pF, C2 = 2 pF,
C3 = 2 pF/G. Full scale 3.9 fF (300 deg/s, paper Table III) gives
4 x 3.9 fF x 9.1 V / 0.5 pF = 283.9 mV at G = 1 (G = 4: 1.14 V differential).

With R_bw_lim the voltage on C2 is the CSA output through H = 1/(1 + j f/fp).
Over a window aligned with the CSA output peaks the integral of a sinusoid
through H is 2A |H| cos(phi) = 2A / (1 + x^2), x = fc/fp, and the quadrature
component leaks with 2A |H| sin(phi) = 2A x/(1 + x^2):

| fp | gain / eq. (9) | phase error atan(x) | quadrature leak into I |
|---|---|---|---|
| 300 kHz (50 fc, "far") | 0.99960 | 1.146 deg | 2.0 % |
| 100 kHz (design) | 0.99641 | 3.434 deg | 6.0 % |

Second-order terms, behavioural op-amps (A0 = 1e4, GBW = 20 MHz):
* CSA closed-loop gain error (C1 + C0)/(A0 C1) = 2.5/0.5/1e4 = 0.05 %;
  VGA (C2 + C3)/(A0 C3) = 0.02 %. Total -0.07 %.
* Delay: the CSA loop crosses over at beta GBW = 0.2 x 20 MHz (40 ns), the
  VGA at 0.5 x 20 MHz (16 ns); 56 ns at 6 kHz is 0.12 deg of extra phase.

Predictions: far pole eq9 error -0.04 % - 0.07 % = -0.11 %; design pole gain
0.99641 x 0.9993 (deviation from the first-order prediction -0.07 %); phase
error 3.43 + 0.12 deg; far-pole quadrature leak into I 2.0 % + 0.2 % (delay).
The limits in `spec/readout_beh.tcl` are the issue's 1 % for eq. (9) and about
three times the neglected terms for the pole predictions.

Why the sensor current is written analytically: `ddt()` of a B-source is
differentiated by the integration method and lagged the signal by about
1 us at a 0.5 us step (2.2 deg of false phase error at fp -> infinity, seen in
the first runs); the analytic v(mid,in) dC/dt plus C(t) dv/dt is exact at any
step.

## 3. Noise: eqs. (7) and (8)

White input density Vn through R_bw_lim C2 (pole fp), integrated for Tp/2
and sampled (paper eqs. 4-7):

    S_out(f) = 2/(1 + (f/fp)^2) (C2/C3)^2 Vn^2 (1 - cos(pi f/fc))       (eq. 7)

Its integral over 0..inf is exact in closed form,
rms^2 = (C2/C3)^2 Vn^2 pi fp (1 - exp(-pi fp/fc)), and referred back to a
density at the output rate, rms/sqrt(fc/3):

    V_sampled = (C2/C3) Vn sqrt(pi fp 3/fc)   (eq. 8; error -exp(-pi fp/fc)/2, below 1e-4 dB for fp >= 20 kHz)

For Vn = 13 uV/rtHz, fc = 6 kHz, C2 = C3: 72.9, 129.5 and 230.4 uV/rtHz at
fp = 20, 63.2 and 200 kHz.

The bench source is not exactly white: trnoise interpolates its samples
linearly, which shapes the density by sinc^4(f NT). The eq. (7) integral is
evaluated with that spectrum (exactly, in `sim/noise_theory/noise_theory.tcl`); eq. (8) is not,
and the difference (aerr8, 0.25 dB at NT = 0.02/fp, 0.13 dB at 0.01/fp) is
the known error added to the eq. (8) band. NT is a trade: the run time grows as
1/NT because ngspice breaks its step at every trnoise sample (about 4.5 steps
per sample), so CI uses 0.02/fp and `make` 0.01/fp.

Statistics: with N independent zero-mean samples, N rms^2/sigma^2 follows
chi-square(N). The bands are the 99.9 % interval (Wilson-Hilferty quantiles,
`tcl/stats.tcl`): +-0.7 dB for N = 800 (CI), +-0.36 dB for N = 3000 (make).
99.9 % because trnoise cannot be seeded on this ngspice: a correct model should
fail a CI run about once in a thousand comparisons, not once in twenty.
Independence: the only memory between windows is the R_bw_lim C2 state, with
correlation exp(-2 pi fp Tp/4) <= 0.5 % at fp = 20 kHz.

## 4. trnoise sizing (tcl/trnoise.tcl)

From ngspice's generator (Gaussian samples of rms NA every NT, linearly
interpolated; 1/f^alpha from Kasdin's filter on samples of rms NAMP):

    NA = Sw / sqrt(2 NT),   NAMP = sqrt(Kf (2 pi)^alpha NT^(alpha-1) / 2)

for a density S^2 = Sw^2 + Kf/f^alpha. `trnoise::fit` fits that form to a
`.noise` curve (weighted least squares in S^2, alpha searched in 0.6..1.6).
The `trnoise` bench proves both parts through known filters (RC low-pass for
the white part; a 500 Hz band-pass where a 5 kHz-corner 1/f part is ten times
the white one).

## 5. Simulation check

Figures are in `docs/datasheet_readout_beh.md`, generated by `make` from the
same commit; what they showed when this note was written:

* eq. (9), far pole: -0.11 % to -0.18 % over 1.3 to 3.9 fF. Confirms the
  predicted -0.11 % at full scale; the extra -0.06 % at small Cs is a
  constant term (the nonlinearity over Cs is 0.02 % of full scale) that the
  note does not explain in detail and that lies far inside the 1 % limit.
* design pole: gain 0.99560 (deviation from 1/(1+x^2) -0.08 %: confirms
  -0.07 %); phase error 3.53 deg (prediction 3.43 + 0.12 deg: confirmed within
  0.02 deg); quadrature gain 0.999.
* eq. (8)/(7): all points inside their chi-square bands. In the first short
  runs (N = 800) the simulated densities sat on average 0.15 dB below eq. (7);
  the first full run (N = 3000, five poles from 20 to 200 kHz) scattered
  -0.16 .. +0.12 dB around it with no common sign, so that was chance.
* Noise ports: the behavioural VGA op-amp carries a 0 V source `Vnz` in its
  sense path; the noise bench (sim/noise) puts trnoise there to model the
  VGA's own input noise, so both views carry their noise at the same places.
