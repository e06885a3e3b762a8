v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler (behavioural view): bottom-plate sampling on C_s; the top plates held at vcc while trkt, the bottom plates on the input while trk, on the ramp while cnv (design note A.2)} -40 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 -80 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 -50 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -60 -20 0 0 {name=p3 lab=trk}
C {devices/ipin.sym} -60 10 0 0 {name=p4 lab=trkt}
C {devices/ipin.sym} -60 40 0 0 {name=p5 lab=cnv}
C {devices/ipin.sym} -60 70 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -60 100 0 0 {name=p7 lab=inn}
C {devices/ipin.sym} -60 130 0 0 {name=p8 lab=rp}
C {devices/ipin.sym} -60 160 0 0 {name=p9 lab=rn}
C {devices/opin.sym} -60 190 0 0 {name=p10 lab=cp}
C {devices/opin.sym} -60 220 0 0 {name=p11 lab=cn}
C {devices/switch_ngspice.sym} 200 -200 0 0 {name=S1p model=sw_adc device_model=".model sw_adc sw vt=0.9 vh=0.05 ron=100 roff=1e14"}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l2 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l3 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 160 -180 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 320 -200 0 0 {name=S2p model=sw_adc device_model=".model sw_adc sw vt=0.9 vh=0.05 ron=100 roff=1e14"}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l5 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l6 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 sig_type=std_logic lab=cnv}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 -60 0 0 {name=Csp value="\{csmp\}" m=1}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l9 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l10 sig_type=std_logic lab=cp}
C {devices/switch_ngspice.sym} 200 80 0 0 {name=S3p model=sw_adc device_model=".model sw_adc sw vt=0.9 vh=0.05 ron=100 roff=1e14"}
C {devices/lab_pin.sym} 200 50 0 0 {name=l11 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 200 110 0 0 {name=l12 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 160 80 0 0 {name=l13 sig_type=std_logic lab=trkt}
C {devices/lab_pin.sym} 160 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 320 80 0 0 {name=Cpp value="\{cpar\}" m=1}
C {devices/lab_pin.sym} 320 50 0 0 {name=l15 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 320 110 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 560 -200 0 0 {name=S1n model=sw_adc device_model=".model sw_adc sw vt=0.9 vh=0.05 ron=100 roff=1e14"}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l18 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l19 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 680 -200 0 0 {name=S2n model=sw_adc device_model=".model sw_adc sw vt=0.9 vh=0.05 ron=100 roff=1e14"}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l21 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l22 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l23 sig_type=std_logic lab=cnv}
C {devices/lab_pin.sym} 640 -180 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 560 -60 0 0 {name=Csn value="\{csmp\}" m=1}
C {devices/lab_pin.sym} 560 -90 0 0 {name=l25 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l26 sig_type=std_logic lab=cn}
C {devices/switch_ngspice.sym} 560 80 0 0 {name=S3n model=sw_adc device_model=".model sw_adc sw vt=0.9 vh=0.05 ron=100 roff=1e14"}
C {devices/lab_pin.sym} 560 50 0 0 {name=l27 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 560 110 0 0 {name=l28 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 520 80 0 0 {name=l29 sig_type=std_logic lab=trkt}
C {devices/lab_pin.sym} 520 100 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 680 80 0 0 {name=Cpn value="\{cpar\}" m=1}
C {devices/lab_pin.sym} 680 50 0 0 {name=l31 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 680 110 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 900 80 0 0 {name=Vcc value="\{vcc\}"}
C {devices/lab_pin.sym} 900 50 0 0 {name=l33 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 900 110 0 0 {name=l34 sig_type=std_logic lab=VSS}
