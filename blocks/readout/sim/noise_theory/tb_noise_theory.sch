v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_noise_theory: folded output noise of the VGA + sampler against the paper's eqs. (7) and (8)} 0 -700 0 0 0.4 0.4 {}
T {white noise of one-sided density vndens (trnoise NA = vndens/sqrt(2 NT)) drives the VGA input differentially; no CSA} 0 -660 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -100 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l2 sig_type=std_logic lab=0}
T {VDD: ideal supply at the corner's vdd} 40 -30 0 0 0.2 0.2 {}
C {devices/isource.sym} 250 -100 0 0 {name=Iref value="\{iref\}"}
C {devices/lab_pin.sym} 250 -130 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 -70 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
T {IBIAS: bench reference current iref (10 uA)} 200 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 400 -100 0 0 {name=Vg1 value="\{vdd*gc1\}"}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l5 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 -100 0 0 {name=Vg0 value="\{vdd*gc0\}"}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l8 sig_type=std_logic lab=0}
T {gain code (gc1,gc0)} 380 -30 0 0 0.2 0.2 {}
C {clocks.sym} 700 -160 0 0 {name=xclk}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 780 -140 0 1 {name=l10 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l11 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l12 sig_type=std_logic lab=si}
C {devices/lab_pin.sym} 780 -80 0 1 {name=l13 sig_type=std_logic lab=sq}
C {devices/vsource.sym} 100 -450 0 0 {name=Vn value="0 trnoise(\{vn_na\} \{vn_nt\} 0 0)"}
C {devices/lab_pin.sym} 100 -480 0 0 {name=l14 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 100 -420 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/bsource.sym} 250 -450 0 0 {name=Bip VAR=V FUNC="vcmo+0.5*v(nz)"}
C {devices/lab_pin.sym} 250 -480 0 0 {name=l16 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 250 -420 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/bsource.sym} 350 -450 0 0 {name=Bin VAR=V FUNC="vcmo-0.5*v(nz)"}
C {devices/lab_pin.sym} 350 -480 0 0 {name=l18 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 350 -420 0 0 {name=l19 sig_type=std_logic lab=0}
C {vga.sym} 600 -500 0 0 {name=xvga}
C {devices/lab_pin.sym} 580 -520 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 520 -460 0 0 {name=l23 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 520 -440 0 0 {name=l24 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l25 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l26 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l27 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 680 -480 0 1 {name=l28 sig_type=std_logic lab=vgap}
C {devices/lab_pin.sym} 680 -460 0 1 {name=l29 sig_type=std_logic lab=vgan}
C {sampler.sym} 900 -550 0 0 {name=xsi}
C {devices/lab_pin.sym} 880 -570 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l32 sig_type=std_logic lab=si}
C {devices/lab_pin.sym} 820 -510 0 0 {name=l33 sig_type=std_logic lab=vgap}
C {devices/lab_pin.sym} 820 -490 0 0 {name=l34 sig_type=std_logic lab=vgan}
C {devices/lab_pin.sym} 980 -530 0 1 {name=l35 sig_type=std_logic lab=oip}
C {devices/lab_pin.sym} 980 -510 0 1 {name=l36 sig_type=std_logic lab=oin}
C {sampler.sym} 900 -350 0 0 {name=xsq}
C {devices/lab_pin.sym} 880 -370 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l38 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l39 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 820 -310 0 0 {name=l40 sig_type=std_logic lab=vgap}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l41 sig_type=std_logic lab=vgan}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l42 sig_type=std_logic lab=oqp}
C {devices/lab_pin.sym} 980 -310 0 1 {name=l43 sig_type=std_logic lab=oqn}
