v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias (behavioural view): IBIAS absorbed by a 90k load; 10 uA sourced to the CSA and VGA bias pins} -40 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -20 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -20 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -20 -140 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -20 -110 0 0 {name=p4 lab=ib_csa}
C {devices/opin.sym} -20 -80 0 0 {name=p5 lab=ib_vga}
C {devices/res.sym} 200 -100 0 0 {name=Rib value=90k m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/isource.sym} 300 -100 0 0 {name=Icsa value=10u}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l9 sig_type=std_logic lab=ib_csa}
C {devices/isource.sym} 400 -100 0 0 {name=Ivga value=10u}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l11 sig_type=std_logic lab=ib_vga}
