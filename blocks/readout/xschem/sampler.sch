v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 320 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -880 -280 0 0 {name=p3 lab=ph}
C {devices/ipin.sym} -880 -120 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -880 -160 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 560 260 0 0 {name=p6 lab=outp}
C {devices/opin.sym} 560 130 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} -640 -330 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -640 -250 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 -200 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -540 -290 0 1 {name=l2 sig_type=std_logic lab=phb}
C {sky130_fd_pr/nfet_01v8.sym} -320 40 0 1 {name=MS1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -180 40 2 1 {name=MS2 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 40 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -70 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 40 0 1 {name=l5 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} -200 40 0 0 {name=l6 sig_type=std_logic lab=phb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 180 0 0 {name=CSP W=22.21 L=22.21 MF=2 m=2 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 0 {name=MS3 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 40 2 0 {name=MS4 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 70 40 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 40 0 0 {name=l9 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 200 40 0 1 {name=l10 sig_type=std_logic lab=phb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 180 0 0 {name=CSN W=22.21 L=22.21 MF=2 m=2 spiceprefix=X model=cap_mim_m3_1}
N -620 -330 -620 -360 {lab=VDD}
N -620 -360 -620 -400 {lab=VDD}
N -620 -250 -620 -220 {lab=VSS}
N -620 -220 -620 -200 {lab=VSS}
N -880 -280 -680 -280 {lab=ph}
N -660 -330 -680 -330 {lab=ph}
N -680 -330 -680 -280 {lab=ph}
N -680 -280 -680 -250 {lab=ph}
N -680 -250 -660 -250 {lab=ph}
N -620 -300 -620 -290 {lab=phb}
N -620 -290 -620 -280 {lab=phb}
N -620 -290 -540 -290 {lab=phb}
N -340 10 -340 -20 {lab=inp}
N -340 -20 -250 -20 {lab=inp}
N -250 -20 -160 -20 {lab=inp}
N -160 -20 -160 10 {lab=inp}
N -340 70 -340 100 {lab=outp}
N -340 100 -250 100 {lab=outp}
N -250 100 -160 100 {lab=outp}
N -160 100 -160 70 {lab=outp}
N -340 40 -430 40 {lab=VSS}
N -160 40 -70 40 {lab=VDD}
N -880 -120 -250 -120 {lab=inp}
N -250 -120 -250 -20 {lab=inp}
N -250 100 -250 130 {lab=outp}
N -250 130 -250 150 {lab=outp}
N -250 210 -250 320 {lab=VSS}
N -250 130 -130 130 {lab=outp}
N -130 130 -130 260 {lab=outp}
N -130 260 560 260 {lab=outp}
N 340 10 340 -20 {lab=inn}
N 340 -20 250 -20 {lab=inn}
N 250 -20 160 -20 {lab=inn}
N 160 -20 160 10 {lab=inn}
N 340 70 340 100 {lab=outn}
N 340 100 250 100 {lab=outn}
N 250 100 160 100 {lab=outn}
N 160 100 160 70 {lab=outn}
N 340 40 430 40 {lab=VSS}
N 160 40 70 40 {lab=VDD}
N -880 -160 250 -160 {lab=inn}
N 250 -160 250 -20 {lab=inn}
N 250 100 250 130 {lab=outn}
N 250 130 250 150 {lab=outn}
N 250 210 250 320 {lab=VSS}
N 250 130 560 130 {lab=outn}
N -900 -400 -620 -400 {lab=VDD}
N -900 320 250 320 {lab=VSS}
T {sampler: CMOS transmission gate + 2 pF MIM per side (two 1 pF units) (bottom plate to VSS); track when ph = 1} -920 -520 0 0 0.4 0.4 {}
T {clock inverter ph -> phb} -800 -470 0 0 0.3 0.3 {}
T {P side: track switch MS1/MS2
+ hold cap CSP} -560 -80 0 0 0.3 0.3 {}
T {N side (mirror): MS3/MS4
+ hold cap CSN} 330 -80 0 0 0.3 0.3 {}
