v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adc: 10-bit 4 kS/s single-slope ADC. sampler -> comparator <- ramp; counter and register. The cells are netlisted per view (beh/ or transistor); this top is shared.} -40 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 -80 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 -50 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -60 -20 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -60 10 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -60 40 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} -60 70 0 0 {name=p6 lab=soc}
C {devices/ipin.sym} -60 100 0 0 {name=p7 lab=inp}
C {devices/ipin.sym} -60 130 0 0 {name=p8 lab=inn}
C {devices/opin.sym} -60 160 0 0 {name=p9 lab=d0}
C {devices/opin.sym} -60 190 0 0 {name=p10 lab=d1}
C {devices/opin.sym} -60 220 0 0 {name=p11 lab=d2}
C {devices/opin.sym} -60 250 0 0 {name=p12 lab=d3}
C {devices/opin.sym} -60 280 0 0 {name=p13 lab=d4}
C {devices/opin.sym} -60 310 0 0 {name=p14 lab=d5}
C {devices/opin.sym} -60 340 0 0 {name=p15 lab=d6}
C {devices/opin.sym} -60 370 0 0 {name=p16 lab=d7}
C {devices/opin.sym} -60 400 0 0 {name=p17 lab=d8}
C {devices/opin.sym} -60 430 0 0 {name=p18 lab=d9}
C {sampler.sym} 300 -200 0 0 {name=xsmp}
C {devices/lab_pin.sym} 260 -220 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l3 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l4 sig_type=std_logic lab=trkt}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l5 sig_type=std_logic lab=cnv}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l8 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l9 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l10 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 380 -160 0 1 {name=l11 sig_type=std_logic lab=cn}
C {ramp.sym} 300 100 0 0 {name=xramp}
C {devices/lab_pin.sym} 260 80 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 220 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 120 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 140 0 0 {name=l15 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 220 160 0 0 {name=l16 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 220 180 0 0 {name=l17 sig_type=std_logic lab=cnv}
C {devices/lab_pin.sym} 380 120 0 1 {name=l18 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 380 140 0 1 {name=l19 sig_type=std_logic lab=rn}
C {comparator.sym} 650 -200 0 0 {name=xcmp}
C {devices/lab_pin.sym} 610 -220 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 610 -80 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -180 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 570 -160 0 0 {name=l23 sig_type=std_logic lab=cnv}
C {devices/lab_pin.sym} 570 -140 0 0 {name=l24 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 570 -120 0 0 {name=l25 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 730 -180 0 1 {name=l26 sig_type=std_logic lab=cmp}
C {counter.sym} 1000 -200 0 0 {name=xcnt}
C {devices/lab_pin.sym} 960 -220 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 100 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l29 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l30 sig_type=std_logic lab=soc}
C {devices/lab_pin.sym} 920 -140 0 0 {name=l31 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1080 -180 0 1 {name=l32 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 1080 -160 0 1 {name=l33 sig_type=std_logic lab=trkt}
C {devices/lab_pin.sym} 1080 -140 0 1 {name=l34 sig_type=std_logic lab=cnv}
C {devices/lab_pin.sym} 1080 -120 0 1 {name=l35 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l36 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1080 -80 0 1 {name=l37 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1080 -60 0 1 {name=l38 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1080 -40 0 1 {name=l39 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l40 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l41 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1080 20 0 1 {name=l42 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l43 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1080 60 0 1 {name=l44 sig_type=std_logic lab=d9}
