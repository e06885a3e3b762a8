v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_noise_vga: .noise of the VGA alone, in integration (r2lvl = 0) or in reset (r2lvl = 1), gain code from gc1 gc0} 0 -700 0 0 0.4 0.4 {}
T {inputs held at the CSA output common mode; load: the tracking sampler capacitor; the copy of the VGA netlist} 0 -660 0 0 0.25 0.25 {}
T {used here has R_bw_lim noiseless (its noise is a source of its own) and a 1 Tohm noiseless DC path across C3} 0 -635 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -100 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/isource.sym} 250 -100 0 0 {name=Iref value="\{iref\}"}
C {devices/lab_pin.sym} 250 -130 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 -70 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/vsource.sym} 400 -100 0 0 {name=Vr2 value="\{vdd*r2lvl\}"}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l5 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 -100 0 0 {name=Vg1 value="\{vdd*gc1\}"}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 -100 0 0 {name=Vg0 value="\{vdd*gc0\}"}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l9 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 -450 0 0 {name=Vin value="\{vcmi\}"}
C {devices/lab_pin.sym} 100 -480 0 0 {name=l11 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 100 -420 0 0 {name=l12 sig_type=std_logic lab=0}
C {vga.sym} 450 -500 0 0 {name=xvga}
C {devices/lab_pin.sym} 430 -520 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 -340 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 370 -480 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 370 -460 0 0 {name=l16 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 370 -440 0 0 {name=l17 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 370 -420 0 0 {name=l18 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 370 -400 0 0 {name=l19 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 370 -380 0 0 {name=l20 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 530 -480 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 530 -460 0 1 {name=l22 sig_type=std_logic lab=outn}
C {devices/capa.sym} 700 -450 0 0 {name=Csp value="\{csamp\}" m=1}
C {devices/lab_pin.sym} 700 -480 0 0 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 -420 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/capa.sym} 800 -450 0 0 {name=Csn value="\{csamp\}" m=1}
C {devices/lab_pin.sym} 800 -480 0 0 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l26 sig_type=std_logic lab=0}
