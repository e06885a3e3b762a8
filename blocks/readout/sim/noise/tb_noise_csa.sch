v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_noise_csa: .noise of the CSA in its integration configuration (r1 low)} 0 -700 0 0 0.4 0.4 {}
T {bench sensor 2 pF per side from vmid; load: the VGA input, R_bw_lim (noiseless here) + C2 to a virtual ground at vcmo;} 0 -660 0 0 0.25 0.25 {}
T {1 Tohm noiseless resistors across C1 give the .op a DC path (pole at 0.3 Hz, below the band that eq. (7) passes)} 0 -635 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -100 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/isource.sym} 250 -100 0 0 {name=Iref value="\{iref\}"}
C {devices/lab_pin.sym} 250 -130 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 -70 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/vsource.sym} 400 -100 0 0 {name=Vr1 value=0}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l5 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 -450 0 0 {name=Vmid value="\{vmid\}"}
C {devices/lab_pin.sym} 100 -480 0 0 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 100 -420 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/capa.sym} 200 -500 0 0 {name=C0p value="\{c0s\}" m=1}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/capa.sym} 200 -380 0 0 {name=C0n value="\{c0s\}" m=1}
C {devices/lab_pin.sym} 200 -410 0 0 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l12 sig_type=std_logic lab=inn}
C {csa.sym} 450 -500 0 0 {name=xcsa}
C {devices/lab_pin.sym} 430 -520 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 -380 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 370 -480 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 370 -460 0 0 {name=l16 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 370 -440 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 370 -420 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 530 -480 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 530 -460 0 1 {name=l20 sig_type=std_logic lab=outn}
C {devices/res.sym} 700 -550 0 0 {name=Rfp value="1e12 noisy=0" m=1}
C {devices/lab_pin.sym} 700 -580 0 0 {name=l21 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 700 -520 0 0 {name=l22 sig_type=std_logic lab=outp}
C {devices/res.sym} 780 -550 0 0 {name=Rfn value="1e12 noisy=0" m=1}
C {devices/lab_pin.sym} 780 -580 0 0 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 780 -520 0 0 {name=l24 sig_type=std_logic lab=outn}
C {devices/res.sym} 700 -400 0 0 {name=Rlp value="\{rbw\} noisy=0" m=1}
C {devices/lab_pin.sym} 700 -430 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l26 sig_type=std_logic lab=xp}
C {devices/capa.sym} 700 -300 0 0 {name=Clp value="\{c2\}" m=1}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l27 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l28 sig_type=std_logic lab=vg}
C {devices/res.sym} 800 -400 0 0 {name=Rln value="\{rbw\} noisy=0" m=1}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l30 sig_type=std_logic lab=xn}
C {devices/capa.sym} 800 -300 0 0 {name=Cln value="\{c2\}" m=1}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l31 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l32 sig_type=std_logic lab=vg}
C {devices/vsource.sym} 900 -300 0 0 {name=Vvg value="\{vcmo\}"}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l33 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l34 sig_type=std_logic lab=0}
