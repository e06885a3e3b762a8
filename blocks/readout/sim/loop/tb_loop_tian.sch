v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_loop_tian: a fully differential loop with a known loop gain, to prove the Tian computation} 0 -760 0 0 0.4 0.4 {}
T {T(s) = g R1 / (s C2 R1 + (1 + s R2 C2)(1 + s R1 C1)), g = tgd (differential) or tgc (common mode)} 0 -720 0 0 0.25 0.25 {}
T {R2 + C2 load the driving node (R1 || C1) strongly near crossover, so a method that ignores loading misses} 0 -690 0 0 0.25 0.25 {}
C {devices/vccs.sym} 100 -500 0 0 {name=Gd1 value="\{tgd/2\}"}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l1 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 100 -470 0 1 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 60 -520 0 0 {name=l3 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 60 -480 0 0 {name=l4 sig_type=std_logic lab=yn}
C {devices/vccs.sym} 250 -500 0 0 {name=Gc1 value="\{tgc/2\}"}
C {devices/lab_pin.sym} 250 -530 0 1 {name=l5 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 250 -470 0 1 {name=l6 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 210 -520 0 0 {name=l7 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 210 -480 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vccs.sym} 400 -500 0 0 {name=Gc2 value="\{tgc/2\}"}
C {devices/lab_pin.sym} 400 -530 0 1 {name=l9 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 400 -470 0 1 {name=l10 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 360 -520 0 0 {name=l11 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vccs.sym} 100 -300 0 0 {name=Gd2 value="\{tgd/2\}"}
C {devices/lab_pin.sym} 100 -330 0 1 {name=l13 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 100 -270 0 1 {name=l14 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 60 -320 0 0 {name=l15 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 60 -280 0 0 {name=l16 sig_type=std_logic lab=yp}
C {devices/vccs.sym} 250 -300 0 0 {name=Gc3 value="\{tgc/2\}"}
C {devices/lab_pin.sym} 250 -330 0 1 {name=l17 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 250 -270 0 1 {name=l18 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 210 -320 0 0 {name=l19 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 210 -280 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/vccs.sym} 400 -300 0 0 {name=Gc4 value="\{tgc/2\}"}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l21 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l22 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 360 -320 0 0 {name=l23 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 360 -280 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/res.sym} 500 -500 0 0 {name=R1P value="\{tr1\}" m=1}
C {devices/lab_pin.sym} 500 -530 0 1 {name=l25 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l26 sig_type=std_logic lab=0}
C {devices/capa.sym} 580 -500 0 0 {name=C1P value="\{tc1\}" m=1}
C {devices/lab_pin.sym} 580 -530 0 1 {name=l27 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 580 -470 0 1 {name=l28 sig_type=std_logic lab=0}
C {devices/res.sym} 500 -300 0 0 {name=R1N value="\{tr1\}" m=1}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l29 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l30 sig_type=std_logic lab=0}
C {devices/capa.sym} 580 -300 0 0 {name=C1N value="\{tc1\}" m=1}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l31 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l32 sig_type=std_logic lab=0}
C {devices/res.sym} 700 -500 0 0 {name=R2P value="\{tr2\}" m=1}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 -470 0 1 {name=l34 sig_type=std_logic lab=yp}
C {devices/capa.sym} 780 -500 0 0 {name=C2P value="\{tc2\}" m=1}
C {devices/lab_pin.sym} 780 -530 0 1 {name=l35 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 780 -470 0 1 {name=l36 sig_type=std_logic lab=0}
C {devices/res.sym} 700 -300 0 0 {name=R2N value="\{tr2\}" m=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l38 sig_type=std_logic lab=yn}
C {devices/capa.sym} 780 -300 0 0 {name=C2N value="\{tc2\}" m=1}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l39 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l40 sig_type=std_logic lab=0}
T {Tian probes between the opened core drains (aop/aon) and the output nodes} 100 -190 0 0 0.2 0.2 {}
C {devices/vsource.sym} 100 -100 0 0 {name=Vtp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l41 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l42 sig_type=std_logic lab=outp}
C {devices/isource.sym} 200 -100 0 0 {name=Itp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l43 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l44 sig_type=std_logic lab=aop}
C {devices/vsource.sym} 300 -100 0 0 {name=Vtn value="dc 0 ac 0"}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l45 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l46 sig_type=std_logic lab=outn}
C {devices/isource.sym} 400 -100 0 0 {name=Itn value="dc 0 ac 0"}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l47 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l48 sig_type=std_logic lab=aon}
