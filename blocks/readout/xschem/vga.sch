v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=r2}
C {devices/ipin.sym} -200 -140 0 0 {name=p5 lab=g1}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=g0}
C {devices/ipin.sym} -200 -60 0 0 {name=p7 lab=inp}
C {devices/ipin.sym} -200 -20 0 0 {name=p8 lab=inn}
C {devices/opin.sym} -200 20 0 0 {name=p9 lab=outp}
C {devices/opin.sym} -200 60 0 0 {name=p10 lab=outn}
T {VGA: R_bw_lim + C2 input, NMOS-input folded cascode, output CM sensed by RC network, C3 = 2p/G (g1g0: 00 G=1 ... 11 G=8), reset r2} -200 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNB0 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {MNB0} 240 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MNB1 L=2 W=9.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l15 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 0 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 580 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {MNB1} 600 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MPB0 L=2 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 30 0 1 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 900 0 0 0 {name=l20 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {MPB0} 960 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPB3 L=4 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l23 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l24 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {MPB3} 1320 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MNB2 L=2 W=9.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l27 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {MNB2} 1680 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPB4 L=2 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l31 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l32 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {MPB4} 2040 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MNB3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l35 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 180 220 0 0 {name=l36 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 220 250 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 220 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {MNB3} 240 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 220 0 0 {name=MPB5 L=2 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 250 0 1 {name=l39 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 540 220 0 0 {name=l40 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 190 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 220 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {MPB5} 600 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 220 0 0 {name=MPB6 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 250 0 1 {name=l43 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 900 220 0 0 {name=l44 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 940 190 0 1 {name=l45 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 940 220 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {MPB6} 960 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 220 0 0 {name=RREF L=178 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l47 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {RREF} 1320 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 220 0 0 {name=CREF W=20 L=20 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1640 190 0 0 {name=l50 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1640 250 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {CREF} 1680 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 220 0 0 {name=RBWP L=799 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 190 0 0 {name=l52 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2000 250 0 0 {name=l53 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {RBWP} 2040 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 440 0 0 {name=RBWN L=799 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 410 0 0 {name=l55 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 200 470 0 0 {name=l56 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 180 440 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {RBWN} 240 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 440 0 0 {name=C2P W=15.66 L=15.66 MF=4 m=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 560 410 0 0 {name=l58 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 560 470 0 0 {name=l59 sig_type=std_logic lab=xp}
T {C2P} 600 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 440 0 0 {name=C2N W=15.66 L=15.66 MF=4 m=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 920 410 0 0 {name=l60 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 920 470 0 0 {name=l61 sig_type=std_logic lab=xn}
T {C2N} 960 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=M0 L=2 W=72 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l62 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l63 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {M0} 1320 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 440 0 0 {name=M1 L=0.5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 410 0 1 {name=l66 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l67 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1660 470 0 1 {name=l68 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1660 440 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {M1} 1680 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 440 0 0 {name=M2 L=0.5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l70 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l71 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l72 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 440 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {M2} 2040 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 660 0 0 {name=M3 L=2 W=40 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l74 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 180 660 0 0 {name=l75 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 630 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 660 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {M3} 240 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 660 0 0 {name=M4 L=2 W=40 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 690 0 1 {name=l78 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 540 660 0 0 {name=l79 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 630 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 660 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {M4} 600 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 660 0 0 {name=M5 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 690 0 1 {name=l82 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 660 0 0 {name=l83 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 940 630 0 1 {name=l84 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 940 660 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {M5} 960 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 660 0 0 {name=M6 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l86 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l87 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l88 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {M6} 1320 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 660 0 0 {name=M7 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 630 0 1 {name=l90 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l91 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1660 690 0 1 {name=l92 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1660 660 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {M7} 1680 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=M8 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l94 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l95 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l96 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {M8} 2040 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=M11 L=6 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 1 {name=l98 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 180 880 0 0 {name=l99 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 220 910 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 880 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {M11} 240 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 880 0 0 {name=M12 L=6 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 850 0 1 {name=l102 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 540 880 0 0 {name=l103 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 580 910 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 880 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {M12} 600 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 880 0 0 {name=COP W=22.21 L=22.21 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 920 850 0 0 {name=l106 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 910 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {COP} 960 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 880 0 0 {name=CON W=22.21 L=22.21 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l108 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {CON} 1320 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 880 0 0 {name=RCMP L=298 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 850 0 0 {name=l110 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1640 910 0 0 {name=l111 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {RCMP} 1680 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 880 0 0 {name=RCMN L=298 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 850 0 0 {name=l113 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2000 910 0 0 {name=l114 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {RCMN} 2040 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1100 0 0 {name=CCMP W=7 L=7 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l116 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l117 sig_type=std_logic lab=cmo}
T {CCMP} 240 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1100 0 0 {name=CCMN W=7 L=7 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 560 1070 0 0 {name=l118 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 560 1130 0 0 {name=l119 sig_type=std_logic lab=cmo}
T {CCMN} 600 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1100 0 0 {name=MC0 L=2 W=9.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l120 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 900 1100 0 0 {name=l121 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 940 1130 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 1100 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {MC0} 960 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=MC1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l124 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l125 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l126 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {MC1} 1320 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1100 0 0 {name=MC3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1070 0 1 {name=l128 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l129 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1660 1130 0 1 {name=l130 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1660 1100 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {MC3} 1680 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=MC4 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l132 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l133 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {MC4} 2040 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=MC5 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l136 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l137 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l139 sig_type=std_logic lab=VDD}
T {MC5} 240 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1320 0 0 {name=MC7 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1350 0 1 {name=l140 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l141 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} 580 1290 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1320 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {MC7} 600 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1320 0 0 {name=MC6 L=6 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1290 0 1 {name=l144 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 900 1320 0 0 {name=l145 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 940 1350 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 1320 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {MC6} 960 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1320 0 0 {name=C3AP W=11.03 L=11.03 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1280 1290 0 0 {name=l148 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1280 1350 0 0 {name=l149 sig_type=std_logic lab=outp}
T {C3AP} 1320 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1320 0 0 {name=C3AN W=11.03 L=11.03 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1640 1290 0 0 {name=l150 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1640 1350 0 0 {name=l151 sig_type=std_logic lab=outn}
T {C3AN} 1680 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1320 0 0 {name=C3BP W=11.03 L=11.03 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 2000 1290 0 0 {name=l152 sig_type=std_logic lab=tbp}
C {devices/lab_pin.sym} 2000 1350 0 0 {name=l153 sig_type=std_logic lab=outp}
T {C3BP} 2040 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1540 0 0 {name=C3BN W=11.03 L=11.03 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 200 1510 0 0 {name=l154 sig_type=std_logic lab=tbn}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l155 sig_type=std_logic lab=outn}
T {C3BN} 240 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1540 0 0 {name=C3CP W=11.03 L=11.03 MF=2 m=2 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 560 1510 0 0 {name=l156 sig_type=std_logic lab=tcp}
C {devices/lab_pin.sym} 560 1570 0 0 {name=l157 sig_type=std_logic lab=outp}
T {C3CP} 600 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1540 0 0 {name=C3CN W=11.03 L=11.03 MF=2 m=2 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 920 1510 0 0 {name=l158 sig_type=std_logic lab=tcn}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l159 sig_type=std_logic lab=outn}
T {C3CN} 960 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1540 0 0 {name=C3DP W=11.03 L=11.03 MF=4 m=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1280 1510 0 0 {name=l160 sig_type=std_logic lab=tdp}
C {devices/lab_pin.sym} 1280 1570 0 0 {name=l161 sig_type=std_logic lab=outp}
T {C3DP} 1320 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1540 0 0 {name=C3DN W=11.03 L=11.03 MF=4 m=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1640 1510 0 0 {name=l162 sig_type=std_logic lab=tdn}
C {devices/lab_pin.sym} 1640 1570 0 0 {name=l163 sig_type=std_logic lab=outn}
T {C3DN} 1680 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1540 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l164 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1980 1540 0 0 {name=l165 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2020 1510 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1540 0 1 {name=l167 sig_type=std_logic lab=VDD}
T {MD1} 2040 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1790 0 1 {name=l168 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l169 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1760 0 1 {name=l171 sig_type=std_logic lab=VDD}
T {MD2} 240 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1760 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1730 0 1 {name=l172 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 540 1760 0 0 {name=l173 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 580 1790 0 1 {name=l174 sig_type=std_logic lab=xd1}
C {devices/lab_pin.sym} 580 1760 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {MD3} 600 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1760 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1730 0 1 {name=l176 sig_type=std_logic lab=xd1}
C {devices/lab_pin.sym} 900 1760 0 0 {name=l177 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 940 1790 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 1760 0 1 {name=l179 sig_type=std_logic lab=VSS}
T {MD4} 960 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1760 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l180 sig_type=std_logic lab=ebb}
C {devices/lab_pin.sym} 1260 1760 0 0 {name=l181 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1300 1730 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 1760 0 1 {name=l183 sig_type=std_logic lab=VDD}
T {MD5} 1320 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1760 0 0 {name=MD6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1730 0 1 {name=l184 sig_type=std_logic lab=ebb}
C {devices/lab_pin.sym} 1620 1760 0 0 {name=l185 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1660 1790 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 1760 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {MD6} 1680 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1760 0 0 {name=MD7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1790 0 1 {name=l188 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 1980 1760 0 0 {name=l189 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1760 0 1 {name=l191 sig_type=std_logic lab=VDD}
T {MD7} 2040 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1980 0 0 {name=MD8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1950 0 1 {name=l192 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 180 1980 0 0 {name=l193 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 220 2010 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1980 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {MD8} 240 1920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1980 0 0 {name=MD9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2010 0 1 {name=l196 sig_type=std_logic lab=ecb}
C {devices/lab_pin.sym} 540 1980 0 0 {name=l197 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 580 1950 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1980 0 1 {name=l199 sig_type=std_logic lab=VDD}
T {MD9} 600 1920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1980 0 0 {name=MD10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1950 0 1 {name=l200 sig_type=std_logic lab=ecb}
C {devices/lab_pin.sym} 900 1980 0 0 {name=l201 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 940 2010 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 1980 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {MD10} 960 1920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1980 0 0 {name=MD11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2010 0 1 {name=l204 sig_type=std_logic lab=xd2}
C {devices/lab_pin.sym} 1260 1980 0 0 {name=l205 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1300 1950 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 1980 0 1 {name=l207 sig_type=std_logic lab=VDD}
T {MD11} 1320 1920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1980 0 0 {name=MD12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 2010 0 1 {name=l208 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 1620 1980 0 0 {name=l209 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1660 1950 0 1 {name=l210 sig_type=std_logic lab=xd2}
C {devices/lab_pin.sym} 1660 1980 0 1 {name=l211 sig_type=std_logic lab=VDD}
T {MD12} 1680 1920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1980 0 0 {name=MD13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1950 0 1 {name=l212 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 1980 1980 0 0 {name=l213 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2020 2010 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1980 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {MD13} 2040 1920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MD14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l216 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l217 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {MD14} 240 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2200 0 0 {name=MD15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2230 0 1 {name=l220 sig_type=std_logic lab=edb}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l221 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 580 2170 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 2200 0 1 {name=l223 sig_type=std_logic lab=VDD}
T {MD15} 600 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2200 0 0 {name=MD16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2170 0 1 {name=l224 sig_type=std_logic lab=edb}
C {devices/lab_pin.sym} 900 2200 0 0 {name=l225 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 940 2230 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 2200 0 1 {name=l227 sig_type=std_logic lab=VSS}
T {MD16} 960 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2200 0 0 {name=MG1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2170 0 1 {name=l228 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1260 2200 0 0 {name=l229 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1300 2230 0 1 {name=l230 sig_type=std_logic lab=tbp}
C {devices/lab_pin.sym} 1300 2200 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {MG1} 1320 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2200 0 0 {name=MG2 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 2230 0 1 {name=l232 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l233 sig_type=std_logic lab=ebb}
C {devices/lab_pin.sym} 1660 2170 0 1 {name=l234 sig_type=std_logic lab=tbp}
C {devices/lab_pin.sym} 1660 2200 0 1 {name=l235 sig_type=std_logic lab=VDD}
T {MG2} 1680 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2200 0 0 {name=MG3 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2170 0 1 {name=l236 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l237 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 2020 2230 0 1 {name=l238 sig_type=std_logic lab=tbn}
C {devices/lab_pin.sym} 2020 2200 0 1 {name=l239 sig_type=std_logic lab=VSS}
T {MG3} 2040 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2420 0 0 {name=MG4 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2450 0 1 {name=l240 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 180 2420 0 0 {name=l241 sig_type=std_logic lab=ebb}
C {devices/lab_pin.sym} 220 2390 0 1 {name=l242 sig_type=std_logic lab=tbn}
C {devices/lab_pin.sym} 220 2420 0 1 {name=l243 sig_type=std_logic lab=VDD}
T {MG4} 240 2360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2420 0 0 {name=MG5 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2390 0 1 {name=l244 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 540 2420 0 0 {name=l245 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 580 2450 0 1 {name=l246 sig_type=std_logic lab=tcp}
C {devices/lab_pin.sym} 580 2420 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {MG5} 600 2360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2420 0 0 {name=MG6 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2450 0 1 {name=l248 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 900 2420 0 0 {name=l249 sig_type=std_logic lab=ecb}
C {devices/lab_pin.sym} 940 2390 0 1 {name=l250 sig_type=std_logic lab=tcp}
C {devices/lab_pin.sym} 940 2420 0 1 {name=l251 sig_type=std_logic lab=VDD}
T {MG6} 960 2360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2420 0 0 {name=MG7 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2390 0 1 {name=l252 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1260 2420 0 0 {name=l253 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 1300 2450 0 1 {name=l254 sig_type=std_logic lab=tcn}
C {devices/lab_pin.sym} 1300 2420 0 1 {name=l255 sig_type=std_logic lab=VSS}
T {MG7} 1320 2360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2420 0 0 {name=MG8 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 2450 0 1 {name=l256 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1620 2420 0 0 {name=l257 sig_type=std_logic lab=ecb}
C {devices/lab_pin.sym} 1660 2390 0 1 {name=l258 sig_type=std_logic lab=tcn}
C {devices/lab_pin.sym} 1660 2420 0 1 {name=l259 sig_type=std_logic lab=VDD}
T {MG8} 1680 2360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2420 0 0 {name=MG9 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2390 0 1 {name=l260 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1980 2420 0 0 {name=l261 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 2020 2450 0 1 {name=l262 sig_type=std_logic lab=tdp}
C {devices/lab_pin.sym} 2020 2420 0 1 {name=l263 sig_type=std_logic lab=VSS}
T {MG9} 2040 2360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2640 0 0 {name=MG10 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l264 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 180 2640 0 0 {name=l265 sig_type=std_logic lab=edb}
C {devices/lab_pin.sym} 220 2610 0 1 {name=l266 sig_type=std_logic lab=tdp}
C {devices/lab_pin.sym} 220 2640 0 1 {name=l267 sig_type=std_logic lab=VDD}
T {MG10} 240 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2640 0 0 {name=MG11 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2610 0 1 {name=l268 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 540 2640 0 0 {name=l269 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 580 2670 0 1 {name=l270 sig_type=std_logic lab=tdn}
C {devices/lab_pin.sym} 580 2640 0 1 {name=l271 sig_type=std_logic lab=VSS}
T {MG11} 600 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2640 0 0 {name=MG12 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2670 0 1 {name=l272 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 900 2640 0 0 {name=l273 sig_type=std_logic lab=edb}
C {devices/lab_pin.sym} 940 2610 0 1 {name=l274 sig_type=std_logic lab=tdn}
C {devices/lab_pin.sym} 940 2640 0 1 {name=l275 sig_type=std_logic lab=VDD}
T {MG12} 960 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2640 0 0 {name=MH1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2610 0 1 {name=l276 sig_type=std_logic lab=tbp}
C {devices/lab_pin.sym} 1260 2640 0 0 {name=l277 sig_type=std_logic lab=ebb}
C {devices/lab_pin.sym} 1300 2670 0 1 {name=l278 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 2640 0 1 {name=l279 sig_type=std_logic lab=VSS}
T {MH1} 1320 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2640 0 0 {name=MH2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 2670 0 1 {name=l280 sig_type=std_logic lab=tbp}
C {devices/lab_pin.sym} 1620 2640 0 0 {name=l281 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1660 2610 0 1 {name=l282 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1660 2640 0 1 {name=l283 sig_type=std_logic lab=VDD}
T {MH2} 1680 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2640 0 0 {name=MH3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2610 0 1 {name=l284 sig_type=std_logic lab=tbn}
C {devices/lab_pin.sym} 1980 2640 0 0 {name=l285 sig_type=std_logic lab=ebb}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l286 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2020 2640 0 1 {name=l287 sig_type=std_logic lab=VSS}
T {MH3} 2040 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2860 0 0 {name=MH4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2890 0 1 {name=l288 sig_type=std_logic lab=tbn}
C {devices/lab_pin.sym} 180 2860 0 0 {name=l289 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 220 2830 0 1 {name=l290 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 2860 0 1 {name=l291 sig_type=std_logic lab=VDD}
T {MH4} 240 2800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2860 0 0 {name=MH5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2830 0 1 {name=l292 sig_type=std_logic lab=tcp}
C {devices/lab_pin.sym} 540 2860 0 0 {name=l293 sig_type=std_logic lab=ecb}
C {devices/lab_pin.sym} 580 2890 0 1 {name=l294 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 2860 0 1 {name=l295 sig_type=std_logic lab=VSS}
T {MH5} 600 2800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2860 0 0 {name=MH6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2890 0 1 {name=l296 sig_type=std_logic lab=tcp}
C {devices/lab_pin.sym} 900 2860 0 0 {name=l297 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 940 2830 0 1 {name=l298 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 940 2860 0 1 {name=l299 sig_type=std_logic lab=VDD}
T {MH6} 960 2800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2860 0 0 {name=MH7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2830 0 1 {name=l300 sig_type=std_logic lab=tcn}
C {devices/lab_pin.sym} 1260 2860 0 0 {name=l301 sig_type=std_logic lab=ecb}
C {devices/lab_pin.sym} 1300 2890 0 1 {name=l302 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 2860 0 1 {name=l303 sig_type=std_logic lab=VSS}
T {MH7} 1320 2800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2860 0 0 {name=MH8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 2890 0 1 {name=l304 sig_type=std_logic lab=tcn}
C {devices/lab_pin.sym} 1620 2860 0 0 {name=l305 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 1660 2830 0 1 {name=l306 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1660 2860 0 1 {name=l307 sig_type=std_logic lab=VDD}
T {MH8} 1680 2800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2860 0 0 {name=MH9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2830 0 1 {name=l308 sig_type=std_logic lab=tdp}
C {devices/lab_pin.sym} 1980 2860 0 0 {name=l309 sig_type=std_logic lab=edb}
C {devices/lab_pin.sym} 2020 2890 0 1 {name=l310 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 2860 0 1 {name=l311 sig_type=std_logic lab=VSS}
T {MH9} 2040 2800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3080 0 0 {name=MH10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3110 0 1 {name=l312 sig_type=std_logic lab=tdp}
C {devices/lab_pin.sym} 180 3080 0 0 {name=l313 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 220 3050 0 1 {name=l314 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 3080 0 1 {name=l315 sig_type=std_logic lab=VDD}
T {MH10} 240 3020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3080 0 0 {name=MH11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3050 0 1 {name=l316 sig_type=std_logic lab=tdn}
C {devices/lab_pin.sym} 540 3080 0 0 {name=l317 sig_type=std_logic lab=edb}
C {devices/lab_pin.sym} 580 3110 0 1 {name=l318 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 3080 0 1 {name=l319 sig_type=std_logic lab=VSS}
T {MH11} 600 3020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 3080 0 0 {name=MH12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 3110 0 1 {name=l320 sig_type=std_logic lab=tdn}
C {devices/lab_pin.sym} 900 3080 0 0 {name=l321 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 940 3050 0 1 {name=l322 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 3080 0 1 {name=l323 sig_type=std_logic lab=VDD}
T {MH12} 960 3020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 3080 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3110 0 1 {name=l324 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 1260 3080 0 0 {name=l325 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1300 3050 0 1 {name=l326 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 3080 0 1 {name=l327 sig_type=std_logic lab=VDD}
T {MI1} 1320 3020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 3080 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 3050 0 1 {name=l328 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 1620 3080 0 0 {name=l329 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1660 3110 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 3080 0 1 {name=l331 sig_type=std_logic lab=VSS}
T {MI2} 1680 3020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3080 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3050 0 1 {name=l332 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1980 3080 0 0 {name=l333 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2020 3110 0 1 {name=l334 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 3080 0 1 {name=l335 sig_type=std_logic lab=VSS}
T {MR1} 2040 3020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3300 0 0 {name=MR2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3330 0 1 {name=l336 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l337 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 220 3270 0 1 {name=l338 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 3300 0 1 {name=l339 sig_type=std_logic lab=VDD}
T {MR2} 240 3240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3300 0 0 {name=MR3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3270 0 1 {name=l340 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 540 3300 0 0 {name=l341 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 580 3330 0 1 {name=l342 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 3300 0 1 {name=l343 sig_type=std_logic lab=VSS}
T {MR3} 600 3240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 3300 0 0 {name=MR4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 3330 0 1 {name=l344 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 900 3300 0 0 {name=l345 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 940 3270 0 1 {name=l346 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 3300 0 1 {name=l347 sig_type=std_logic lab=VDD}
T {MR4} 960 3240 0 0 0.25 0.25 {}
