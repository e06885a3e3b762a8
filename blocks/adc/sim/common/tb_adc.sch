v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_adc: the ADC converting held differential levels, one per period 1/fs (benches static, density, fft, ctime)} -40 -140 0 0 0.3 0.3 {}
T {VDD ideal at the corner; VREF 0.4 V (the chip reference, outside the block); IBIAS 10 uA as the readout takes it; soc high for ttrk at the end of every period 1/fs, as the readout's sampling phase ends} -40 -110 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 100 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} 220 100 0 0 {name=Vref value="\{vref\}"}
C {devices/lab_pin.sym} 220 70 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 220 130 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 340 100 0 0 {name=Vsoc value="pulse(0 \{vdd\} \{1/fs-ttrk\} 1n 1n \{ttrk-1n\} \{1/fs\})"}
C {devices/lab_pin.sym} 340 70 0 0 {name=l5 sig_type=std_logic lab=soc}
C {devices/lab_pin.sym} 340 130 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/isource.sym} 460 100 0 0 {name=Iref value="\{iref\}"}
C {devices/lab_pin.sym} 460 70 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 130 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {devices/bsource.sym} 600 100 0 0 {name=Binp VAR=V FUNC="vcm+v(vd)/2" m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 600 130 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/bsource.sym} 720 100 0 0 {name=Binn VAR=V FUNC="vcm-v(vd)/2" m=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 130 0 0 {name=l12 sig_type=std_logic lab=0}
T {the held differential input v(vd) around vcm: the job gives vd (a source held per period) and vcm. An ideal source: the ADC samples while the readout VGA drives it, whose output impedance settles the sampling kick in a few hundred ns of the 10 us track (design note A.1)} 560 160 0 0 0.25 0.25 {}
C {clock.sym} 900 60 0 0 {name=xclk}
C {devices/lab_pin.sym} 980 80 0 1 {name=l13 sig_type=std_logic lab=clk}
C {devices/code_shown.sym} 1100 60 0 0 {name=s1 only_toplevel=false value="* time points for the simulator where the code is decided: while the
* comparator is within 15 LSB of its decision (24 mV at its input), an edge
* at every instant t at which a decision reaches the register exactly at a
* falling clock edge (t = t_f - tdc - 1 ns; the clock rises at (k + 1/2)/fclk and
* falls at k/fclk), so that the comparator is looked at
* there; the DUT is not touched (bench element, design note B.1)
Bnear near 0 V = (time > 1u && abs(v(xdut.cp,xdut.cn)) < 24m) ? 1.8 : 0
Anear [near] [neard] aid_in
Aclkd clk clkd aid_dly
Apr [neard clkd] prd aid_and
Aprb [prd] [aid] aid_out
Raid aid 0 1k
.param aid_d = \{(1/fclk)*((-tdc*fclk - 0.005) - floor(-tdc*fclk - 0.005))\}
.model aid_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model aid_dly d_buffer(rise_delay=\{aid_d\} fall_delay=\{aid_d\})
.model aid_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model aid_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)"}
C {adc.sym} 300 -400 0 0 {name=xdut}
C {devices/lab_pin.sym} 260 -420 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -160 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l17 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l18 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l19 sig_type=std_logic lab=soc}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l20 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 380 -380 0 1 {name=l22 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 380 -360 0 1 {name=l23 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 380 -340 0 1 {name=l24 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l25 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l26 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 380 -280 0 1 {name=l27 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 380 -260 0 1 {name=l28 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l29 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 380 -220 0 1 {name=l30 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l31 sig_type=std_logic lab=d9}
