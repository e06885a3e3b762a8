v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {readout: CSA -> (R_bw_lim, C2) VGA -> I and Q samplers, one bias reference pin} -40 -560 0 0 0.4 0.4 {}
T {The leaf blocks are netlisted per view (beh/ or transistor); this top is shared.} -40 -520 0 0 0.25 0.25 {}
C {devices/iopin.sym} -20 -470 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -20 -440 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -20 -410 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -20 -380 0 0 {name=p4 lab=r1}
C {devices/ipin.sym} -20 -350 0 0 {name=p5 lab=r2}
C {devices/ipin.sym} -20 -320 0 0 {name=p6 lab=si}
C {devices/ipin.sym} -20 -290 0 0 {name=p7 lab=sq}
C {devices/ipin.sym} -20 -260 0 0 {name=p8 lab=g1}
C {devices/ipin.sym} -20 -230 0 0 {name=p9 lab=g0}
C {devices/iopin.sym} -20 -200 0 0 {name=p10 lab=inp}
C {devices/iopin.sym} -20 -170 0 0 {name=p11 lab=inn}
C {devices/opin.sym} -20 -140 0 0 {name=p12 lab=oip}
C {devices/opin.sym} -20 -110 0 0 {name=p13 lab=oin}
C {devices/opin.sym} -20 -80 0 0 {name=p14 lab=oqp}
C {devices/opin.sym} -20 -50 0 0 {name=p15 lab=oqn}
C {bias.sym} 200 -250 0 0 {name=xbias}
C {devices/lab_pin.sym} 180 -270 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l19 sig_type=std_logic lab=ib_csa}
C {devices/lab_pin.sym} 280 -210 0 1 {name=l20 sig_type=std_logic lab=ib_vga}
C {csa.sym} 450 -250 0 0 {name=xcsa}
C {devices/lab_pin.sym} 430 -270 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 -130 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 -230 0 0 {name=l23 sig_type=std_logic lab=ib_csa}
C {devices/lab_pin.sym} 370 -210 0 0 {name=l24 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 370 -190 0 0 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 370 -170 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 530 -230 0 1 {name=l27 sig_type=std_logic lab=csap}
C {devices/lab_pin.sym} 530 -210 0 1 {name=l28 sig_type=std_logic lab=csan}
C {vga.sym} 700 -250 0 0 {name=xvga}
C {devices/lab_pin.sym} 680 -270 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -90 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l31 sig_type=std_logic lab=ib_vga}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l32 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l33 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l34 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l35 sig_type=std_logic lab=csap}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l36 sig_type=std_logic lab=csan}
C {devices/lab_pin.sym} 780 -230 0 1 {name=l37 sig_type=std_logic lab=vgap}
C {devices/lab_pin.sym} 780 -210 0 1 {name=l38 sig_type=std_logic lab=vgan}
C {sampler.sym} 950 -350 0 0 {name=xsi}
C {devices/lab_pin.sym} 930 -370 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 930 -250 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 -330 0 0 {name=l41 sig_type=std_logic lab=si}
C {devices/lab_pin.sym} 870 -310 0 0 {name=l42 sig_type=std_logic lab=vgap}
C {devices/lab_pin.sym} 870 -290 0 0 {name=l43 sig_type=std_logic lab=vgan}
C {devices/lab_pin.sym} 1030 -330 0 1 {name=l44 sig_type=std_logic lab=oip}
C {devices/lab_pin.sym} 1030 -310 0 1 {name=l45 sig_type=std_logic lab=oin}
C {sampler.sym} 950 -150 0 0 {name=xsq}
C {devices/lab_pin.sym} 930 -170 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 930 -50 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 -130 0 0 {name=l48 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 870 -110 0 0 {name=l49 sig_type=std_logic lab=vgap}
C {devices/lab_pin.sym} 870 -90 0 0 {name=l50 sig_type=std_logic lab=vgan}
C {devices/lab_pin.sym} 1030 -130 0 1 {name=l51 sig_type=std_logic lab=oqp}
C {devices/lab_pin.sym} 1030 -110 0 1 {name=l52 sig_type=std_logic lab=oqn}
