v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler (behavioural view): tracks while ph is high, holds the VGA output on csamp when ph falls} -40 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -20 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -20 -230 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -20 -200 0 0 {name=p3 lab=ph}
C {devices/ipin.sym} -20 -170 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -20 -140 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -20 -110 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -20 -80 0 0 {name=p7 lab=outn}
C {devices/switch_ngspice.sym} 200 -200 0 0 {name=Sp model=sw_smp device_model=".model sw_smp sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l10 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 160 -180 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 350 -200 0 0 {name=Sn model=sw_smp device_model=".model sw_smp sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 350 -230 0 0 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 350 -170 0 0 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 310 -200 0 0 {name=l14 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 310 -180 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 -60 0 0 {name=Csp value="\{csamp\}" m=1}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l16 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 350 -60 0 0 {name=Csn value="\{csamp\}" m=1}
C {devices/lab_pin.sym} 350 -90 0 0 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l19 sig_type=std_logic lab=VSS}
