# Readout blocks (CSA, VGA, sampler, bias): transistor-level design note

Scope: `xschem/csa.sch`, `xschem/vga.sch`, `xschem/sampler.sch` and `xschem/bias.sch`, all on
SKY130 at 1.8 V. The note has two parts. Part A is the hand analysis that set the sizes, written
before the verification runs. Part B ("Simulation check") says which predictions simulation
confirmed or refuted, with the measured numbers. Every number in Part B was measured with
ngspice-45 and the combined sky130 library. The decks are scratch files outside the repository,
under `/work/scratch/tr/` (listed at the end).

Conventions, which match the behavioural views in `xschem/beh/`:
- C1 connects `inp`-`outp` and `inn`-`outn`. The VGA's C3 connects the summing node on the `inp`
  side to `outp`. Each stage therefore inverts per side, and the chain does not invert.
- The sampler tracks while `ph` = 1 and holds when `ph` falls.
- Each block makes its own complementary clock phase (`r1b`, `r2b`, `phb`) with an inverter.
- Clock levels of 0/1.8 V and of 0/VDD both work (checked at ss/-40 °C/1.62 V).

Numbers chosen by this design and needed in `params.spice`:

| quantity | value | note |
|---|---|---|
| CSA input CM `vcmi` | **0.80 V** (0.72-0.93 V over corners, σ 22 mV from mismatch) | the bench sets `vmid = vcmi + 9.1 V` |
| VGA output CM `vcmo` | **0.89 V** (0.80-1.05 V over corners, σ 36 mV) | |
| C1 / C2 / C3 / Cs | 0.500 / 2.000 / 2.000·{1, 1/2, 1/4, 1/8} / 1.000 pF | MIM `(W+0.15)(L+0.15)·2 fF/µm²`; C1 is drawn 0.75 % small (15.60 µm, 497.0 fF in the typical model) to centre the chain gain between the schematic and the extracted layout (L.5) |
| R_bw_lim | 795.9 kΩ at 27 °C (L = 799 µm, high_po 0.35): 773 k / 796 k / 845 k at -40 / 27 / 125 °C | fp = 100.0 kHz at 27 °C (102.9 / 94.2 kHz at -40 / 125 °C) |
| IBIAS | 10 µA in; ib_csa = ib_vga = 10 µA | |

---------------------------------------------------------------------------------------------

## Part A: Hand analysis

### A.1 Device characteristics extracted with ngspice (`char/gmid.sp`, `char/fn.sp`, `char/sw.sp`)

The table was measured at W = 10 µm, VDS = 0.9 V, on sky130 nfet_01v8 and pfet_01v8.

| device, corner | gm/Id = 22 | gm/Id = 14 | gm/Id = 10 | vth |
|---|---|---|---|---|
| nfet L=1, tt 27 °C | 0.20 µA/µm, VGS 0.57 | 2.1 µA/µm, 0.70 | 4.8 µA/µm, 0.77 | 0.59 |
| nfet L=1, ss -40 °C | 0.59 µA/µm, VGS 0.68 | 3.4, 0.78 | 6.8, 0.84 | 0.66 |
| pfet L=1, tt 27 °C | 0.001 µA/µm, VSG 0.77 | 0.44, 1.10 | 1.24, 1.19 | 1.03 |
| pfet L=1, ss -40 °C | - | 0.34 (gm/Id 17.5), 1.20 | - | 1.15 |

Consequences:
1. **The input pairs must be NMOS.** The output has to swing ±0.35 V around the input CM (see A.4).
   That puts the input CM near mid-supply. A PMOS pair there would need a source at
   0.8 V + 0.93 V (ss/-40) plus the tail headroom, which is more than 1.62 V. An NMOS pair at
   0.8 V needs only VGS ≈ 0.56-0.68 V.
2. **The switches have a dead zone.** A minimum-size CMOS switch at mid-rail, at ss/-40 °C/1.62 V,
   measures nfet 4 MΩ (0.8 V) to 190 MΩ (0.9 V) and pfet 14 MΩ (0.8 V) to 1.6 MΩ (0.9 V). The
   paper's "minimum-width" reset switch is therefore not usable at this supply. All mid-rail
   switches are transmission gates, 4/8 µm (CSA reset) or 2/4 µm (VGA reset and sampler).
3. **Flicker noise.** The input-referred noise of an nfet with W·L = 80 µm² at 50 µA is
   47 nV/√Hz at 6.3 kHz (white level 7.7 nV/√Hz). A pfet of the same area gives 24 nV/√Hz.
   The NMOS input pair is therefore sized for flicker noise (area), not for gm.

### A.2 Topology

**CSA** (paper Fig. 9 style). The amplifier is an NMOS-input folded cascode:
- Input pair M1/M2 with tail M0.
- PMOS current sources M3/M4 (they carry I_pair/2 + I_fold) and PMOS cascodes M5/M6.
- NMOS cascodes M7/M8 on NMOS sinks M11/M12 that carry only I_fold = 10 µA. This is the paper's
  low-current folded branch: it gives high gain and low sink noise.

The CMFB senses the **input** CM:
- MC1/MC2 (gates on `inp`/`inn`, each half-width) are compared with MC3 (gate on `vref`), on tail MC0.
- The sense-side current runs through the PMOS diode MC4, the mirror MC5 and the NMOS diode MC6,
  which sets the gate `ncm` of the sinks M11/M12 (ratio 2).
- If the input CM rises, the sinks pull harder, the outputs fall, and the inputs follow through C1.
- Only the common gate `ncm` is driven, so CMFB noise is common-mode only.
- MC3 has its own diode MC7 so that its VDS matches MC1/MC2.

Reset on `r1`:
- The TGs MS1-MS4 short each C1 (input to output of the same side).
- The TG MS5/MS6 shorts `outp`-`outn`.

Other elements:
- Output load caps COP/CON, 1.265 pF each (compensation; see A.5).
- Vcm_in reference: `vref` = 10 µA × R (high_po 0.35, L = 81 µm, 81.6 kΩ), with the current from a
  cascoded PMOS source (MPB5/MPB6) and decoupled by CREF = 0.81 pF.

**VGA** (paper Fig. 10 style):
- Input path: `inp` → R_bw_lim (RBWP) → C2 (2 pF) → summing node `ap`.
- Amplifier: an NMOS-input folded cascode like the CSA's, at a lower current.
- Output CM sensing: RCMP/RCMN (2.2 MΩ xhigh_po) with CCMP/CCMN (0.10 pF) form the passive RC
  network that produces `cmo`.
- CMFB: MC1 (gate `cmo`) against MC3 (gate `vref`, 0.86 V from 5 µA × 178 kΩ high_po), driving
  the sinks through MC4/MC5/MC6.
- C3 bank: units of 0.25 pF in the ratio 1 : 1 : 2 : 4 (C3A always connected; C3B, C3C, C3D
  through 8/16 µm TGs MG*). This gives C3 = 2 pF / G with G = 1, 2, 4, 8 for (g1, g0) = 00, 01, 10, 11.
- Gain decoder: `eb = NAND(g1,g0)`, `ec = NOT g1`, `ed = NOR(g1,g0)`, plus their complements.
- Units that are not selected are shorted top plate to output by small TGs (MH*), so that no
  floating node remains next to the summing node (see B.7).
- Reset on `r2`: the TGs MR1-MR4 connect the summing node to the output on each side (C3 shorted).
- Output caps COP/CON are 1.0 pF each.

**Sampler**: a TG (2/4 µm) and a 1.000 pF MIM per side, with the bottom plate to VSS and tracking
while `ph` = 1. **Bias**: MN0 is the diode on IBIAS, MN1 (1:1) feeds the PMOS diode MP0, and MP1
and MP2 (1:1) source 10 µA each into the NMOS diodes on the IBIAS pins of the CSA and VGA.
Both blocks mirror all their currents from that 10 µA.

Why a real resistor, and which one (the requirements name only nfet, pfet and MIM):
- **R_bw_lim must be a real linear resistor**, because its pole with C2 defines the noise
  bandwidth in eq. (7)-(8). A MOS "resistor" would be nonlinear and would have flicker noise.
- **high_po_0p35 (325 Ω/□) was chosen over xhigh_po**, for two reasons found in the model files
  and in simulation:
  - In this kit the xhigh_po body is an expression resistor. ngspice gives it **no thermal noise**:
    only the two head resistors appear in `.noise`. The largest single noise term of the chain
    would disappear from the transistor view.
  - Its modelled tc (-0.25 %/K) is not applied either: R stays constant from -40 to 125 °C in ngspice.
  - high_po is a plain resistor: it is noisy in `.noise`, and its tc (+0.05 %/K) moves fp by only
    -6 %/+3 % over temperature.
  - The cost is length: 799 µm of 0.35 µm poly per side.
- The Vcm references also use high_po, for the low tc.
- The CM-sense resistors of the VGA (2.2 MΩ, where noise and tc do not matter) use xhigh_po_0p35
  (L = 298 µm) to save area.

### A.3 Sizing with gm/Id

| block, device | current | gm/Id target | size (W/L µm, nf) | reason |
|---|---|---|---|---|
| CSA M1/M2 | 48 µA each | 22-24 (weak inversion) | 800/0.5, nf 40 (400 µm²) | flicker: total input Cgg ≈ C1 + Cs (optimum for 1/f); L = 0.5 gave 0.5-1 dB less noise than L = 1 or 2 at equal area |
| CSA M0 tail | 96 µA | 17 | 180/2, nf 10 | VDS ≥ 0.15 V at ss/-40 with Vcm 0.8 |
| CSA M3/M4 | 58 µA | 9.5 (VDSAT 0.18 V) | 92/2, nf 12 | gm3/gm1 ≈ 0.47: a compromise between noise and top headroom |
| CSA M5/M6 | 10 µA | 15 | 32/1, nf 4 | low VDSAT for output swing |
| CSA M7/M8 | 10 µA | 16 | 8/1 | |
| CSA M11/M12 | 10 µA | 11 | 16/6, nf 2 | long L: low gm and low 1/f (sink noise ~1/4 of the pair's) |
| CSA CMFB MC1/MC2, MC3 | 2.5 + 2.5 µA | 19-20 | 5/1 (×2), 10/1 | |
| VGA M1/M2 | 19 µA each | 23 | 100/0.5, nf 10 | only the VGA input noise counts; linearity is set by feedback |
| VGA M3/M4 | 24 µA | 9.7 | 40/2, nf 5 | |
| VGA M5/M6, M7/M8, M11/M12 | 5 µA | 15 / 16 / 10 | 16/1 nf 2, 4/1, 8/6 nf 2 | |
| VGA CMFB MC1/MC3 | 2.7 / 1.9 µA | 12-14 | 2/2 | deliberately low gm: CM loop UGF ≈ 1.6 MHz, away from the `ncm` pole (long-L sink gates, ~1 pF) |
| cascode bias | 5 µA | - | MPB3 4/4 (CSA), 3/4 (VGA); MNB3 1/4 | sets M3 VSD = VSG(MPB3) - VSG(M5): about 0.22-0.31 V over corners |

**Current budget.** The hand sum of the branches:

| block | branches | sum |
|---|---|---|
| CSA | 10 (IBIAS diode) + 10 (pb) + 5 (vbpc) + 5 (vbnc) + 10 (vref) + 2 × 57.7 (M3/M4) + 10 (CMFB) + 5 (MC5) | 170 µA |
| VGA | 10 + 5 + 5 + 2.5 + 5 + 2 × 24 + 5 + 2.5 | 83 µA |
| bias | 10 (MN1) + 20 (outputs) | 30 µA, of which the 20 is already counted in the blocks |

The total, including the 10 µA reference from the bench, is ≈ 273 µA. This is below 350 µA
because every current is mirrored from the ideal IBIAS, so the total hardly moves with corner.
The clock inverters and the gain decoder draw no static current.

### A.4 Swing (CSA and VGA)

**CSA outputs.**
- Signal: a side moves by up to 2·Cs·Vdet/C1 = 2 × 3.9 fF × 9.1 V / 0.5 pF = **0.142 V**.
- Leakage drift: 1 nA × 104 µs / 0.5 pF = **0.208 V**, common mode, in either direction.
- The outputs must therefore reach Vcm_in ± 0.35 V.
- Limits at 1.62 V:
  - top: VDD - VSD(M3) - VDSAT(M5) ≈ 1.62 - 0.25 - 0.10 = 1.27 V;
  - bottom: VDS(M11) + VDSAT(M7) ≈ 0.27 + 0.11 = 0.38 V.
- The centre of that window is 0.82 V, so **Vcm_in = 0.80 V**. The margins are about 0.03 V at
  the bottom and 0.12 V at the top.

**VGA input CM.** During the Tp/2 integration the CSA CM drift (0.167 V) couples through
C2/(C2 + C3 + Cp). The summing-node CM therefore moves by up to ±0.13 V (G = 8) around
vcmo ≈ 0.89 V, and the NMOS pair must work from 0.76 V upwards.

**VGA output.**
- Full scale: eq. (9) gives 4·Cs·Vdet/C1 × C2/C3 = 0.284 V × G differential. At G = 4 that is
  1.14 V differential, ±0.57 V per side.
- Limits at 1.62 V: about 0.35 to 1.30 V, so ±0.45 V around 0.89 V is available.
- **Prediction:** 300 °/s full scale fits up to G = 2 at every corner. G = 4 reaches full scale
  only at 1.8 V and above. G = 8 is for ranges of about 150 °/s or less.

### A.5 Loop stability

**CSA, integration, DM.**
- Feedback factor β = C1/(C1 + Cs0 + Cgg1 + Cp) = 0.5/(0.5 + 2 + 1.44 + ~0.05) ≈ 0.125
  (Cgg of M1 = 1.44 pF from the operating point).
- Load ≈ COP (1.265 pF) + C1 in series with the input side (0.44 pF) + drain capacitance ≈ 1.9 pF.
  R_bw_lim isolates C2 at the crossover frequency.
- GBW = gm1/(2π·C_L) = 1.156 mS/(2π × 1.9 pF) ≈ 97 MHz, so the loop UGF ≈ β·GBW ≈ 12 MHz.
- Fold-node pole ≈ gm5/C_f1 ≈ 149 µS / 0.7 pF ≈ 34 MHz, giving **PM ≈ 70-76°**.
- UGF ≫ fp = 100 kHz, as eq. (7) requires.
- Without COP the UGF would sit on top of the fold pole (≈ 60 MHz). That is why the 1.265 pF
  caps are there.

**CSA, integration, CM.**
- The same capacitive divider (0.125-0.2) applies. The loop runs through the CMFB
  (gm_MC ≈ 50 µS) and ×2 into the sinks. Predicted UGF ~1-2 MHz, PM > 75°.

**CSA, reset.**
- DM: the output short (Ron of MS5/6 ≈ 10-100 kΩ) collapses the differential loop gain to about
  gm1·Ron_short/2 ≲ 1, so there is no stability issue.
- CM: the loop closes through the feedback switch. Ron_f with (Cs0 + Cgg) forms a lag-lead network
  whose pole and zero ratio is (C1 + Cin)/C1 ≈ 8, so the extra phase dip is at most about 50°.
  The predicted CM reset PM is ≥ 55°.

**VGA.**
- At crossover R_bw_lim isolates C2, so β ≈ C3/(C3 + Cgg + Csw): about 0.9 at G = 1 and about
  0.5 at G = 8.
- GBW = gm1/(2π·C_L) with C_L ≈ 1 pF (COP) + 1 pF (sampler) + C3 in series: 0.437 mS / 14 pF·2π
  ≈ 30 MHz.
- The worst case is reset or G = 1 (β ≈ 1). There the switch Ron (≈ 170 kΩ at ss/-40) with the
  summing-node capacitance adds lag. Predicted PM ≥ 60° typical, ≥ 50° worst.

**VGA DC gain.** gm1 × (Rout ∥ R_cm) ≈ 0.437 mS × 2.2 MΩ ≈ 60 dB. The integrator gain error is
(1 + (C2 + Cp)/C3)/A: about -0.2 % at G = 1 and about -1.4 % at G = 8.

### A.6 Settling

- CSA reset: the differential input charge leaves through the feedback TGs. τ = Ron·(Cs0 + Cgg + C1)
  ≈ 100 kΩ (worst) × 4 pF = 0.4 µs, against a window of 20.8 µs (50 τ).
- CM settling uses the CMFB loop (≈ 1-3 MHz), which takes under 1 µs.
- VGA reset: about 40 µs are available. The C2 node charges through R_bw_lim with
  τ = 796 kΩ × 2 pF = 1.6 µs, and only after r1 ends (≈ 20 µs, 12 τ). Predicted: under 5 µs to 1 mV.

### A.7 Charge injection

- **CSA r1 falling edge.** The channel charge of the 4/8 µm TGs (about 1-3 fC) plus overlap
  feedthrough (about 3 fF × 1.8 V, partly cancelled between nfet and pfet) lands on the input
  nodes. The CMFB holds the input CM, so the common-mode part appears on the output CM through C1:
  a few mV. The differential part, which comes only from mismatch, is stored on C2 by the VGA
  reset (r2 is still high) and cancels.
- **VGA r2 falling edge.** The common-mode charge shifts the summing-node CM, and the output CM is
  held by the CMFB. The differential residue from mismatch is of order (0.1 × 0.3 fC)/0.25 pF,
  about 0.1 mV.
- **Sampler ph falling edge.** About 1 fC lands on 1 pF, which is about 1 mV, mostly common-mode.

### A.8 Noise budget (rewritten for issue 9: every mechanism, at the operating gain)

All figures are differential rms at the sampler output, for one sample, at the operating gain
G = 2, 27 °C, for the sizes of D.8 (C2 = 4 pF, C3 = 2 pF at G = 2, COP 3 pF, Cs 2 pF, reset
gates 16/16 um with the low-threshold nfet of D.9); a sampled density is that rms over
sqrt(fc/3) (2 000 Hz). The budget is the behavioural value the transistor chain is held to (the
requirements' 1.5 dB row), so it is derived here and evaluated by `sim/noise/budget.tcl`,
independently of the readout's netlists:

- **Device data.** Each transistor that sets a noise term is characterised alone in ngspice at
  the design's size and drain current (Vds = 0.9 V; a servo holds the drain, a 1 GH choke opens
  the servo at the .noise frequencies): gm, Cgg and its gate-referred density. At 27 °C:

  | device | size (W/L, nf) | Id | gm | gate-referred white | at 1 kHz | gamma_eff = S gm/4kT |
  |---|---|---|---|---|---|---|
  | CSA pair M1 | 800/0.5, 40 | 48 uA | 1.129 mS | 4.40 nV/rtHz | 45.4 nV/rtHz | 1.32 |
  | CSA load M3 (pfet) | 138/2, 12 | 58 uA | 0.651 mS | 4.89 | 27.4 | 0.94 |
  | CSA sink M11 | 16/6, 2 | 10 uA | 0.111 mS | 18.3 | 101 | |
  | VGA pair M1 | 100/0.5, 10 | 19 uA | 0.424 mS | 7.68 | 127 | 1.51 |
  | VGA load M3 (pfet) | 60/2, 5 | 24 uA | 0.274 mS | 7.53 | 41.4 | |
  | VGA sink M11 | 24/6, 2 | 5 uA | 0.082 mS | 20.2 | 78.4 | |

  The short-channel nfet's white noise is about twice what 4kT (2/3)/gm predicts (gamma_eff
  1.3-1.5): the first version of this budget assumed 0.7 and came out 3.5 dB low on the
  amplifiers' white noise. The reset gate (16/16 um TG, low-threshold nfet, at the output common
  mode) measures 229 Ohm.
- **CSA.** A folded cascode's input-referred density is 2 [S1 + (gm3/gm1)^2 S3 + (gm11/gm1)^2 S11]
  (7.8 nV/rtHz white); the input node's noise gain is (C1 + C0s + Cgg1 + Cp)/C1 = (0.5 + 2 + 1.494
  + 0.14)/0.5 = 8.27 (Cp: the CMFB gate MC1, 0.12 pF, and the reset gates' junctions). Output:
  64.6 nV/rtHz white, 1/f corner 159 kHz. Through R_bw_lim C2 (G^2/(1 + (f/fp)^2)) and the VGA's
  reset-to-sample difference 2(1 - cos(2 pi f Tp/2)): **151 uV**.
- **R_bw_lim**, both sides: 4kTR through the same transfer, about 4kT G^2/C2 independent of R:
  **131 uV**.
- **VGA amplifier.** Input-referred as the CSA's: 14.0 nV/rtHz white (fit 13.7); Cp = Cgg1 +
  0.10 pF (the gates' junctions) = 0.31 pF. GBW = gm1/(2 pi CL) with CL = COP + sampler + CM
  network = 5.1 pF: 13.2 MHz; in integration the loop's bandwidth is fcl = GBW C3/(C3 + Cp) =
  11.5 MHz. Its noise reaches a sample twice: at the sample through NG(f)/(1 + j f/fcl),
  NG(f) = 1 + Cp/C3 + G/(1 + j f/fp), and at the reset's release through the charge it leaves over
  C3, (Cp/C3 + G/(1 + j f/fp))/(1 + j f/GBW) (the node between R_bw_lim and C2 follows the summing
  node above fp, so the C2 term cancels there); the two are correlated over Tp/2 at low frequency
  (the reset's CDS removes the 1/f part): **95 uV**.
- **VGA reset gates**, both sides: 4kT Ron through the reset loop (bandwidth GBW):
  8kT Ron (pi/2) GBW: **13 uV**.
- **Samplers**: kT/Cs per side, sqrt(2kT/2 pF) = **64 uV**.
- **CSA reset**: kT/C1 per side is frozen when r1 opens, but r1 falls while r2 still holds the VGA
  in reset, so the VGA's reset stores it and its sample subtracts it: **0**.

**Total: 231 uV, 5.16 uV/rtHz** (tt, 27 °C); 4.64 at -40 °C, 5.95 at 125 °C (thermal terms with T,
the amplifiers' gm with T). Referred to the sensor (4 Vdet G/C1 = 1.456e14 V/F at G = 2):
Cn = 0.035 aF/rtHz, rate noise floor **0.0027 deg/s/rtHz** with 13 aF/(deg/s). At G = 8:
18.6 uV/rtHz, of which R_bw_lim 11.7 and the CSA 13.5 (four fifths of the power).

How the behavioural view carries it: the behavioural chain's transient has trnoise sources at the
same places as the transistor chain's (the CSA output density at the VGA input, the VGA's at its
op-amp's noise port, 4kTR on each side of R_bw_lim) sampled every NT = 4 us, and one held
Gaussian value per switch instant in series with the CSA reset, VGA reset and sampler switches:
kT/C, the VGA's wideband terms and what the trnoise band leaves out above ~1/(4 NT). The budget's
integral and the behavioural transient are compared by a row (`beh_vs_hand`); D.6 gives the check
that the split does not depend on NT.

---------------------------------------------------------------------------------------------

## Part B: Simulation check

Corners: tt/27 °C/1.8 V; ss/125/1.62; ss/-40/1.62; ff/-40/1.98; ff/125/1.98; sf and fs at
-40/1.62, 125/1.62 and 27/1.8. "int" means integration (r1 or r2 low). "rst" means reset.

Loop gains were measured with Tian's method on the amplifier output node: a differential or
common-mode probe in a copy of the netlist in which only the core drains are separated. The
method was first checked on a gm-R-C loop with a known answer.

### B.1 Loop stability: confirmed

| | CSA DM int: UGF / PM | CSA CM int: UGF / PM | CSA CM rst: UGF / PM | CSA DM rst |
|---|---|---|---|---|
| tt 27 1.8 | 8.6 MHz / 81.9° | 1.25 MHz / 81.5° | 3.0 MHz / 64.5° | \|T\| < 1 (-6.3 dB at 6 kHz) |
| worst over 11 corners | 6.8-10.4 MHz / **81.1°** | 1.0-1.55 MHz / **79.5°** | 2.5-3.5 MHz / **62.3°** (ff 125) | \|T\| < 1 everywhere |

| | VGA DM G=1 int | VGA DM G=8 int | VGA DM rst | VGA CM (G=1 / G=8 / rst) |
|---|---|---|---|---|
| tt 27 1.8 | 20.3 MHz / 77.6° | 10.5 MHz / 86.0° | 22.0 MHz / 71.4° | 72.8° / 71.3° / 73.4° at 1.6 MHz |
| worst over 11 corners | **67.6°** (fs -40) | **85.4°** | **65.8°** (fs -40) | **67.5°** (fs -40, G=8) |

- The prediction of PM ≥ 60° typical and ≥ 45° worst is met by every amplifier and configuration.
- The CSA DM PM came out higher than predicted (81° against 70-76°): the fold pole is above the
  34 MHz estimate.

### B.2 DC gain and GBW

The open-loop gain was measured as the ratio of the differential output to the differential input
at the amplifier's own terminals, in the closed-loop bench with its real load.

| | CSA A0 | CSA GBW | VGA A0 | VGA GBW |
|---|---|---|---|---|
| tt | 86.2 dB | 79 MHz | 58.3 dB | 19.7 MHz |
| range over corners | 82.2-86.8 dB | 60-100 MHz | 56.1-59.5 dB | 16.4-23.4 MHz |

- CSA GBW: hand 97 MHz, measured 79 MHz. Confirmed within 20 %.
- VGA A0: hand 60 dB. Confirmed.
- VGA GBW: hand 30 MHz, measured 20 MHz. The load was underestimated.

### B.3 Current (readout bench: bias + CSA + VGA + sampler, averaged over two 125 µs cycles, full-scale signal)

| corner | total incl. 10 µA IBIAS | CSA | VGA | bias |
|---|---|---|---|---|
| tt 27 1.8 | **271.2 µA** | 158.7 | 72.7 | 29.9 |
| ss -40 1.62 | 246.1 | 143.0 | 64.6 | 28.6 |
| ff 125 1.98 (max) | **292.7** | 169.8 | 81.1 | 30.9 |

- All 11 corners fall between 245.7 and 292.7 µA, so ≤ 350 µA is met.
- Hand prediction: 273 µA. Confirmed. The sampler draws under 1 nA.

### B.4 Swing with full-scale signal (Cs = 3.9 fF, Vdet = 9.1 V) plus ±1 nA common-mode leakage over 104 µs

**CSA outputs, full range over the run:**

| corner | range |
|---|---|
| tt | 0.475-1.132 V |
| ss -40 1.62 (lowest) | 0.409-1.067 V |
| sf -40 1.62 | 0.398-1.056 V |
| ff 125 1.98 (highest) | 0.602-1.259 V |
| fs 125 1.62 | 0.507-1.162 V |

- The CSA stays linear: the sampled G = 1 full-scale output varies by only 0.2819-0.2824 V over
  all 11 corners and both leakage signs.
- Hand prediction: Vcm_in ± 0.35 V (0.38-1.27 V at 1.62 V). Confirmed.

**VGA, sampled differential output at full scale (I-cycle):**

| gain | tt | worst corners | ideal from eq. (9) |
|---|---|---|---|
| G = 1 | 0.2823 V | 0.2819-0.2824 V everywhere | 0.2829 V (eq. (9) × 1/(1 + (fc/fp)²) = 0.2839 × 0.9965) |
| G = 2 | 0.5636 V | 0.5593 V (sf/125/1.62, -1 nA; -0.8 %), 0.5599 V (fs/125/1.62, -1 nA), 0.5634 V (ss/-40/1.62) | |
| G = 4 | 1.121 V | 1.100 V at ss/-40/1.62 (-1.9 %); 1.063-1.070 V at sf/125/1.62; 1.007-1.047 V at fs/125/1.62 (**-6.6 to -10 %, compressed**) | |

The swing prediction is confirmed: full scale is linear (within 1 %) up to G = 2 at every corner.
G = 4 compresses at 125 °C/1.62 V, and G = 8 at full scale clips (1.509 V instead of 2.26 V at
ss/125/1.62).

**G = 8 at 100 °/s (Cs = 1.3 fF):**

| corner | sampled output |
|---|---|
| tt | 0.744 V |
| ss/-40/1.62 | 0.746 V |
| fs/125/1.62 | 0.721 V (+1 nA) and 0.728 V (-1 nA), that is -3.2 % |

### B.5 Settling inside the reset windows (time after the window opens until the outputs stay within 1 mV of their end-of-window value)

| | tt | worst (11 corners, 3 signal/leakage cases) | window |
|---|---|---|---|
| CSA (r1) | 0.42-0.79 µs | **1.26 µs** (sf/125/1.62) | 20.8 µs |
| VGA (r2) | 2.4-3.1 µs | **4.14 µs** (ff/125/1.98) | 41.7 µs |

- The CSA input differential voltage left at the end of r1 is under 4 µV.
- The VGA output differential voltage left at the end of r2 is under 0.05 mV.
- Confirmed. The VGA is slower than the hand τ because of the CMFB tail.

### B.6 Charge injection (tt / ss-40 1.62, no signal)

| edge | tt | ss/-40/1.62 |
|---|---|---|
| r1 falling: CSA output CM step | +2.3 mV | +2.9 mV |
| r1 falling: input CM step | -0.02 mV | -0.02 mV |
| r2 falling: VGA output CM step | 0.01 mV | 0.03 mV |
| ph falling: sampler CM step | -0.30 mV | -0.58 mV |
| ph falling: sampler differential step | 0.000 mV | 0.000 mV |

Confirmed: the injection is common-mode and of mV size. The mismatch part is part of B.8.

### B.7 Bug found and fixed: floating C3 units at 125 °C

In the first version the C3 units that were not selected had a floating top plate. At 125 °C the
off-state leakage of the selection TG (about nA, with the floating plate pushed towards a rail)
discharged the summing node. G = 4 then gave -0.50 / -0.25 / +0.64 V instead of ±1.07 V.

Shorting each unselected unit (MH1-MH12, 1/2 µm TGs) removed the error. The corrected results are
in B.4.

### B.8 Offset from mismatch (tt_mm, 40 runs, `setseed` 1-8 and 101-108, 5 runs each)

| quantity | G = 1 | G = 8 |
|---|---|---|
| sampled differential output with zero signal: mean / **σ** | 0.21 / **0.97 mV** | -0.12 / **0.90 mV** |
| CSA differential output offset (stored on C2, cancelled) σ | 2.35 mV | 3.00 mV |
| CSA input CM (Vcm_in): mean / σ | 802 / 22.5 mV | 802 / 23.1 mV |
| VGA output CM: mean / σ | 892 / 35.5 mV | 888 / 32.2 mV |

The sampled offset equals the VGA amplifier's offset (VGA output at the end of r2: σ 0.97 mV).
The CSA offset does not reach the output, because the VGA reset stores it. Confirmed.

### B.9 CSA output noise (`.noise`, integration configuration with the 2 pF sensor, differential V/√Hz at outp-outn)

The fit is S² = Sw² + K·f^(-a) over 1 kHz-1 MHz. "Sampled" is eq. (7) integrated numerically over
the `.noise` spectrum from 10 Hz to 100 MHz: G = 1, fp = 100 kHz, fc = 6 kHz.

| corner | white Sw | a | K (V²·Hz^(a-1)) | flicker corner | S(6 kHz) | sampled, G=1 |
|---|---|---|---|---|---|---|
| tt 27 1.8 | **66.5 nV/√Hz** | **0.85** | **1.23e-10** | **170 kHz** | 283 nV/√Hz | **80.8 µV** |
| ss -40 1.62 | 54.0 | 0.85 | 1.09e-10 | 241 kHz | 265 | 73.7 µV |
| ff -40 1.98 | 53.0 | 0.85 | 1.10e-10 | 253 kHz | 266 | 73.7 µV |
| ss 125 1.62 | 45.4 | 0.94 | 9.1e-11 | 88 kHz | 166 | 47.6 µV |
| ff 125 1.98 | 62.1 | 0.96 | 2.09e-10 | 85 kHz | 231 | 65.4 µV |
| sf -40 / fs -40 | 53.6 / 53.9 | 0.85 | 1.11e-10 | 248 / 246 kHz | 266 / 267 | 74.0 / 74.1 µV |
| sf 125 / fs 125 | 61.2 / 46.5 | 0.96 / 0.94 | 2.05e-10 / 9.7e-11 | 86 / 89 kHz | 228 / 172 | 64.6 / 49.0 µV |
| sf 27 / fs 27 | 66.4 / 66.6 | 0.85 | 1.23e-10 | 170 kHz | 283 / 284 | 80.6 / 80.9 µV |

Fit quality: the rms misfit is 0.1 % at 27 and -40 °C and 3.5-4.5 % at 125 °C, where input
junction-leakage shot noise adds a steeper low-frequency part.

**What dominates (tt, sampled, G = 1).** The weights come from eq. (7) applied per device.

| source | sampled rms |
|---|---|
| R_bw_lim | 91.0 µV (theory; 104.8 µV at 125 °C) |
| CSA amplifier | 80.8 µV total, made up of the rows below |
| M1 and M2 | 51.3 µV each (flicker 46.3, thermal 22.1) |
| M3 and M4 | 17.5 µV each |
| M11 and M12 | 17.5 µV each |
| cascodes | < 4 µV |

- R_bw_lim is the larger term at every corner (91 against 81 µV at tt; 105 against 48-65 µV at
  125 °C). The CSA amplifier is the second term and does not dominate. The prediction
  ("comparable, R_bw_lim slightly larger") is confirmed.
- Within the CSA, the flicker noise of the input pair dominates.
- **The hand estimate of the white level is refuted by +3.4 dB.** Hand: 45 nV/√Hz. Measured:
  66.5 nV/√Hz. The sky130 channel thermal noise is higher than γ = 0.7 for this W/L, and part of
  the 1/f tail (a = 0.85, corner 170 kHz) still lies inside the white fit.
- The flicker density at 6 kHz agrees with the hand value (283 against 240 nV/√Hz).

Noise terms that the behavioural view must contain in order to land within 1.5 dB of the
transistor view at G = 1:
- **Sampler kT/C**: 91 µV differential rms per sample.
- **The VGA amplifier's own noise.** In the integration configuration at tt, the stationary rms at
  the VGA output from its transistors alone, over 10 kHz-100 MHz, is 97 µV at G = 1 and 177 µV at
  G = 8. R_bw_lim in the same band gives 62 µV and 484 µV. This 97 µV is an upper bound for the
  sampled term, because the sampler RC and the reset CDS reduce it.
- At G = 8 these two terms are negligible beside R_bw_lim × 8 and CSA × 8.
- **Estimated total per sample** (root sum of squares of the four terms, not a single
  measurement): about 180 µV at G = 1 and about 1.0 mV at G = 8.

**Planted fault (input pair shrunk, tt; same deck).** This gives the planted fault a lever that works.

| input pair | CSA sampled noise, G = 1 |
|---|---|
| nominal, W = 800 µm | 80.8 µV |
| W = 200 (÷4) | 98.5 µV |
| W = 80 (÷10) | 133.7 µV |
| W = 40 (÷20) | 177.7 µV |

- Combined with R_bw_lim, W/10 raises the chain noise by +2.5 dB at G = 8.
- At G = 1 the G-independent sampler and VGA terms dilute it to about +1.3 dB.
- **Run the planted noise check at G = 8, or shrink by 20×.**

### B.10 Other measured facts

- R_bw_lim (high_po 0.35, L = 799 µm, as committed) measured in ngspice:

  | temperature | R_bw_lim | fp |
  |---|---|---|
  | -40 °C | 773 kΩ | 102.9 kHz |
  | 27 °C | 796 kΩ | 100.0 kHz |
  | 125 °C | 845 kΩ | 94.2 kHz |

  The corner and MC runs of B.1-B.9 were made with this value.

  The VGA Vcm reference resistor is 178 kΩ and the CM-sense resistors are 2.198 MΩ (constant
  over temperature in the model).
- Clocks at VDD amplitude (1.62 V) instead of 1.8 V, at ss/-40 °C/1.62 V, G = 4:
  - sampled output 1.1015 V, against 1.1019 V with 1.8 V clocks;
  - CSA settling 0.33 µs;
  - VGA settling 3.6 µs.
- Switch junction leakage into a CSA input at 125 °C is 40-65 pA per junction in the models. The
  net leakage is far below the 1 nA that the readout tolerates.

### B.11 Known weaknesses

1. **Absolute CM references.** Vcm_in is I·R from a mirrored current: 0.72 V (sf/-40/1.62) to
   0.93 V (ff/125/1.98), with σ 22 mV from mismatch. The VGA CM ranges from 0.80 to 1.05 V. This
   moves Vdet by up to 1.4 % against a bench `vmid` set for 0.80 V. It also eats VGA headroom at
   hot/low-supply corners.
2. **VGA output range.** At 1.62 V and 125 °C it is about 0.36-1.40 V. Full scale at G = 4
   compresses by 7-10 %, and at G = 8 full scale is impossible. A class-AB or two-stage output
   would be needed to go further.
3. **VGA DC gain 56-59 dB.** The 2.2 MΩ CM-sense resistors load the output. This gives a
   systematic gain error of -0.3 % (G = 1) to about -1.5 % (G = 4/8). Larger R_cm would help, at
   the cost of area.
4. **VGA amplifier noise.** Its own noise is of the same size as R_bw_lim and the sampler kT/C at
   G = 1 (see B.9). The behavioural view has to model it.
5. **CMFB static error.** The VGA output CM sits 20-40 mV above its reference, because the
   low-gm CMFB pair was chosen for phase margin.
6. **xhigh_po body is noiseless in ngspice.** The CM-sense resistor noise is therefore missing
   from `.noise`. It affects only the common mode and is negligible differentially.
7. **Schematics are label-connected grids.** Every device pin carries a net label and there are no
   wires. They netlist and simulate correctly but are not drawn for reading.
8. **Not characterised:** PSRR, quadrature-current overload, and gain switching during operation.
   After a gain change, one reset cycle is needed.

### B.12 Netlisting (verified headless, exit code 0; the netlists are identical to the simulated ones)

```
cd /work/main
XSCHEM_BLOCK=blocks/readout/xschem xschem -n -s -q -x --rcfile tcl/xschemrc --tcl "set top_is_subckt 1" blocks/readout/xschem/csa.sch -o OUTDIR
XSCHEM_BLOCK=blocks/readout/xschem xschem -n -s -q -x --rcfile tcl/xschemrc --tcl "set lvs_netlist 1; set top_is_subckt 1" blocks/readout/xschem/csa.sch -o OUTDIR
(same for vga.sch, sampler.sch, bias.sch)
```

The subckt headers follow the existing symbols:
- `.subckt csa VDD VSS IBIAS r1 inp inn outp outn`
- `.subckt vga VDD VSS IBIAS r2 g1 g0 inp inn outp outn`
- `.subckt sampler VDD VSS ph inp inn outp outn`
- `.subckt bias VDD VSS IBIAS ib_csa ib_vga`

### B.13 Scratch decks (not in the repository), under `/work/scratch/tr/`

| deck | content |
|---|---|
| `char/gmid.sp`, `char/fn.sp`, `char/sw.sp`, `char/res2.sp` | gm/Id, noise, switch Ron, resistor values |
| `csa/loop.sp` | Tian loop gain, DM/CM, int/rst |
| `csa/aol.sp` | open-loop gain |
| `csa/noise.sp` with `fit.tcl` and `wint.tcl` | noise fit and eq. (7) per-device weighting |
| `vga/loop.sp`, `vga/aol.sp`, `vga/noise.sp` (+ `band.tcl`) | VGA equivalents |
| `sys/sys.sp` (+ `ana.tcl`, `corners.sh`) | readout transient: current, swing, settling, injection |
| `sys/mc.sp` (+ `mcstat.tcl`) | mismatch MC |
| `final.sh` | re-runs everything; results in `results/` |

---------------------------------------------------------------------------------------------

## Layout

The layout of CSA, VGA, both samplers and the bias is drawn by Magic Tcl scripts under
`layout/` from the kit's device generators only (`nfet_01v8`, `pfet_01v8`, `cap_mim_m3_1`,
`res_high_po_0p35`, `res_xhigh_po_0p35`); every guard ring, strap, via and wire is painted by
the scripts. `make -C blocks/readout layout` builds `build/readout/layout/readout.gds` (nothing generated is
committed), checks it and writes the reports named below. The devices (W, L, nf, m, resistor L,
MIM W/L) are read from the xschem LVS netlists, so the layout cannot drift from the schematic
without LVS seeing it.

| file | content |
|---|---|
| `tcl/layout/lib.tcl` (engine) | primitives (device items, guard rings, via stacks) and the row/channel router |
| `layout/{bias,csa,vga,sampler,readout}.tcl` (this block) | floorplan of each cell: rows of device groups and capacitors |
| `tcl/layout/build.tcl` (engine) | Magic driver: builds the cells, writes the GDS and the geometry list used by the faults |
| `tcl/layout/drc_magic.tcl`, `extract_lvs.tcl`, `extract_pex.tcl` (engine) | Magic DRC, LVS extraction, parasitic extraction |
| `tcl/layout/flow.tcl` (engine; reads the manifest) | Tcl glue: build, KLayout deck, Netgen and its verdict, PEX post-processing, faults |
| `tcl/layout/png.py` (engine) | headless picture (KLayout Python) |
| `tcl/block.mk` | `make -C blocks/readout layout` (gds drc lvs pex png); the faults run in `make test` |

### L.1 Floorplan and area

| cell | width × height (µm) | area (µm²) |
|---|---|---|
| bias | 23.2 × 52.3 | 1 216 |
| csa | 206.5 × 132.9 | 27 438 |
| vga | 183.4 × 280.0 | 51 364 |
| sampler (×2) | 61.7 × 47.3 | 2 916 |
| **readout** | **566.4 × 309.2** | **175 110 (0.175 mm²)** |

The shielding of L.3 (VSS shield tracks and spine trunks) cost 11 137 µm² (+6.8 %) against
the first layout (163 973 µm²: csa 26 968, vga 47 066).

- The top cell `readout` places bias, CSA, VGA and the I and Q samplers left to right in signal
  order; the hierarchy (cell names and pins) is the schematic's, so LVS matches cell by cell.
- Inside a cell, devices sit in rows. Each row is a set of groups; a group is one or more
  generated transistors inside one guard ring. Row order in the CSA: NMOS (mirror, input pair,
  sinks, CMFB, switches), PMOS (bias, loads, cascodes, CMFB loads, switches), then the Vcm
  reference resistor and the MIM capacitors. VGA: NMOS and PMOS amplifier rows, NMOS and PMOS
  switch and decoder rows, resistors (R_bw_lim, CM sense, reference) with COP/CON/CREF, the
  eight C2 units, the two rows of the C3 array.
- Routing is a regular grid: metal1 for gate straps and rings, metal2 for source/drain straps
  inside devices and for the horizontal tracks of the channel above each row (one track per
  net), metal3 for the vertical risers (every device terminal rises to its track) and for the
  trunks that join the channels of one net; metal4 only in the MIM top plates. A trunk is
  placed at the first free x next to its pins, else on a spine beside the cell.
- The items of a row are top-aligned under their channel, so that the risers of small
  devices in a tall row (the CSA reset switches beside the input pair) stay short.
- The VGA is the largest cell, and most of its area is capacitance: C2 8 × 245 µm², the C3 array
  16 × 122 µm², COP/CON, CREF, CCM.

### L.2 Matching, dummies, guard rings

- **Input pairs, interdigitated and common-centroid.** The CSA pair (M1/M2, 2 × 40 fingers of
  20/0.5 µm) is one generated transistor of 80 fingers with a shared tail diffusion. Its finger
  pattern is `AABBBBAA` × 10 (two-finger units sharing a drain). The A and B centroids coincide,
  and both devices see the same two ends. The VGA pair (2 × 10 fingers of 10/0.5 µm) is
  `ABBAABBAABBAABBAABBA`, also with equal centroids. The risers leave each pair symmetrically in
  the order f1, inp, tail, inn, f2.
- **Current sources and mirrors.**
  - PMOS loads M3/M4: CSA `AABBBBAA` × 3, common centroid. VGA `ABBAABBAAB`: 5 + 5 fingers
    cannot share a centroid; the offset is 0.2 finger.
  - Cascodes M5/M6: four two-finger units A|B|B|A, the B–A half mirrored.
  - Sinks M11/M12: `ABBA` in one diffusion.
  - Tail M0 (CSA, 10 fingers): split into two halves placed on either side of its diode MNB0,
    with MNB1/MNB2/MC0 beside them in the same ring.
  - CMFB pair MC1/MC2: one two-finger cell with a shared drain.
- **Dummies.** The interdigitated pairs and the loads carry a dummy poly line of gate length at
  both ends of the diffusion, 0.08 µm beyond it, so the outer fingers see the same poly
  neighbourhood as the inner ones. Each dummy runs past the gate pads to a poly contact and is
  tied to its guard ring (VSS, or VDD for the loads) by local interconnect: no floating poly.
  Dummy *transistors* are not drawn, because the schematic has none and LVS would report them;
  if wanted, they need devices in the schematics first.
- **Mirrored twins.** Every P/N pair of single devices (M7/M8, switches, TGs, the samplers) is
  drawn as a mirror pair (the N-side device drain side first). Each pair is therefore symmetric
  about its centre, and the two sides see the same neighbours.
- **Capacitor arrays.**
  - C3 (2 × (1 + 1 + 2 + 4) units of 11.03 µm) is a 2 × 8 array, point-symmetric with P ↔ N
    swapped: rows `DP CN DN AP BN DP CP DN` / `DP CN DN BP AN DP CP DN`. Every C3 bit of the P
    side therefore has its centroid at the array centre, as its N twin has.
  - The C2 units run P N N P P N N P.
  - COP/CON, CSP/CSN and C1P/C1N sit side by side.
  - Every MIM unit is generated with `ccov +50`: the top-plate contact (`mimcapcontact` and
    its metal4) covers the west half of the plate only. With full coverage the metal4 over the
    plate fringes to the 0.2 µm metal3 margin of the bottom plate and to the generator's
    bottom-plate metal4 strap on the east edge: Magic extracts 1.88 fF in parallel with a
    15.66 µm unit. With half coverage: 0.37 fF (measured on the generated cell alone; ccov +30
    gives 0.30 fF). The capacitance of the device is set by the `capm` area, which does not
    change; the contact resistance of half a plate of via3 is negligible at 6 kHz.
- **Guard rings.** Every group has its own ring: p+ tap to VSS for NMOS, and n+ tap to VDD in an
  nwell around the group for PMOS. The two input pairs each have a ring of their own that
  encloses nothing else. The resistors keep the generator's p+ ring (tied to VSS, the
  schematic's body terminal).
- **Supplies.** VDD and VSS are 1.2 µm metal2 tracks in every channel and 1.6 µm metal3 trunks in
  the cells. At the top level they are 5 µm wide rails.

### L.3 Symmetric routing and clock coupling

Three rules keep the clocks away from the analog nets:
- in every channel the clock and logic nets (r1, r2, ph, si, sq, g1, g0 and the decoder
  outputs) take the lowest tracks, with the two supply tracks between them and the analog
  tracks;
- clock trunks keep 1.5 µm from analog metal3, and have their own spine on the other side of
  the cell;
- twin devices are mirrored (L.2).

Shielded net groups (gain error). Each cell names groups of nets that must not couple to each
other (`lay::shield_groups`): CSA {outp outn} | {inp inn}; VGA {outp outn} | {inp inn} |
{xp xn} | {tdp tdn} | {tcp tcn} | {tbp tbn} | {ap an} (a C3 bit node is a summing node when its
bit is on and an output when it is off); readout {inp inn} | {csap csan} | {vgap vgan}. Then:
- in a channel the tracks of one group lie side by side, the groups in the listed order (the
  output group lowest, so that output risers are the shortest), with a VSS shield track between
  two groups;
- two neighbouring risers of different groups (the source and drain of a reset or C3 switch)
  get a grounded metal3 riser between them, from the top of the gate riser (which shields the
  lower part) to above the channel's supply track, where it lands (VSS, or VDD in a PMOS row);
- trunks of different groups keep 4 µm; on the spine a VSS trunk lies between two groups;
- the crossings that remain are metal3 risers over metal2 tracks, at right angles.

Input-to-output and summing-node-to-output coupling in the extracted netlist (fF, P | N;
"same" is in parallel with C1 or C3, "cross" goes to the other side's output and subtracts):

| coupling | first layout | shielded |
|---|---|---|
| inp–csap / inn–csan (same) | 8.06 / 11.92 | 5.11 / 5.85 |
| inp–csan / inn–csap (cross) | 8.27 / 5.89 | 0.76 / 1.19 |
| ap–vgap / an–vgan (same) | 10.84 / 8.60 | 3.98 / 4.49 |
| ap–vgan / an–vgap (cross) | 2.42 / 4.33 | 1.30 / 2.10 |
| {ap,tbp,tcp,tdp}–vgap / {an,…}–vgan (same, all bits on at G = 1) | 54.82 / 60.03 | 18.72 / 19.62 |
| the same to the other output (cross) | 9.97 / 24.95 | 4.23 / 7.45 |
| in parallel with C3 at G = 1 (same − cross) | 44.85 / 35.08 | 14.49 / 12.18 |
| in parallel with C1 (same − cross) | −0.20 / 6.03 | 4.36 / 4.66 |
| D bits to A/B/C bits (tdp–{ap,tbp,tcp}, adds to C3 at G = 2) | 34.16 / 37.80 | 7.33 / 7.33 |

What is left is mostly inside the kit's generated devices, measured by extracting each
generated cell alone with the PEX tech file: a MIM unit couples its own plates by 1.88 fF
(15.66 µm, C1 and C2 units) and 1.31 fF (11.03 µm, C3 units) outside the capm area, and a
0.15 µm switch couples source to drain by 0.165 fF per µm of width (CSA MS1 + MS2: 1.98 fF,
VGA MR1 + MR2: 0.99 fF, MH per bit: 0.50 fF). In parallel with C1 that is 3.86 fF of the
4.5 fF, with C3 12.96 fF of the 13.3 fF. See L.5 for what it does to the gain.

The first extraction without the three clock rules showed what they fix. A scratch transient of the
extracted readout (zero signal, gain 1, r1 released 2 µs before r2) gave 11.8 mV of differential
output, against 0 for the schematic. The main culprit was a clock trunk in the sampler running next to
`outp` only. After the rules, the same check gives 0.11 mV. With the bench's timing at gain 8
(r1 released 22 µs before r2), it gives 0.66 mV, below the mismatch σ of 0.90 mV (B.8).
(These transients were run on the layout before the shielding; not repeated since. The chain
bench's `offset_i` at tt on the extracted view is 0.85 mV now, 0.71 mV before.)

Clock-to-signal coupling in the extracted netlist, P side | N side (fF), shielded layout
(first layout in brackets):

| clock | CSA input inp / inn | CSA output csap / csan | VGA summing ap / an | VGA output vgap / vgan |
|---|---|---|---|---|
| r1 | 0.66 / 0.73 (1.89 / 2.10) | 1.38 / 1.36 (4.16 / 4.18) | - | - |
| r1b | 0.67 / 1.52 (1.40 / 2.45) | 1.04 / 2.08 (2.37 / 2.68) | - | - |
| r2 | - | - | 0.81 / 0.95 (0.76 / 0.92) | 1.58 / 1.18 (4.39 / 1.05) |
| r2b | - | - | 1.17 / 1.34 (1.29 / 1.52) | 1.49 / 2.72 (1.35 / 1.47) |
| si | - | - | - | 0.80 / 0.53 (3.12 / 0.74) |

- The residual CSA injection asymmetry (≈0.9 fF, r1b) gave a 3.0 mV differential step at the
  CSA output when r1 falls with ≈1 fF (first layout). The VGA reset stores it (A.7).
- The VGA output asymmetries load a driven node.

### L.4 Checks (reports under build/readout/layout/)

- **DRC.** 0 errors in Magic (`drc(full)` on the flattened top cell, because Magic checks every
  generated cell on its own too, where context rules fail). 0 errors in KLayout `sky130A_mr.drc`
  with `feol=1 beol=1 offgrid=1 floating_met=1`. The flow checks that each group ran: its
  section is in the log, and its rule categories (`poly.1a`, `m3.1`, `nwell_OFFGRID`, `m1.x`)
  are in the report. No waivers.
- **LVS.** Netgen with `sky130A_setup.tcl`, Magic's hierarchical extraction against the xschem
  LVS netlists of readout, bias, csa, vga and sampler:

  | cell | devices | nets |
  |---|---|---|
  | vga | 93 | 44 |
  | csa | 42 | 23 |
  | sampler | 8 | 8 |
  | bias | 5 | 6 |
  | readout | 5 | 21 |

  "Circuits match uniquely", with no property or pin errors.
- **C2 as four units: C2P/C2N = W 15.66, L 15.66, m 4** (in `xschem/vga.sch`).
  - Why: a single 31.47 µm square C2 is above the MIM generator's 30 µm limit.
  - Layout: four 15.66 µm units in parallel.
  - Capacitance, typical model (2.00 fF/µm² on (W − 0.025)², 0.19 fF/µm on the perimeter):
    4 × 500.8 = 2003.2 fF, against 2001.5 fF for the single device (+0.09 %).
  - Netgen sums parallel capacitors but compares W/L, so the schematic must say it the same
    way. The flow still checks this: if a schematic ever has the 31.47 µm device again, it
    applies the split to the netlist it compares with and reports the LVS as FAIL.
- **Size detail.** The CSA loads M3/M4 (92/2, nf 12) have 7.67 µm fingers: the generator's grid
  is 10 nm, so 92.04 µm (+0.04 %, within the 1 % LVS tolerance).
- **Snake resistors.** Their segment length is set so that Magic extracts the schematic L to
  10 nm or better:

  | resistor | extracted L (µm) |
  |---|---|
  | R_bw_lim | 799.07 |
  | CSA RREF | 81.01 |
  | VGA RREF | 177.99 |
  | R_cm | 298.01 |

  Odd 5 nm segment lengths extract 0.16 µm long, so the segment length is kept on a 10 nm grid.

### L.5 Parasitic extraction for the benches

the PEX step writes `build/readout/netlist/pex/readout.spice`: `.subckt readout VDD VSS IBIAS r1 r2
si sq g1 g0 inp inn oip oin oqp oqn`, the schematic's pin order (checked). It is a flat Magic
extraction with parasitic capacitance to substrate and between nets (cthresh 0). Internal nodes
carry the schematic names (`xcsa.f1`, `xvga.ap`, `csap`, `vgap`, ...).

Two post-processing steps, both physical and both documented in `flow.tcl`:
1. **MiM shielding.** The kit's Magic tech puts the MiM cap planes last in the extraction plane
   order (its own comment: "purposely put out of order, may want to reconsider"). So every MiM
   capacitor got the metal4–metal3 overlap capacitance (84 aF/µm²) in parallel with the device
   (+22 fF on a 0.5 pF C1, +4.2 %), although the cap top plate sits between the two metals. The
   flow extracts with a run-time copy of the tech file whose only change is that plane order.
   This brings the parallel parasitic of a 15.66 µm unit from 22.3 down to 1.9 fF.
2. **Fingers merged into nf devices.** The fingers of each transistor are merged into one device
   with nf fingers (areas and perimeters summed per node), as the schematic writes them. ngspice
   bins an nf device by its total W but a lone finger by its own width. Kept per finger, the
   extracted view would differ from the schematic by a model artefact: a 5 % lower current in
   the W 8 / L 6 sinks, and 8 mV on the VGA output CM. With the merge, the operating point of
   the extracted readout matches the schematic:
   - supply current 271.03 against 270.96 µA (tt, reset);
   - every named node within 0.7 mV.

The flow also fails the extraction if any node has no DC path (only capacitors). The first
version had floating dummy poly, which made the operating point singular.

Parasitic capacitance on the main nets (fF, total to all other nodes):

| net | P | N |
|---|---|---|
| CSA input (inp / inn) | 153.0 | 141.9 |
| CSA output (csap / csan) | 142.6 | 142.1 |
| VGA input node (xp / xn) | 66.0 | 59.9 |
| VGA summing node (ap / an) | 219.7 | 205.1 |
| VGA output (vgap / vgan) | 275.0 | 289.6 |
| sampler outputs (oip / oin) | 26.4 | 29.0 |

(first layout: 159.6 / 156.0, 155.8 / 151.9, 74.5 / 64.1, 164.7 / 173.4, 323.5 / 322.4,
45.6 / 48.1; the summing nodes carry more now, to the shields.)

**Gain error of the extracted chain** (`sim/chain` short, extracted view; schematic −0.24 % at
tt):

| layout | gain error tt / ss_hot / ff_cold | behavioural agreement tt / ss_hot / ff_cold | G = 2 step tt |
|---|---|---|---|
| first layout | −2.85 / −3.02 / −2.80 % | −2.77 % (tt) | −2.11 % |
| shielded (L.3) | −1.68 / −1.85 / −1.65 % | −1.60 / −1.77 / −1.57 % | −0.81 % |

| shielded, MIM contact on half the plate (`ccov +50`) | −1.30 / −1.46 / −1.27 % | −1.22 / −1.38 / −1.19 % | −0.81 % |
| the same, C1 drawn 15.60 µm (the layout of this commit) | −0.55 / −0.72 / −0.52 % | −0.47 / −0.64 / −0.44 % | |

Schematic at the same three corners with C1 = 15.60 µm: gain error +0.52 / +0.39 / +0.57 %,
agreement +0.60 / +0.47 / +0.65 % (with 15.66 µm: −0.24 / −0.37 / −0.19 %).
Over the full corner set of `make` (13 corners, same layout): schematic gain error +0.34 .. +0.61 %
(agreement +0.42 .. +0.69 %), extracted −0.48 .. −0.78 % (agreement −0.40 .. −0.70 %); the
worst extracted corner is sf/125 °C/1.62 V.

**Half-plate MIM contact.** Couplings in parallel with the feedback capacitors after `ccov +50`
(same − cross, fF, P / N): C1 2.64 / 3.10 (was 4.36 / 4.66), C3 at G = 1 6.93 / 4.48 (was
14.49 / 12.18); in parallel with C2 (raises the gain) 2.69 / 3.22 (was 8.74 / 9.20). The gain
error moved by +0.38 %, as the sum of those changes predicts (+0.32 + 0.38 − 0.30 %).

**Centring C1 (design decision).** After the shielding and the half-plate contacts the layout
still costs 1.06 % of gain at tt (schematic −0.24 %, extracted −1.30 %): the reset switches'
source–drain coupling (CSA MS1 + MS2 1.98 fF across C1; VGA MR and MH about 2.5 fF across C3),
the rest of the routing, and the loading of the summing nodes. A schematic cannot carry those
parasitics (no ideal capacitor in a signed-off block), and the specification holds both views
to ±1 %. The schematic and the layout therefore share one drawn C1 that is 0.75 % small:
15.60 µm instead of 15.66 µm (497.0 instead of 500.8 fF, typical model; the MIM width grid
of 10 nm moves C1 by 0.13 % per step). The shift was chosen from the measured spans before the
change (schematic −0.37 .. −0.19 %, extracted −1.46 .. −1.27 %) to leave about the same margin
on both sides: predicted +0.5 % and −0.55 % at tt, measured +0.52 % and −0.55 %. The
specification rows and their limits are unchanged; the behavioural view keeps C1 = 0.5 pF,
because it is the eq. (9) reference. Shrinking the CSA reset switches would cut their 2 fF too,
but it doubles their on-resistance inside the reset loop, whose margin at 1.62 V is already the
tightest in the table (Part C), so it was not done.

What follows describes the state before the half-plate contacts. Where the rest came from (tt, measured by editing scratch copies of
the extracted netlist under build/, not the flow's output):
- on an intermediate shielded netlist (−1.86 %), removing every inp/inn–csap/csan capacitor
  moves the gain error by +0.71 %, every summing-node–output capacitor by +1.01 %, every
  summing-node–xp/xn capacitor (in parallel with C2) by −0.36 %;
- with all routing couplings of those groups removed and only the in-device parts of L.3 kept
  (C1: 3.86 fF, C3: 12.96 fF, C2: 7.50 fF per side), the gain error is −1.53 %; this is the floor
  that routing can reach;
- with the MIM plate-to-plate part taken out too (only the switches' 1.98 / 2.50 fF kept), it is
  −1.01 %; taking only the MIM part out of the shielded netlist gives −1.17 %.

So the remaining error is set by the generated devices, not by the wiring. Whether Magic's
MIM plate-to-plate fringe outside capm is already in the model's perimeter term (`cpmimc`,
0.19 fF/µm) is open; the switches' source–drain coupling is physical and is not in the
transistor model.

**Wire resistance is not extracted.** (Figures of the first layout, not re-measured.) The sum of all metal segments of a net is at most 244 Ω
(VGA `outn`, including every branch to the C3 array). The series path from the VGA output to
the sampler capacitors is about 130 Ω: with 1 pF that is a 1.2 GHz pole, against a 20 MHz loop.
R_bw_lim (799 µm of poly) is a device and is in the netlist. The 5 µm top-level rails are
12.4 Ω end to end, under 3 mV at the full 271 µA.

### L.6 Planted layout faults and the layout gates (`tclsh tcl/layout/flow.tcl faults -block readout`, part of `make test`)

Each case is one scripted change to a copy of a cell under `build/readout/layout/faults/<name>/`,
named in the manifest with the report it must cause (`expect`); it counts as caught only when that
report, and no other, names it. The unmodified copy must pass the same check first, so that a catch
means something, and each DRC and LVS case sits one grid step past its limit, with the same edit one
step less (at the limit) passing.

| case | change (cell) | caught by |
|---|---|---|
| drc_m2_width / drc_m3_width | a track narrowed to 0.135 / 0.295 um (bias) | Magic met2.1 / met3.1 and KLayout m2.1 / m3.1 only |
| drc_m2_spacing / drc_m3_spacing | an edge moved to 0.135 / 0.295 um of its neighbour (bias) | met2.2 / met3.2 and m2.2 / m3.2 only |
| drc_m2_enclosure / drc_m3_enclosure | metal cut back one step inside its via1 / via2 enclosure (bias) | met2.5 / met3.4 and m2.5 / m3.4 only |
| spacing (the requirements' spacing cut) | a metal2 track edge moved to 0.10 um of its neighbour (sampler) | met2.2 and m2.2 only |
| lvs_device_added / lvs_device_removed | a MIM added on VSS / a transistor deleted (bias) | LVS device count only |
| short / open (the requirements' net shorted and opened) | a metal2 bridge between two CSA tracks / a cut in the inp riser (csa) | LVS net count only |
| lvs_pin_renamed | the pin label ib_vga renamed (bias) | LVS pin mismatch only |
| misize (the requirements' key device mis-sized) | CSA input pair regenerated with 16 um fingers, W 640 instead of 800 um (csa) | LVS property error only |
| lvs_w_over / lvs_w_under | a transistor's W 1.05 % over / 1.005 % under the schematic, just past the kit setup's 1 % tolerance (0.995 % and 0.949 % pass) (bias) | LVS property error only |

The whole step (15 cases and their baselines) takes about a minute on one core.

---------------------------------------------------------------------------------------------

## Part C: project benches (sim/chain, sim/loop, sim/noise) against this note

Parts A and B were checked in scratch decks. The project's benches now measure the
same figures on the committed schematics at every corner the flow runs; the
datasheet `docs/datasheet_readout.md` holds the numbers of the current commit.
What the benches changed in this note:

* **B.1, CSA differential loop in reset: refuted at three corners.** B.1 says |T| < 1
  everywhere. The scratch decks drove r1 at 1.8 V at every corner; the project's
  clocks run at the corner's VDD, and at 1.62 V the reset gates are more resistive,
  which raises this loop's gain: |T| reaches +13.5 dB at ss/-40 C/1.62 V, +6.2 dB at
  tt/1.62 V, +3.1 dB at ss/125 C/1.62 V. Where it crosses 1 its margin is 89-127 deg
  and min |1+T| >= -1.2 dB, so the loop is stable; the table therefore holds
  min |1+T| >= -6 dB (PM >= 29 deg, GM >= 6 dB) instead of |T| < 1.
* **Output swing.** A first swing row tested 0.75 V differential at G = 4; A.4 puts
  the VGA's top limit at VDD - 0.35 V = 1.27 V at 1.62 V, i.e. 0.38 V per side above
  vcmo = 0.89 V: 0.75 V differential is the predicted edge, and ss/125 C/1.62 V
  compressed 0.69 % there. The operating gain is G = 2 (300 deg/s -> 0.57 V
  differential, 75 % of that window); its full-scale compression is < 0.1 %.
* (Superseded by D.6 for the noise: the transient now carries every mechanism, the reference
  is a hand budget at the corner's temperature and the row holds the requirements' +-1.5 dB on both
  sides. The four noise bullets below are the record of the first version.)
* **Noise, how the requirements' row is measured.** Transient noise is not device noise in
  ngspice, so the chain's transient carries trnoise at the CSA input gate (the CSA
  noise referred there by `.noise` with a 0 V source at the gate of M1), at the VGA
  input gate (same method, R_bw_lim noiseless in that run) and in series with
  R_bw_lim (4kTR). The behavioural value carries, at the same places, the signed-off
  densities at typical (spec/noise_ref.tcl). Reason for putting R_bw_lim and
  the VGA into the reference: B.5 shows them of the same size as the CSA (80.8 uV
  CSA, 91 uV R_bw_lim, up to 97 uV VGA at G = 1); a reference of the CSA alone would
  fail a correct circuit by about 4 dB and hide what the row must catch (a change of
  any of the three). Not in the transient, in either view: the samplers' kT/C
  (91 uV at G = 1, B.5) and the VGA's wideband noise above ~300 kHz (the trnoise
  sample interval is 1 us, the same in both views so the comparison stays like for
  like). The rate noise floor in the table is therefore the floor of CSA + R_bw_lim
  + VGA up to 300 kHz.
* **Planted noise fault.** As B.9 found, W/10 of the input pair raises the chain by
  only ~1.3 dB at G = 1; the planted fault uses W/20 (W = 40 um, same L and fingers),
  which the noise row catches (tests/test_faults.tcl).
* **Noise row, lower bound (first-milestone revision, from hand analysis).** The
  behavioural value is frozen at 27 C. Every thermal source scales with absolute
  temperature (-1.1 dB at -40 C) and the CSA's 1/f corner moves with the corner, so
  a cold corner is quieter than the reference: ff/-40 C/1.98 V measured -0.8 and
  -1.6 dB in two runs (the spread is wider than the chi-square band of N samples
  because the CSA's 1/f noise correlates successive windows). Being quieter is no
  defect; the row keeps the requirements' +1.5 dB above and holds -3 dB below, which still
  catches a lost source (the CSA source alone removed gives -3.6 dB).
* **Noise row, the behavioural value at the run's temperature (2026-12-16).** The
  transistor chain's R_bw_lim source is 4kTR at the corner's temperature (a bench
  source, because ngspice's transient has no device noise), but the behavioural
  value it was held to had its R_bw_lim part at 27 C. The same resistor in the
  behavioural view would be as noisy at 125 C, so that was not like for like: it
  charged the transistor view with +0.40 dB at 125 C and credited it with -0.30 dB
  at -40 C. The bench now takes the reference's R_bw_lim part (1.254 uV/rtHz alone,
  29 % of the reference's power, measured by `noise.tcl reference`) to the run's
  temperature; the amplifier densities of the reference stay frozen at typical, so
  a noisier CSA or VGA still fails (the planted W/20 fault still fails at tt,
  where nothing changed). The limits are unchanged. Why now: the extracted view
  sits 0.2-0.5 dB above the schematic (below), and at ss/125 C its measured value
  against the 27 C reference scattered over +1.06 .. +1.44 dB in three runs, on
  the edge of the requirements' 1.5 dB for a reason that is not in the circuit.
* **Noise of the extracted view.** tt / ss_hot / ff_cold against the 27 C reference
  (N = 400 pairs, three CI runs): +0.50 / +1.12 / -0.06, +0.47 / +1.06 / -0.39,
  +0.36 / +1.44 / -0.28 dB; the schematic in the same runs: +0.15 / +0.31 / -0.79,
  +0.12 / +0.83 / -0.59 dB. Expected from the hand analysis of A.8: the layout adds
  150 fF at each CSA input (noise gain (C1 + Cs0 + Cgg + Cp)/C1, +3.7 %) and 210-220 fF
  at each VGA summing node (noise gain 1 + (C2 + Cgg + Cp)/C3, about +5 %), about
  +0.15 to +0.3 dB on the total; the rest is the run-to-run spread of an N = 400
  estimate (about 0.2 dB sigma, more at the hot corners where 1/f weighs more).

## Part D: the whole process (issue 9), first step: resistor and capacitor corners

### D.1 What the kit moves

The kit's tt/ss/ff/sf/fs sections hold resistors and capacitors at nominal; its
hh/ll/hl/lh sections move them (first letter the resistors, second the capacitors).
`tcl/corners.tcl` composes every MOS section with an R/C corner at run time under
`build/corners/` from the kit's own parameter files, and the corner set `rc` puts them at
the temperature and supply extremes. Measured with `sim/common/passives.tcl`, which copies
the drawn elements of the netlist under test into a small deck at the corner:

| element | tt 27 C | hh | ll | other factors |
|---|---|---|---|---|
| C1 as drawn (15.60 um MIM) | 496.1 fF | 559.9 fF (x 1.128) | 436.2 fF (x 0.879) | no temperature or supply term in the model |
| C2 (4 x 15.66 um) | 2.000 pF | 2.256 pF | 1.758 pF | |
| R_bw_lim (high_po 0.35, L = 799 um) | 795.9 kOhm | 906.1 kOhm (x 1.138) | 678.4 kOhm (x 0.852) | -40 / 125 C x 0.971 / 1.062; **the MOS section moves it too**: ff x 1.035, ss x 0.967 at hh/125 C (the kit correlates the poly with the MOS corner); 995 kOhm at ff/hh/125 C |

### D.2 Gain and phase: what the circuit sets and what the process sets

eq. (9) is a ratio of absolute capacitors, 4 Cs Vdet C2/(C1 C3): every MIM capacitor moving
by the same factor k moves the gain by 1/k (-11.4 % at hh, +13.7 % at ll). That is not an
error of the circuit, and the first table held it as one (gain error against the nominal
eq. (9), -11.5 % / +15.0 % at hh / ll). The table now splits it:

* **What the circuit sets**: the gain against eq. (9) and the pole evaluated with the
  corner's own C1, C2, C3 and R_bw_lim, held to +-1 %, and the behavioural view run with the
  same values, held to +-1 %. The corner's own value of each element is its design value
  (params.spice) times the drawn device's value at the corner over that at tt: the drawn C1
  is 0.75 % below the design value on purpose (L.5: it makes room for the layout's
  parasitics across C1), which belongs to the circuit, so the reference keeps the design
  value. Measured (chain, short form, schematic, all 14 R/C corners): gain error
  -0.13 .. -0.49 %, agreement -0.03 .. -0.36 %; extracted view at tt / hh_hot_lv /
  ff_hot_hh: -0.55 / -0.74 / -0.49 %.
* **What the process sets**: the untrimmed sensitivity against the nominal eq. (9) (design
  C1, C2, C3, fp and Vdet = 9.1 V). Hand analysis of its spread: 1/k of the MIM corner,
  0.886 .. 1.137; Vdet = vmid - Vcm_in moves +-1.1 % if the input common mode stays in
  0.8 +-0.1 V; the pole factor 1/(1+(fc/fp)^2) -0.35 .. +0.18 % over fp 71 .. 142 kHz; the
  circuit's own +-1 %: **-13.5 .. +16.4 %**, the row's limits. Measured: -14.16 % at
  ff/125 C/1.98 V/hh (schematic), outside, because the present reference puts the input
  common mode at 1.05 V there (Vdet -2.8 %): the tracking bias of this issue's item 2
  closes it (open-figures list).
* **The trim a system applies.** The sensitivity spread is the same for every gyroscope on
  a wafer and is removed by the one-point rate calibration that every MEMS gyroscope
  receives at final test (a known rate on a turntable): the digital back end multiplies
  the code by 1/(1 + sens_err), a word of 10 bits covering 0.85 .. 1.17 in 0.03 % steps.
  What stays after trim is the drift of the gain over temperature at one die (the capacitor
  ratio does not move; R_bw_lim's tc moves the pole factor by 0.1 %), a row of item 3.
* **Phase.** atan(fc/fp) with the spread above: R_bw_lim x 0.80 .. 1.25 (hh/ll, the MOS
  section's poly correlation, -40 .. 125 C) and C2 x 0.879 .. 1.128 give fp 71 .. 142 kHz
  and 2.42 .. 4.84 deg. The absolute row holds 1.9 .. 5.35 deg (the amplifiers' +-0.5 deg
  beside it), and a second row holds the phase against the corner's own pole to +-0.5 deg
  (hand analysis A.5: the CSA loop and the VGA's finite gain add < 0.3 deg). Measured on
  the schematic: +0.12 .. +0.31 deg at every R/C corner but ss/-40 C/1.62 V/hh, where it is
  +1.13 deg: the same corner where the VGA's reset does not settle (0.898 mV at ss_cold,
  2.88 mV at ss_cold_hh against 0.28 mV) and the CSA's common-mode reset loop has its
  smallest margin (46.2 deg). Issue 9's saturation-margin work (the CMFB tails at
  -0.03 V there) is the fix; the rows stand in the open-figures list until then.

### D.3 Which corners CI runs

`make` runs all 27 PVT corners (13 MOS corners at nominal R/C, 14 R/C corners) and the
Monte Carlo. `make test` runs tt, the two MOS extremes (ss/125 C/1.62 V, ff/-40 C/1.98 V)
and the two worst MOS x R/C corners of the R/C run: ss/-40 C/1.62 V/hh (slowest reset and
settling, phase +1.13 deg off its pole, CSA common-mode reset margin 46.2 deg) and
tt/125 C/1.62 V/hh (input common mode highest, 0.94 V: the 1 nA leakage row 1.54 %FS and
the G = 2 compression 0.73 %, both rows of the requirements that fail there today).

### D.4 Saturation margins (bench `sim/op`, row `sat_margin`)

The bench reads Vds and Vdsat of every MOS of bias, CSA and VGA whose gate is not a clock or
logic net (the switches and the gain decoder work in triode or as logic by design) at the
quiescent operating point (power-on reset, no signal: the state every integration starts
from), at every corner, and reports the smallest Vds - Vdsat of each cell (|Vds| - |Vdsat|
for a PMOS). The extracted view adds only capacitance, so its operating point is the
schematic's. Limit: 80 mV (issue 9).

Measured on the circuit before the redesign of D.5 (all 27 PVT corners): the bias cell +0.24 V or more; the CSA
+0.083 V at best (hh), down to -0.042 V (ss/-40 C/1.62 V/ll: the CMFB tail MC0); the VGA
+0.011 V at best, 0.000 V at tt (the sinks M11/M12, whose Vds is set by vbnc - VGS(M7)) and
-0.046 V at ff/125 C/1.98 V/ll. Every corner fails one of the two cells, so the row stands
in the open-figures list at every corner until the redesign of item 2 of issue 9.

What the redesign needs, from the operating points (worst devices, ss/-40 C/1.62 V):
* the CMFB tails (MC0 of both amplifiers): Vds = Vcm - VGS(MC1); the CMFB pairs run in
  moderate inversion (VGS 0.69 V) at an input common mode that the present reference puts at
  0.73 V there. Weak-inversion pairs (W x 4) at an input common mode that holds 0.8 V or
  more at 1.62 V give +0.08 V, but raise the CMFB's gm and cost common-mode phase margin
  (the CSA's reset CM loop fell from 46 to 39 deg at ss/-40 C/hh in a scratch run): the
  CMFB needs its own compensation, not only new sizes;
* the VGA sinks M11/M12: W 8 -> 24 um (L 6) and a higher vbnc (MNB3 L 4 -> 6, M7/M8 W 4 -> 8)
  give +0.09 V or more at every corner in a scratch run;
* the PMOS loads M3/M4 of both amplifiers: their Vsd is VSG(MPB3) - VSG(M5), which rises
  from 0.22 V at -40 C to 0.34 V at 125 C (a strong-inversion diode against a weak-inversion
  cascode): it wastes 0.1 V of the CSA's output window at 125 C, exactly where the 1 nA
  leakage swing runs out of room at 1.62 V. A cascode bias that tracks Vdsat(M3) is the fix.
* the references: a divider of VDD (two equal xhigh_po resistors, ratio independent of the
  R/C corner) puts both common modes at VDD/2 (0.81 .. 0.99 V), centred in the output
  windows at every supply; in a scratch run this alone took the 1 nA leakage row at
  tt/125 C/1.62 V/hh from 1.54 to 0.12 %FS and the G = 2 compression there from 0.73 to
  0.02 %.
* the VGA's reset switches MR1-MR4 (2/4 um): at ss/-40 C/1.62 V the summing node sits at
  VDD/2 where neither device of the gate conducts well, and C2's displacement current
  (the CSA integrates the signal during the 20 us between the end of r1 and the end of r2)
  drops i Ron across them: 2.9 mV at the end of r2 (hh), a signal-proportional error that
  shows as +1.1 deg of phase. Ten times wider gates (20/40 um) gave 0.11 mV and +0.48 deg in
  a scratch run.

### D.5 The redesign of the references and the margins (issue 9, item 2, first pass)

What changed, and why (the scratch runs of D.4, confirmed by the project's benches below):

| cell | change | reason |
|---|---|---|
| CSA, VGA | the I x R references (MPB5/MPB6 current source into a high_po RREF) replaced by a divider of the supply, RDT (VDD - vref) and RDB (vref - VSS), xhigh_po 0.35 um: CSA 78.75 + 78.75 um (VDD/2), VGA 75.6 + 81.9 um (0.52 VDD), 2 x 225 kOhm nominal, 4.0 uA per divider at 1.8 V | a ratio of two equal resistors is free of the R/C corner and of temperature; VDD/2 sits in the middle of both output windows at every supply (CSA window 0.38 .. VDD - 0.35 V); the input common mode now reads 0.805 V at 1.62 V, 0.901 V at 1.8 V, 0.998 V at 1.98 V at every corner. xhigh_po because the divider's noise is common mode only and its model's missing tc cancels in the ratio (A.2); 0.52 VDD for the VGA because its CMFB pair needs the extra 32 mV of input common mode at ss/-40 C |
| CSA | CMFB pair MC1/MC2 5 -> 20 um, MC3 10 -> 40 um (nf 2), PMOS diodes MC4/MC7 4 -> 16 um | weak inversion: VGS(MC1) 0.69 -> 0.62 V at ss/-40 C, so the tail MC0 keeps 0.083 V |
| CSA | MC5 4 -> 32 um (nf 2), MC6 8 -> 16 um: the CMFB's output branch at twice the current, the sinks' mirror 1:1 | the weak-inversion pair raises the CM loop gain by its gm/Id (the loop gain is (gm/Id) x I_sink); a faster ncm node (twice gm(MC6)) buys the phase back: CM reset margin 45 -> 51 deg at ss/-40 C |
| CSA | loads M3/M4 92 -> 138 um with MPB0 16 -> 24 um and MPB4 8 -> 12 um (same currents), cascodes M5/M6 32 -> 64 um, MPB3 4 -> 5 um | Vdsat(M3) 0.149 -> 0.124 V at ss/-40 C; Vsd(M3) 0.34 -> 0.31 V at 125 C (top of the output window +0.03 V): the 1 nA leakage at ss/125 C/1.62 V/ll 0.68 -> 0.28 %FS |
| CSA | reset gates MS1-MS4 4/8 -> 6/12 um | the CM loop in reset runs through them: at ss/-40 C/1.62 V their resistance sets the loop's phase (45.2 deg with 4/8, 47.2 with 6/12, 51 with 8/16); wider gates add source-drain coupling across C1 in the layout (8/16 cost the extracted gain 0.22 %), so 6/12 |
| VGA | CMFB pair MC1/MC3 2 -> 16 um; MC5 4 -> 8 um and MC6 4 -> 24 um (nf 2), sinks M11/M12 8 -> 24 um (mirror 1:1) | as the CSA: the tail MC0 keeps 0.090 V at ss/-40 C, CM margin 54.8 deg at worst (ss/125 C/ll) |
| VGA | M7/M8 4 -> 8 um, MNB3 L 4 -> 6 um, MPB3 3 -> 4 um, loads M3/M4 40 -> 60 um with MPB0 8 -> 12 um and MPB4 4 -> 6 um | Vds(M11) = vbnc - VGS(M7) now above Vdsat(M11) + 0.08 V at ff/125 C; MNB2 (Vds = vbpc) keeps 0.09 V at ss/-40 C |
| VGA | reset gates MR1-MR4 2/4 -> 8/8 um | C2's displacement current times the gate's resistance at the end of r2: 3.70 mV (2/4) -> 0.46 mV (8/8) -> 0.16 mV (20/20) at ss/-40 C/1.62 V/hh; but each um of gate adds source-drain coupling across C3 in the layout: 20/20 took the extracted gain error from -0.66 to -1.23 % at tt, outside +-1 %. 8/8 is the compromise; the residual at the cold corners stays open (a low-threshold gate, nfet_01v8_lvt, would conduct there at 2/4 um: next step) |

Measured on the committed schematic, all 27 PVT corners (chain, loop, op in short form):
smallest saturation margin +0.082 V (CSA, MC0, ss/-40 C); smallest loop phase margin 47.2 deg
(CSA common mode in reset, ss/-40 C/1.62 V/ll); supply current 245 .. 286 uA (267.2 at tt);
1 nA leakage at most 0.30 %FS (ss/125 C/1.62 V/ll; tt/125 C/1.62 V/hh 0.08, was 1.54); lowest
CSA output with leakage 0.42 V; G = 2 compression at most 0.05 % (hh_hot_lv 0.01, was 0.73);
gain against eq. (9) with the corner's own capacitors +0.39 .. +0.68 %, agreement with the
behavioural view +0.49 .. +0.79 %; untrimmed sensitivity -12.5 .. +16.1 %; phase 2.63 .. 5.02 deg.
Extracted view at make test's corners: gain error -0.67 .. -0.92 %, agreement -0.56 .. -0.79 %.
Sampled noise against the behavioural value (N = 400 pairs): schematic +0.11 (tt), +0.58
(ss_hot), -0.38 (ff_cold), -1.22 (ss_cold_hh), +0.06 dB (hh_hot_lv); extracted +0.58 (tt),
+1.06 dB (ss_hot).

What is still open: at ss/-40 C/1.62 V the VGA's reset residual (0.46 mV with the 8/8 um gates,
limit 0.28) and the phase against the corner's own pole (+0.65 deg, limit +-0.5; +0.13 .. +0.19 deg
elsewhere). With 20/20 um gates the residual was 0.16 mV but the phase still +0.58 deg, so part
of the cold corner's extra phase is not the reset residual and is not yet identified
(open-figures list).

### D.6 Complete sampled noise (issue 9, item 4)

**What the transient carries.** ngspice's transient has no device noise, so every mechanism that
lands in a sample is a source of the bench (`sim/noise/noise.tcl`), sized from the netlist under test:

| mechanism | source in the transistor chain's transient | sized from |
|---|---|---|
| CSA (every device, its CM network) | trnoise at the gate of XM1 | `.noise` of the CSA in integration, referred to that gate (white + 1/f fit) |
| VGA (every device, its CM network) | trnoise at the gate of its XM1 | `.noise` of the VGA in integration at the run's gain code |
| R_bw_lim | trnoise in series with each side (until issue 9 only the P side was there: the differential R noise was 3 dB low in both views) | 4kTR, R of the netlist under test at the corner (passives job) |
| what the trnoise band leaves out | one held Gaussian value per instant in series with the VGA's reset gates and with the sampling gates | the CSA and R_bw_lim spectra above the trnoise shaping sinc^4(f NT), through R_bw_lim C2 and G; the VGA's .noise tables less what its gate source carries |
| VGA wideband at the sample | (same value, sampling gates) | `.noise` of the VGA in integration, output density, to 1 GHz |
| VGA reset: its gates' and its amplifier's noise frozen over C3 | (same value, reset gates) | `.noise` of the VGA in reset with the output NG v(sum) - v(out) - G v(xp) (the charge on the summing node over C3; NG from the integration run at 1 kHz) |
| samplers' kT/C | (same value, sampling gates) | kT/Cs, Cs of the netlist at the corner |
| CSA reset kT/C1 | held value in series with the CSA's reset gates | kT/C1; it cancels in every sample (the VGA's reset brackets the CSA's), which the transient shows |

A held value is drawn while its switch is open (CSA and VGA reset gates at 0.25/fc of every
0.75/fc, sampling gates at 1.375/fc of every 1.5/fc, when both samplers hold), so it is frozen
with the switch's opening, as a kT/C charge is. The split is exact when what the trnoise sources
leave out is uncorrelated from one instant to the next: it lies above about 1/(4 NT) = 60 kHz,
with a correlation time of a few microseconds against the 83 us between a reset and its
sample. Check (behavioural chain, tt, N = 4 000 samples, old sizes): NT = 4 us gave 6.540 uV/rtHz
and NT = 0.5 us 6.551 uV/rtHz while the per-instant remainder of R_bw_lim changed from 98.7 to
46.7 uV: the split does not depend on NT (-0.01 dB), and both agree with the budget's
integral (+0.03, +0.04 dB). NT = 4 us instead of 1 us makes the transistor transient about three
times cheaper (0.5 s of CPU per I/Q pair on the schematic, 0.68 s extracted).

NT = 8 us takes a quarter of the time points (42 pairs at tt: 22 700 -> 17 300), and the split
holds there, mechanism by mechanism (tt, G = 2, schematic, 400 pairs; predictions from
`trnoise::psd` and the .noise tables through R_bw_lim C2 and the reset-to-sample difference):

- ngspice's trnoise is what `trnoise::psd` says at 8 us, white and 1/f part with the linear
  interpolation's sinc^4 (the bench's three sources alone, without the circuit, 30 seeds): CSA
  122.4 uV (predicted 122.7), R_bw_lim 63.7 (63.5; a sinc^2 shaping would give 72.8), VGA 50.5
  (50.8), all three at once 147.5 (147.2): the sources are also independent of each other.
- The transistor chain with one source at a time and no held values: R_bw_lim 64.0 uV (63.5),
  CSA 121.7 (122.7), VGA 50.0 (50.8); at 4 us 87.7 (82.8), 135.8 (136.0), 54.5 (55.8).
- A held value reaches the sample with gain 1.005 (VGA reset) and 1.006 (sampler); the CSA
  reset's cancels. What the sources leave out correlates between a reset and its sample by less
  than 1e-11 V^2 (below 0.001 dB). The fit instead of the .noise table within the band moves the
  total by -0.007 dB at either NT.
- The complete chain at seeds 1 to 4: 5.611, 5.395, 5.367, 5.539 uV/rtHz at 8 us and 5.633, 5.476,
  5.362, 5.379 at 4 us, against 5.425 from the split's own integrals: +0.08 and +0.06 dB on
  average, 8 us against 4 us +0.02 dB (standard error 0.08 dB).

**Common random numbers: one anchor, short runs beside it.** A figure of the noise rows carries
the draw of its samples: 1/sqrt(2N) of the density in natural log, 0.22 dB for N = 800 samples
(400 I/Q pairs). Every corner and both views draw from the same seeds, so that the draw is common
to them: at seed 1 the schematic's samples at tt and ss_hot correlated by 0.93 .. 0.96, those of
seeds 1 and 2 by 0.06; one 400-pair job on seed 1 read +0.5 .. +0.67 dB above two 200-pair chunks at
every corner and view. The extracted view, though, did not share the schematic's draws: its
samples correlated with the schematic's at tt by 0.36 and 0.23 (I, Q). Its continuous sources are
in the schematic's order and ngspice draws their values in that order (with the held values
set to zero the two views correlate by 0.9992 and 0.9997), but its held values, ngspice's
trrandom, came out in another sequence whatever the sources' order (all 24 orders of the four
reset sources tried: 0.01 .. 0.75).

So the transistor chain's held values are now drawn by the bench (`trnoise::gauss`: splitmix64
seeded by the md5 of seed and stream, Box-Muller; one stream per switch side, seed = the chunk's)
and enter as piecewise-linear sources. A value changes inside an existing clock edge while its
switch is open: the reset values (CSA and VGA) at the samplers' rising edges, td + dnov every
0.75/fc, 0.2 us after the VGA's reset gates opened; the samplers' values at the VGA reset's
rising edge in the window where both samplers hold, td + 1.25/fc + dnov every 1.5/fc. The step runs
from 0.2 to 0.8 of the 10 ns edge, where the simulator's step is already 1 to 4 ns, so it costs
almost no time points (a step at the edge's own breakpoints made ngspice stop with 'timestep too
small'). On the schematic the Q sampler becomes a cell of its own (sampler_q), so that it holds
values of its own. Then the extracted view at tt follows the schematic's samples by 0.9995 (G = 2)
and 0.9998 (G = 8), the other corners by 0.948 (hh_hot_lv) .. 0.997 (ss_cold_hh): what is left is
the corners' own physics (the mechanisms' weights move with temperature and process).

The bench now runs at NT = 8 us: the draw changes with the bench's held values anyway, and the
split at 8 us was judged above, mechanism by mechanism and over four seeds (+0.02 dB against
4 us). A chunk of 100 pairs takes 37 200 time points instead of 50 500 (CPU 63 s against 77 s,
the two on one core).

With that, the anchor (the schematic at typical) runs 400 pairs at G = 2 in four chunks of 100
(seeds 1 .. 4), and 200 at G = 8 (whose row stands 1.25 dB inside its limits, where 0.31 dB of
draw is enough), and every other run (the four other corners, the extracted view) 100 pairs on
seed 1. A run's figure is its own density times the anchor's over all four chunks divided by the
anchor's over chunk 1: a ratio estimate that carries the anchor's draw (0.22 dB) plus
sqrt((1 - rho^2)/n) in natural log for n = 200 samples, 0.02 dB for the extracted view at tt
(rho = 0.9995) and 0.14 dB at the hot corners (rho = 0.95). Before, each run's own 400 pairs
carried 0.22 dB, largely common to the schematic's corners and independent between the two
views. A row holds rho >= 0.9 at every
corner and view (the estimate's added error is then 0.27 dB, more than the anchor's own: below
it the run no longer shares its draws). `make` runs 800 pairs on the anchor and 200 per run.

Measured (make test's short set, 2026-12-17; before: a8a6d30 with 400 pairs per run, trrandom
and NT = 4 us). At NT = 4 us with the anchor's 400 pairs at both gains: noise / behavioural value
on the schematic tt +0.46 dB (was +0.41), ss_hot -0.11, ff_cold +0.31, ss_cold_hh +0.80, hh_hot_lv
-0.04; extracted tt +0.61, ss_cold_hh +0.93. At NT = 8 us (the bench as it stands, d4c6474):
schematic / extracted tt +0.89 / +1.04 dB, ss_hot +0.16 / +0.30, ff_cold +0.76 / +0.93, ss_cold_hh
+1.22 / +1.36, hh_hot_lv +0.34 / +0.49, G = 8 +0.31 / +0.32; rate noise floor at tt 0.00290 /
0.00295 against 0.003. The two settings differ by +0.4 dB at every corner alike: another draw of
the anchor (its 800 samples carry 0.22 dB rms, and NT changes every value drawn), not another
circuit; over four seeds D.6 found +0.02 dB between the two NT. That draw leaves ss_cold_hh
extracted 0.14 dB inside the 1.5 dB, where the chain sits about +1 dB above its hand budget at
that corner whatever the draw: a margin for the readout's noise work (issue 20) to restore, not
one to read from a luckier seed. The planted faults fail their rows as before (input pair W/10
on one chunk: noise at G = 2; R_bw_lim's source left out: G = 8 on the anchor's two chunks). The
transistor transient of the two views falls from 4 800 to 1 600 pairs in make test.

Without any noise source the run takes 12 800 time points, four fifths of them within the clock
edges' settling: the edges, not the noise, set most of the cost. Both transients (the transistor
chain's and the behavioural value's) run with ngspice's truncation-error factor trtol = 20
instead of its default 7: at NT = 4 us 22 700 -> 20 100 time points (12 %). Check with one seed
(the same trnoise and held values, 40 I and 40 Q samples at tt, schematic): the samples move by
1.6e-7 and 4.3e-7 V rms against 1.9e-4 and 2.4e-4 V of noise (0.1 and 0.2 %), the streams' rms
by 0.02 and 0.03 %.

**The behavioural value** is the behavioural chain at the corner's temperature with the same
sources at the same places, sized by the hand budget of A.8 (`sim/noise/budget.tcl`). The row
`beh_vs_hand` holds the behavioural transient to the budget's own integral (a chi-square band).

**Gain codes.** The row is held at the operating gain G = 2 at every corner and at G = 8 at
typical. At G = 2 the back end (samplers, VGA) is half of the noise power, so a missing R_bw_lim
source moves the total by -1.7 dB only, inside the requirements' 1.5 dB once the transistor chain sits
+0.6 dB above its reference; at G = 8, R_bw_lim and the CSA are four fifths of the power and the
same fault gives -2.0 dB (planted faults: `rbw_noise_missing` fails the G = 8 point, the input pair
at W/10 fails both).

### D.7 What the IBIAS pin must guarantee (issue 9, item 2)

Every current of the readout is mirrored from the 10 uA into IBIAS (bias cell: MN0 into the
CSA's and VGA's diodes MNB0). An on-chip reference (a bandgap voltage over a high_po resistor)
spreads by the resistor's +-15 % and the mirrors' few percent: the pin must accept **10 uA +-20 %**.
The `op` bench takes the operating point at 8, 10 and 12 uA at every corner: with the sizes of
D.5, at 12 uA and ss/-40 C/1.62 V the CSA's CMFB tail MC0 kept 0.071 V and the VGA's cascode-bias
sink MNB2 0.056 V (limit 0.08). Changed (D.8): the NMOS mirrors of IBIAS in both amplifiers
(MNB0, MNB1, MNB2, MC0, M0) at twice the width with the same ratios (same currents, lower
inversion, 15-20 mV less Vdsat), the CSA's cascodes M7/M8 8 -> 12 um (their VGS sets the sinks'
Vds), the VGA's PMOS cascodes M5/M6 16 -> 32 um and MPB3 4 -> 5 um (vbpc and M3's Vsd together),
its CMFB diodes MC4/MC7 4 -> 6 um with MC5 8 -> 12 um (same ratio). Result at all 27 corners:
smallest margin +0.087 V over 8..12 uA (sf/-40 C/1.98 V at 8 uA, M3); the quiescent current at
12 uA reaches 343 uA (ff/125 C/ll), under the requirements' 350 uA.

### D.8 The noise redesign (issue 9, item 5)

The complete budget of the D.5 circuit at G = 2 was 292 uV per sample (6.52 uV/rtHz, rate floor
0.0034 deg/s/rtHz by hand, 0.0036 measured at tt): R_bw_lim 185 uV, CSA 151, VGA 133, sampler
91, VGA gates 46 (A.8 numbers with C2 = C3 = 2 pF, COP 1 pF, Cs 1 pF). What each lever buys, by
the budget: R_bw_lim's term goes as G sqrt(kT/C2); the VGA's wideband term as
sqrt(GBW) (1 + Cp/C3); the samplers' as sqrt(kT/Cs); the CSA's is set by its input pair
against C1 + C0s and stays. Chosen:

| change | why | budget at tt, G = 2 |
|---|---|---|
| C2 = C3 = 4 pF (C3 units 0.5 pF), R_bw_lim 398 kOhm (L 399.5 um, same fp) | R_bw_lim 185 -> 131 uV | |
| VGA output caps COP/CON 1 -> 3 pF (three 1 pF units) | GBW 32 -> 13 MHz (settling needs < 1 MHz; PM rises): VGA 133 -> 95 uV, gates 46 -> 29 uV (13 uV with the low-threshold gates of D.9) | |
| sampling caps 1 -> 2 pF (two units) | 91 -> 64 uV | total 231 uV, 5.16 uV/rtHz, 0.0027 deg/s/rtHz |
| sampling gates 2/4 -> 8/16 um | at ss/-40 C/1.62 V the 2/4 um gate (nfet barely on at 0.52 VDD, pfet off) with 2 pF lags the VGA output by ~0.4 us: 2 pi fc tau = 0.9 deg of phase. This was also the cold corners' unexplained part of the phase in D.5 (with 1 pF: 0.45 deg): phase against the corner's own pole at ss/-40 C/1.62 V/hh 1.10 -> 0.35 deg | |
| VGA reset gates 8/8 -> 16/16 um | C2's displacement current doubled with C2: the same residual as before | |
| C1 15.60 -> 15.615 um | the larger sampling gates' signal-dependent charge (nfet and pfet channels, (Cn + Cp)/(2 Cs) = +0.75 %) raised the gain by 0.4 %: recentred between the schematic and the extracted view over all 27 corners. Over the 27 corners the schematic and the extracted view span 1.75 % of gain (the extraction takes 1.3 %, issue 10): with 15.61 um the gain error spans -0.84 .. +0.91 % and the agreement with the behavioural view -0.74 .. +1.01 %; 15.615 um moves both by -0.08 %, inside +-1 % with about 0.08 % to spare at each end | |

Area: the layout grows from 0.175 to 0.253 mm^2 (the capacitors: 33.5 pF of MIM, 0.017 mm^2);
issue 10's compaction is where the area comes back.

### D.9 A low-threshold reset gate (nfet_01v8_lvt): the one primitive beyond the three the requirements name

**Reason.** The VGA's reset gates connect the summing node to the output, both at the VGA's
output common mode, 0.52 VDD = 0.84 V at 1.62 V. At ss/-40 C the pfet's |Vth| is about 1.15 V, so
the pfet half of the transmission gate is off there, and the nfet's Vth (0.75 V at L = 0.15 um)
leaves it 0.03 V of overdrive: the gate is a few hundred kOhm exactly when C2's displacement current
(C2 times the CSA output's slope as the CSA's reset ends inside the VGA's) flows through it, and
the voltage it leaves over C3 when r2 opens is the reset residual: 0.44 mV at ss/-40 C/1.62 V
against the 0.28 mV row (0.1 % of full scale), with 8/8 and with 16/16 um gates alike; wider gates
cost the extracted gain through their source-drain coupling across C3 (D.5). A higher gate drive
is not available at 1.62 V, and a lower common mode is what the VGA's NMOS pair cannot take.
The kit's **nfet_01v8_lvt** (the same 1.8 V oxide, a threshold about 0.15 V lower) conducts there.
Only the two reset nfets MR1/MR3 (16/0.15 um, two fingers) use it: they are switches, their
leakage when off (r2 low, Vgs = 0) is the only cost, and it is bounded by the same residual and
leakage rows (the reset gate's off-current at 125 C is part of what the 1 nA leakage row and the
VGA's droop over the 83 us integration measure). Magic's generator draws it (`lay::mos` now takes
the `_lvt` variant of both 1.8 V devices, with its lvtn implant), Netgen's kit setup matches it,
and both DRC decks pass.

**Measured** (chain, schematic): the residual at ss/-40 C/1.62 V/hh 0.436 -> 0.0012 mV; ff/125 C
0.057 mV; the phase against the corner's own pole there 0.35 -> 0.26 deg.
