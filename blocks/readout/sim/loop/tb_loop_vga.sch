v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_loop_vga: loop gains of the VGA (Tian), differential and common mode} 0 -760 0 0 0.4 0.4 {}
T {the core drains (M5/M7, M6/M8) are opened onto pins aop/aon of a netlist copy vga_loop (sim/loop/loop.tcl, tcl/netedit.tcl)} 0 -720 0 0 0.25 0.25 {}
T {rst = 0: integration (r2 low); rst = 1: reset (r2 at vdd); gain code (gc1, gc0)} 0 -690 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -100 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l2 sig_type=std_logic lab=0}
T {VDD: ideal supply at the corner's vdd} 40 -30 0 0 0.2 0.2 {}
C {devices/isource.sym} 250 -100 0 0 {name=Iref value="\{iref\}"}
C {devices/lab_pin.sym} 250 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 -70 0 1 {name=l4 sig_type=std_logic lab=IBIAS}
T {IBIAS: iref (10 uA), as the bias block gives each block} 200 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 400 -100 0 0 {name=Vr2 value="\{vdd*rst\}"}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l5 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 -100 0 0 {name=Vg1 value="\{vdd*gc1\}"}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l7 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 -100 0 0 {name=Vg0 value="\{vdd*gc0\}"}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l9 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l10 sig_type=std_logic lab=0}
T {r2 = vdd*rst, gain code} 380 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 200 -450 0 0 {name=Vcp value="\{vcmi\}"}
C {devices/lab_pin.sym} 200 -480 0 1 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 -420 0 1 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -450 0 0 {name=Vcn value="\{vcmi\}"}
C {devices/lab_pin.sym} 300 -480 0 1 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 -420 0 1 {name=l14 sig_type=std_logic lab=0}
T {CSA outputs: ideal (low impedance) at vcmi} 120 -370 0 0 0.2 0.2 {}
C {vga_loop.sym} 550 -600 0 0 {name=xdut embed=true}
[
v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist vga_loop"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 140 60 140 {}
L 4 -60 0 -60 140 {}
L 4 60 0 60 140 {}
T {vga_loop} -30 50 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=VDD dir=inout}
L 4 -20 -20 -20 0 {}
T {VDD} -16 -14 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=VSS dir=inout}
L 4 -20 140 -20 160 {}
T {VSS} -16 142 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=in}
L 4 -80 20 -60 20 {}
T {IBIAS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=r2 dir=in}
L 4 -80 40 -60 40 {}
T {r2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=g1 dir=in}
L 4 -80 60 -60 60 {}
T {g1} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=g0 dir=in}
L 4 -80 80 -60 80 {}
T {g0} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=inp dir=in}
L 4 -80 100 -60 100 {}
T {inp} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=inn dir=in}
L 4 -80 120 -60 120 {}
T {inn} -55 114 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=outp dir=out}
L 4 60 20 80 20 {}
T {outp} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=outn dir=out}
L 4 60 40 80 40 {}
T {outn} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=aop dir=inout}
L 4 60 60 80 60 {}
T {aop} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=aon dir=inout}
L 4 60 80 80 80 {}
T {aon} 55 74 0 1 0.2 0.2 {}
]
C {devices/lab_pin.sym} 530 -620 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 -580 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 470 -560 0 0 {name=l17 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 470 -540 0 0 {name=l18 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 470 -520 0 0 {name=l19 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 470 -500 0 0 {name=l20 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 470 -480 0 0 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 630 -580 0 1 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 630 -560 0 1 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 630 -540 0 1 {name=l24 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 630 -520 0 1 {name=l25 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 530 -440 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/capa.sym} 800 -450 0 0 {name=CLP value="\{csamp\}" m=1}
C {devices/lab_pin.sym} 800 -480 0 1 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 -420 0 1 {name=l28 sig_type=std_logic lab=0}
C {devices/capa.sym} 900 -450 0 0 {name=CLN value="\{csamp\}" m=1}
C {devices/lab_pin.sym} 900 -480 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l30 sig_type=std_logic lab=0}
T {sampler load: csamp per side (tracking)} 760 -370 0 0 0.2 0.2 {}
T {Tian probes between the opened core drains (aop/aon) and the output nodes} 800 -240 0 0 0.2 0.2 {}
C {devices/vsource.sym} 800 -150 0 0 {name=Vtp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l31 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l32 sig_type=std_logic lab=outp}
C {devices/isource.sym} 900 -150 0 0 {name=Itp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l33 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l34 sig_type=std_logic lab=aop}
C {devices/vsource.sym} 1000 -150 0 0 {name=Vtn value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1000 -180 0 1 {name=l35 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 1000 -120 0 1 {name=l36 sig_type=std_logic lab=outn}
C {devices/isource.sym} 1100 -150 0 0 {name=Itn value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1100 -180 0 1 {name=l37 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l38 sig_type=std_logic lab=aon}
