v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_loop_csa: loop gains of the CSA (Tian), differential and common mode} 0 -760 0 0 0.4 0.4 {}
T {the core drains (M5/M7, M6/M8) are opened onto pins aop/aon of a netlist copy csa_loop (sim/loop/loop.tcl, tcl/netedit.tcl)} 0 -720 0 0 0.25 0.25 {}
T {rst = 0: integration (r1 low); rst = 1: reset (r1 at vdd)} 0 -690 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -100 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l2 sig_type=std_logic lab=0}
T {VDD: ideal supply at the corner's vdd} 40 -30 0 0 0.2 0.2 {}
C {devices/isource.sym} 250 -100 0 0 {name=Iref value="\{iref\}"}
C {devices/lab_pin.sym} 250 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 -70 0 1 {name=l4 sig_type=std_logic lab=IBIAS}
T {IBIAS: iref (10 uA), as the bias block gives each block} 200 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 400 -100 0 0 {name=Vr1 value="\{vdd*rst\}"}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l5 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l6 sig_type=std_logic lab=0}
T {r1 = vdd*rst} 380 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 100 -450 0 0 {name=Vmid value="\{vmid\}"}
C {devices/lab_pin.sym} 100 -480 0 1 {name=l7 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 100 -420 0 1 {name=l8 sig_type=std_logic lab=0}
C {devices/capa.sym} 200 -450 0 0 {name=CSP value="\{c0s\}" m=1}
C {devices/lab_pin.sym} 200 -480 0 1 {name=l9 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 200 -420 0 1 {name=l10 sig_type=std_logic lab=inp}
C {devices/capa.sym} 280 -450 0 0 {name=CSN value="\{c0s\}" m=1}
C {devices/lab_pin.sym} 280 -480 0 1 {name=l11 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l12 sig_type=std_logic lab=inn}
T {bench sensor: static c0s per side from vmid} 40 -370 0 0 0.2 0.2 {}
C {devices/res.sym} 200 -300 0 0 {name=RLP value="1G noisy=0" m=1}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l13 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l14 sig_type=std_logic lab=outp}
C {devices/res.sym} 280 -300 0 0 {name=RLN value="1G noisy=0" m=1}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l16 sig_type=std_logic lab=outn}
T {1 G (noiseless) across C1: a DC path for .op only (pole < 100 Hz)} 40 -230 0 0 0.2 0.2 {}
C {csa_loop.sym} 550 -550 0 0 {name=xdut embed=true}
[
v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist csa_loop"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 100 60 100 {}
L 4 -60 0 -60 100 {}
L 4 60 0 60 100 {}
T {csa_loop} -30 30 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=VDD dir=inout}
L 4 -20 -20 -20 0 {}
T {VDD} -16 -14 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VSS dir=inout}
L 4 -20 100 -20 120 {}
T {VSS} -16 102 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=in}
L 4 -80 20 -60 20 {}
T {IBIAS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=r1 dir=in}
L 4 -80 40 -60 40 {}
T {r1} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inp dir=inout}
L 4 -80 60 -60 60 {}
T {inp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=inn dir=inout}
L 4 -80 80 -60 80 {}
T {inn} -55 74 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 530 -570 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 -530 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 470 -510 0 0 {name=l19 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 470 -490 0 0 {name=l20 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 470 -470 0 0 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 630 -530 0 1 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 630 -510 0 1 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 630 -490 0 1 {name=l24 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 630 -470 0 1 {name=l25 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 530 -430 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/res.sym} 800 -450 0 0 {name=RBP value="\{rbw\}" m=1}
C {devices/lab_pin.sym} 800 -480 0 1 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 -420 0 1 {name=l28 sig_type=std_logic lab=xp}
C {devices/capa.sym} 800 -350 0 0 {name=CBP value="\{c2\}" m=1}
C {devices/lab_pin.sym} 800 -380 0 1 {name=l29 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l30 sig_type=std_logic lab=vg}
C {devices/res.sym} 900 -450 0 0 {name=RBN value="\{rbw\}" m=1}
C {devices/lab_pin.sym} 900 -480 0 1 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l32 sig_type=std_logic lab=xn}
C {devices/capa.sym} 900 -350 0 0 {name=CBN value="\{c2\}" m=1}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l33 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l34 sig_type=std_logic lab=vg}
C {devices/vsource.sym} 1000 -350 0 0 {name=Vvg value="\{vcmo\}"}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=l35 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1000 -320 0 1 {name=l36 sig_type=std_logic lab=0}
T {VGA input network as load: R_bw_lim (rbw) + C2 into the VGA virtual ground (vcmo)} 760 -270 0 0 0.2 0.2 {}
T {Tian probes between the opened core drains (aop/aon) and the output nodes} 600 -190 0 0 0.2 0.2 {}
C {devices/vsource.sym} 600 -100 0 0 {name=Vtp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l37 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l38 sig_type=std_logic lab=outp}
C {devices/isource.sym} 700 -100 0 0 {name=Itp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l39 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l40 sig_type=std_logic lab=aop}
C {devices/vsource.sym} 800 -100 0 0 {name=Vtn value="dc 0 ac 0"}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l41 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l42 sig_type=std_logic lab=outn}
C {devices/isource.sym} 900 -100 0 0 {name=Itn value="dc 0 ac 0"}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l43 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l44 sig_type=std_logic lab=aon}
