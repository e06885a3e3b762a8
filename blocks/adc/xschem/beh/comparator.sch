v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator (behavioural view): decides when cp - cn crosses minus its offset (vos, and kcm1, kcm2 times its input common mode); its output node slews 0.18 V/ns into 1 pF, a corner in the current that the simulator resolves to the ns; the rest of the delay tdc is digital; noise vnc as one value per conversion (design note A.5)} -40 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 -80 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 -50 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -60 -20 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -60 10 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -60 40 0 0 {name=p5 lab=cp}
C {devices/ipin.sym} -60 70 0 0 {name=p6 lab=cn}
C {devices/iopin.sym} -60 100 0 0 {name=p7 lab=out}
C {devices/bsource.sym} 200 -120 0 0 {name=Bq VAR=I FUNC="0.18m*tanh(((v(en,VSS) > 0.9 ? 0.9+0.9*tanh((v(cp,cn)+vos+kcm1*((v(cp,VSS)+v(cn,VSS))/2-vcc)+kcm2*((v(cp,VSS)+v(cn,VSS))/2-vcc)*((v(cp,VSS)+v(cn,VSS))/2-vcc)+ncmp*v(nz,VSS))/20u) : 0)-v(q1,VSS))/10m)" m=1}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l2 sig_type=std_logic lab=q1}
C {devices/capa.sym} 440 -120 0 0 {name=Cq value=1p m=1}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l3 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 440 -90 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/res.sym} 520 -120 0 0 {name=Rq value=1G m=1}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l5 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/adc_bridge.sym} 600 -120 0 0 {name=Aq adc_bridge_model=cmp_in}
C {devices/lab_pin.sym} 570 -120 0 0 {name=l7 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 630 -120 0 1 {name=l8 sig_type=std_logic lab=qd}
C {devices/vsource.sym} 200 60 0 0 {name=Vnz value="dc 0 trrandom(2 \{1/fs\} \{1/fs-ttrk/2\} \{vnc\} 0)"}
C {devices/lab_pin.sym} 200 30 0 0 {name=l9 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 200 90 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/res.sym} 360 60 0 0 {name=Rib value=90k m=1}
C {devices/lab_pin.sym} 360 30 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 360 90 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/code_shown.sym} 600 0 0 0 {name=s1 only_toplevel=false value="Adl qd qdd cmp_delay
Ao [qdd] [out] cmp_out
.model cmp_delay d_buffer(rise_delay=\{tdc-5n\} fall_delay=\{tdc-5n\} input_load=0)
.model cmp_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model cmp_out dac_bridge(out_low=0 out_high=\{vdd\} t_rise=1n t_fall=1n)"}
