# Specification table of the ADC's behavioural view: the requirements'
# resolution and rate, then the figures that the design note (part A) sets
# for the transistor view, held here with the behavioural view's parameters
# at their hand-analysis values (params.spice).  Rows: see tcl/checker.tcl.
block adc_beh {Single-slope ADC, behavioural view}

# ---- the requirements' rows ----------------------------------------------------------
row {
  parameter "resolution (codes of the static transfer)" bench static figure resolution
  required "10 bit" unit bit corners tt min 10 max 10
  cond "transition levels from one conversion (the counter's edges, corrected for the comparator's offset and delay)"
  reason "the requirements' 10 bits: 1023 transitions, 1024 codes"
}
row {
  parameter "conversion rate" bench ctime figure rate
  required "4 kS/s" unit S/s corners tt min 4000 max none
  cond "one conversion per period 1/fs = 250 us, the longest conversion (input above the range) ending inside it"
  reason "the requirements' 4 kS/s: the readout's I and Q samples each at 2 fc/3 = 4 kHz (design note A.1)"
}
# ---- static transfer (bench static) ---------------------------------------------------------
row {
  parameter "DNL, largest" bench static figure dnl_max
  required none unit LSB corners tt min none max 0.25
  cond "end-point LSB, transitions 1 .. 1023"
  reason "the design's goal for the transistor view (design note A.3, A.5): a continuous ramp and a clocked counter give equal codes; the behavioural view expects 0"
}
row {
  parameter "DNL, smallest" bench static figure dnl_min
  required none unit LSB corners tt min -0.25 max none
  cond "as above"
  reason "as above"
}
row {
  parameter "INL, end-point" bench static figure inl_ep
  required none unit LSB corners tt min none max 0.5
  cond "largest deviation from the line through the first and last transition"
  reason "the design's goal: the ramp's bow (128 b LSB, b < 0.2 % by hand) and the comparator's common-mode offset (0.03 LSB) well inside (A.3, A.5)"
}
row {
  parameter "INL, best fit" bench static figure inl_bf
  required none unit LSB corners tt min none max 0.5
  cond "largest deviation from the least-squares line"
  reason "as above"
}
row {
  parameter "missing codes" bench static figure missing
  required none unit 1 corners tt min none max 0
  cond "codes of width <= 0"
  reason "a single-slope converter is monotonic by construction; none may be missing"
}
row {
  parameter "input range: first transition (code 0 to 1)" bench static figure range_lo
  required none unit V corners tt min none max -0.7125
  cond "the transition levels of bench static"
  reason "the codes must cover the notch filter's full scale, 0.7125 V differential (0.57 V of the readout at G = 2 times its gain 1.25, design note A.1), with the range's margin (+-0.8 V)"
}
row {
  parameter "input range: last transition (code 1022 to 1023)" bench static figure range_hi
  required none unit V corners tt min 0.7125 max none
  cond "as above"
  reason "as above"
}
row {
  parameter "offset (first transition against -0.8 V + 1 LSB)" bench static figure offset
  required none unit LSB corners tt min -10 max 10
  cond "comparator delay 0.7 us, offset 0"
  reason "1 % of the range: the comparator's delay (3.5 LSB by hand, A.5), its offset (3 sigma 4.8 LSB) and the pre-run's alignment to the clock (about 1 LSB) stay inside; a gyro's zero-rate output is trimmed in the system"
}
row {
  parameter "gain error" bench static figure gain_err
  required none unit % corners tt min -1 max 1
  cond "end-point: the ideal span of transitions over the measured"
  reason "the readout's own gain limit (+-1 %); the slope is a capacitor ratio times VREF times the clock (A.3), and the parasitic share C_pe / C_r cancels between slope and kick"
}
row {
  parameter "direct conversions off the code the transition levels predict" bench static figure direct_off
  required none unit 1 corners tt min none max 0
  cond "8 levels (64 in make) spread over the range, each at least 0.1 LSB from a transition"
  reason "proves the derivation of the transition levels: every level must land on its predicted code"
}
# ---- the parameters that must show (bench static, design note A.9) --------------------
row {
  parameter "ramp bow 0.5 %: INL at mid-scale / hand prediction" bench static figure bow_inl_ratio
  required none unit 1 corners tt min 0.95 max 1.05
  cond "slope falling by 0.5 % from start to end; prediction b/8 x (N - 2) x N / (N + npre) = 0.629 LSB"
  reason "the bow is INL (A.3); the hand formula is exact for a linear fall of the slope, the band allows the ramp's clamp and the kick"
}
row {
  parameter "comparator offset with its common mode: INL at mid-scale / hand prediction" bench static figure cm_inl_ratio
  required none unit 1 corners tt min 0.95 max 1.05
  cond "offset 2 V^-1 x (common mode - vcc)^2, the ramps' currents 10 % apart (the common mode moves over the conversion)"
  reason "an offset that moves with the common mode is INL where the common mode moves (A.5); prediction -k2 (c1 - c0)^2 / 4 / k from the run's own common mode"
}
row {
  parameter "comparator delay doubled: offset change / hand prediction" bench static figure delay_offset_ratio
  required none unit 1 corners tt min 0.95 max 1.05
  cond "delay 0.7 -> 1.4 us; prediction -0.7 us x fclk = -3.5 LSB"
  reason "a delay is an offset (A.5)"
}
row {
  parameter "ramp capacitor 5 % large: gain error change / hand prediction" bench static figure cr_gain_ratio
  required none unit 1 corners tt min 0.95 max 1.05
  cond "C_r x 1.05; prediction +5 % codes per volt"
  reason "a mis-sized ramp capacitor is gain error (A.3); the planted fault of step 2 moves it past the gain row"
}
# ---- code density (bench density) -----------------------------------------------------------
row {
  parameter "code density: widths against the transition levels (DNL)" bench density figure hist_dnl_dev
  required none unit LSB corners tt min none max {$hist_band}
  cond "16 levels per code of a slow ramp, a window of 32 codes at mid-scale (every code in make)"
  reason "two derivations of one transfer: a code's count is its width over the level spacing within one count, so they agree within delta / LSB, plus the 1 ns at each end of a code by which the bench looks at the comparator before the instant its decision must reach the register (0.01 LSB)"
}
row {
  parameter "code density: transitions against the transition levels (INL)" bench density figure hist_inl_dev
  required none unit LSB corners tt min none max {$hist_band}
  cond "as above"
  reason "as above: the transition from the counts below it lies within half a spacing of the true one"
}
# ---- dynamic (bench fft) ------------------------------------------------------------------
row {
  parameter "ENOB, comparator noise on" bench fft figure enob_on
  required none unit bit corners tt min 9.5 max none
  cond "coherent sine at -0.22 dBFS, 256 samples (4096 in make), 4 kS/s, referred to full scale"
  reason "the design's goal (A.6): quantisation 451 uV rms leaves room for 451 uV of other noise; the comparator's 150 uV costs 0.08 bit"
}
row {
  parameter "ENOB, comparator noise off" bench fft figure enob_off
  required none unit bit corners tt min 9.5 max none
  cond "as above, noise off"
  reason "as above"
}
row {
  parameter "ENOB by FFT - ENOB from the transition levels, noise off" bench fft figure enob_dev_off
  required none unit bit corners tt min -0.02 max 0.02
  cond "the same samples through the transition levels of bench static, in Tcl"
  reason "a second method for the dynamic figure: the conversions are the static transfer, so the two agree to the rounding of a few codes"
}
row {
  parameter "ENOB by FFT - ENOB predicted with the comparator's noise" bench fft figure enob_dev_on
  required none unit bit corners tt min -0.1 max 0.1
  cond "prediction: the transition levels' quantisation plus vnc / k referred to the input"
  reason "the noise power's own spread over 256 samples (9 % of 10 % of the total) and the transition levels' rounding"
}
# ---- conversion time (bench ctime) -----------------------------------------------------------
row {
  parameter "conversion time, sampling included, longest" bench ctime figure ctime_max
  required none unit us corners tt min none max 250
  cond "from the start of track to the register's update, input above the range"
  reason "one conversion per 250 us period (A.4: 218 us by hand)"
}
row {
  parameter "conversion time against the clock count by hand" bench ctime figure ctime_dev
  required none unit us corners tt min -0.3 max 0.3
  cond "hand: track + half a clock + (npre + 1023) clocks + half a clock"
  reason "a second method: within the pre-run's alignment to the clock (+-0.1 us) and the decision's delays"
}
