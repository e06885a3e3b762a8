v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 60 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} 900 100 0 0 {name=p4 lab=ib_csa}
C {devices/opin.sym} 900 40 0 0 {name=p5 lab=ib_vga}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 1 {name=MN0 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=MN1 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 -70 0 1 {name=MP0 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -70 0 0 {name=MP1 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -70 0 0 {name=MP2 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 660 -10 0 0 {name=l1 sig_type=std_logic lab=pbb}
N 60 60 180 60 {lab=IBIAS}
N 180 60 180 110 {lab=IBIAS}
N 180 60 260 60 {lab=IBIAS}
N 260 60 260 140 {lab=IBIAS}
N 220 140 260 140 {lab=IBIAS}
N 260 140 300 140 {lab=IBIAS}
N 180 140 180 170 {lab=VSS}
N 180 170 180 240 {lab=VSS}
N 340 140 340 170 {lab=VSS}
N 340 170 340 240 {lab=VSS}
N 340 110 340 -10 {lab=pbb}
N 340 -10 340 -40 {lab=pbb}
N 380 -70 420 -70 {lab=pbb}
N 420 -70 420 -10 {lab=pbb}
N 340 -10 420 -10 {lab=pbb}
N 420 -10 520 -10 {lab=pbb}
N 520 -10 700 -10 {lab=pbb}
N 540 -70 520 -70 {lab=pbb}
N 520 -70 520 -10 {lab=pbb}
N 720 -70 700 -70 {lab=pbb}
N 700 -70 700 -10 {lab=pbb}
N 340 -70 340 -100 {lab=VDD}
N 340 -100 340 -200 {lab=VDD}
N 580 -70 580 -100 {lab=VDD}
N 580 -100 580 -200 {lab=VDD}
N 760 -70 760 -100 {lab=VDD}
N 760 -100 760 -200 {lab=VDD}
N 760 -40 760 40 {lab=ib_vga}
N 760 40 900 40 {lab=ib_vga}
N 580 -40 580 100 {lab=ib_csa}
N 580 100 900 100 {lab=ib_csa}
N 40 -200 760 -200 {lab=VDD}
N 40 240 340 240 {lab=VSS}
T {bias: NMOS diode on IBIAS, 1:1 into a PMOS diode, two 1:1 PMOS outputs
(currents sourced into the blocks' IBIAS diodes)} 20 -330 0 0 0.35 0.35 {}
T {NMOS input mirror} 60 -10 0 0 0.3 0.3 {}
T {PMOS mirror 1:1:1} 160 -170 0 0 0.3 0.3 {}
