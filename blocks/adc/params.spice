* params.spice -- the ADC's design constants (design note, header table and part A).
* .included by every deck of the block; read by every bench driver.
.param vdd   = 1.8       $ the requirements' supply 1.8 V (corner value replaces it)
.param iref  = 10u       $ bias current into IBIAS, as the readout's (its design note D.7)
.param vref  = 0.4       $ ramp reference at the VREF pin: a quarter of the differential
+                        $ range (A.3); from the chip's reference, outside the block
.param fclk  = 5e6       $ counter clock: 1024 counts + 16 pre-run + 10 us track in 218 us of
+                        $ the 250 us period (A.4)
.param fs    = 4e3       $ conversion rate: the readout's sample rate 2 fc/3 (the requirements' 4 kS/s)
.param ttrk  = 10u       $ track: the last 10 us of the readout's sampling phase (A.1)
.param npre  = 16        $ pre-run: ramp clocks before the counter starts (A.4)
.param nbits = 10        $ the requirements' 10 bits
.param vfs   = 1.6       $ differential input span, +-0.8 V (A.1)
.param csmp  = 1p        $ sampling capacitor per side (A.2), two 0.5 pF MIM units
.param cpar  = 50f       $ the comparator's input node: gates, switch junctions (A.2, estimate)
.param vcc   = 0.45      $ the comparator's input common mode (A.2)
.param cr    = 10p       $ ramp capacitor per side (A.3)
.param cu    = 1.25p     $ the switched-capacitor unit that sets the ramp current (A.3)
.param fu    = {fclk/64} $ its switching rate (A.3)
.param vrc   = {vdd/2}   $ the ramps' common mode (A.3)
.param bow   = 0         $ ramp: fractional fall of the slope from start to end (A.3; 0 = ideal)
.param rmis  = 0         $ ramp: fractional excess of the N side's current over the P side's
.param crk   = 1         $ ramp capacitor as drawn over its design value (the gain fault: 1.05)
.param vos   = 0         $ comparator: input offset (V); by hand sigma 2.5 mV (A.5)
.param kcm1  = 0         $ comparator: offset per volt of its input common mode (V/V)
.param kcm2  = 0         $ comparator: offset per volt^2 of its input common mode (V/V^2)
.param tdc   = 0.7u      $ comparator: delay (A.5)
.param vnc   = 150u      $ comparator: input-referred noise at its decision, rms (A.5)
.param ncmp  = 0         $ comparator noise on (1) or off (0)
