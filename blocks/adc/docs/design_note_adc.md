# Single-slope ADC: design note

Scope: the 10-bit, 4 kS/s single-slope ADC that converts each held sample of the readout (and,
later, of the quadrature notch filter), on SKY130 at 1.8 V (1.62 .. 1.98 V) with `nfet_01v8`,
`pfet_01v8` and `cap_mim_m3_1`. The requirements (Gyro sense channel requirements, the
first-release table and its paragraph on the ADC) give resolution and rate; every other figure
here is the design's, from the hand analysis below. Part A is the analysis, written before any
bench ran; Part B says what the behavioural benches confirmed or refuted. The transistor cells
(comparator and ramp, then counter and register) come in the next steps and are held to the
same table.

Numbers the behavioural view takes (`params.spice`, each with its origin):

| quantity | value | from |
|---|---|---|
| input range | +-0.8 V differential (1.6 V span) | A.1: the notch output's full scale 0.7125 V with 12 % margin |
| LSB | 1.5625 mV | 1.6 V / 1024 |
| input common-mode window | 0.80 .. 1.10 V | A.1: the readout's output CM over supply and corners, +-3 sigma of mismatch |
| sampling capacitor C_s | 1 pF per side (two 0.5 pF MIM units) | A.2: kT/C and the charge kick |
| counter clock | 5 MHz (200 ns per LSB) | A.4 |
| pre-run | 16 clocks of ramp before the counter starts | A.3: the comparator settles before code 0 |
| ramp | complementary, 0.8 V per side over 1024 clocks, 3.906 V/ms per side | A.3 |
| ramp capacitor C_r | 10 pF per side (MIM) | A.3: noise and current |
| ramp current | 39.1 nA per side, from a switched-capacitor reference | A.3 |
| comparator | offset 0 (sigma 2.5 mV by hand), delay 0.7 us, input noise 150 uV rms | A.5 |

---------------------------------------------------------------------------------------------

## Part A: Hand analysis

### A.1 Interface: what the readout delivers and what the ADC must take

**Common mode.** The readout's sampled outputs sit at 0.52 VDD plus the offset of its output
common-mode loop. Measured by the readout's chain bench (schematic, make test of 2026-12-17,
row `ocm`): 0.9528 V at tt (0.52 VDD + 16.8 mV), 0.8608 V at ss/125 C/1.62 V (+18.4 mV),
1.0502 V at ff/-40 C/1.98 V (+20.6 mV), 0.8535 V at ss/-40 C/1.62 V/hh (+11.1 mV), 0.8615 V at
hh/125 C/1.62 V (+19.1 mV); Monte Carlo sigma 12.5 mV. Over 1.62 .. 1.98 V that is 0.842 + 0.011
.. 1.030 + 0.021 V, and with +-3 sigma of mismatch **0.80 .. 1.10 V**: the ADC's common-mode
window. The ADC below never puts that common mode on a transistor gate (A.2): the comparator
sees only the difference of the input and the ramp, at a common mode of its own.

**Full scale.** 300 deg/s gives 0.57 V differential at G = 2 (the readout's design note, part C;
eq. (9) with C1 = 0.5 pF, Vdet = 9.1 V). The notch filter, which will sit between the readout
and the ADC, has a gain of 1.25: **0.7125 V**. The input range is chosen **+-0.8 V
differential**, 12 % above the notch's full scale, so that its overshoot and the readout's offset
(a few mV) stay inside. Each side then swings +-0.4 V around the common mode: 0.40 .. 1.50 V at
the window's ends, inside the rails at 1.62 V.

**Channel and rate.** One ADC per output (I and Q), each at 4 kS/s, rather than one shared at
8 kS/s. The readout samples I and Q 0.75/fc = 125 us apart, each once per 1.5/fc = 250 us. A
shared ADC would have 125 us per conversion and need a clock above 8.5 MHz for 1024 counts plus
sampling: the comparator's delay budget halves (A.5) and the counter's clock power doubles per
second while the energy per conversion stays; two ADCs keep 250 us per conversion at 5 MHz and
convert I and Q independently. The cost is area (two comparators, two ramps), which is small
against the readout. The ADC block is one channel; the channel instantiates it twice.

**Where the ADC samples, and the charge it takes.** The ADC samples the readout's output during
the last 10 us of the readout's own sampling phase (its sampler tracks for 0.5/fc - dnov = 83 us)
and opens dnov = 0.2 us after the readout's sampler opens. It thus holds exactly the readout's
held value, and the charge it takes is supplied by the VGA while the readout's sampler is still
closed: C_s (1 pF per side) in parallel with the readout's 2 pF hold capacitor. When the ADC's
switch closes, C_s's bottom plate jumps from the end of the previous ramp to the input: up to
1.2 V per side, a charge kick of up to 1.2 pC. The VGA (3 pF output capacitors, closed-loop
bandwidth above 1 MHz, readout design note A.6) settles it with a time constant of a few hundred
ns; 10 us are some 30 time constants, and the residual on the 2 pF hold capacitor is far below
1 uV. Sampling a held value instead (after the readout's sampler opened) would share charge
between 2 pF and C_s: a gain of 2/3 and a memory of the previous code; that is why the ADC
samples while the VGA drives. Input capacitance: 1 pF per side during the 10 us track, a few fF
(switch off-state) otherwise.

### A.2 Input: bottom-plate sampling, and the comparator's own common mode

Each side has C_s = 1 pF (two 0.5 pF MIM units). During track its bottom plate follows the input
and its top plate is held at the comparator's input common mode V_cc by a reset switch. At the
end of track the top-plate switch opens first (bottom-plate sampling: the charge it injects does
not depend on the input), then the bottom plate moves from the input to the ramp. The top plate
(the comparator's input) is then

    v_top,p = V_cc + k (r_p - v_in,p),   k = C_s / (C_s + C_p)

with C_p the top node's parasitic capacitance (comparator gates, switch junctions, about 50 fF:
k = 0.95). The comparator sees v_top,p - v_top,n = k [(r_p - r_n) - (v_in,p - v_in,n)], which
crosses zero when the differential ramp equals the differential input, whatever k is: the
parasitic scales both terms alike and costs no gain. With complementary ramps (r_p + r_n
constant, A.3) the comparator's common mode stays at V_cc - k ((v_in,p + v_in,n)/2 - (r_p + r_n)/2)
for the whole conversion. An offset that moves with the common mode is INL; here the common mode
does not move during a conversion, and from one conversion to the next it moves only with the
readout's output common mode (a few mV at a corner), so an offset that depends on it is an
offset, not INL. V_cc is the designer's choice: 0.45 V suits a PMOS input pair at 1.62 V
(|V_GS| + V_dsat of 0.85 V at ss/-40 C, readout note A.1, leaves 0.32 V for the tail).

kT/C: sampled twice (the top-plate switch, then the charge held), 2 kT/C_s per side at most:
sqrt(2 x 2 kT/C_s) = 129 uV rms differential at 27 C, 148 uV at 125 C (0.08 and 0.09 LSB).

### A.3 Ramp: complementary half-span ramps whose slope tracks the capacitors

The differential ramp r_p - r_n runs from -0.8 V to +0.8 V; each side moves 0.8 V: r_p from
V_rc - 0.4 V up to V_rc + 0.4 V, r_n from V_rc + 0.4 V down to V_rc - 0.4 V. At 1.62 V with
V_rc = 0.81 V the sides span 0.41 .. 1.21 V: a PMOS current source charging r_p keeps 0.41 V of
V_SD at the end, an NMOS sink discharging r_n keeps 0.41 V of V_DS: each a cascode in weak
inversion (two V_dsat of about 0.1 V). A single-ended ramp over the whole 1.6 V span would not fit
between the rails at 1.62 V.

**Slope.** 1024 LSB in 1024 clocks: 1.5625 mV of differential ramp per 200 ns, 3.906 V/ms per
side. Each side is a current I_r into C_r (MIM, to ground, in parallel with the bottom plate of
C_s in series with C_p): slope = I_r / (C_r + C_pe), C_pe = C_s C_p / (C_s + C_p) = 48 fF. With
C_r = 10 pF, **I_r = 39.1 nA** per side.

**Untrimmed spread, and the choice of a tracking slope.** If I_r were a copy of IBIAS (whose
source, a bandgap voltage over a poly resistor, the readout's note D.7 gives +-20 %) and C_r a
MIM capacitor (the kit's MIM corners move 1/C by -11 .. +13 %), the slope would spread by about
-29 .. +36 %: the ramp would stop short of full scale at one end (codes 1023 never reached for
inputs above about +0.43 V) or overshoot and lose range at the other. Instead the ramp current
is set by a switched-capacitor resistor of the same MIM: a unit C_u switched at f_u between a
reference V_ref and the ramp's current-setting node gives I_r = C_u V_ref f_u, so

    slope = (C_u / (C_r + C_pe)) V_ref f_u,

a capacitor ratio (the kit's MIM corner cancels; unit mismatch about 0.1 %), a reference and a
clock derived from the counter clock. The parasitic share C_pe / C_r = 0.48 % acts twice and
cancels: it slows the ramp (more codes per volt) and, when the bottom plates switch from the input
to the ramp, the ramp takes that share of the input's difference from its start (fewer codes per
volt). The gain then moves only with the capacitor ratio and the reference. V_ref is a pin
(VREF), like the readout's IBIAS: the reference comes from outside the block. With f_u = f_clk/64
= 78.1 kHz and V_ref = 0.4 V, C_u = 1.25 pF (the servo that turns the switched-capacitor current
into a continuous I_r is the ramp's transistor design, step 2).

**Linearity (bow).** A source of output resistance r_o delivers I_r (1 - (V - V_0)/(I_r r_o))
as its output moves by V - V_0: the slope falls linearly over the ramp and the transfer bows.
For a slope that changes by a fraction b from start to end, the ramp lags the straight line
through its end points by b/8 of the span at mid-scale: **INL = b x 1024 / 8 LSB = 128 b**. The
goal +-0.5 LSB (with the comparator's and the ramp noise's share, half of it for the bow) needs
b < 0.2 %: r_o > 0.8 V / (0.002 x 39 nA) = 10 GOhm. A cascode in weak inversion at 39 nA with
L = 2 um gives g_m r_o^2 in the hundreds of GOhm. The complementary ramps bow in opposite
directions only if their sources match; the differential ramp bows by the sum of the two b's.

**Reset.** Each ramp is reset to its start level during track (10 us) through a switch to the
reference level; the residual is the switch's charge injection into C_r: Q_inj ~ W L C_ox V_ov / 2
= 1 um x 0.15 um x 8.3 fF/um^2 x 0.5 V / 2 = 0.3 fC, over 10 pF 31 uV, the same at every
conversion: an offset of 0.02 LSB.

**Noise.** The current source's noise integrates on C_r over the ramp: a shot-like density
2 q I_r n (weak inversion, n ~ 1.3, the cascode adds little) gives sigma_Q = sqrt(n q I_r T) over
T = 205 us: sqrt(1.3 x 1.6e-19 x 39e-9 x 205e-6) = 1.29 fC, 129 uV per side at mid-ramp
end, 183 uV differential at full scale (0.12 LSB); its 1/f part adds about as much again over
that long an integration (the readout's devices: corner frequencies of tens of kHz against a
1/(2T) = 2.4 kHz band): about **0.17 LSB rms** at the top of the range, 0.12 at mid-scale. Of the
ADC's own noise this is the largest part (A.6).

### A.4 Clock, timing and conversion time

Per 250 us period: track 10 us (50 clocks), then the ramp starts; the counter starts 16 clocks
later (the pre-run, 3.2 us, lets the comparator leave its reset and its first large overdrive
before code 0, A.5) and counts 1024 clocks (204.8 us); the register takes the code at the first
falling clock edge after the comparator's decision (or at count 1023 if none). Conversion time
from the end of track to the last possible code: 3.2 + 204.8 = 208 us, plus the 10 us track:
**218 us of the 250 us period**; 32 us remain for the reset and for the edges to settle. 5 MHz
is the slowest round clock that fits (1024 x 200 ns + 16 x 200 ns + 10 us = 218 us; 4 MHz would
need 270 us).

### A.5 Comparator

A continuous-time comparator: two preamplifier stages (PMOS input pair at V_cc = 0.45 V, diode
or resistive loads, gain about 30 each) and an output inverter, on about 100 nA per stage,
switched on at the start of the ramp and off after the decision (A.7).

**Delay as offset.** The input is a ramp of 1.5625 mV per 200 ns (7.8 V/ms differential, times
k = 0.95). A chain of two single-pole stages of gain A_1 = 30 and time constant tau = C/g_m (g_m
= 100 nA / (1.3 x 26 mV) = 3 uS, C = 30 fF: tau = 10 ns per stage unloaded, about 0.3 us with the
next stage's gates and the loads' resistance) responds to a ramp with a delay of about 2 tau plus
the time the ramp needs to bring the output to the inverter's threshold: 0.9 V / (900 x 7.4 V/ms)
= 0.14 us: **t_d ~ 0.7 us**, 3.5 LSB of offset. The delay is the same at every code: the ramp's
rate does not change with the input, and the comparator's common mode does not either (A.2). So
it is a pure offset, which moves over the corners with tau (g_m with temperature and bias, C with
the process): +-50 %, +-1.7 LSB. The pre-run adds its own: the counter starts on the first rising
clock edge after the end of track, 0 .. 1 clock after the ramp, about -1 LSB.

**Offset.** A PMOS pair of W/L = 4 um / 1 um: sigma(V_os) = A_VT / sqrt(W L) with A_VT about
5 mV um: 2.5 mV, 1.6 LSB sigma; the loads add about a third. With the delay's 3.5 LSB the total
offset stays within **+-10 LSB (1 % of the range)** at 3 sigma and every corner.

**Noise.** Input-referred noise of the first stage, 2 x 4 kT n / g_m x (noise bandwidth 1/(4 tau)):
sqrt(2 x 4 x 1.38e-23 x 300 x 1.3 / 3e-6 x 0.83e6) = 62 uV, with 1/f about 150 uV rms: 0.1 LSB.

**Offset that moves with the common mode.** Through the pair's output conductance and the tail's,
an input pair's offset moves by a few mV per volt of common mode. Here the comparator's common
mode moves by k x 0.8 V / 2 x (mismatch of the two ramps' slopes) during a conversion: with the
PMOS source's and the NMOS sink's slopes within 2 % of each other, 8 mV; at 5 mV/V that is
40 uV, 0.03 LSB of INL. A bench row shows that a common-mode-dependent offset is INL (A.8).

### A.6 Quantisation against the readout's noise, and ENOB

Quantisation: LSB / sqrt(12) = **451 uV rms**. The readout's complete sampled noise at G = 2 is
236 uV rms per sample by the hand budget of its note (A.8 there) and 243 uV measured (5.438
uV/rtHz times sqrt(fc/3) at tt, its datasheet). The ADC's quantisation is thus about twice the
readout's noise and sets the channel's floor: sqrt(243^2 + 451^2) = 512 uV, and with the ADC's
own noise (kT/C 129, ramp 190 at full scale, comparator 150 uV: 275 uV) 582 uV. The channel's
rate noise floor at G = 2 goes from the readout's 0.0029 deg/s/rtHz to 0.0029 x 582 / 243 =
**0.0069 deg/s/rtHz** with the ADC. For the quantisation to add only 0.5 dB to the readout's
noise it would have to be 0.51 of it, an LSB of 430 uV: 3 720 levels over the same range, **12
bits**. The requirements' 10 bits stand; the floor above is what they give.

ENOB of the ADC alone (a full-scale sine, 0.566 V rms): SNDR = 20 log(0.566 / sqrt(451^2 + 275^2)
uV) = 60.3 dB, **ENOB = 9.72**; with the comparator's noise off 9.77. The goal ENOB >= 9.5 allows
451 uV of noise besides quantisation.

### A.7 Counter and output register

A 10-bit ripple counter of static master-slave toggle flip-flops (transmission-gate latches),
then a 10-bit register of static D flip-flops. Ripple, because only the first stage sees the
5 MHz clock: the clock buffer drives one flip-flop instead of ten, and stage k toggles at
f/2^(k+1). The ripple's settling (ten stages of about 1 ns at ss/-40 C/1.62 V) is done long
before the falling edge at which the register samples (100 ns after the rising edge). Static
rather than TSPC, because the upper bits hold their state for up to 100 us between toggles,
longer than a dynamic node keeps its charge against junction leakage at 125 C. The comparator's
decision is taken into the clock domain by one flip-flop on the falling edge; the register
clocks on its output, so that it never samples a counter in ripple. A 5-bit pre-counter gates the
main counter's clock for the 16 pre-run clocks; the clock stops at the decision or at count 1023.

### A.8 Power per conversion

Per converted output, at tt and 1.8 V, over the 250 us period:

| part | estimate | how |
|---|---|---|
| clock buffer and counter | 0.45 uW | switched capacitance per clock ~40 fF (first stage and buffer ~20 fF, the rest halving per stage) x 3.24 V^2 x 5 MHz x 218/250 |
| register and control | 0.02 uW | one capture per conversion |
| comparator | 0.15 uW | 2 x 100 nA x 1.8 V, on from the ramp's start to the decision: half the ramp on average |
| ramp | 0.12 uW | 2 x 39 nA x 1.8 V x 208/250 (and the switched-capacitor reference, 1.25 pF x 0.4 V x 78 kHz = 39 nA: counted in it) |
| bias, leakage | 0.10 uW | the comparator's and ramp's bias branch, 50 nA |
| **total** | **0.84 uW** | goal 1 uW at tt |

At 1.98 V the switched part grows with V^2 (x 1.21) and the analog part with V (x 1.1): about
1.0 uW; leakage at 125 C adds a few tens of nW: **within 1.5 uW at every corner**. Walden figure of
merit at ENOB 9.5 and 1 uW: 1 uW / (2^9.5 x 4 kS/s) = 0.35 pJ per step. The comparator and the
counter's clock stop after the decision; the ramp runs to its end (its current is what sets the
slope; stopping it would change the next start).

### A.9 What the behavioural benches must show (rows against this note)

| parameter of the behavioural view | what it must produce | hand prediction |
|---|---|---|
| ramp bow b (slope falls by b from start to end) | INL, best-fit, symmetric bow | 128 b LSB end-point at mid-scale (0.64 LSB for b = 0.5 %) |
| comparator offset moving with common mode, k2 (V/V^2), with the ramps' slopes 10 % apart | INL | -k2 (c1 - c0)^2 / 4 / k at mid-scale: the common mode moves from c0 to c1 over the conversion, its square bows |
| comparator delay t_d | offset | t_d / 200 ns LSB (3.5 LSB at 0.7 us) |
| ramp capacitor C_r mis-sized by a factor (1 + e) | gain error | +e: the codes per volt rise with the ramp's time (+5 % for e = +5 %) |
| comparator noise | ENOB | 9.72 with, 9.77 without (A.6) |

---------------------------------------------------------------------------------------------

## Part B: Behavioural benches against this note

Measured with the behavioural view at its hand-analysis values (`params.spice`), tt, short form
(2026-12-17). Every figure is the checker's (`spec/adc_beh.tcl`).

### B.1 How the benches measure, and what the simulator had to be given

**Transition levels from one conversion (bench static).** With the input above the range the
counter runs through every code. The comparator's input is v(cp,cn) = k (ramp - v_in) + e for any
held input, with e the sampler's own share; two such runs at 0.9 and 1.2 V give k itself (0.94776:
C_s / (C_s + C_p) = 0.952 by hand, less the charge the ramp takes from the bottom plates at the
switch-over, C_pe / C_r = 0.48 %). The input that makes the comparator decide at time t is then
v_r + (v(cp,cn)(t) + v_os) / k, and the transition into code j is that input at the counter's edge
t_E + (j - 1)/fclk less the comparator's delay, t_E being the falling clock edge at which the pre-run
ends (read from the clock and the end of track). 1023 transitions come out of one conversion.

**Direct conversions** of 8 levels spread over the range, none within 0.1 LSB of a transition, land
on the predicted code every one (64 in `make`). Two things were needed for that, both about the
simulator rather than the ADC, and both now in the benches:
- The decision instant. A comparator that steps from one rail to the other between two time
  points is seen at the later point, up to ngspice's largest step (1 us here, 5 LSB). The
  behavioural comparator therefore drives a current of 0.18 mA into 1 pF once its input crosses
  (its output slews, a corner that the step control resolves; its remaining delay is digital, tdc
  less the 5 ns of slew), and the bench (`sim/common/tb_adc.sch`, a bench element that touches no
  cell) asks for a time point at every instant at which a decision reaches the register exactly at
  a falling clock edge (t_f - tdc - 1 ns) while the comparator's input is within 24 mV of zero.
- The first argument of `tran`. With it at 250 us (one row per conversion) and the largest step
  1 us, ngspice started its steps coarser and 4 of 8 decisions near a clock edge fell on the
  neighbouring code; with both at 1 us every level lands (`sim/common/codes.ctl.spice`).

### B.2 Figures

| figure | hand (part A) | measured |
|---|---|---|
| DNL | 0 (continuous ramp, clocked counter) | -0.00013 .. +0.00009 LSB |
| INL, end-point / best fit | 0 | 0.022 / 0.015 LSB |
| missing codes | none | 0 |
| offset | -3.5 LSB (delay) - about 1 LSB (pre-run alignment) | -4.56 LSB |
| gain error | 0 (C_pe cancels between slope and kick, A.3) | -0.011 % |
| ramp bow 0.5 %: INL at mid-scale | +0.629 LSB | +0.621 LSB (ratio 0.988) |
| comparator offset 2 V^-2 x (cm - vcc)^2, ramps 10 % apart: INL | -0.486 LSB | -0.483 LSB (0.993) |
| delay 0.7 -> 1.4 us: offset change | -3.5 LSB | -3.500 LSB (1.000) |
| C_r x 1.05: gain change | +5 % | +4.999 % (1.000) |
| code density against the transition levels (32 codes, 16 per code) | within 0.066 LSB (one count) | DNL 0.063, transitions 0.043 LSB |
| ENOB, noise off / on (256 samples, -0.22 dBFS) | 10.0 (ideal) / 9.92 | 10.11 / 10.02 |
| ENOB by FFT against the transition levels' own prediction | 0 | -0.0015 / +0.0034 bit |
| conversion time, longest | 218.0 us | 217.85 us |
| input range, first / last transition | -0.8 V + 1 LSB - offset = -0.806 V / +0.791 V | -0.806 / +0.791 V (the notch's +-0.7125 V inside) |

The behavioural view carries the comparator's noise only (150 uV at its decision); the sampling
kT/C and the ramp's noise, which bring A.6's ENOB to 9.72, come with the transistor view. The ENOB
above 10 of a 256-sample coherent record is its own: with 13 periods over 256 samples
the quantisation error is not white, and the prediction from the transition levels, the same
samples through the same transfer in Tcl, gives the same 10.11. Confirmed: every figure of part A
that the behavioural view carries; the offset's pre-run share (1 LSB) was not in A.5 and is now.
Not measured here: power (A.8, a hand estimate), which the transistor view measures (step 3).

The benches drive the ADC from an ideal held source: the ADC samples while the readout's VGA
drives its input (A.1), whose closed-loop output impedance settles the sampling kick within a few
hundred ns of the 10 us track; the bench clock is digital (XSPICE, 1 ps edges: the counter's own
edge rates are the transistor view's), at 5 MHz as the channel divides it from its drive loop.
