v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa (behavioural view): fully differential charge-sensitive amplifier} -40 -520 0 0 0.4 0.4 {}
T {single-pole op-amp (a0_csa, gbw_csa); output CM servo holds the INPUT common mode at vcmi (paper Fig. 5/9)} -40 -480 0 0 0.25 0.25 {}
T {reset r1: shorts each C1 and the two outputs; outputs clip 50 mV inside the rails; the op-amp states are clamped to +-VDD (no wind-up)} -40 -455 0 0 0.25 0.25 {}
C {devices/iopin.sym} -20 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -20 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -20 -320 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -20 -290 0 0 {name=p4 lab=r1}
C {devices/iopin.sym} -20 -260 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} -20 -230 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -20 -200 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -20 -170 0 0 {name=p8 lab=outn}
C {devices/bsource.sym} 200 -300 0 0 {name=Bd VAR=I FUNC="v(inn,inp) - (v(nd,VSS) - max(-v(VDD,VSS), min(v(VDD,VSS), v(nd,VSS))))"}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l10 sig_type=std_logic lab=nd}
C {devices/res.sym} 280 -300 0 0 {name=Rd value="\{a0_csa\}" m=1}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l11 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 -300 0 0 {name=Cd value="\{1/(6.2832*gbw_csa)\}" m=1}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l13 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 360 -270 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 200 -150 0 0 {name=Bc VAR=I FUNC="vcmi-0.5*(v(inp,VSS)+v(inn,VSS)) - (v(nc,VSS) - max(-v(VDD,VSS), min(v(VDD,VSS), v(nc,VSS))))"}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l16 sig_type=std_logic lab=nc}
C {devices/res.sym} 280 -150 0 0 {name=Rc value="\{acm_csa\}" m=1}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l17 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 -150 0 0 {name=Cc value="\{1/(6.2832*gbw_csa)\}" m=1}
C {devices/lab_pin.sym} 360 -180 0 0 {name=l19 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 500 -300 0 0 {name=Bop VAR=V FUNC="max(0.05, min(v(VDD,VSS)-0.05, vcmi+v(nc,VSS)+0.5*v(nd,VSS)))"}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 500 -150 0 0 {name=Bon VAR=V FUNC="max(0.05, min(v(VDD,VSS)-0.05, vcmi+v(nc,VSS)-0.5*v(nd,VSS)))"}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 650 -300 0 0 {name=C1p value="\{c1\}" m=1}
C {devices/lab_pin.sym} 650 -330 0 0 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 650 -270 0 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/capa.sym} 650 -150 0 0 {name=C1n value="\{c1\}" m=1}
C {devices/lab_pin.sym} 650 -180 0 0 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 650 -120 0 0 {name=l28 sig_type=std_logic lab=outn}
C {devices/switch_ngspice.sym} 800 -300 0 0 {name=S1p model=sw_csa device_model=".model sw_csa sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l29 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l31 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 760 -280 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 800 -150 0 0 {name=S1n model=sw_csa device_model=".model sw_csa sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 760 -150 0 0 {name=l35 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 760 -130 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 950 -300 0 0 {name=S1o model=sw_csa device_model=".model sw_csa sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 950 -330 0 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 950 -270 0 0 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 910 -300 0 0 {name=l39 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 910 -280 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/res.sym} 950 -150 0 0 {name=Rib value=90k m=1}
C {devices/lab_pin.sym} 950 -180 0 0 {name=l41 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 950 -120 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {Rib: stands for the bias diode (0.9 V at 10 uA)} 900 -100 0 0 0.2 0.2 {}
