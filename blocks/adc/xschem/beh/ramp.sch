v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp (behavioural view): complementary ramps, a current into C_r on each side, reset to its start level while trk; slope cu VREF fu / C_r, bow and P/N mismatch as parameters (design note A.3)} -40 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 -80 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 -50 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -60 -20 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -60 10 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -60 40 0 0 {name=p5 lab=trk}
C {devices/ipin.sym} -60 70 0 0 {name=p6 lab=cnv}
C {devices/opin.sym} -60 100 0 0 {name=p7 lab=rp}
C {devices/opin.sym} -60 130 0 0 {name=p8 lab=rn}
C {devices/bsource.sym} 200 -160 0 0 {name=Brp VAR=I FUNC="v(cnv,VSS)/v(VDD,VSS)*cu*v(VREF,VSS)*fu*(1-rmis/2)*(1-bow*(v(rp,VSS)-v(sp,VSS))/(v(sn,VSS)-v(sp,VSS)))*0.5*(1-tanh((v(rp,VSS)-v(sn,VSS)-0.25)/5m))" m=1}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l2 sig_type=std_logic lab=rp}
C {devices/capa.sym} 320 -160 0 0 {name=Crp value="\{cr*crk\}" m=1}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l3 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 480 -160 0 0 {name=Srp model=sw_adc device_model=".model sw_adc sw vt=0.9 vh=0.05 ron=100 roff=1e14"}
C {devices/lab_pin.sym} 480 -190 0 0 {name=l5 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l6 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l7 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 200 40 0 0 {name=Brn VAR=I FUNC="v(cnv,VSS)/v(VDD,VSS)*cu*v(VREF,VSS)*fu*(1+rmis/2)*(1-bow*(v(sn,VSS)-v(rn,VSS))/(v(sn,VSS)-v(sp,VSS)))*0.5*(1-tanh((v(sp,VSS)-v(rn,VSS)-0.25)/5m))" m=1}
C {devices/lab_pin.sym} 200 10 0 0 {name=l9 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 200 70 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 320 40 0 0 {name=Crn value="\{cr*crk\}" m=1}
C {devices/lab_pin.sym} 320 10 0 0 {name=l11 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 320 70 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 480 40 0 0 {name=Srn model=sw_adc device_model=".model sw_adc sw vt=0.9 vh=0.05 ron=100 roff=1e14"}
C {devices/lab_pin.sym} 480 10 0 0 {name=l13 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 480 70 0 0 {name=l14 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 440 40 0 0 {name=l15 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 440 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 700 -160 0 0 {name=Bsp VAR=V FUNC="v(VDD,VSS)/2-v(VREF,VSS)*(1+npre/512)" m=1}
C {devices/lab_pin.sym} 700 -190 0 0 {name=l17 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 700 40 0 0 {name=Bsn VAR=V FUNC="v(VDD,VSS)/2+v(VREF,VSS)*(1+npre/512)" m=1}
C {devices/lab_pin.sym} 700 10 0 0 {name=l19 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 700 70 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/res.sym} 860 -160 0 0 {name=Rib value=90k m=1}
C {devices/lab_pin.sym} 860 -190 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 860 -130 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/res.sym} 860 40 0 0 {name=Rref value=1G m=1}
C {devices/lab_pin.sym} 860 10 0 0 {name=l23 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 860 70 0 0 {name=l24 sig_type=std_logic lab=VSS}
