# Readout chain, behavioural view: datasheet

Generated on 2026-12-17 by `tclsh tcl/datasheet.tcl` from the runs of commit 56ddfc6 in build/: NOT the full make; the benches ran in the form and at the corners the tables below list.

The behavioural view of the pseudo-continuous-time readout (paper: Aaltonen and Halonen, JSSC 2009, Sec. III):
fully differential CSA (feedback C1, reset r1 shorting C1 and the outputs, input common mode held by
feedback from the input), R_bw_lim in series with C2 at the VGA input (improved topology, Fig. 12(b)),
VGA integrating on C3 = C2/G (G = 1, 2, 4, 8 from g1,g0), reset r2, and two samplers (I and Q) that hold
the VGA output at the end of each Tp/2 window. Schematics: `xschem/beh/`, parameters `params.spice`,
hand analysis `docs/design_note_behavioural.md`.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| IBIAS | in | reference current, 10 uA into the pin |
| r1, r2 | in | CSA and VGA reset phases (high = reset) |
| si, sq | in | sampling phases of the I and Q samplers (track high, hold on the falling edge) |
| g1, g0 | in | VGA gain code: G = 1, 2, 4, 8 |
| inp, inn | in/out | CSA inputs (virtual ground) from the sensor |
| oip, oin / oqp, oqn | out | held angular-rate (I) and quadrature (Q) samples, each at 2fc/3 |

## Timing

![timing](img/readout_beh_timing.png)

VGA cycle 3Tp/4: integration Tp/2 (r2 low), then r2; r1 inside r2 for Tp/8. Window starts alternate by Tp/4, so
even windows (si) integrate the angular-rate current from zero crossing to zero crossing and odd windows (sq)
the quadrature current; each output is updated at 2fc/3 = 4 kS/s.

## Specification table (typical; behavioural view)


| parameter | corner | required | limit | measured | unit | status |
|---|---|---|---|---|---|---|
| eq. (8): simulated / closed-form output noise density (fp=20k) | tt | reproduce eq. (8) | -0.9896 .. 0.9431 | -0.308 | dB | pass |
| eq. (8): simulated / closed-form output noise density (fp=63.2k) | tt | reproduce eq. (8) | -0.9895 .. 0.943 | -0.3221 | dB | pass |
| eq. (8): simulated / closed-form output noise density (fp=200k) | tt | reproduce eq. (8) | -0.9895 .. 0.943 | 0.000604 | dB | pass |
| eq. (7) integrated: simulated / numerical output noise density (fp=20k) | tt | numerical integral of eq. (7) | -0.7387 .. 0.6922 | -0.05707 | dB | pass |
| eq. (7) integrated: simulated / numerical output noise density (fp=63.2k) | tt | numerical integral of eq. (7) | -0.7387 .. 0.6922 | -0.07135 | dB | pass |
| eq. (7) integrated: simulated / numerical output noise density (fp=200k) | tt | numerical integral of eq. (7) | -0.7387 .. 0.6922 | 0.2514 | dB | pass |
| eq. (9): sampled angular-rate output / eq. (9), far pole (cs=1.3fF) | tt | match eq. (9) within 1 % | -1 .. 1 | -0.1325 | % | pass |
| eq. (9): sampled angular-rate output / eq. (9), far pole (cs=2.6fF) | tt | match eq. (9) within 1 % | -1 .. 1 | -0.1336 | % | pass |
| eq. (9): sampled angular-rate output / eq. (9), far pole (cs=3.9fF) | tt | match eq. (9) within 1 % | -1 .. 1 | -0.1322 | % | pass |
| eq. (9) nonlinearity over Cs (largest deviation from a line) | tt | none | <= 0.1 | 0.000586 | %FS | pass |
| gain at the design pole / hand-analysis prediction 1/(1+(fc/fp)^2) - 1 | tt | match the hand analysis | -0.2 .. 0.2 | -0.09994 | % | pass |
| phase error at the design pole minus prediction atan(fc/fp) | tt | match the hand analysis | -0.3 .. 0.3 | 0.09757 | deg | pass |
| quadrature output gain / eq. (9), far pole | tt | none | 0.99 .. 1.01 | 0.9988 | 1 | pass |


| parameter | corner | required | limit | measured | unit | status |
|---|---|---|---|---|---|---|
| recovered / requested density (flicker) | tt | recover the density within its statistical band | -0.6583 .. 0.6212 | 0.005438 | dB | pass |
| recovered / requested density (white) | tt | recover the density within its statistical band | -0.6583 .. 0.6212 | -0.1058 | dB | pass |

## Folded output noise: eq. (8) and eq. (7)

White trnoise of 13 uV/rtHz drives the VGA input differentially; fc = 6 kHz; C2 = C3 = 1 pF; the density is
rms(samples)/sqrt(fc/3) over N independent I and Q samples. The band is the 99.9 % chi-square interval of an rms
from N samples; for eq. (8) it is widened by aerr8 = eq. (8)/eq. (7), the known error of the closed form for this source
(trnoise's interpolation shapes its spectrum by sinc^4(f NT)).

| fp (kHz) | N | simulated (uV/rtHz) | eq. (8) | eq. (7) integrated | sim/eq.(8) (dB) | sim/eq.(7) (dB) | aerr8 (dB) | chi-square band (dB) |
|---|---|---|---|---|---|---|---|---|
| 20 | 800 | 70.33 | 72.86 | 70.79 | -0.31 | -0.06 | 0.25 | -0.74 .. 0.69 |
| 63.2 | 800 | 124.81 | 129.53 | 125.84 | -0.32 | -0.07 | 0.25 | -0.74 .. 0.69 |
| 200 | 800 | 230.44 | 230.42 | 223.86 | +0.00 | +0.25 | 0.25 | -0.74 .. 0.69 |

![eq8](img/readout_beh_eq8.png)

## Signal: eq. (9)

Bench sensor: 2.0 pF static per side, Vdet = 9.1 V, signal capacitance Cs at fc (13 aF per deg/s, paper Table II).

| Cs (fF) | rate (deg/s) | sampled I (mV) | eq. (9) (mV) | error (%) |
|---|---|---|---|---|
| 1.3 | 100.00 | 94.515 | 94.640 | -0.132 |
| 2.6 | 200.00 | 189.027 | 189.280 | -0.134 |
| 3.9 | 300.00 | 283.545 | 283.920 | -0.132 |

Nonlinearity over Cs: 0.0006 % of full scale.

At the design pole fp = 100 kHz the hand analysis predicts gain 1/(1+(fc/fp)^2) and phase error atan(fc/fp):

| figure | measured | predicted |
|---|---|---|
| gain / eq. (9) | 0.99542 | 0.99641 |
| phase error (deg) | 3.531 | 3.434 |
| quadrature output gain, far pole | 0.9988 | 1 |
| quadrature leaking into I, far pole (%) | 2.17 | 2.00 |
| quadrature leaking into I, design pole (%) | 6.17 | 6.00 |

![eq9](img/readout_beh_eq9.png)

