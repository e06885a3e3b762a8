v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga (behavioural view): reset VGA, improved topology of the paper's Fig. 12(b)} -40 -620 0 0 0.4 0.4 {}
T {R_bw_lim (rbw) in series with C2 at the input; integration on C3 = c3/G, G = 1,2,4,8 for (g1,g0) = 00,01,10,11; reset r2 shorts C3} -40 -580 0 0 0.25 0.25 {}
T {single-pole op-amp (a0_vga, gbw_vga); output common mode ideal at vcmo (the RC CM extraction of Fig. 10 in the transistor view)} -40 -555 0 0 0.25 0.25 {}
C {devices/iopin.sym} -20 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -20 -450 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -20 -420 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -20 -390 0 0 {name=p4 lab=r2}
C {devices/ipin.sym} -20 -360 0 0 {name=p5 lab=g1}
C {devices/ipin.sym} -20 -330 0 0 {name=p6 lab=g0}
C {devices/ipin.sym} -20 -300 0 0 {name=p7 lab=inp}
C {devices/ipin.sym} -20 -270 0 0 {name=p8 lab=inn}
C {devices/opin.sym} -20 -240 0 0 {name=p9 lab=outp}
C {devices/opin.sym} -20 -210 0 0 {name=p10 lab=outn}
C {devices/res.sym} 180 -380 0 0 {name=Rbwp value="\{rbw\}" m=1}
C {devices/lab_pin.sym} 180 -410 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l12 sig_type=std_logic lab=xp}
C {devices/capa.sym} 260 -380 0 0 {name=C2p value="\{c2\}" m=1}
C {devices/lab_pin.sym} 260 -410 0 0 {name=l13 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 260 -350 0 0 {name=l14 sig_type=std_logic lab=vgp}
C {devices/capa.sym} 360 -380 0 0 {name=C3ap value="\{c3/8\}" m=1}
C {devices/lab_pin.sym} 360 -410 0 0 {name=l15 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 360 -350 0 0 {name=l16 sig_type=std_logic lab=outp}
C {devices/capa.sym} 440 -380 0 0 {name=C3bp value="\{c3/8\}" m=1}
C {devices/lab_pin.sym} 440 -410 0 0 {name=l17 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 440 -350 0 0 {name=l18 sig_type=std_logic lab=cbp}
C {devices/capa.sym} 520 -380 0 0 {name=C3cp value="\{c3/4\}" m=1}
C {devices/lab_pin.sym} 520 -410 0 0 {name=l19 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 520 -350 0 0 {name=l20 sig_type=std_logic lab=ccp}
C {devices/capa.sym} 600 -380 0 0 {name=C3dp value="\{c3/2\}" m=1}
C {devices/lab_pin.sym} 600 -410 0 0 {name=l21 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 600 -350 0 0 {name=l22 sig_type=std_logic lab=cdp}
C {devices/switch_ngspice.sym} 440 -270 0 0 {name=Sbp model=sw_vga device_model=".model sw_vga sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l23 sig_type=std_logic lab=cbp}
C {devices/lab_pin.sym} 440 -240 0 0 {name=l24 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l25 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 400 -250 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 520 -270 0 0 {name=Scp model=sw_vga device_model=".model sw_vga sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l27 sig_type=std_logic lab=ccp}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l28 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 -270 0 0 {name=l29 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 600 -270 0 0 {name=Sdp model=sw_vga device_model=".model sw_vga sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l31 sig_type=std_logic lab=cdp}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l32 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 560 -270 0 0 {name=l33 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 560 -250 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 700 -270 0 0 {name=Srp model=sw_vga device_model=".model sw_vga sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l35 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l36 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l37 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 660 -250 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/res.sym} 180 -120 0 0 {name=Rbwn value="\{rbw\}" m=1}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l39 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l40 sig_type=std_logic lab=xn}
C {devices/capa.sym} 260 -120 0 0 {name=C2n value="\{c2\}" m=1}
C {devices/lab_pin.sym} 260 -150 0 0 {name=l41 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 260 -90 0 0 {name=l42 sig_type=std_logic lab=vgn}
C {devices/capa.sym} 360 -120 0 0 {name=C3an value="\{c3/8\}" m=1}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l43 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 360 -90 0 0 {name=l44 sig_type=std_logic lab=outn}
C {devices/capa.sym} 440 -120 0 0 {name=C3bn value="\{c3/8\}" m=1}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l45 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 440 -90 0 0 {name=l46 sig_type=std_logic lab=cbn}
C {devices/capa.sym} 520 -120 0 0 {name=C3cn value="\{c3/4\}" m=1}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l47 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l48 sig_type=std_logic lab=ccn}
C {devices/capa.sym} 600 -120 0 0 {name=C3dn value="\{c3/2\}" m=1}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l49 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l50 sig_type=std_logic lab=cdn}
C {devices/switch_ngspice.sym} 440 -10 0 0 {name=Sbn model=sw_vga device_model=".model sw_vga sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l51 sig_type=std_logic lab=cbn}
C {devices/lab_pin.sym} 440 20 0 0 {name=l52 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l53 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 400 10 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 520 -10 0 0 {name=Scn model=sw_vga device_model=".model sw_vga sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l55 sig_type=std_logic lab=ccn}
C {devices/lab_pin.sym} 520 20 0 0 {name=l56 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 -10 0 0 {name=l57 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 480 10 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 600 -10 0 0 {name=Sdn model=sw_vga device_model=".model sw_vga sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l59 sig_type=std_logic lab=cdn}
C {devices/lab_pin.sym} 600 20 0 0 {name=l60 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 560 -10 0 0 {name=l61 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 560 10 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/switch_ngspice.sym} 700 -10 0 0 {name=Srn model=sw_vga device_model=".model sw_vga sw vt=0.9 vh=0.05 ron=100 roff=1e12"}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l63 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 700 20 0 0 {name=l64 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l65 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 660 10 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 850 -380 0 0 {name=Bd VAR=I FUNC="v(vgn,vgps) - (v(nd,VSS) - max(-v(VDD,VSS), min(v(VDD,VSS), v(nd,VSS))))"}
C {devices/lab_pin.sym} 850 -410 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 850 -350 0 0 {name=l68 sig_type=std_logic lab=nd}
C {devices/res.sym} 930 -380 0 0 {name=Rd value="\{a0_vga\}" m=1}
C {devices/lab_pin.sym} 930 -410 0 0 {name=l69 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 930 -350 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 850 -200 0 0 {name=Vnz value="dc 0 ac 0"}
C {devices/lab_pin.sym} 850 -230 0 0 {name=l71 sig_type=std_logic lab=vgps}
C {devices/lab_pin.sym} 850 -170 0 0 {name=l72 sig_type=std_logic lab=vgp}
T {Vnz: input-noise port of the op-amp (0 V; the noise bench puts trnoise here)} 820 -140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1010 -380 0 0 {name=Cd value="\{1/(6.2832*gbw_vga)\}" m=1}
C {devices/lab_pin.sym} 1010 -410 0 0 {name=l73 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1010 -350 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 1100 -380 0 0 {name=Bop VAR=V FUNC="max(0.05, min(v(VDD,VSS)-0.05, vcmo+0.5*v(nd,VSS)))"}
C {devices/lab_pin.sym} 1100 -410 0 0 {name=l75 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 1100 -250 0 0 {name=Bon VAR=V FUNC="max(0.05, min(v(VDD,VSS)-0.05, vcmo-0.5*v(nd,VSS)))"}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l77 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {gain decoder: kb = not(g1 and g0), kc = not g1, kd = not(g1 or g0)} 820 -100 0 0 0.2 0.2 {}
C {devices/bsource.sym} 850 -20 0 0 {name=Bkb VAR=V FUNC="(v(g1,VSS)>0.9 && v(g0,VSS)>0.9) ? 0 : v(VDD,VSS)"}
C {devices/lab_pin.sym} 850 -50 0 0 {name=l79 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 850 10 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 950 -20 0 0 {name=Bkc VAR=V FUNC="v(g1,VSS)>0.9 ? 0 : v(VDD,VSS)"}
C {devices/lab_pin.sym} 950 -50 0 0 {name=l81 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 950 10 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 1050 -20 0 0 {name=Bkd VAR=V FUNC="(v(g1,VSS)<0.9 && v(g0,VSS)<0.9) ? v(VDD,VSS) : 0"}
C {devices/lab_pin.sym} 1050 -50 0 0 {name=l83 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 1050 10 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/res.sym} 1150 -20 0 0 {name=Rib value=90k m=1}
C {devices/lab_pin.sym} 1150 -50 0 0 {name=l85 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1150 10 0 0 {name=l86 sig_type=std_logic lab=VSS}
