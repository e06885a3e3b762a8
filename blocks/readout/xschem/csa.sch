v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=r1}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -200 -60 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -200 -20 0 0 {name=p8 lab=outn}
T {CSA: NMOS-input folded cascode, CMFB senses the INPUT common mode, reset r1: C1 shorted, outputs shorted} -200 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNB0 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MNB0} 240 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MNB1 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 0 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 580 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MNB1} 600 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MPB0 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 30 0 1 {name=l17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 900 0 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MPB0} 960 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPB3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l21 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MPB3} 1320 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MNB2 L=2 W=9.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l25 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MNB2} 1680 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPB4 L=2 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l29 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MPB4} 2040 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MNB3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l33 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 180 220 0 0 {name=l34 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 220 250 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MNB3} 240 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 220 0 0 {name=MPB5 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 250 0 1 {name=l37 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 540 220 0 0 {name=l38 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 190 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 220 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MPB5} 600 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 220 0 0 {name=MPB6 L=1 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 250 0 1 {name=l41 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 900 220 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 940 190 0 1 {name=l43 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 940 220 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MPB6} 960 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 220 0 0 {name=RREF L=81 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l45 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {RREF} 1320 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 220 0 0 {name=CREF W=20 L=20 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1640 190 0 0 {name=l48 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1640 250 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {CREF} 1680 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=M0 L=2 W=180 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l50 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l51 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {M0} 2040 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M1 L=0.5 W=800 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 1 {name=l54 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 180 440 0 0 {name=l55 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 470 0 1 {name=l56 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 440 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {M1} 240 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 440 0 0 {name=M2 L=0.5 W=800 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 410 0 1 {name=l58 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 540 440 0 0 {name=l59 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 580 470 0 1 {name=l60 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 440 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {M2} 600 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 440 0 0 {name=M3 L=2 W=92 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 470 0 1 {name=l62 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 900 440 0 0 {name=l63 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 940 410 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 440 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {M3} 960 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 440 0 0 {name=M4 L=2 W=92 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l66 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l67 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {M4} 1320 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 440 0 0 {name=M5 L=1 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 470 0 1 {name=l70 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l71 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1660 410 0 1 {name=l72 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1660 440 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {M5} 1680 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 440 0 0 {name=M6 L=1 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l74 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l75 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l76 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2020 440 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {M6} 2040 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=M7 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l78 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 660 0 0 {name=l79 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 220 690 0 1 {name=l80 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 220 660 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {M7} 240 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 660 0 0 {name=M8 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 630 0 1 {name=l82 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 660 0 0 {name=l83 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 580 690 0 1 {name=l84 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 580 660 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {M8} 600 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 660 0 0 {name=M11 L=6 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 630 0 1 {name=l86 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 900 660 0 0 {name=l87 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 940 690 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 660 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {M11} 960 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=M12 L=6 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l90 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l91 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {M12} 1320 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 660 0 0 {name=MC0 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 630 0 1 {name=l94 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l95 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1660 690 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 660 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {MC0} 1680 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=MC1 L=1 W=5.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l98 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l99 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l100 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {MC1} 2040 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MC2 L=1 W=5.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 1 {name=l102 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 180 880 0 0 {name=l103 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 910 0 1 {name=l104 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 220 880 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {MC2} 240 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 880 0 0 {name=MC3 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 850 0 1 {name=l106 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} 540 880 0 0 {name=l107 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 580 910 0 1 {name=l108 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 580 880 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {MC3} 600 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 880 0 0 {name=MC4 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 910 0 1 {name=l110 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 900 880 0 0 {name=l111 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 940 850 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 880 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {MC4} 960 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 880 0 0 {name=MC5 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l114 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l115 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {MC5} 1320 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 880 0 0 {name=MC7 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 910 0 1 {name=l118 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l119 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} 1660 850 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 880 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {MC7} 1680 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 880 0 0 {name=MC6 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l122 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l123 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 2020 910 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {MC6} 2040 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1100 0 0 {name=C1P W=15.60 L=15.60 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l126 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l127 sig_type=std_logic lab=outp}
T {C1P} 240 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1100 0 0 {name=C1N W=15.60 L=15.60 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 560 1070 0 0 {name=l128 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 560 1130 0 0 {name=l129 sig_type=std_logic lab=outn}
T {C1N} 600 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1100 0 0 {name=COP W=25 L=25 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l130 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {COP} 960 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1100 0 0 {name=CON W=25 L=25 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l132 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {CON} 1320 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1100 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1130 0 1 {name=l134 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l135 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1660 1070 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 1100 0 1 {name=l137 sig_type=std_logic lab=VDD}
T {MI1} 1680 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l138 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l139 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {MI2} 2040 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=MS1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l142 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l143 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l144 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {MS1} 240 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1320 0 0 {name=MS2 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1350 0 1 {name=l146 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l147 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 580 1290 0 1 {name=l148 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 1320 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {MS2} 600 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1320 0 0 {name=MS3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1290 0 1 {name=l150 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 1320 0 0 {name=l151 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 940 1350 0 1 {name=l152 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 1320 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {MS3} 960 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1320 0 0 {name=MS4 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1350 0 1 {name=l154 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1260 1320 0 0 {name=l155 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 1300 1290 0 1 {name=l156 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 1320 0 1 {name=l157 sig_type=std_logic lab=VDD}
T {MS4} 1320 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1320 0 0 {name=MS5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1290 0 1 {name=l158 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 1320 0 0 {name=l159 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1660 1350 0 1 {name=l160 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1660 1320 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {MS5} 1680 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1320 0 0 {name=MS6 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1350 0 1 {name=l162 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l163 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 2020 1290 0 1 {name=l164 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2020 1320 0 1 {name=l165 sig_type=std_logic lab=VDD}
T {MS6} 2040 1260 0 0 0.25 0.25 {}
