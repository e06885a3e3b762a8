v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -2720 -620 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -2720 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 1000 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 930 0 0 {name=p4 lab=r2}
C {devices/ipin.sym} -2700 760 0 0 {name=p5 lab=g1}
C {devices/ipin.sym} -2700 1140 0 0 {name=p6 lab=g0}
C {devices/ipin.sym} -2700 -500 0 0 {name=p7 lab=inp}
C {devices/ipin.sym} -2700 -540 0 0 {name=p8 lab=inn}
C {devices/opin.sym} 2160 -380 0 0 {name=p9 lab=outp}
C {devices/opin.sym} 2160 -440 0 0 {name=p10 lab=outn}
C {sky130_fd_pr/res_high_po_0p35.sym} -1900 -400 0 0 {name=RBWP L=399.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1900 -260 2 0 {name=C2P W=22.21 L=22.21 MF=4 m=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} -2010 -400 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1900 -340 0 0 {name=l2 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -1810 -180 0 1 {name=l3 sig_type=std_logic lab=ap}
C {sky130_fd_pr/res_high_po_0p35.sym} -1600 -400 0 1 {name=RBWN L=399.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -260 2 1 {name=C2N W=22.21 L=22.21 MF=4 m=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} -1490 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1600 -340 0 0 {name=l5 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -1690 -180 0 0 {name=l6 sig_type=std_logic lab=an}
C {sky130_fd_pr/pfet_01v8.sym} -560 -480 0 1 {name=M3 L=2 W=60 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -560 -350 0 1 {name=M5 L=1 W=32 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 -230 0 1 {name=M7 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 -110 0 1 {name=M11 L=6 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -670 -350 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -670 -230 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -540 -350 0 1 {name=l9 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -540 -230 0 1 {name=l10 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -540 -110 0 1 {name=l11 sig_type=std_logic lab=ncm}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -220 0 0 {name=COP W=22.21 L=22.21 MF=3 m=3 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} -700 -290 0 0 {name=l12 sig_type=std_logic lab=outp}
C {devices/lab_wire.sym} -330 -415 0 0 {name=l13 sig_type=std_logic lab=f1}
C {devices/lab_wire.sym} -580 -165 0 0 {name=l14 sig_type=std_logic lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 560 -480 0 0 {name=M4 L=2 W=60 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -350 0 0 {name=M6 L=1 W=32 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -230 0 0 {name=M8 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -110 0 0 {name=M12 L=6 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -350 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 -230 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -350 0 0 {name=l17 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l18 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 540 -110 0 0 {name=l19 sig_type=std_logic lab=ncm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -220 0 0 {name=CON W=22.21 L=22.21 MF=3 m=3 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} 760 -290 0 0 {name=l20 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 390 -415 0 0 {name=l21 sig_type=std_logic lab=f2}
C {devices/lab_wire.sym} 580 -165 0 0 {name=l22 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} 60 -480 0 0 {name=l23 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} -260 -250 0 0 {name=M1 L=0.5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -250 0 1 {name=M2 L=0.5 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -150 -250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 150 -250 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l26 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 280 -250 0 1 {name=l27 sig_type=std_logic lab=an}
C {sky130_fd_pr/nfet_01v8.sym} -20 -110 0 0 {name=M0 L=2 W=144 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -110 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
C {devices/lab_wire.sym} -100 -170 0 0 {name=l29 sig_type=std_logic lab=tail}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 -340 0 0 {name=RCMP L=298 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -340 0 0 {name=CCMP W=7 L=7 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1150 -340 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1860 -340 0 1 {name=RCMN L=298 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -340 0 1 {name=CCMN W=7 L=7 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1970 -340 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -440 0 0 {name=l32 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1560 -160 0 1 {name=l33 sig_type=std_logic lab=cmo}
C {devices/lab_wire.sym} 2020 -440 0 0 {name=l34 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2460 340 0 1 {name=MR1 L=0.15 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -2340 340 2 1 {name=MR2 L=0.15 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2440 340 0 1 {name=l35 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} -2360 340 0 0 {name=l36 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} -2570 340 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -2230 340 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2100 340 0 0 {name=C3AP W=15.66 L=15.66 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/nfet_01v8.sym} -1840 280 0 1 {name=MG1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1720 280 2 1 {name=MG2 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1820 280 0 1 {name=l39 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} -1740 280 0 0 {name=l40 sig_type=std_logic lab=ebb}
C {devices/lab_pin.sym} -1950 280 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1610 280 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1840 400 0 1 {name=MH1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1720 400 2 1 {name=MH2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1820 400 0 1 {name=l43 sig_type=std_logic lab=ebb}
C {devices/lab_pin.sym} -1740 400 0 0 {name=l44 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} -1950 400 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1610 400 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1480 400 0 0 {name=C3BP W=15.66 L=15.66 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} -1500 340 0 0 {name=l47 sig_type=std_logic lab=tbp}
C {sky130_fd_pr/nfet_01v8.sym} -1200 280 0 1 {name=MG5 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1080 280 2 1 {name=MG6 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 280 0 1 {name=l48 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} -1100 280 0 0 {name=l49 sig_type=std_logic lab=ecb}
C {devices/lab_pin.sym} -1310 280 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -970 280 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1200 400 0 1 {name=MH5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1080 400 2 1 {name=MH6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 400 0 1 {name=l52 sig_type=std_logic lab=ecb}
C {devices/lab_pin.sym} -1100 400 0 0 {name=l53 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} -1310 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -970 400 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 400 0 0 {name=C3CP W=15.66 L=15.66 MF=2 m=2 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} -860 340 0 0 {name=l56 sig_type=std_logic lab=tcp}
C {sky130_fd_pr/nfet_01v8.sym} -560 280 0 1 {name=MG9 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -440 280 2 1 {name=MG10 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 280 0 1 {name=l57 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} -460 280 0 0 {name=l58 sig_type=std_logic lab=edb}
C {devices/lab_pin.sym} -670 280 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -330 280 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -560 400 0 1 {name=MH9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -440 400 2 1 {name=MH10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 400 0 1 {name=l61 sig_type=std_logic lab=edb}
C {devices/lab_pin.sym} -460 400 0 0 {name=l62 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} -670 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -330 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 400 0 0 {name=C3DP W=15.66 L=15.66 MF=4 m=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} -220 340 0 0 {name=l65 sig_type=std_logic lab=tdp}
C {devices/lab_pin.sym} -2600 220 0 0 {name=l66 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -2600 460 0 0 {name=l67 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 340 0 0 {name=MR3 L=0.15 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 340 2 0 {name=MR4 L=0.15 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 340 0 0 {name=l68 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2360 340 0 1 {name=l69 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 2570 340 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2230 340 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 340 0 1 {name=C3AN W=15.66 L=15.66 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/nfet_01v8.sym} 1840 280 0 0 {name=MG3 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 280 2 0 {name=MG4 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l72 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1740 280 0 1 {name=l73 sig_type=std_logic lab=ebb}
C {devices/lab_pin.sym} 1950 280 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1610 280 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 400 0 0 {name=MH3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 400 2 0 {name=MH4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l76 sig_type=std_logic lab=ebb}
C {devices/lab_pin.sym} 1740 400 0 1 {name=l77 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1950 400 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1610 400 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 400 0 1 {name=C3BN W=15.66 L=15.66 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} 1660 340 0 0 {name=l80 sig_type=std_logic lab=tbn}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=MG7 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 280 2 0 {name=MG8 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l81 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 1100 280 0 1 {name=l82 sig_type=std_logic lab=ecb}
C {devices/lab_pin.sym} 1310 280 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 280 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MH7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 2 0 {name=MH8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l85 sig_type=std_logic lab=ecb}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l86 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 1310 400 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 400 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 1 {name=C3CN W=15.66 L=15.66 MF=2 m=2 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} 1020 340 0 0 {name=l89 sig_type=std_logic lab=tcn}
C {sky130_fd_pr/nfet_01v8.sym} 560 280 0 0 {name=MG11 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 280 2 0 {name=MG12 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 280 0 0 {name=l90 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 460 280 0 1 {name=l91 sig_type=std_logic lab=edb}
C {devices/lab_pin.sym} 670 280 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 280 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=MH11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 400 2 0 {name=MH12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 400 0 0 {name=l94 sig_type=std_logic lab=edb}
C {devices/lab_pin.sym} 460 400 0 1 {name=l95 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 670 400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 400 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 1 {name=C3DN W=15.66 L=15.66 MF=4 m=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} 380 340 0 0 {name=l98 sig_type=std_logic lab=tdn}
C {devices/lab_pin.sym} 2600 220 0 1 {name=l99 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2600 460 0 1 {name=l100 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} -2580 760 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -2380 760 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2380 1020 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2380 1140 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -2360 1070 0 0 {name=l101 sig_type=std_logic lab=xd1}
C {devices/lab_pin.sym} -2270 1020 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -2400 760 0 0 {name=l103 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -2400 1020 0 0 {name=l104 sig_type=std_logic lab=g1}
C {devices/lab_wire.sym} -2200 880 0 0 {name=l105 sig_type=std_logic lab=eb}
C {sky130_fd_pr/pfet_01v8.sym} -2080 760 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2080 1140 0 0 {name=MD6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1940 880 0 1 {name=l106 sig_type=std_logic lab=ebb}
C {sky130_fd_pr/pfet_01v8.sym} -1720 760 0 0 {name=MD7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1720 1140 0 0 {name=MD8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1760 930 0 0 {name=l107 sig_type=std_logic lab=g1}
C {devices/lab_wire.sym} -1600 930 0 0 {name=l108 sig_type=std_logic lab=ec}
C {sky130_fd_pr/pfet_01v8.sym} -1480 760 0 0 {name=MD9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1480 1140 0 0 {name=MD10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1340 930 0 1 {name=l109 sig_type=std_logic lab=ecb}
C {sky130_fd_pr/pfet_01v8.sym} -1120 760 0 0 {name=MD11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1120 880 0 0 {name=MD12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1120 1140 0 0 {name=MD13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -920 1140 0 0 {name=MD14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -1100 840 0 0 {name=l110 sig_type=std_logic lab=xd2}
C {devices/lab_pin.sym} -1010 880 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1140 760 0 0 {name=l112 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -1140 880 0 0 {name=l113 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -1140 1140 0 0 {name=l114 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -940 1140 0 0 {name=l115 sig_type=std_logic lab=g0}
C {devices/lab_wire.sym} -760 1040 0 0 {name=l116 sig_type=std_logic lab=ed}
C {sky130_fd_pr/pfet_01v8.sym} -620 760 0 0 {name=MD15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 1140 0 0 {name=MD16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 1040 0 1 {name=l117 sig_type=std_logic lab=edb}
C {sky130_fd_pr/pfet_01v8.sym} -220 760 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 1140 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 930 0 1 {name=l118 sig_type=std_logic lab=r2b}
C {sky130_fd_pr/nfet_01v8.sym} 220 1140 0 1 {name=MNB0 L=2 W=36 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1140 0 0 {name=MNB1 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=MPB0 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 760 0 0 {name=MPB4 L=2 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1140 0 0 {name=MNB3 L=6 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 620 960 0 0 {name=l119 sig_type=std_logic lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 800 1140 0 0 {name=MNB2 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 760 0 0 {name=MPB3 L=4 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 820 960 0 0 {name=l120 sig_type=std_logic lab=vbpc}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1020 820 2 1 {name=RDT L=75.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1020 1130 2 1 {name=RDB L=81.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 910 820 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1060 0 0 {name=CREF W=20 L=20 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} 1140 980 0 0 {name=l122 sig_type=std_logic lab=vref}
C {devices/lab_wire.sym} 700 1220 0 0 {name=l124 sig_type=std_logic lab=IBIAS}
C {devices/lab_wire.sym} 480 685 0 0 {name=l125 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1000 0 0 {name=MC1 L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 1 {name=MC3 L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1140 0 0 {name=MC0 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l126 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l127 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1880 1140 0 0 {name=l128 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1850 1000 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1990 1000 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2060 1060 0 0 {name=l131 sig_type=std_logic lab=ctail}
C {sky130_fd_pr/pfet_01v8.sym} 1740 760 0 0 {name=MC4 L=2 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 760 0 1 {name=MC5 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 1 {name=MC6 L=6 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 760 0 1 {name=MC7 L=2 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1760 900 0 0 {name=l132 sig_type=std_logic lab=cmd}
C {devices/lab_wire.sym} 1440 880 0 0 {name=l133 sig_type=std_logic lab=ncm}
C {devices/lab_wire.sym} 2080 900 0 0 {name=l134 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} -2720 640 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2720 1260 0 0 {name=l136 sig_type=std_logic lab=VSS}
N -2700 -500 -1900 -500 {lab=inp}
N -1900 -500 -1900 -430 {lab=inp}
N -1920 -400 -2010 -400 {lab=VSS}
N -1900 -370 -1900 -290 {lab=xp}
N -1900 -230 -1900 -180 {lab=ap}
N -1900 -180 -1810 -180 {lab=ap}
N -2700 -540 -1600 -540 {lab=inn}
N -1600 -540 -1600 -430 {lab=inn}
N -1580 -400 -1490 -400 {lab=VSS}
N -1600 -370 -1600 -290 {lab=xn}
N -1600 -230 -1600 -180 {lab=an}
N -1600 -180 -1690 -180 {lab=an}
N -580 -480 -580 -510 {lab=VDD}
N -580 -510 -580 -620 {lab=VDD}
N -580 -450 -580 -415 {lab=f1}
N -580 -415 -580 -380 {lab=f1}
N -580 -350 -670 -350 {lab=VDD}
N -580 -320 -580 -290 {lab=outp}
N -580 -290 -580 -260 {lab=outp}
N -580 -230 -670 -230 {lab=VSS}
N -580 -200 -580 -140 {lab=s1}
N -580 -110 -580 -80 {lab=VSS}
N -580 -80 -580 0 {lab=VSS}
N -580 -290 -880 -290 {lab=outp}
N -880 -290 -880 -250 {lab=outp}
N -880 -190 -880 0 {lab=VSS}
N 580 -480 580 -510 {lab=VDD}
N 580 -510 580 -620 {lab=VDD}
N 580 -450 580 -415 {lab=f2}
N 580 -415 580 -380 {lab=f2}
N 580 -350 670 -350 {lab=VDD}
N 580 -320 580 -290 {lab=outn}
N 580 -290 580 -260 {lab=outn}
N 580 -230 670 -230 {lab=VSS}
N 580 -200 580 -140 {lab=s2}
N 580 -110 580 -80 {lab=VSS}
N 580 -80 580 0 {lab=VSS}
N 580 -290 880 -290 {lab=outn}
N 880 -290 880 -250 {lab=outn}
N 880 -190 880 0 {lab=VSS}
N -540 -480 540 -480 {lab=pb}
N -240 -280 -240 -415 {lab=f1}
N -240 -415 -580 -415 {lab=f1}
N -240 -220 -240 -170 {lab=tail}
N -240 -170 0 -170 {lab=tail}
N -240 -250 -150 -250 {lab=VSS}
N 240 -280 240 -415 {lab=f2}
N 240 -415 580 -415 {lab=f2}
N 240 -220 240 -170 {lab=tail}
N 240 -170 0 -170 {lab=tail}
N 240 -250 150 -250 {lab=VSS}
N 0 -170 0 -140 {lab=tail}
N 0 -110 0 -80 {lab=VSS}
N 0 -80 0 0 {lab=VSS}
N 1260 -370 1260 -440 {lab=outp}
N 1260 -440 1460 -440 {lab=outp}
N 1460 -440 1460 -370 {lab=outp}
N 1260 -310 1260 -240 {lab=cmo}
N 1260 -240 1460 -240 {lab=cmo}
N 1460 -240 1560 -240 {lab=cmo}
N 1460 -310 1460 -240 {lab=cmo}
N 1240 -340 1150 -340 {lab=VSS}
N 1860 -370 1860 -440 {lab=outn}
N 1860 -440 1660 -440 {lab=outn}
N 1660 -440 1660 -370 {lab=outn}
N 1860 -310 1860 -240 {lab=cmo}
N 1860 -240 1660 -240 {lab=cmo}
N 1660 -240 1560 -240 {lab=cmo}
N 1660 -310 1660 -240 {lab=cmo}
N 1880 -340 1970 -340 {lab=VSS}
N 1560 -240 1560 -160 {lab=cmo}
N 880 -290 1000 -290 {lab=outn}
N 1000 -290 1000 -540 {lab=outn}
N 1000 -540 1860 -540 {lab=outn}
N 1860 -540 1860 -440 {lab=outn}
N 1860 -440 2160 -440 {lab=outn}
N -2720 -620 580 -620 {lab=VDD}
N -2720 0 880 0 {lab=VSS}
N -2480 310 -2480 220 {lab=ap}
N -2320 310 -2320 220 {lab=ap}
N -2480 370 -2480 460 {lab=outp}
N -2320 370 -2320 460 {lab=outp}
N -2480 340 -2570 340 {lab=VSS}
N -2320 340 -2230 340 {lab=VDD}
N -2100 310 -2100 220 {lab=ap}
N -2100 370 -2100 460 {lab=outp}
N -1860 250 -1860 220 {lab=ap}
N -1700 250 -1700 220 {lab=ap}
N -1860 310 -1860 340 {lab=tbp}
N -1700 310 -1700 340 {lab=tbp}
N -1860 340 -1700 340 {lab=tbp}
N -1860 280 -1950 280 {lab=VSS}
N -1700 280 -1610 280 {lab=VDD}
N -1860 370 -1860 340 {lab=tbp}
N -1700 370 -1700 340 {lab=tbp}
N -1860 430 -1860 460 {lab=outp}
N -1700 430 -1700 460 {lab=outp}
N -1860 400 -1950 400 {lab=VSS}
N -1700 400 -1610 400 {lab=VDD}
N -1700 340 -1480 340 {lab=tbp}
N -1480 340 -1480 370 {lab=tbp}
N -1480 430 -1480 460 {lab=outp}
N -1220 250 -1220 220 {lab=ap}
N -1060 250 -1060 220 {lab=ap}
N -1220 310 -1220 340 {lab=tcp}
N -1060 310 -1060 340 {lab=tcp}
N -1220 340 -1060 340 {lab=tcp}
N -1220 280 -1310 280 {lab=VSS}
N -1060 280 -970 280 {lab=VDD}
N -1220 370 -1220 340 {lab=tcp}
N -1060 370 -1060 340 {lab=tcp}
N -1220 430 -1220 460 {lab=outp}
N -1060 430 -1060 460 {lab=outp}
N -1220 400 -1310 400 {lab=VSS}
N -1060 400 -970 400 {lab=VDD}
N -1060 340 -840 340 {lab=tcp}
N -840 340 -840 370 {lab=tcp}
N -840 430 -840 460 {lab=outp}
N -580 250 -580 220 {lab=ap}
N -420 250 -420 220 {lab=ap}
N -580 310 -580 340 {lab=tdp}
N -420 310 -420 340 {lab=tdp}
N -580 340 -420 340 {lab=tdp}
N -580 280 -670 280 {lab=VSS}
N -420 280 -330 280 {lab=VDD}
N -580 370 -580 340 {lab=tdp}
N -420 370 -420 340 {lab=tdp}
N -580 430 -580 460 {lab=outp}
N -420 430 -420 460 {lab=outp}
N -580 400 -670 400 {lab=VSS}
N -420 400 -330 400 {lab=VDD}
N -420 340 -200 340 {lab=tdp}
N -200 340 -200 370 {lab=tdp}
N -200 430 -200 460 {lab=outp}
N -2600 220 -2480 220 {lab=ap}
N -2480 220 -2320 220 {lab=ap}
N -2320 220 -2100 220 {lab=ap}
N -2100 220 -1860 220 {lab=ap}
N -1860 220 -1700 220 {lab=ap}
N -1700 220 -1220 220 {lab=ap}
N -1220 220 -1060 220 {lab=ap}
N -1060 220 -580 220 {lab=ap}
N -580 220 -420 220 {lab=ap}
N -2600 460 -2480 460 {lab=outp}
N -2480 460 -2320 460 {lab=outp}
N -2320 460 -2100 460 {lab=outp}
N -2100 460 -1860 460 {lab=outp}
N -1860 460 -1700 460 {lab=outp}
N -1700 460 -1480 460 {lab=outp}
N -1480 460 -1220 460 {lab=outp}
N -1220 460 -1060 460 {lab=outp}
N -1060 460 -840 460 {lab=outp}
N -840 460 -580 460 {lab=outp}
N -580 460 -420 460 {lab=outp}
N -420 460 -200 460 {lab=outp}
N 2480 310 2480 220 {lab=an}
N 2320 310 2320 220 {lab=an}
N 2480 370 2480 460 {lab=outn}
N 2320 370 2320 460 {lab=outn}
N 2480 340 2570 340 {lab=VSS}
N 2320 340 2230 340 {lab=VDD}
N 2100 310 2100 220 {lab=an}
N 2100 370 2100 460 {lab=outn}
N 1860 250 1860 220 {lab=an}
N 1700 250 1700 220 {lab=an}
N 1860 310 1860 340 {lab=tbn}
N 1700 310 1700 340 {lab=tbn}
N 1860 340 1700 340 {lab=tbn}
N 1860 280 1950 280 {lab=VSS}
N 1700 280 1610 280 {lab=VDD}
N 1860 370 1860 340 {lab=tbn}
N 1700 370 1700 340 {lab=tbn}
N 1860 430 1860 460 {lab=outn}
N 1700 430 1700 460 {lab=outn}
N 1860 400 1950 400 {lab=VSS}
N 1700 400 1610 400 {lab=VDD}
N 1700 340 1480 340 {lab=tbn}
N 1480 340 1480 370 {lab=tbn}
N 1480 430 1480 460 {lab=outn}
N 1220 250 1220 220 {lab=an}
N 1060 250 1060 220 {lab=an}
N 1220 310 1220 340 {lab=tcn}
N 1060 310 1060 340 {lab=tcn}
N 1220 340 1060 340 {lab=tcn}
N 1220 280 1310 280 {lab=VSS}
N 1060 280 970 280 {lab=VDD}
N 1220 370 1220 340 {lab=tcn}
N 1060 370 1060 340 {lab=tcn}
N 1220 430 1220 460 {lab=outn}
N 1060 430 1060 460 {lab=outn}
N 1220 400 1310 400 {lab=VSS}
N 1060 400 970 400 {lab=VDD}
N 1060 340 840 340 {lab=tcn}
N 840 340 840 370 {lab=tcn}
N 840 430 840 460 {lab=outn}
N 580 250 580 220 {lab=an}
N 420 250 420 220 {lab=an}
N 580 310 580 340 {lab=tdn}
N 420 310 420 340 {lab=tdn}
N 580 340 420 340 {lab=tdn}
N 580 280 670 280 {lab=VSS}
N 420 280 330 280 {lab=VDD}
N 580 370 580 340 {lab=tdn}
N 420 370 420 340 {lab=tdn}
N 580 430 580 460 {lab=outn}
N 420 430 420 460 {lab=outn}
N 580 400 670 400 {lab=VSS}
N 420 400 330 400 {lab=VDD}
N 420 340 200 340 {lab=tdn}
N 200 340 200 370 {lab=tdn}
N 200 430 200 460 {lab=outn}
N 420 220 580 220 {lab=an}
N 580 220 1060 220 {lab=an}
N 1060 220 1220 220 {lab=an}
N 1220 220 1700 220 {lab=an}
N 1700 220 1860 220 {lab=an}
N 1860 220 2100 220 {lab=an}
N 2100 220 2320 220 {lab=an}
N 2320 220 2480 220 {lab=an}
N 2480 220 2600 220 {lab=an}
N 200 460 420 460 {lab=outn}
N 420 460 580 460 {lab=outn}
N 580 460 840 460 {lab=outn}
N 840 460 1060 460 {lab=outn}
N 1060 460 1220 460 {lab=outn}
N 1220 460 1480 460 {lab=outn}
N 1480 460 1700 460 {lab=outn}
N 1700 460 1860 460 {lab=outn}
N 1860 460 2100 460 {lab=outn}
N 2100 460 2320 460 {lab=outn}
N 2320 460 2480 460 {lab=outn}
N 2480 460 2600 460 {lab=outn}
N -2560 760 -2560 730 {lab=VDD}
N -2560 730 -2560 640 {lab=VDD}
N -2360 760 -2360 730 {lab=VDD}
N -2360 730 -2360 640 {lab=VDD}
N -2560 790 -2560 880 {lab=eb}
N -2560 880 -2360 880 {lab=eb}
N -2360 880 -2360 790 {lab=eb}
N -2360 880 -2360 990 {lab=eb}
N -2360 1050 -2360 1110 {lab=xd1}
N -2360 1020 -2270 1020 {lab=VSS}
N -2360 1140 -2360 1170 {lab=VSS}
N -2360 1170 -2360 1260 {lab=VSS}
N -2700 760 -2600 760 {lab=g1}
N -2700 1140 -2400 1140 {lab=g0}
N -2360 880 -2120 880 {lab=eb}
N -2060 760 -2060 730 {lab=VDD}
N -2060 730 -2060 640 {lab=VDD}
N -2060 1140 -2060 1170 {lab=VSS}
N -2060 1170 -2060 1260 {lab=VSS}
N -2100 760 -2120 760 {lab=eb}
N -2120 760 -2120 880 {lab=eb}
N -2120 880 -2120 1140 {lab=eb}
N -2120 1140 -2100 1140 {lab=eb}
N -2060 790 -2060 880 {lab=ebb}
N -2060 880 -2060 1110 {lab=ebb}
N -2060 880 -1940 880 {lab=ebb}
N -1700 760 -1700 730 {lab=VDD}
N -1700 730 -1700 640 {lab=VDD}
N -1700 1140 -1700 1170 {lab=VSS}
N -1700 1170 -1700 1260 {lab=VSS}
N -1740 760 -1760 760 {lab=g1}
N -1760 760 -1760 930 {lab=g1}
N -1760 930 -1760 1140 {lab=g1}
N -1760 1140 -1740 1140 {lab=g1}
N -1700 790 -1700 930 {lab=ec}
N -1700 930 -1700 1110 {lab=ec}
N -1700 930 -1580 930 {lab=ec}
N -1580 930 -1520 930 {lab=ec}
N -1460 760 -1460 730 {lab=VDD}
N -1460 730 -1460 640 {lab=VDD}
N -1460 1140 -1460 1170 {lab=VSS}
N -1460 1170 -1460 1260 {lab=VSS}
N -1500 760 -1520 760 {lab=ec}
N -1520 760 -1520 930 {lab=ec}
N -1520 930 -1520 1140 {lab=ec}
N -1520 1140 -1500 1140 {lab=ec}
N -1460 790 -1460 930 {lab=ecb}
N -1460 930 -1460 1110 {lab=ecb}
N -1460 930 -1340 930 {lab=ecb}
N -1100 760 -1100 730 {lab=VDD}
N -1100 730 -1100 640 {lab=VDD}
N -1100 790 -1100 850 {lab=xd2}
N -1100 880 -1010 880 {lab=VDD}
N -1100 910 -1100 1040 {lab=ed}
N -1100 1040 -1100 1110 {lab=ed}
N -1100 1040 -900 1040 {lab=ed}
N -900 1040 -900 1110 {lab=ed}
N -1100 1140 -1100 1170 {lab=VSS}
N -1100 1170 -1100 1260 {lab=VSS}
N -900 1140 -900 1170 {lab=VSS}
N -900 1170 -900 1260 {lab=VSS}
N -900 1040 -660 1040 {lab=ed}
N -600 760 -600 730 {lab=VDD}
N -600 730 -600 640 {lab=VDD}
N -600 1140 -600 1170 {lab=VSS}
N -600 1170 -600 1260 {lab=VSS}
N -640 760 -660 760 {lab=ed}
N -660 760 -660 1040 {lab=ed}
N -660 1040 -660 1140 {lab=ed}
N -660 1140 -640 1140 {lab=ed}
N -600 790 -600 1040 {lab=edb}
N -600 1040 -600 1110 {lab=edb}
N -600 1040 -480 1040 {lab=edb}
N -400 930 -260 930 {lab=r2}
N -200 760 -200 730 {lab=VDD}
N -200 730 -200 640 {lab=VDD}
N -200 1140 -200 1170 {lab=VSS}
N -200 1170 -200 1260 {lab=VSS}
N -240 760 -260 760 {lab=r2}
N -260 760 -260 930 {lab=r2}
N -260 930 -260 1140 {lab=r2}
N -260 1140 -240 1140 {lab=r2}
N -200 790 -200 930 {lab=r2b}
N -200 930 -200 1110 {lab=r2b}
N -200 930 -80 930 {lab=r2b}
N 100 1000 200 1000 {lab=IBIAS}
N 200 1000 200 1110 {lab=IBIAS}
N 200 1040 260 1040 {lab=IBIAS}
N 260 1040 260 1140 {lab=IBIAS}
N 260 1140 260 1220 {lab=IBIAS}
N 240 1140 260 1140 {lab=IBIAS}
N 200 1140 200 1170 {lab=VSS}
N 200 1170 200 1260 {lab=VSS}
N 380 1140 360 1140 {lab=IBIAS}
N 360 1140 360 1220 {lab=IBIAS}
N 420 1140 420 1170 {lab=VSS}
N 420 1170 420 1260 {lab=VSS}
N 420 760 420 730 {lab=VDD}
N 420 730 420 640 {lab=VDD}
N 420 1110 420 840 {lab=pb}
N 420 840 420 790 {lab=pb}
N 420 840 360 840 {lab=pb}
N 360 840 360 760 {lab=pb}
N 360 760 360 685 {lab=pb}
N 380 760 360 760 {lab=pb}
N 580 760 560 760 {lab=pb}
N 560 760 560 685 {lab=pb}
N 620 760 620 730 {lab=VDD}
N 620 730 620 640 {lab=VDD}
N 620 790 620 1060 {lab=vbnc}
N 620 1060 620 1110 {lab=vbnc}
N 620 1060 560 1060 {lab=vbnc}
N 560 1060 560 1140 {lab=vbnc}
N 560 1140 580 1140 {lab=vbnc}
N 620 1140 620 1170 {lab=VSS}
N 620 1170 620 1260 {lab=VSS}
N 780 1140 760 1140 {lab=IBIAS}
N 760 1140 760 1220 {lab=IBIAS}
N 820 1140 820 1170 {lab=VSS}
N 820 1170 820 1260 {lab=VSS}
N 820 760 820 730 {lab=VDD}
N 820 730 820 640 {lab=VDD}
N 820 1110 820 840 {lab=vbpc}
N 820 840 820 790 {lab=vbpc}
N 820 840 760 840 {lab=vbpc}
N 760 840 760 760 {lab=vbpc}
N 760 760 780 760 {lab=vbpc}
N 1020 790 1020 640 {lab=VDD}
N 1000 820 910 820 {lab=VSS}
N 1020 850 1020 980 {lab=vref}
N 1020 980 1020 1100 {lab=vref}
N 1020 980 1220 980 {lab=vref}
N 1220 980 1220 1030 {lab=vref}
N 1020 1160 1020 1260 {lab=VSS}
N 1000 1130 1000 1190 {lab=VSS}
N 1000 1190 1020 1190 {lab=VSS}
N 1220 1090 1220 1260 {lab=VSS}
N 260 1220 360 1220 {lab=IBIAS}
N 360 1220 760 1220 {lab=IBIAS}
N 360 685 560 685 {lab=pb}
N 1760 1000 1850 1000 {lab=VSS}
N 2080 1000 1990 1000 {lab=VSS}
N 1760 1030 1760 1060 {lab=ctail}
N 1760 1060 1920 1060 {lab=ctail}
N 1920 1060 2080 1060 {lab=ctail}
N 2080 1060 2080 1030 {lab=ctail}
N 1920 1060 1920 1110 {lab=ctail}
N 1920 1140 1920 1170 {lab=VSS}
N 1920 1170 1920 1260 {lab=VSS}
N 1760 790 1760 830 {lab=cmd}
N 1760 830 1760 970 {lab=cmd}
N 1480 760 1670 760 {lab=cmd}
N 1670 760 1720 760 {lab=cmd}
N 1670 760 1670 830 {lab=cmd}
N 1670 830 1760 830 {lab=cmd}
N 1440 790 1440 920 {lab=ncm}
N 1440 920 1440 970 {lab=ncm}
N 1440 920 1500 920 {lab=ncm}
N 1500 920 1500 1000 {lab=ncm}
N 1500 1000 1480 1000 {lab=ncm}
N 1440 1000 1440 1030 {lab=VSS}
N 1440 1030 1440 1260 {lab=VSS}
N 2080 970 2080 830 {lab=cmr}
N 2080 830 2080 790 {lab=cmr}
N 2080 830 2140 830 {lab=cmr}
N 2140 830 2140 760 {lab=cmr}
N 2140 760 2120 760 {lab=cmr}
N 1760 760 1760 730 {lab=VDD}
N 1760 730 1760 640 {lab=VDD}
N 1440 760 1440 730 {lab=VDD}
N 1440 730 1440 640 {lab=VDD}
N 2080 760 2080 730 {lab=VDD}
N 2080 730 2080 640 {lab=VDD}
N -2720 640 2080 640 {lab=VDD}
N -2720 1260 1920 1260 {lab=VSS}
T {VGA: R_bw_lim + C2 input, NMOS-input folded cascode, output CM sensed by RC network, C3 = 2p/G (g1g0: 00 G=1 ... 11 G=8), reset r2} -2720 -860 0 0 0.45 0.45 {}
T {R_bw_lim + C2 input network} -2170 -720 0 0 0.35 0.35 {}
T {input pair and folded cascode (mirrored about the axis), output load caps} -900 -720 0 0 0.35 0.35 {}
T {output CM sensing} 1100 -720 0 0 0.35 0.35 {}
T {C3 bank and gain-select switches, P side (ap -> outp): reset MR1/MR2 (r2), C3A fixed, C3B/C3C/C3D switched} -2720 90 0 0 0.3 0.3 {}
T {C3 bank and gain-select switches, N side (mirror)} 80 90 0 0 0.3 0.3 {}
T {gain decoder: eb = NAND(g1,g0), ec = not g1, ed = NOR(g1,g0); ebb/ecb/edb inverted} -2720 560 0 0 0.3 0.3 {}
T {reset inverter (r2)} -420 560 0 0 0.3 0.3 {}
T {bias, cascode references, vref = 0.52 VDD (RDT/RDB divider)} 40 560 0 0 0.3 0.3 {}
T {CMFB (senses the output CM, cmo)} 1300 560 0 0 0.3 0.3 {}
