v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -200 -180 0 0 {name=p4 lab=ib_csa}
C {devices/opin.sym} -200 -140 0 0 {name=p5 lab=ib_vga}
T {bias: NMOS diode on IBIAS, 1:1 into a PMOS diode, two 1:1 PMOS outputs (currents sourced into the blocks' IBIAS diodes)} -200 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN0 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {MN0} 240 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MN1 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l10 sig_type=std_logic lab=pbb}
C {devices/lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 580 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {MN1} 600 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MP0 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 30 0 1 {name=l14 sig_type=std_logic lab=pbb}
C {devices/lab_pin.sym} 900 0 0 0 {name=l15 sig_type=std_logic lab=pbb}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {MP0} 960 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP1 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l18 sig_type=std_logic lab=ib_csa}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l19 sig_type=std_logic lab=pbb}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {MP1} 1320 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MP2 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l22 sig_type=std_logic lab=ib_vga}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l23 sig_type=std_logic lab=pbb}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {MP2} 1680 -60 0 0 0.25 0.25 {}
