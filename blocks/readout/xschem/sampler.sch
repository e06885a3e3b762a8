v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=ph}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -200 -140 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -200 -60 0 0 {name=p7 lab=outn}
T {sampler: CMOS transmission gate + 1 pF MIM per side (bottom plate to VSS); track when ph = 1} -200 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l8 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {MI1} 240 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l12 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 540 0 0 0 {name=l13 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 580 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {MI2} 600 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l16 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 900 0 0 0 {name=l17 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 940 30 0 1 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 940 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {MS1} 960 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l20 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l21 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {MS2} 1320 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l24 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l25 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {MS3} 1680 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MS4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l28 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l29 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {MS4} 2040 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 220 0 0 {name=CSP W=22.21 L=22.21 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 200 190 0 0 {name=l32 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 250 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {CSP} 240 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 220 0 0 {name=CSN W=22.21 L=22.21 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 560 190 0 0 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 560 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {CSN} 600 160 0 0 0.25 0.25 {}
