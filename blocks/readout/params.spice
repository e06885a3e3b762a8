* params.spice -- design and bench parameters of the readout (global .params),
* the one place they are written: every deck .includes this file and the
* bench drivers read it (tcl/params.tcl).  A bench job may override any of
* them after this file (tcl/bench.tcl).
*
* --- supply, bias, clocks -------------------------------------------------
.param vdd   = 1.8       $ the requirements' supply 1.8 V (corner value replaces it)
.param iref  = 10u       $ readout reference current into IBIAS (design note)
.param fc    = 6k        $ carrier (drive) frequency: the requirements' 6 kHz
.param td    = {0.1/fc}  $ phase origin of the clocks and the sensor; puts every
+                        $ multiple of 1.5/fc inside the hold time of both samplers
.param dnov  = 200n      $ non-overlap between clock phases
.param tedge = 10n       $ clock edge time (on-chip logic edge)
.param gc1   = 0         $ VGA gain code bit 1 (0/1)
.param gc0   = 0         $ VGA gain code bit 0
*
* --- bench sensor (ideal model, xschem/tb/sensor.sch) -----------------------
.param vdet  = 9.1       $ dc detection voltage, paper Table III
.param vddnom = 1.8      $ nominal supply (the requirements' 1.8 V); vdd is the run's
.param kcmi  = 0.5       $ CSA input common mode / VDD: the divider RDT = RDB in the CSA
+                        $ (two equal xhigh_po resistors, ratio free of the R corner)
.param vcmi  = {kcmi*vdd}  $ held by the CSA's CMFB (design note D.5)
.param vmid  = {kcmi*vddnom+vdet}  $ proof-mass bias, fixed: Vdet = 9.1 V at 1.8 V
.param c0s   = 2p        $ static sense capacitance per side: not in the paper;
+                        $ typical parallel-plate electrode (stated assumption)
.param csfs  = 3.9f      $ full-scale rate signal: 300 deg/s x 13 aF/(deg/s) (paper Table II)
.param csi   = 0         $ angular-rate signal capacitance (3.9 fF = 300 deg/s)
.param csq   = 0         $ quadrature signal capacitance
.param ileak = 0         $ common-mode input leakage per input
.param ileak_tol = 1n    $ the leakage the readout must tolerate (the requirements' 1 nA):
+                        $ the chain bench applies +ileak_tol and -ileak_tol
.param vcmrip = 0        $ CMRR runs: ripple of the proof-mass bias at fc (V amplitude)
.param vrip  = 0         $ PSRR runs: supply ripple at fc in series with VDD (V amplitude)
.param vstart = 1        $ supply at t = 0 as a fraction of vdd (0 in the start-up run)
.param tramp = 10u       $ supply ramp of the start-up run: a regulator's soft start is
+                        $ 10 us to 1 ms; 10 us is the fast (harder) end
*
* --- chain design values (hand analysis, docs/design_note_behavioural.md) ---
.param c1    = 0.5p      $ CSA feedback capacitor
.param c2    = 4p        $ VGA input capacitor (issue 9: 2 -> 4 pF, R_bw_lim's noise ~ 1/C2)
.param c3    = 4p        $ VGA feedback capacitor at gain 1 (c3/G for G = 2, 4, 8)
.param fp    = 100k      $ noise-bandwidth pole of R_bw_lim and C2
.param rbw   = {1/(6.283185307*fp*c2)}
.param csamp = 2p        $ sampling capacitor per side (issue 9: 1 -> 2 pF, kT/C)
.param kcmo  = 0.52      $ VGA output common mode / VDD: its divider RDT:RDB = 0.48:0.52
.param vcmo  = {kcmo*vdd}  $ held by the VGA's CMFB (design note D.5)
*
* --- behavioural op-amps -----------------------------------------------------
.param a0_csa  = 1e4     $ dc gain (80 dB)
.param gbw_csa = 20meg   $ gain-bandwidth
.param acm_csa = 1e3     $ gain of the input-CM servo
.param a0_vga  = 1e4
.param gbw_vga = 20meg
